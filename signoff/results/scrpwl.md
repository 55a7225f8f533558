# scrpwl: full sign-off, run D: the two full runs that .ci/run made on a clean clone of commit 51bff12, 2026-12-26 (105 min on 8 cores), the commands of make signoff

Written by benches/results.py, which make signoff runs, from build/signoff/scrpwl/report.json
and spec/table.md. Only SIGNOFF PASS is signed off; every failure of an OPEN run is in signoff/pending.

Verdict: SIGNOFF OPEN

| group | status | seconds | items |
|---|---|---|---|
| lock | n/a | 0 |  |
| logic | n/a | 0 |  |
| liberty | n/a | 0 |  |
| arcs | n/a | 0 |  |
| reference | n/a | 0 |  |
| spec | open | 5752 | the table below |
| rebuilt | n/a | 0 |  |
| goals | n/a | 0 |  |
| faults | pass | 558 | sar_decision: pass, caught by spec:logic_bench: 262 (at most 0) at tt; no_startup: pass, caught by spec:bias_powerup_cold: 6.6059 uA (at most 0.375) at fast temp=-40; 2 values from 6.5211 to 6.6059, 2 outside; flip_ratio: pass, caught by spec:halfwave_symmetry_corners: 13.3841 % (at most 4) at slow; 5 values from 11.814 to 13.384, 5 outside; narrow_if_switch: pass, caught by spec:if_pin_loss: 5.1902 dB (at most 0.1) at slow; 5 values from 0 to 5.1902, 3 outside |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC law, 100 nA to 100 uA, after trim, worst deviation from the best-fit line | at most 1.5 | 2.5646 | dB | fs | 0.8895 | 2.5646 | missed on the schematic |
| stretch: DC law after trim within 1 dB at typical | at most 1 | 0.8895 | dB | tt | 0.8895 | 0.8895 | met on the schematic (stretch) |
| printed: worst breakpoint location error of the five, before trim | at most 0.5 |  | dB |  |  |  | not measured (stretch) |
| worst breakpoint location error of the five, after trim, every mismatch sample | at most 0.5 | 0.7046 | dB | tt sample 7 | 0.2449 | 0.7046 | missed on the schematic |
| worst breakpoint location error of the five, after trim, read from the law, at every corner | at most 0.5 |  | dB |  |  |  | not measured |
| output at +1 uA against -1 uA DC input, every mismatch sample | at most 4 | 1.424 | % | tt sample 7 | 0.015458 | 1.424 | met on the schematic |
| output at +1 uA against -1 uA DC input, at every corner | at most 4 | 0.95065 | % | fs | 0.19224 | 0.95065 | met on the schematic |
| 250 kHz sine at 300 nA and 30 uA peak: averaged output against the DC law averaged over the same waveform | at most 1 | 6.2327 | dB | fs iamp=300n | 0.1043 | 6.2327 | missed on the schematic |
| sign of +/-10 nA resolved, extracted breakpoint cell, both temperature ends | at most 1 | 2.1458 | us | slow temp=85 | 1.8264 | 2.1458 | missed on the schematic |
| supply current after trim with no input, from a transient | at most 180 | 43.93 | uA | tt | 43.93 | 43.93 | met on the schematic |
| DC law error curve of the model against the transistors, worst point, same trim codes | at most 0.3 |  | dB |  |  |  | not measured |
| whole circuit from power-up with its calibration: input current where the best-fit law crosses zero | at least 49.5, at most 70 | 61.04 | nA | tt | 61.04 | 61.04 | met on the schematic |
| whole circuit from power-up with its calibration: slope of the best-fit law, 0.25 uA/dB within 10 % | at least 0.225, at most 0.275 | 0.28177 | uA/dB | fast | 0.23125 | 0.28177 | missed on the schematic |
| phase margin of every feedback loop (each comparator, with each follower conducting, at low and high current, and any regulating amplifier) | at least 45 | 45.804 | deg | slow | 45.804 | 54.525 | met on the schematic |
| self-checking bench of the calibration logic around a model of the cells | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing, DRC and antenna violations of the calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 797.15 | ns | tt | 797.15 | 797.15 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.194 | ns | tt | 0.194 | 0.194 | met |
| rect: input node voltage at +100 nA against -100 nA DC (design review R1) | at most 40 | 14.08 | mV | fs | 0.856 | 14.08 | met on the schematic |
| rect: worst V_DS difference of an unclipped \|x\| copy from its reference at \|x\| = 100 uA (design review R4) | at most 50 | 48.154 | mV | sf | 37.589 | 48.154 | met on the schematic |
| rect: output with no input, its copies through the cells and the summer (design review R8) | at most 0.25 | 0.42624 | uA | fs | 0.18469 | 0.42624 | missed on the schematic |
| rect: worst output-referred error of an unclipped copy at \|x\| = 100 nA, both signs | at most 25 | 37.692 | nA | fast | 11.634 | 37.692 | missed on the schematic |
| rect: worst output-referred error of an unclipped copy at \|x\| = 1 uA, both signs | at most 25 | 68.408 | nA | sf | 8.8438 | 68.408 | missed on the schematic |
| rect: XLIN's error at \|x\| = 100 uA, worst sign; 0.64 % is 25 nA at the output (17/16 x 0.0366 x 100 uA) | at most 0.64 | 11.242 | % | sf | 1.3708 | 11.242 | missed on the schematic |
| rect: DC loop gain of the main loop at +100 uA | at least 20 | 2.7583 | dB | sf | 2.7583 | 22.143 | missed on the schematic |
| rect: DC loop gain of the main loop at -100 uA | at least 20 | 37.729 | dB | slow | 37.729 | 41.061 | met on the schematic |
| rect from a supply ramp with 316 nA in: XC1 at 100 us (a dead state reads near 0) | at least 250 | 302.63 | nA | sf | 302.63 | 323.62 | met on the schematic |
| rect from a supply ramp: time until XC1 stays within 5 % (the calibration starts 160 us after the ramp) | at most 50 | 8.5937 | us | fs | 2.951 | 8.5937 | met on the schematic |
| the whole circuit from 0.1 us and 200 us supply ramps and after 10 us off, IREF from a source that stops at VDD: output at 1 uA in against its DC solution (0.375 uA is 1.5 dB of the law) | at most 0.375 | 0.0048 | uA | slow | 0.0001 | 0.0048 | met on the schematic |
| as bias_powerup, at -40 C | at most 0.375 | 0.009 | uA | tt temp=-40 | 0.0015 | 0.009 | met on the schematic |
| as bias_powerup, ss at 1.8 V, 27 C | at most 0.375 | 0.0011 | uA | slow temp=27 vdd=1.8 | 0.0011 | 0.0011 | met on the schematic |
| bpcell: SIGN's trip against the knee of Y, code 16, through rect's copy (design review R10) | at least -0.1, at most 0.1 | -0.094497 | dB | fast | -0.094497 | -0.027714 | met on the schematic |
| bias: each IE output against IREF/16 in its circuit (design review R13) | at least -3, at most 3 | 0.2364 | % | fast | -0.181 | 0.2364 | met on the schematic |
| the whole circuit: +/-100 uA into IF from a source on VDD or VSS whose current falls to zero over the last 0.2 V before its rail, its shortfall | at most 0.1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| the whole circuit: each reference's full current into R_k, SEL_k set, from a source on VDD as for IF, its shortfall | at most 0.1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| every feedback loop's phase margin, ff at the low supply, hot | at least 45 | 51.307 | deg | fast vdd=1.62 | 51.307 | 51.307 | met on the schematic |
| rect's input voltage at +100 nA against -100 nA, ff at the low supply, hot | at most 40 | 10.987 | mV | fast vdd=1.62 | 10.987 | 10.987 | met on the schematic |
| rect's output with no input, ff at the low supply, hot | at most 0.25 | 0.25145 | uA | fast vdd=1.62 | 0.25145 | 0.25145 | missed on the schematic |
| SIGN's trip against the knee of Y, ff at the low supply, hot | at least -0.1, at most 0.1 | -0.077524 | dB | fast vdd=1.62 | -0.077524 | -0.077524 | met on the schematic |
| IE against IREF/16, ff at the low supply, hot | at least -3, at most 3 | 0.084426 | % | fast vdd=1.62 | 0.084426 | 0.084426 | met on the schematic |
| as bias_powerup, ff at the low supply, hot | at most 0.375 | 0.001 | uA | fast vdd=1.62 | 0.001 | 0.001 | met on the schematic |
| every feedback loop's phase margin, ff at the high supply, cold | at least 45 | 47.468 | deg | fast temp=-40 | 47.468 | 47.468 | met on the schematic |
| rect's input voltage at +100 nA against -100 nA, ff at the high supply, cold | at most 40 | 0.97 | mV | fast temp=-40 | 0.97 | 0.97 | met on the schematic |
| rect's output with no input, ff at the high supply, cold | at most 0.25 | 0.19615 | uA | fast temp=-40 | 0.19615 | 0.19615 | met on the schematic |
| SIGN's trip against the knee of Y, ff at the high supply, cold | at least -0.1, at most 0.1 | -0.082723 | dB | fast temp=-40 | -0.082723 | -0.082723 | met on the schematic |
| IE against IREF/16, ff at the high supply, cold | at least -3, at most 3 | 0.16761 | % | fast temp=-40 | 0.16761 | 0.16761 | met on the schematic |
| every feedback loop's phase margin, ss at the high supply, hot | at least 45 | 55.219 | deg | slow temp=85 vdd=1.98 | 55.219 | 55.219 | met on the schematic |
| rect's input voltage at +100 nA against -100 nA, ss at the high supply, hot | at most 40 | 2.092 | mV | slow temp=85 vdd=1.98 | 2.092 | 2.092 | met on the schematic |
| rect's output with no input, ss at the high supply, hot | at most 0.25 | 0.16402 | uA | slow temp=85 vdd=1.98 | 0.16402 | 0.16402 | met on the schematic |
| SIGN's trip against the knee of Y, ss at the high supply, hot | at least -0.1, at most 0.1 | -0.052191 | dB | slow temp=85 vdd=1.98 | -0.052191 | -0.052191 | met on the schematic |
| IE against IREF/16, ss at the high supply, hot | at least -3, at most 3 | 0.19723 | % | slow temp=85 vdd=1.98 | 0.19723 | 0.19723 | met on the schematic |
| 250 kHz sine at 300 nA peak, ff at the high supply, cold | at most 1 | 0.2828 | dB | fast iamp=300n temp=-40 | 0.2828 | 0.2828 | met on the schematic |
| as bias_powerup, ss at the high supply, hot | at most 0.375 | 0.0017 | uA | slow temp=85 vdd=1.98 | 0.0017 | 0.0017 | met on the schematic |
| as if_pin_loss, ff at the low supply, hot | at most 0.1 | 0 | dB | fast vdd=1.62 | 0 | 0 | met on the schematic |
| as ref_pin_loss, ff at the low supply, hot | at most 0.1 | 0 | dB | fast vdd=1.62 | 0 | 0 | met on the schematic |
| as if_pin_loss, ff at the high supply, cold | at most 0.1 | 0 | dB | fast temp=-40 | 0 | 0 | met on the schematic |
| as ref_pin_loss, ff at the high supply, cold | at most 0.1 | 0 | dB | fast temp=-40 | 0 | 0 | met on the schematic |
| as if_pin_loss, ss at the high supply, hot | at most 0.1 | 0 | dB | slow temp=85 vdd=1.98 | 0 | 0 | met on the schematic |
| as ref_pin_loss, ss at the high supply, hot | at most 0.1 | 0 | dB | slow temp=85 vdd=1.98 | 0 | 0 | met on the schematic |
