# rect: about 150 nA through the copies with no input at fast (ff, 1.98 V, 85 C)

Seen (DC, scratch): at zero input XC1 reads 153 nA at fast (1.3 nA tt), and every copy reads 2.4x at 100 nA.
Cause: not the followers (the n follower's body effect keeps their crossover current near 1.5 nA). At
85 C fast the LVT D bank (100 x 4/2 + 8/0.5, W/L 200) carries about 150 nA at V_SG = 0 when saturated, so
as a diode at 100 nA it sits at V_SG = V_SD = 0.02 V, in triode; the copies, at V_SD 0.4 V or more, are
saturated and read 1/(1 - exp(-V_SD/U_T)) too much. With no input D sits at V_SG near 0 and every copy
leaks its own V_GS = 0 current.
Why sizing does not fix it: D needs V_SG >= about 0.15 V at 100 nA fast (W/L under about 5) and
<= 0.72 V at 100 uA slow (W/L 200 or more); the two corners are 0.42 V apart in V_T at 100 nA.
Round 2 (n follower body = IN, p follower 160/0.5) makes it slightly worse: 2.7x at 100 nA, 229 nA at zero.
Fix: open. It needs copies whose drains sit at D's drain voltage (G1) at every current, e.g. a common-gate
device per copy biased from a replica diode on G1 that carries a scaled |x|, so a copy matches D in
triode too; its cost is headroom on XC5 at slow (G1 is 0.84 V at -100 uA, under a 0.9 V load).
Round 3 (D one 200/1 device, W/L unchanged): every copy reads 2.2 to 2.35x at 100 nA at fast, 1.15 to 1.28x
at 474 nA; 179 nA on XC1 at zero input. Fewer devices did not change it: the leakage follows W/L, not the count.
Round 5 (DC, scratch build/h-rect5/, mismatch off; xschem/rect.sch unchanged): two causes, not one.
1. D in triode. A bare pfet_01v8_lvt 200/1 at fast reads 150 nA at V_SG = 0 (V_SD 0.5 V): 100 nA in
   saturation would need V_SG < 0, G1 above VDD, so no sizing keeps D saturated there. G1 sits at 1.947 V
   at 100 nA (V_SD of D 33 mV). A pfet_01v8 D (same W/L) has no leakage but needs V_SG 1.23 V at 100 uA
   slow against 0.78 V for the LVT (W=400: 1.19 V), which leaves no room for the n follower under G1
   (IN near 0.8 V at slow). A standard-V_T top on an LVT bottom costs the same V_SG at slow. The two
   tops are LVT 400/0.5 and leak as well: D's top is a diode at V_SG near 0 (in triode), a copy's top
   is saturated, so the copy bottoms see a larger V_SD than D's bottom.
2. Follower overlap. At fast both followers conduct about 38 nA with no input (V_GS of the n follower
   +0.147 V, V_SG of the p follower -0.147 V: the p follower 100/0.5 at V_SD 0.9 V conducts through its
   DIBL). Both paths end on G1 (n follower directly, p follower through N1:N2), so D carries 77 nA at
   zero and about |x| + 23 nA at 100 nA.
Ideal check (each copy's limit device replaced by a bench source holding its drain at V(G1); not a
design, it only shows what drain matching is worth): XC1 at 100 nA reads 1.23 (was 2.21), 77 nA at zero
(was 179). Adding a p follower at L=1 (W=100): XC1 1.017 / 1.042 (+/-100 nA), XC5 1.020 / 1.045, XLIN
0.989 / 1.014, XC1 23 nA at zero; L=2: XC1 1.002 / 1.024, 12.5 nA at zero. The p follower at L=1 alone,
without drain matching: XC1 2.02 at 100 nA, 132 nA at zero. So both are needed.
At tt and slow the ideal drain match moves XLIN and XC5 down about 6 % at 100 nA (their W trims were set
at the present drain voltages) and brings XC1 to 1.00 at 100 nA, 1 uA and 100 uA.
Fix: still open. It needs (a) every copy drain held at G1 while D is near triode (|x| under about 1 uA
at fast): a replica copy of D, an amplifier that sets one common-gate bias so the replica drain equals
G1, one common-gate device per copy on that bias in series with the present limit device, and the copy
W trims redone; the regulation has to let go at high current, where G1 (0.83 V at 100 uA slow) is below
the 0.9 V cell load; and (b) a p follower with less DIBL (L=1 or 2), whose larger gate area on IN costs
zero-crossing charge (rect-zero-crossing.md: 2.3 % at W=100 L=0.5) and V_SG at +100 uA slow (loop at
slow +100 uA had 1.6 dB); neither was run.
A first real cut of (a) was run at DC only (build/h-rect5/mkr.py; 14 devices more: replica 20/1 under
40/0.5, PR pfet_01v8 40/1 to VSS, an nfet pair on VBN with a pfet mirror, a pfet_01v8 common gate per
copy at W/L = s_k/0.1 of PR). It does not regulate: with standard-V_T inputs and load the pair has no
room at fast (G1 1.96 V, pair drain in triode: replica drain 1.78 V, XC1 still 2.19x); with LVT inputs
and a LVT 8/1 load the output cannot go below the pair's tail (about G1 - 0.63 V at tt) while a
pfet_01v8 common gate needs its gate about 0.7 to 1 V under G1, so at tt the copy drains sit 0.1 V (at
100 nA) to 0.5 V (at 100 uA) above G1 and every copy reads low (tt XLIN 0.88 at 100 nA, 0.71 at
100 uA; fast XC1 0.67 at 100 nA). Next: an LVT common gate (its gate then sits near or above VDD at fast
and low current, so it needs a gate range to VDD) or a level shift between the amplifier and the
common-gate bias; then the copy W trims, the loop bench and the 250 kHz sine at all three corners.
Second revision (doc/design.md R-a as built: common gate per copy on VCG from the diode DC; DC fed from a
0.1 copy XR, see rect-split-follower.md and rect-cg-density.md): headroom bench, XC1 at 100 nA ff 1.04, fs
0.98 (was 2.2x); idle output 0.33 uA ff, 0.37 uA fs (was 2.2 and 4.7 uA; row 0.25 uA not met there).
