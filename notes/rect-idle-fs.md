# rect: output with no input 0.45 uA and copies 4x at 100 nA at fs

Seen (headroom bench, fs 1.98 V 85 C): idle_out_ua 0.448 (row at most 0.25), copy_err_na_100n 27.0 and
copy_err_na_1u 28.6 (rows at most 25 nA); fast: idle 0.32, copy_err_na_100n 38.
Cause (scratch DC, per device):
- XC5 and XLIN read 4.2x and 5.0x at 100 nA fs: their common gates (pfet_01v8 32/1, LVT 20/1) are far from
  DC's current density, so their drains sit off G1 while D is in triode (9 mV of V_SD).
- I_q: the replica loop sets 28 I_RP = I_G + gain stage B's output. B's output level is GP's (same trip);
  GN sits V_AB from GP, and V_AB runs from +0.56 V (ss) to -0.23 V (fs), so B sources 160 nA into GN at fs
  (I_G 212 nA) and sinks 10 to 22 nA at tt and ss: I_q 14.2 nA at fs against 7.5 at tt. D carries both
  followers' I_q at no input, and at -100 nA the p follower's I_q^2/|x| as well (XC1 1.017 at -100 nA fs).
Fix: XC5's common gate at DC's density (ten 8/1 in series, as XC4's three): XC5 1.12 at 100 nA fs; headroom fs
idle 0.426, copy_err_na_100n 15.5, copy_err_na_1u 16.5.
Tried for I_q (scratch, with the loop fix of rect-loop-gain-sf.md, which raises fs I_q to 18.7 nA):
- B's devices 3x longer (pfet 1/12, nfet 0.42/18; B's output conductance /9): fs idle 0.375, tt 0.164, but the
  replica loop at -100 nA sf fell to 15 deg (GN's resistance sets that loop's gain).
- B 1.5x longer (1/6, 0.42/9): fs idle 0.445, replica loop 37 deg at -100 nA sf.
- I_G 2/3 (MGP 0.42/3): fs idle 0.464, tt I_q 5.4 nA (less class AB where the sine row is met).
- B's trip under A's (nfet 0.42/5 against 0.42/6): I_q 8.9 nA fs but 0.6 nA tt.
- XLIN's common gate at DC's density: XLIN 1.07 at 100 nA fs (was 4.96), but 0.82 at 100 uA ss
  (rect-xlin-100u.md); not kept.
Left: B's static share is the idle current's corner spread. It needs a B whose output carries no current at
no input (its level referred to GP + V_AB), or a replica loop compensated for a high-impedance GN.
