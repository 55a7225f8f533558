# chip bench: breakpoints 2 to 5 read 0.24 to 0.57 dB low after trim at slow

Seen (chip bench at slow, codes 14 12 10 7 6): bp_post -0.06, -0.34, -0.24, -0.44, -0.57 dB, cell 5
over the 0.5 dB row. Scratch decks of the whole chip (build/h/dc/, run.sp's corner and cells.spice,
codes forced, SEL 0 unless stated) give, in dB against the nominal breakpoint:

| cell | SIGN trip, R_k through calsteer | law knee, DC, + | law knee, DC, - | bench, + | bench, - | 3 us staircase, + | 10 us staircase, + | 3 us, 40 nA in MRD, + |
|---|---|---|---|---|---|---|---|---|
| 1 | -0.01 | +0.06 | +0.06 | -0.06 | -0.02 | -0.05 | -0.05 | +0.01 |
| 2 | -0.06 | +0.01 | -0.07 | -0.30 | -0.34 | -0.31 | -0.16 | -0.03 |
| 3 | -0.01 | +0.06 | -0.07 | -0.16 | -0.24 | -0.17 | -0.08 | +0.07 |
| 4 | -0.01 | -0.04 | -0.21 | -0.28 | -0.44 | -0.28 | -0.18 | -0.02 |
| 5 | -0.08 | -0.08 | -0.31 | -0.39 | -0.57 | -0.41 | -0.23 | -0.11 |

So the trim is right (SIGN trips within one LSB, 0.11 dB, under R_k), and knee() is right on DC levels:
the DC law sampled at the bench's 31 points reads the same knees as the dense sweep (within 0.003 dB).
The bench's held levels are not DC levels. A plain transient of the same staircase (no calibration)
gives the bench's knees within 0.02 dB. Its levels sit under the DC ones just above each knee: the
cell that has just saturated reads 82, 53, 38, 30 nA under its DC Y at the four points after its knee
(3 us each), and still 6.5 nA under 60 us on.

Cause: when a cell saturates its n follower stops drawing rect-, and the gate node nd of MRD and the
eight MRW (570 um2 of L 8 gate) is then discharged only by MRD's own subthreshold current. V_SG(nd)
falls about 0.1 V a decade of time (about 1.2 pF at n U_T 43 mV) and rect- decays as 1/t, so Y = w(E_c - rect-) creeps up for
tens of us. The windows above a knee read low and the knee reads low. Longer dwells help slowly
(10 us above 1 uA: worst -0.23 dB, +0.29 ms of bench).

Fix, proposed for bpcell (not built): a standing sink I_s of about E_c/8 on nd (MEF1/MEF2's kind, W 0.5
L 32 pair) and MA's copy raised by w I_s, so that Y is unchanged and nd settles with about 1.3 us
instead of 1/t. With ideal 40 nA and 316 nA sources the 3 us staircase reads within 0.04 dB of its DC
knees (last column), which move under 0.02 dB.

Left: the - sign's DC knees sit 0.08 to 0.23 dB under the + sign's for cells 2 to 5 (rect's copies
1.0 to 3.4 % higher for - x at slow); calibration trims the + sign only. That leaves -0.31 dB at cell
5 after the fix.
