# sine bench: the DC law read zero after the sine's transient

Seen (sine bench with its law from .dc sweeps of IF, tt): mean_law_ua 0.0006 against mean_out_ua 2.05 at
300 nA peak; the DC output was 15 nA at 300 nA. The same .dc run alone (no transient before it) gave the
live law (3.67 uA at 300 nA).
Cause: rect's second DC state (VCG latched high, every copy off; rect-vcg-startup.md). After the transient,
ngspice's DC solutions (gmin stepping at every point) fell into it; a .nodeset on VCG alone did not help.
Fix: the bench runs its two .dc sweeps first, then the transient; the .nodeset on VCG stays as a guard. The
post script also read the sweep variable as the current (fixed: the IF current is the second column).
