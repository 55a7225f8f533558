# layout: wiring on the sense node and the comparator slowed SIGN (bpcell)

Seen 1 (bpcell before its freeze, SIGN from the inverter): t_sign_us 2.10 at slow, -40 C (0.61 on the
schematic), sign bench on the extracted bpcell and trimdac.
Cause: XIN carried 203 fF of wiring, 148 fF of it the p follower's own n-well, drawn as a ring the cell's
full width, and tracks that ran the cell's width to the trunks.
Fix: each well's ring spans only its own rows; every row ends at the right, next to the trunks, with the
sense node's devices last: XIN 32 fF, t_sign_us 0.875.

Seen 2 (frozen bpcell, SIGN from the replica comparator), core-only sign deck (the stand-in of rect's s_1
stage and the bias diodes, trimdac and bpcell alone): t_sign_us 1.49 at slow, -40 C against 0.41 on the
schematic with estimated wiring. Taking one net's extracted capacitors out at a time: RG 1.49 -> 0.73,
VO -> 0.86, XIN -> 0.91, c2 (the comparator's first stage) -> 1.04.
Cause: 22 to 33 fF on each of XIN, VO, RG, c1, c2, c3 (estimates 2 to 5 fF): the follower's n-well row
sat between the comparator's p and n halves, so their trunks crossed two well gaps, and the sensitive nets
had neighbouring tracks and trunks (c1-c2 and c2-c3 11 fF each, the second stage's Miller capacitance).
Fix: the p follower's island moved under the n follower (the comparator's halves now one well gap
apart), and XIN, VO, RG, c1, c2, c3 and SIGN never on neighbouring tracks or trunks (a quiet net or an
empty place between two of them): t_sign_us 0.680 at -40 C and 0.653 at 85 C. Wider tracks (0.8 um
pitch) alone gave 1.12.
