# bpcell: t_sign 1.76 us (-40 C) and 2.18 us (85 C) on the drawn core, row 1 us

Seen: signoff sim scrpwl_core sign, slow, extracted bpcell and trimdac: t_sign 1.763 / 2.178 us, trip
against the knee -0.053 / -0.060 dB. The schematic (scrpwl sign, slow): 1.325 / 1.545 us.
Cause: mostly the rect copy that drives XIN. The cell before the loop's compensation, extracted and run
in the same deck: 1.800 / 2.129 us; the schematic with that cell and today's rect: 1.197 / 1.458 us (it
read 0.61 us with the rect before). With an ideal 20 nA step at XIN the extracted cell alone takes
0.25 us (rise) and 0.55 us (fall) at -40 C, 0.30 / 0.46 us at 85 C.
Tried on the extracted cell (scratch, ideal step at XIN, fall at -40 C; worst cell pm of the eight loop
points):
- MCO left out: 0.52 us, 51.3 deg;
- MCO W 1: 0.53 us, 55.0 deg;
- MPS L 2 (twice the inverter's current): 0.46 us, 51.5 deg; with MCO left out 0.44 us, 45.2 deg.
None reaches the row while the copy takes about 1 us; kept MPS L 4 and MCO W 2 (58.2 deg extracted).
