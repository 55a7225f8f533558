# bpcell: Y(0) = 64 nA at fast (ff, 1.98 V, 85 C)

Seen: scratch DC law (build/h-cell2/dc.tpl), x = 0: Y = 53 to 64 nA at fast, 14 nA tt, 7 nA ss.
Cause: the A diode MD sat on A, so at x = 0 (almost no current in MD) A rode up to VDD - 0.23 V at
fast. The w copy of rect- (MRW, LVT L 4) then worked at V_SD 0.23 V, out of saturation: 2.5 % weak
against its diode MRD at V_SD 0.37 V (copy ratio against V_SD, build/h-cell2/dev.tpl: -4 % at 0.2 V,
-2 % at 0.25 V, +0.6 %/0.1 V above 0.4 V at L 4, 0.15 %/0.1 V at L 8). MD, as large as MRD, carried
the 50 nA deficit at that V_SG, and MY copied it 6 % high (its V_SD 1 V against 0.23 V).
Fix: an nfet_01v8 common gate MCG (W 1 L 1, gate on VDD) between MD (now on its own node nb) and A.
A stays at least a body-effected V_GS below VDD, so MRW is saturated; at x = 0 MRW is the stronger,
A rises, MCG cuts off and Y(0) is its leakage. MRD, MRW, MD and MY at L 8 (MRW exactly 7.91/8 each,
no oversize), MYC W 2. Y(0) = 1.2 nA tt, 6.8 nA ss, 0.5 nA ff; Y error -10..+1 tt, -17..+7 ss,
-13..+5 ff nA over 0..2.5 uA.
