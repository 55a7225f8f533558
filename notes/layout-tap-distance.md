# layout: units too far from a tap (LU.3)

Seen: trimdac, Magic full rules: 65 errors "P-diff distance to N-tap must be < 15.0um (LU.3)" on the middle
units of the 62 um wide unit rows; the guard ring alone was the only tap.
Fix: a tap stripe (n-tap in the n-well, p-tap outside it) on local interconnect across every channel inside
a ring, joined to the ring at both ends. A stripe first put at the channel's top edge overlapped the next
row where the channel was short; it now has its own 1.2 um between the channel's two groups of tracks.
A second fault of the same pass: via pads of the last upper and first lower track were 0.13 um apart in
metal1 where a down stub and an up stub met at one x; 0.1 um more between the groups.
