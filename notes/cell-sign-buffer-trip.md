# bpcell: SIGN flipped 12 % above E_c

Seen: first cut, tt: trip point 355 nA against E_c = 316 nA (DC sweep of the XIN current).
Cause: the SIGN buffer (both pfet_01v8 and nfet_01v8, W 0.42 L 2) tripped at VO = 0.69 V. The VO dead zone
(both followers off) is about XIN - 0.1 V to XIN + 0.5 V at tt, 0.72 to 1.32 V; at VO = 0.69 V the LVT
p follower already sinks about 40 nA, so SIGN flipped only once the XIN current exceeded E_c by that much.
Fix: buffer p made pfet_01v8_lvt W 1 L 4 (n: nfet_01v8 W 0.42 L 4), which puts its trip near 0.9 V, inside
the dead zone. The sign bench now reads the trip 0.02 to 0.06 % above E_c at tt and slow.
