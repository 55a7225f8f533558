# sign bench: 3 min 46 s a run once the real neighbours were in

Seen: benches/sign.sp with bias, calsteer, rect, five DACs and cells and the summer: one operating
point costs about 2 s (gmin stepping from scratch each time), and the three bisections made 67 of them.
Fix: the trip from two DC sweeps of the R1 current (25 nA steps, then 0.5 nA steps over the bracket,
SIGN interpolated at VDD/2; each point starts from the last), the +/-10 nA levels interpolated on the
fine sweep's XIN current: 1 min 20 s a run.
