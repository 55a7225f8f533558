# bpcell: VO at VSS above 1 uA at slow (ss, 1.62 V, -40 C)

Seen: scratch DC law, ss -40 C: VO fell to 0.2 mV at XIN 2.5 uA and XIN rose to 1.03 V (the loop
let go of the sense node); the n follower had 0.1 to 0.16 V of V_DS.
Cause: the p follower, pfet_01v8_lvt W 0.42 L 1, needs more V_SG than XIN (0.72 V) to sink 2.2 uA
when cold; L 1 had been taken against its leakage at ff 85 C (cell-pfollower-leak.md).
Fix: p follower W 4 L 0.35 (VO 0.185 V above VSS at 2.5 uA), n follower W 1 L 0.35 (VO 0.198 V under
VDD at x = 0), and the SIGN buffer p W 3 L 4 so SIGN trips high in the dead zone, where the wide
p follower's leakage at ff 85 C does not reach: trip 318.3 nA at ff (318.0 tt and ss) with an ideal
316 nA E_c. MRD W 8 L 8 keeps ND 0.135 V above XIN at x = 0, ss -40 C (W 4 L 8 gave 0.097 V).
Left: the n follower V_DS is still only 0.135 V at ss -40 C; t_sign at slow -40 C rose from 0.155 to
0.306 us (the wider followers); at E_c code 31 the margins are a little smaller (not run).
