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
