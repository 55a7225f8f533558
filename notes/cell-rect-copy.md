# bpcell: Y was 56 to 64 nA at x = 0

Seen: scratch DC law at tt, Y(0) = 65 nA, then 29 nA (target under 25 nA).
Cause: at x = 0 the w copy of rect- must cancel the w copy of E_c at node A. The A diode then carries
almost nothing, so A rides high and the copy units see a smaller V_SD than the rect- diode: 1.7 % weak
(LVT pfet, L 2). The w copy of E_c was also 0.5 % strong, from the DIBL of its L 0.5 cascode at A.
Fix: rect- diode, its copies and the A diode all L 4, the A diode the same size as the rect- diode (so A
sits near ND where rect- is large), NMOS cascodes L 1, and the copy units 0.76 % wider than 7.91/8.
Y(0) = 16 nA, law within -17..+16 nA at tt. At ff 85 C Y(0) was still 64 nA: fixed in round 2, see cell-y0-fast.md
(the copy units are now exactly 7.91/8, the A diode is on nb behind the common gate MCG).
