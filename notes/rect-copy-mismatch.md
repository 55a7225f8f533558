# rect: cell copies XC2..XC4 mismatched 2.7 to 4.8 % (sigma) against D

Seen (tt, DC, scratch build/h-rect4/mm.sp, the kit's mismatch on, seeds 1..10, each copy at its breakpoint
s_k*x_k = 316 nA, x through the n follower so D carries |x|): sigma of XC_k/(s_k*|x|) was XC1 1.6 %,
XC2 2.7 %, XC3 3.0 %, XC4 4.8 %, XC5 1.3 % (through the flip, +x: the flip adds about 1 % to all alike).
The budget wants about 3 % at most per copy (trim range over 4 sigma plus corners).
Cause: V_T mismatch only (the kit draws delvto = 10.9 mV*um/sqrt(W*L) per LVT pfet instance). The
self-cascode bottoms were all L=1, so a copy's gate area fell with s_k: XC4 6.32 um2, XC3 20, XC2 63.2.
The top counts about 1/5 (bottom in triode: keeping the tops at L=0.5 read XC4 2.65 % against 2.4 %).
XC5 was already good: four 9.32/1 in series (37 um2), and at 158 nA per square the copy is in moderate
inversion, so gm/I is lower.
Fix: XC2 120.7/1.5 under 241.4/0.75, XC3 52.8/2 under 105.6/1, XC4 16.28/2 under 32.56/1 (top W/L 4x the
bottom, area as the bottom). At the same W/L the longer kit bins read low in weak inversion (L=2: 0.76 of
L=1 at tt, 0.79 ss, 0.77 ff), so W carries a trim of 1.27 to 1.32 that sets each copy at 316 nA to XC1's
0.975 at tt. After (same seeds): XC1 1.6 %, XC2 1.9 %, XC3 1.6 %, XC4 2.1 %, XC5 1.3 %.
Cost: gate area on G1 from about 1040 to 1500 um2; the 250 kHz sine at 300 nA peak did not move (XLIN
-2.23 %, XC1 -2.07 % against -2.27 %, -2.19 %): the p follower's charge sets that error, not G1.
Left: 10 seeds give each sigma to about +/-25 %. XLIN (7.14/1) reads 7.6 % sigma at 316 nA; it is not a
cell copy and was not changed.
