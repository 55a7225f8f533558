# layout: the drawn cell's output 2 uA high with no input (E_c mirror halves)

Seen: chip bench at tt on the extracted core: output with no input 2.28 uA, best-fit zero 25.7 nA (row
49.5 to 70 nA), slope 0.265 uA/dB; headroom and a DC deck with the schematic cells gave 0.19 uA. In a DC deck
of the whole chip (tt, IF = 0) each extracted cell's Y was 355 to 500 nA with almost nothing at XIN, and EIN
sat 13 mV higher than on the schematic.
Cause: layout/bpcell.tcl drew ME0 (the E_c diode) and MX (the trip copy) each as two W 1 L 16 halves, the w
units MA as W 1.98. LVS merges the halves into the schematic's W 2, but W 1 devices have a higher threshold
(narrow width): EIN rose and MA's copy read w E_c 15 % high, all of which appears in Y at x = 0 (the rect-
copies MRW follow MX, not MA). The weights were 15 % high too.
Fix: ME0 and MX as one W 2 device each, crossed with two W 2 dummies among the MA units. DC deck at tt, IF = 0:
output 0.21 uA (Y of cell 1 122 nA, the others under 40 nA); at 100 nA 1.26 uA. LVS, DRC, PEX clean.
A matched pair must be drawn with devices of one width, whatever LVS accepts.
