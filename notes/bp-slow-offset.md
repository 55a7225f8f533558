# chip bench: breakpoints after trim read off their DC knees (slow, fast)

Seen (chip bench, slow, codes 14 12 10 7 6): bp_post -0.06, -0.34, -0.24, -0.44, -0.57 dB, over the
0.5 dB row at cell 5. Scratch decks of the whole chip (build/h/dc/: run.sp's corner and cells.spice,
codes forced, SEL 0 unless stated) give, in dB against the nominal breakpoint, at slow:

| cell | SIGN trip, R_k via calsteer | DC knee + | DC knee - | bench + | bench - | 3 us stair + | 10 us stair + | 3 us, I_s in MRD + |
|---|---|---|---|---|---|---|---|---|
| 1 | -0.01 | +0.06 | +0.06 | -0.06 | -0.02 | -0.05 | -0.05 | +0.01 |
| 2 | -0.06 | +0.01 | -0.07 | -0.30 | -0.34 | -0.31 | -0.16 | -0.03 |
| 3 | -0.01 | +0.06 | -0.07 | -0.16 | -0.24 | -0.17 | -0.08 | +0.07 |
| 4 | -0.01 | -0.04 | -0.21 | -0.28 | -0.44 | -0.28 | -0.18 | -0.02 |
| 5 | -0.08 | -0.08 | -0.31 | -0.39 | -0.57 | -0.41 | -0.23 | -0.11 |

The trim is right: SIGN trips land within one LSB (0.11 dB) under R_k. knee() is right: the DC law
sampled at the bench's 31 points reads the dense sweep's knees within 0.003 dB. The held levels are
not DC levels: a plain transient of the same staircase (no calibration) reads the bench's knees
within 0.02 dB, and above each knee it sits under DC. The cell that has just saturated reads 82, 53, 38
and 30 nA under its DC Y at the four points after its knee (3 us each), and 6.5 nA under 60 us later.

Cause: when a cell saturates, its n follower stops drawing rect-. The gate node nd of MRD and the eight
MRW (570 um2 of L 8 gate) is then discharged only by MRD's own subthreshold current. V_SG(nd) falls
about 0.1 V a decade of time (about 1.2 pF at n U_T 43 mV), so rect- decays as 1/t and
Y = w(E_c - rect-) creeps up for tens of us. The windows above a knee read low, so the knee reads low.
Longer dwells help slowly: at 10 us above 1 uA the worst is -0.23 dB, for 0.29 ms more bench.

Fix, built in bpcell: a standing sink I_s on ND, MSK2/MSK1 (W 0.5 L 16 twice on EIN, E_c/8 by W/L, about
E_c/10 as simulated, as MEF1/MEF2), and its w copy into A, MSW2/MSW1 (eight stacks of the same kind), so
Y is unchanged; 8 against w 7.91 leaves Y(0) 1 % of w I_s high (about 3 nA a cell), never under zero.
The drawn cell grows from 12240 to 16032 um2 (four rows of L 16); DRC and LVS clean. Figures, extracted
cell: loop bench, cell cases 58.9 to 87.8 deg at sf, 56.8 to 108.0 deg at slow (worst E_c + 100 nA).
Chip bench at slow (codes 16 14 12 7 7; its run.sp run by hand, the bench's 15 minutes ran out on the
shared machine): bp_post 0.24 dB (+0.24, +0.20, +0.20, -0.22, -0.22; was 0.57), law_err 1.09 dB, Iq 49.5
uA; the pre-trim + knee of cell 1 is not read there ("slope does not step down"). Sign bench at slow,
-40 / 85 C: trip against the knee -0.042 / -0.050 dB, t_sign 1.784 / 2.181 us (the drawn cell before:
-0.053 / -0.060 dB, 1.763 / 2.178 us). Y with no input, headroom deck (scratch, Y of each cell on its
own): 2.4 to 2.5 nA a cell above the cell before at tt (extracted and as schematic), 0.2 to 0.5 nA at fs
(extracted). The headroom bench's rect_idle reads rect's copies only: tt 0.191 uA, fs 0.448 uA, the same
as before. The extracted cell, old or new, gives 370 to 500 nA more Y with no input than its schematic
(tt cell 1: 492 against 118 nA), which that row does not see. With ideal 40 nA and 316 nA sources
(scratch decks): the 3 us staircase reads within 0.04 dB of its own DC knees (last column), which move
under 0.02 dB; the - sign reads +0.03, -0.08, -0.06, -0.18, -0.31; the chip bench's run.sp read bp_post
0.29 dB, law_err 1.03 dB, Iq 52.2 uA.

Left at slow: the - sign's DC knees sit 0.08 to 0.23 dB under the + sign's for cells 2 to 5, because
rect's copies are 1.0 to 3.4 % higher for -x and calibration trims only the + sign; the sink does not
touch that (-0.31 dB at cell 5 with ideal sources). Built, at slow: +0.24 dB at cell 1 and -0.22 dB at
cells 4 and 5 are left.

Fast (chip bench, codes 18 18 18 16 15): bp_post +1.11 dB (cell 1, - sign), and -0.47 dB (cell 2, +).
The DC knees at these codes are +0.05, +0.04, +0.09, -0.02, +0.07 (+) and +0.24, +0.22, +0.22,
+0.07, +0.13 (-). A plain transient reads +1.02/+0.97 and -0.47/-0.28 for cells 1 and 2 (+/-). The
same tail acts at cell 2 (Y2 228 nA short at its knee point, - sign). Cell 1 is a different case:
rect's copies are still settling below 1 uA. In the code 16 deck XC1 reaches 118 of 130 nA after the
8 us at 126 nA (a 26 % step), and 149 to 193 of 205 nA at 200 nA. So the points under knee 1 read
low, and the knee reads high. Ideal I_s alone leaves cell 1 at +1.04 dB (-). Ideal I_s with 16 us
dwells below 1 uA reads +0.26, +0.14, +0.15, +0.03, +0.09 (-) and -0.09, -0.06, +0.09, -0.01, +0.04
(+). The chip bench's run.sp with the ideal I_s (fast) reads bp_post 1.17 dB: cell 1 +1.17 (-),
cells 2 to 5 within 0.18 dB. The 16 us dwells alone give +0.22 at cell 1 (24 us: +0.23). That
settling belongs to rect, or to the bench's dwell if rect's settling is accepted.
