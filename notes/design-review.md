# Review table: the findings of the plan's design review and their tests here

The findings are those of the design review of the plan (shared design-review.md, R1 to R7) and the
second review of the plan filed as issue 5 (case 1). Each has its test or run in this project and the
result of the sign-off run `make test` on commit e75f4a6 (2026-12-25, this machine, schematic netlists;
figures from build/signoff/scrpwl/report.json of that run). "Met" means the row passed in that run;
a pending row stands in signoff/pending with its reason.

| finding | fix in the design | test here | result |
|---|---|---|---|
| R1 comparator stack does not fit in 1.62 V | LVT followers and D, p follower's body on its source (the sense node; rect's n follower too, which needs an isolated p-well in layout), inverter trip near VDD/2 at every corner (rect: pfet_01v8_lvt 2/8 over nfet_01v8 0.42/8) | row rect_dvin (benches/headroom.sp, every corner); benches/loop.sp prints the DC loop gain beside pm_deg; row sine_average at slow | rect_dvin met: 1.35 / 2.13 / 0.66 mV (tt / slow / fast) against 40; loop pm met, 50.8 deg worst (fast), DC loop gain printed (slow +100 uA keeps only 1.6 dB: noted in notes/rect-headroom-100u.md); sine_average at slow 300 nA **missed, 4.94 dB** against 1 dB: pending (notes/rect-zero-crossing.md) |
| R2 large s_1 copy loads cell 1's sense node | each cell copy leaves rect through its limit/common-gate device (pfet_01v8 W=2 L=4 on VBPC) | benches/sign.sp feeds XIN through a copy of rect's s_1 stage (D, MK1B/MK1T, MK1L) | sign_time met on the schematic: 0.61 us at slow -40 C, 0.51 us at 85 C (row 1 us); the drawn, extracted cell is not built yet (pending: drawn_cell) |
| R3 negative half never trimmed or tested | |x| in one PMOS diode D; the p side through one 1:1 NMOS flip; every copy from D | chip bench: ramps and staircase of both signs, every figure the worse sign; sine bench: DC law of both signs (ramp of -iamp to +iamp) | law and breakpoints reported as the worse sign; halfwave_symmetry met, 1.04 % worst of 30 samples (row 4 %); breakpoint_after_trim met, 0.46 dB worst of 10 samples |
| R4 100 uA mirror chain without drain-voltage match at slow | self-cascoded LVT D and copies (bottoms see the same V_SD), flip bottoms held by an LVT top | row rect_vds_match (benches/headroom.sp, every corner) | met: 35.7 / 34.7 / 34.9 mV (tt / slow / fast) against 50 |
| R5 sign bench started inside the dead zone | trip found by bisection on SIGN in the same run; held at trip - 10 nA for 5 us, stepped to trip + 10 nA and back, worse edge | benches/sign.sp as built | met on the schematic (see R2); the trip is read at XIN with an ammeter, so the +/-10 nA is at the sense node whatever the copy gain |
| R6 undecided SIGN writes an unknown into a trim code | bridges at the corner's rails (out_undef 0, thresholds 0.45 and 0.55 VDD); cal_ctrl registers sign twice and keeps a bit only on a definite 1 | logic bench (rtl/tb_cal_ctrl.sv): x and late sign edges inside the undecided band, no trim bit ever x; fault sar_decision (signoff/faults/sar_decision.patch copies the sign into the bit) | logic_bench 0 failures, logic_reset 0; the fault is caught (262 failures in the patched copy) |
| R7 IF current at power-up upsets the trim | calsteer steers IF to DUMP while any SEL is set, break-before-make (cross-coupled NOR pair) | chip bench keeps a 30 uA 250 kHz sine on IF through the whole calibration | breakpoint_after_trim met (0.46 dB worst of 10 samples, 0.27 dB at tt); codes and breakpoints printed |
| Issue 5, case 1: the sine row's err_db had no formula | err_db = \|mean(out) - mean(DC law over the same waveform)\| / (0.25 uA/dB), at both amplitudes: the level-error reading of every law figure, not a ratio | benches/sine_post.py | as defined; sine_average figures above |

Design failures met on the way are the other notes in this folder, one a failure with its cause and fix.
