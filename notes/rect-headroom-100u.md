# rect: loop lost at +100 uA at slow, and nearly at tt

Seen (DC and loop bench): at +100 uA the p follower's drain P sat at the flip diode's V_GS (0.71 V ss), above
IN, because the inverter's trip fell from 0.83 V (tt) to 0.65 V (ss). VO ran to VSS: loop gain -60 dB, pm 0.
At ss the followers alone needed 0.80 + 0.79 V of VO swing (p 40/0.5, n 20/0.5 with body effect) on 1.62 V.
Cause: a skewed inverter (strong standard pfet 8/1) trips near VDD - |V_Tp|, which falls at ss just where the
p side needs it high; and the n follower's body effect (V_SB = IN) cost 0.11 V of V_GS at 100 uA.
Fix: inverter p = pfet_01v8_lvt 2/8 against nfet_01v8 0.42/8, so the trip sits near VDD/2 (0.80 ss, 0.95 tt,
1.10 fast) in the window between the flip and D; n follower 40/0.5 with body = IN (isolated p-well, deep
n-well in layout): 100 uA at V_GS 0.64 V ss; p follower 160/0.5 (0.70 V ss); flip bottoms 40 x 8/2.
Result (signoff sim): pm 53.7 tt, 62.4 slow, 53.2 fast; at ss +100 uA VO = 0.085 V, loop gain 6.4 dB (low).
Second revision: gain stages drive the gates directly, one each (rect-gain-stage.md). loop bench DC gain at
+100 uA: 22 dB ss, 3 dB sf (the p follower's gate reaches 0.07 V at sf: the IN window of two LVT pfet V_SG at
100 uA on 1.62 V is about closed); -100 uA: 34 dB ss, 41 dB sf, 12 dB ff, 7 dB fs.
