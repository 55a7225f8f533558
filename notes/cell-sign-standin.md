# sign bench: the stand-in stage starved when cold

Seen: sign bench at tt, -40 C: the bisection did not bracket the trip; isrc = 500 nA put only 248 nA
into XIN.
Cause: the stand-in's series pfet_01v8 W 8 L 1 on VBP carries 316 nA with its source only about 0.07 V
below VDD (VBP is set by W 4 L 1 at 1.25 uA), so the LVT copy W 100 L 0.5 above it works in triode and
passes much less than isrc when cold.
Fix (bench): bisection range 150 nA to 3 uA of isrc, and the trip - 10 nA and trip + 10 nA levels are
found as XIN currents (bisection on the XIN ammeter), so the step is 20 nA at XIN whatever the copy gain.
Open: rect's real s_1 stage needs its common-gate gate below VBP to give its copy V_SD.
A first deck also lost its figures across analyses (vectors made after the first op went with its plot);
they are now made before the first analysis.
