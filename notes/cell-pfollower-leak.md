# bpcell: p follower leakage moved the trip at ff, 85 C

Seen: scratch DC sweep at ff, 1.98 V, 85 C: trip point 345 nA against E_c = 316 nA (tt and ss were 318 nA).
Cause: the p follower, pfet_01v8_lvt W 0.42 L 0.35, has so low a threshold (short and narrow) that it
conducts about 30 nA with VO at the SIGN buffer's trip point when hot and fast.
Fix: L 1 (W 0.42 kept, so its overlap capacitance to XIN is unchanged): trip 318 nA at ff 85 C.
Round 2: the slow corner needed a wide p follower (cell-slow-headroom.md): now W 4 L 0.35, with the
SIGN buffer p widened to W 3 L 4 so the trip stays off the leakage (318.3 nA at ff 85 C).
