# scrpwl_core: full sign-off, run D: the two full runs that .ci/run made on a clean clone of commit 51bff12, 2026-12-26 (105 min on 8 cores), the commands of make signoff

Written by benches/results.py, which make signoff runs, from build/signoff/scrpwl_core/report.json
and spec/table.md. Only SIGNOFF PASS is signed off; every failure of an OPEN run is in signoff/pending.

Verdict: SIGNOFF OPEN

| group | status | seconds | items |
|---|---|---|---|
| lock | n/a | 0 |  |
| drc | pass | 14 | bpcell: pass, no violation; trimdac: pass, no violation |
| lvs | pass | 2 | bpcell: pass, 67 devices and 10 ports match; trimdac: pass, 91 devices and 14 ports match |
| pex | pass | 2 | bpcell: pass, 1280 fF and 0 resistors of wiring in build/signoff/scrpwl_core/netlists/bpcell.spice; trimdac: pass, 1499 fF and 0 resistors of wiring in build/signoff/scrpwl_core/netlists/trimdac.spice |
| lef | n/a | 0 |  |
| spec | open | 1435 | the table below |
| rebuilt | n/a | 0 |  |
| goals | n/a | 0 |  |
| faults | pass | 5 | dac_unit: pass, caught by lvs:trimdac: XMU4[3] is pfet_01v8 W=4 L=4 in the schematic and W=5 L=4 in the layout; XMU3[1] is pfet_01v8 W=2 L=4 in the schematic and W=1 L=4 in the layout |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sign of +/-10 nA resolved, drawn and extracted breakpoint cell with its trim DAC, both temperature ends | at most 1 | 2.1458 | us | slow temp=85 | 1.8264 | 2.1458 | missed on the schematic |
