# sign bench: every DC point through gmin stepping, 24 min a corner on the drawn core

Seen: signoff sim of the sign bench, slow: 112 dynamic gmin steppings at -40 C on the schematic (11 min),
every point of the trip and knee sweeps; on the extracted core about 13 s a point (over 24 min).
Cause, as far as found: rect under signoff's ngspice set-up (.spiceinit with ngbehavior=hsa). With the
bias block alone (rect off) no point needs gmin stepping; with rect and ideal bias every point does, even
for 0.01 nA steps of the R1 current or 5 uV of VDD, and Newton from the last point cycles (itl2 2000: no
convergence); the same deck without ngbehavior=hsa needs it at 2 of 6 analyses. Taking out any one of
rect's MPF, MRN, MRP, MG, MN1B, MN1T, RZ or RZN restores it (MIP2, MDB, MDT: fewer; the other 54 devices:
no change); a plain resistor for RZ, 1 Gohm on RZ, KLU, spice3 gmin stepping or source stepping do not.
Transient op converges on rect alone but had not finished the full deck in 10 min. No floating node in
the extracted cells (every net has a drain or source). The cause inside rect (its two loops sharing GN)
is open.
Fix (bench): the sweeps are short: the coarse trip sweep covers -3 % to +3.5 % of the R1 current that
puts E_c into XIN (3 nA steps, from the first operating point; the old 100 nA..1 uA sweep only if that
does not bracket), the fine one 0.5 nA over the bracket: 31 DC points where there were 109. Same figures
(slow -40 C, schematic, plain ngspice): trip 311.9295 nA, knee 313.1653 nA, t_sign 1.2275 us.
The drawn core's sign run at slow (both temperatures, -j2) now takes 9.5 min: 34 gmin steppings at about
13 s each, then the transient. Under 3 min needs the cause in rect found.
