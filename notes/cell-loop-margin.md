# bpcell: the cell's loop had 21 to 35 deg, and none at 2.5 uA (slow, sf)

Seen: loop bench, cell cases, schematic with estimates (scratch deck with the bench's cell cases): worst
pm 21.1 deg (ff 1.62 V 85 C) to 34.7 (ss 1.98 V 85 C); the 2.5 uA case read -1.8 dB (slow) and -16.2 dB
(sf), VO at VSS. The extracted cell was worse: 7.6 deg (ff -40 C, E_c + 100 nA).
Cause: (1) the inverter's standing current is its own trip current, 0.8 to 3 uA: gm 20 to 40 uS into
about 10 fF on VO, a 600 MHz unity gain against the sense node's pole, gm of the on follower over
30 to 38 fF, 6 to 10 MHz at 100 nA. (2) the p follower, body on XIN, needs V_SG 0.6 V for 2.2 uA at
sf -40 C, more than XIN (0.68 V) leaves it.
Fix: the inverter's p half fed by MPS (0.1 uA from VBP) with a 100 fF reservoir MCD on vi, so its
standing current is MPS's but it still slews VO at uA; MCO (15 fF, MOS to VDD) on VO; inverter L 0.5
(less gate on XIN); the p follower W 2 with its well on VO (gate and body tied): its well leaves XIN,
forward body bias and the source-well diode sink 2.2 uA. Worst pm 58.0 deg (sf), 2.5 uA held at every
corner (19.6 dB at sf); extracted 58.2 deg; t_sign +0.07 us at -40 C, +0.09 us at 85 C (sign bench,
slow, schematic with estimates, plain ngspice).

Tried (scratch, worst of the 100 nA cases over the eight loop points; tf: ideal 20 nA step at XIN,
ss -40 C, 0.118 us before):
- a grounded capacitor on VO alone: 100 fF 30.8 deg (tf 0.238 us), 400 fF 43.5 deg (tf 0.427 us);
- inverter L 2 and L 4: 19.5 and 6.0 deg (more gain, more gate on XIN);
- pfet_01v8 for the inverter's p half: 20.5 deg at tt (41 dB of gain);
- the inverter's n half fed from VBN, p half pfet_01v8: XIN 0.56 V at sf to 1.25 V at fs, where the
  n follower has no V_DS left (x = 0 case at -7.8 dB);
- the p half fed from VBP with the p follower's body on XIN: 100 nA cases 44 to 48 deg, but 2.5 uA at
  sf -2.9 dB (XIN 0.56 to 0.66 V there);
- the p follower's drain into a 1:4 n mirror sinking from XIN: 7.9 deg (the mirror's pole, more on XIN).
Sign bench, schematic (signoff sim, no estimates on the cell): trip against the knee -0.040 / -0.047 dB
at slow -40 / 85 C (was -0.045 / -0.048), -0.094 dB at ff 1.98 V -40 C (was -0.091 in the same deck:
little margin left on sign_trip_knee there), -0.079 dB at ff 1.62 V 85 C.
