# rect: main loop gain 2.8 dB at +100 uA sf

Seen (loop bench, sf: LVT pfets slower and nfets faster than at ss, 1.62 V, -40 C): gain_p100u 2.8 dB (row at
least 20 dB); slow 22 dB.
At +100 uA GP sat at 0.07 V (headroom bench gp_p100u_v), where gain stage A's nfet (0.42/4) is in triode: the
stage's gain there is 1.7 (inverter alone, DC sweep at sf: 1.7 at GP = 0.07 V, 18 at 0.15 V, 59 at 0.2 V).
Cause: the IN window closes at sf. At -100 uA IN must stay under G1 = VDD - V_SG(D) (0.78 V at sf) by the n
follower's V_DS; at +100 uA IN must sit V_SG(MPF) (0.67 V at 160/0.35) above a GP the stage can still drive.
VDD - V_SG(D) - V_SG(MPF) is 0.10 V at sf against 0.20 V at ss: both are LVT pfets, slower at sf than at ss,
while the stages' trip (0.71 V sf, 0.78 V ss) falls at sf with the faster nfet.
Tried (scratch loop deck, three copies of the bench's circuit; sf gain at +100 uA / -100 uA, ss at -100 uA):
- stage nfets 0.42/8 (trip up 40 mV): 7.2 / 25 dB; with MPF 320: 12.8 / 36.8; 0.42/12: 14.3 / 23.2; 0.42/16
  took -100 uA below 0 dB (n follower without V_DS).
- MPF and its replica RP at 640 (4x) with 0.42/8: 19.6 / 36.8 dB, but the extra 2 pF on GP left -4 deg at
  -100 nA sf; the n follower at 160 (4x) left 14 deg there.
- MPF 960 with RP at 160 and MG 56 or 84 units: the Q node slowed, replica loop 25 deg at x = 0.
- B's nfet longer than A's (trip under A's): I_q fell to 0.6 nA at tt (B then sinks I_G at no input).
Fix: MPF 960/0.35 (V_SG at 100 uA sf about 60 mV lower), RP kept at 160 (1/6), RN at 240 = 6x the n follower
(40/0.5), so the product of the two ratios is 1 and I_q = I_RP as before; stage nfets 0.42/6 in both A and B;
CZ and CZN 6 pF (2 x 75/20 MIM). MPF's n-well (1.4 pF on IN) and RN's p-well (on AB) cost phase: with 3 pF and
RN 480 (n follower 80) the loop bench gave 28.7 deg (main) and 31.2 deg (replica) at -100 nA sf.
Loop bench: sf gain_p100u 22.1 dB, gain_n100u 40.1, pm_rect_deg 56.3 (was 2.8 / 41.1 / 48.0); slow 40.4 /
33.0 / 56.2 (was 22.1 / 37.7). Scratch loop deck at tt, fast, fs: main loop pm 53 to 74 deg at +/-100 nA and
x = 0, replica loop 60 to 75 deg.
Cost: V_AB (GN - GP at no input) falls by the wider followers' V_GS, so gain stage B, held under its own output
level, sources more into GN and I_q rises at fs and fast (scratch, with RN 480 and the n follower at 80: 18.7 nA
at fs against 14.2). Headroom bench against the XC5 change alone: fs idle_out_ua 0.506 (0.426), copy_err_na_100n
45.2 (15.5); fast 0.359 (0.317), 55.9 (37.7); fs 1.62 V idle 0.323 (0.256), fast 1.62 V 0.298 (0.251); tt, slow,
sf within 0.006 uA and 3 nA. At -100 nA the p follower still carries I_q^2/|x|, which the flip adds to D. MPF's
gate area is 6x (336 um2): the charge at a zero crossing grows with it (rect-zero-crossing.md); the sine bench
was not run.
The higher trip costs loop gain at -100 uA on 1.62 V with fast nfets (GN nearer VDD): scratch loop deck, fast 1.62 V
6.1 -> 1.9 dB, fs 1.62 V 1.7 -> -2.5 dB (loop bench pm_n100u 0 there: |T| stays under 1); no row judges the
gain there, but the ff_1v62_85c crossing judges its phase margin.
Chip bench at fast after the change: law_err_db 1.49, bp1_post_db 1.41, slope_ua_db 0.285; with the XC5 change
alone (no loop fix) 1.45, 1.41, 0.285, so the loop fix does not move them. Both differ from the 1.32 dB, 0.61 dB
and 0.281 read before the XC5 change; that run was not repeated here, so the cause is not isolated.
Reverted: with the wide p follower and 6 pF zeros the 250 kHz sine at 300 nA read 6.5 to 7.7 dB at every corner
(sign-off run of commit 0760a0b; mean output 0.51 uA against 2.41 uA of DC law at tt); the same bench with the
rect before the change reads 0.44 dB at tt. rect is back at the XC5 change alone; sf +100 uA keeps about 3 dB.
