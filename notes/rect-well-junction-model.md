# rect: the kit's well junctions stall ngspice's DC solution at nA nodes

Seen (ngspice 45, sky130A continuous models): with sky130_fd_pr__model__parasitic__diode_pw2dn (and ps2dn) on
rect's IN and replica nodes, .op converged to states that break KCL by microamps (a follower carrying 6 uA
with nothing to feed it), and a transient started from such a point showed 1.3 uA through the p-well
junction. Alone, a pw2dn of 105 um2 driven by a 1 nA current source sits at -76 uV (about 13 uS; ps2dn
240 um2: 1 nA at -10 mV, 100 nA at -0.34 V), while the same junctions driven by a voltage show no current at
-0.9 V: their reverse current is not monotonic near zero bias.
Fix: the followers' and replicas' wells are capacitors of the kit junctions' capacitance at 0.9 V reverse
(p-well to deep n-well 0.264 fF/um2 + 0.314 fF/um, n-well to substrate 0.039 fF/um2 + 0.678 fF/um, fitted
to AC runs of the kit diodes), with lvs_ignore=open. Any block with a kit junction on a nA node has the
same hazard.
