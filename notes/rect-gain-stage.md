# rect: one gain stage with a level-shifted n gate lost the loop at -100 uA ff/fs

Seen (scratch AC, two-copy loop break): with one gain stage driving GP and GN held V_AB above it (MIM GP-GN
and the replica loop), V_AB runs from +0.56 V (ss) to -0.26 V (fs); at -100 uA ff/fs GP had to sit 0.2 V
from VDD, where the stage's p device is in triode: DC loop gain 0 to 5 dB. The replica loop (crossover near
100 kHz) also sat inside the n path of the main loop: 30 to 40 deg at -100 nA.
Fix: two equal gain stages from IN, A to GP and B to GN; the replica loop only trims GN (MG against I_G).
Each follower gate then swings rail to rail by itself. Compensation is a zero on each gate (high-po 47 um,
about 270 kohm, in series with 3 pF MIM): 60 to 80 deg at +/-100 nA at every corner, and the 250 kHz sine
stays within a few % (a plain capacitor on GP gave 35 to 45 deg, or, larger, a slow zero crossing).
Left: at +100 uA sf GP reaches 0.07 V and the loop keeps only a few dB (IN window: two LVT pfet V_SG at
100 uA on 1.62 V).
