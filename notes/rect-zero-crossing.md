# rect: a 300 nA, 250 kHz sine read 42 % low

Seen (tt, scratch transient build/h-rect3/zc.sp: sine on IN through 100 Mohm || 0.5 pF, 12 periods, mean of
the last 8, against the same sine at 250 Hz = the DC law over the waveform): with D and the copies as wide
single devices at bottom L=4, XLIN and XC1 read 42 % low at 300 nA peak; 30 uA peak was within 0.2 %.
Causes, found one at a time:
1. The gate area on G1 (D plus every copy, about 7800 um2 at L=4; round 2 at L=2 had the same order). D's
   gate moves with |x| through the time constant C_G1*n*U_T/|x|, about 20 us at 100 nA: the copies follow a
   smoothed V_SG, which reads below the mean of |x|. Round 2's 100-unit banks had the same fault.
   Fix: bottom L=1 at the same W/L (D 200/1, top 400/0.5), flip bottoms L=1: 42 % -> 8 %.
2. The p follower's gate-to-IN capacitance (W=160, its well on IN) times the VO step across the dead zone
   (0.5 V) is charge that bypasses the followers at every crossing. W=80: 0.6 %, but the loop fails at
   +100 uA slow (VO on VSS); W=100: 2.3 % (8.7 fC a crossing), slow +100 uA loop gain 1.6 dB.
Removing the 1.4 pF MOS capacitors at VO made it worse (16 %): the loop rings at the crossing.
Left: XC1 reads 0.969 of 2/pi*I_pk at 300 nA (1 % static plus 2.2 % dynamic). A sharper fix needs a
smaller VO-to-IN capacitance with the same follower drive (body to the rails costs 0.1 V at slow) or a
smaller dead-zone step (class-AB level shift between the follower gates).
Second revision (class AB: both followers at I_q with no input, each gate with its own gain stage and a zero):
the gates move about 2 n U_T ln(I_peak/I_q) at a crossing instead of the comparator's dead zone. Scratch
check (build/h-rect/tr3.sp: XC1 at 250 kHz against 25 kHz, 300 nA peak): 1.00 tt, 0.97 ss, 0.99 ff, 1.03 sf,
0.74 fs (XLIN 1.00 fs) with I_q = I_G/7; with I_G/20 (half the idle output) 0.90 tt. fs loses where the copies'
common gates (VCG, set by a diode at 0.1 of D) cannot follow a 250 kHz |x| at 100 to 300 nA.
