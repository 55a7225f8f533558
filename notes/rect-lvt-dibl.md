# rect: plain LVT mirror copies were up to 3x too large

Seen (tt, DC, scratch run): a plain pfet_01v8_lvt mirror, W=100 L=0.5, diode at V_SD 0.17 V and copy
at 1.25 V (a copy into SUM at 0.55 V) gave a copy ratio of 2.9 at 100 nA and 1.1 at 100 uA. L=1 still
gave 1.6 at 100 nA. The nfet_01v8_lvt flip (L=0.5) gave 1.5.
Cause: DIBL of the short LVT devices in weak inversion. A fixed-gate cascode cannot follow D's V_SG,
which moves from 0.17 to 0.55 V over 100 nA to 100 uA.
Fix: D and every copy are self-cascoded units, pfet_01v8_lvt bottom 4/2 and top 8/0.5. The flip is
nfet_01v8 4/2 under nfet_01v8_lvt 4/0.5, where the V_T step keeps the bottom at V_DS about 0.1 V. The
bottom devices then see the same V_DS at every current (headroom bench: 17 mV worst at 100 uA, tt).
Left over: the tops' own DIBL, which gives XLIN and XC5 +4 % at 100 nA and -3.5 % at 100 uA (tt).
Round 3: bottoms at L=1 (for the gate area on G1, see rect-zero-crossing.md) bring some of it back: XLIN
+1.7 % at 100 nA to -2.2 % at 100 uA, XC5 -0.2 % / +5 % (1 uA) / -6.5 % (100 uA), tt.
