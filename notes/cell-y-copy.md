# bpcell: Y copy 3 % high, then 8 % low

Seen: scratch DC law at tt. Y saturated at 2.585 uA against w*E_c = 2.500 uA.
Cause: Y's pfet_01v8_lvt copy of the A diode sat at V_SD 1.25 V (SUM at 0.55 V) against the diode's 0.68 V;
LVT pfets at L 2 gain about 3 % per 0.5 V here (DIBL). A pfet_01v8 cascode on VBPC then gave 2.30 uA:
its V_SG near 1 V at 2.5 uA left the copy only 0.27 V of V_SD.
Fix: MY L 4 and a pfet_01v8_lvt cascode W 1 L 0.5 on VBPC, which holds MY's V_SD near the diode's V_SG;
saturated Y is now 1.9 nA low at tt.
