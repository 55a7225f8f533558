# bpcell: t_sign 2.1 us at slow once XIN is driven through the real rect

Seen: sign bench with the real rect, bias and neighbours (benches/sign.sp), ss 1.62 V -40 C: t_rise
0.86 us, t_fall 2.12 us (the previous cell, with its buffer on VO, gave 1.11 / 1.03 us in the same bench).
Cause: two parts. (1) rect's s_1 copy follows a 20 nA step of the input with a time constant near
1 us at 300 nA (the gate node of D and all its copies): XIN's current crosses the trip 0.58 us after
the step at -40 C and about 0.75 us at 85 C, whatever the cell does. (2) on the falling edge VO must
cross the whole dead zone (0.8 V at slow) before the n follower reaches E_c/128; the charge for it
(VO-to-XIN coupling of the followers, the inverter and the comparator input, plus XIN's own swing)
was about 2.5 fC, supplied by the few nA that the slow copy has moved past the trip.
Fix: p follower W 4 to 0.42 (its gate-to-well capacitance couples VO to XIN; it still sinks 1.1 uA at
VO 0.1 V at ss -40 C), n follower W 1 to 0.6, inverter L 2 to 1, comparator input W 0.42 L 0.25 (W 2 L 1
loaded VO). With an ideal 20 nA step at XIN the cell takes 0.03 us (rise) and 0.16 us (fall);
through the committed rect 0.66 / 0.86 us at -40 C and 0.92 / 0.99 us at 85 C (final netlist).
Left: at 85 C the row (1 us) is met or missed by the rect's copy speed; a larger inverter, an isolated
p-well for the n follower and a smaller replica did not help (each traded XIN capacitance for coupling).
