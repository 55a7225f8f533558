# rect: cell copies droop 3 to 8 % below 1.5 x E_nom

Seen (tt, DC): with the limit and common-gate device at pfet_01v8 2/4 on VBPC (clips at about 2.5 uA), the
copies XC1..XC4 read 0.97, 0.97, 0.95 and 0.92 of s_k*|x| at an output of 474 nA. A 4/1 limit on XC5
read 0.77 at 1 uA.
Cause: the limit's V_SG at a fraction of its clip current takes most of the VDD-VBPC = 1.35 V. That
leaves the self-cascoded copy (about 0.25 V needed) partly in triode well below the clip.
Fix so far: XC5 has a wide 16/1 limit, so it stays linear to 1 uA but clips far above 8 x E_nom.
Still open: XC1..XC4 need a sharper limit. That means a lower limit gate bias than VBPC (more overdrive
at the same clip current), or a clip set by a current source instead of a V_SG.
Second revision (a common gate in every copy): the limits are pfet_01v8_lvt 1/8 on VBPC, clipping at 3 to
3.6 uA over corners. LVT 2/4 let about 10 uA into cells 1 to 3 at 100 uA ff and the chip's law rose 1 dB at
its top; a standard-V_T 2/4 left the copies about 0.2 V at ss (XC1 0.69 of 1 uA).
