# calsteer: the IF and reference pins above VDD at full current

Seen: the whole circuit at DC (benches/ifpin.sp), codes 16. At +100 uA the IF pin sat at 1.724 V at
slow (VDD 1.62 V), 1.673 V at sf and 1.615 V at tt (VDD 1.8 V); a source on VDD whose current falls to
zero over the last 0.2 V put in 55 uA at slow (if_pin_loss 5.19 dB; 3.95 sf, 0.19 tt, 1.42 at ff
1.62 V 85 C). R5's pin needed 1.643 V at slow to pass 31.6 uA, selected or dumped (ref_pin_loss 3.85 dB
at slow, 2.26 at sf), so cell 5 was trimmed against a short reference. Every other bench drives IF and
R_k from ideal sources, which go above VDD unseen; the headroom and loop benches injected at IN.
Cause: the steering switches were minimum standard-V_T transmission gates (IF W 1, R_k W 0.42, L 0.15).
With IN near 0.78 V at 1.62 V both halves sit near threshold at ss -40 C: the nfet has 0.84 V of V_GS
with its body 0.78 V under its source, the pfet's body is on VDD. The drop grows faster than the
current: 0.94 V at 100 uA, and 0.24 V already at 316 nA through R1's switch.
Tried: the IF switch 8x wider, standard V_T (pin 1.229 V at slow: 0.39 V from VDD, 8x the junction on
IN). Taken: every steering switch LVT (pfet L 0.35, nfet L 0.15), sized to at most 25 uA/um: IF W 4,
R5 W 1.5, R1..R4 W 0.42, the DUMP side as the IN side; two fingers with IN or DUMP on the shared drain.
Single pairs at slow, 0.78 V on the far side: LVT W 4 drops 0.32 V at 100 uA, standard W 4 0.54 V.
After (ifpin bench, signoff sim, schematics): at +/-100 uA the IF pin keeps at least 0.51 V from its
rail and every reference pin 0.44 V from VDD (both at slow); if_pin_loss and ref_pin_loss 0 dB at every
corner and crossing. The loop bench now feeds IN through calsteer: worst margin 45.80 deg at slow (46.36
with the old switches in the same bench), 47.47 at ff 1.98 V -40 C. Sine (0.10 to 0.42 dB at tt, slow,
sf; fast and fs as before, 5.05 and 6.23 dB at 300 nA) and symmetry (at most 0.95 %, fs) hold.
