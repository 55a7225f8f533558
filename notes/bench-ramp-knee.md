# chip bench: breakpoints read on a ramp moved up to 3 dB

Seen (chip bench at tt, knees read with lawfit.knee on the post-trim log ramps, 100 nA..100 uA in 50 us):
the down ramps read every knee 2.3 to 3.2 dB low, the up ramps 0.0 to 1.6 dB high; SIGN's trips on the
same ramps sat within 0.2 dB.
Cause: on a falling ramp a cell's sense node must integrate the difference current across its
comparator's dead zone (about 0.1 pC) before its n follower takes over, and Y stays at w E_c meanwhile:
at 44 nA/us past the knee that is about 2 us, a 3 dB lag on that ramp. Up and down do not cancel.
Fix: the law and the breakpoints are read on held DC levels (the staircase after trim; its points on
either side of each breakpoint before trim); ramps are kept for SIGN's trip only, printed beside.
Open: after a staircase step the output still creeps 10 to 50 nA over the last 0.6 us of a 3 us dwell
(1 to 20 uA, tt), so the DC reading carries a settling error of up to about 0.2 dB.
