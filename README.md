# scrpwl: a current-mode logarithmic RSSI detector on SKY130

scrpwl is analog IP for the low-IF receiver of a narrowband radio, on the SKY130 1.8 V devices
(sky130A kit). It takes 100 nA to 100 uA of IF current of either sign and gives a dB-linear output
current (0.25 uA/dB, 1.15 uA at 100 nA to 16.2 uA at 100 uA) into a 0.6 to 1.2 V load. It full-wave
rectifies the input with a current switch comparator with nonlinear complementary feedback and shapes
it through a piecewise-linear law with five breakpoints (316 nA, 1, 3.16, 10, 31.6 uA), each a
breakpoint cell with its own 5-bit trim DAC. At power-up a SystemVerilog successive-approximation
search trims the five breakpoints. It runs from 1.62 to 1.98 V, -40 to 85 C. The specification's locked limits are
signoff/scrpwl.limits.toml (whole circuit) and signoff/scrpwl_core.limits.toml (the drawn core); the
design is described in doc/design.md.

```
 IF ──► calsteer ──IN──► rect ──s1..s5*|x|──► bpcell x5 ──Y = w*min(s*|x|, E_c)──┐
        ▲ R1..R5, SEL      └──m_lin*|x|─────────────────────────────────────────────┼──► summer ──► OUT
        │                                                                          │   (load 0.6..1.2 V)
 bias (IREF 5 uA) ──► VBN/VBNC/VBP/VBPC, IE1..5 ──► trimdac x5 ──E_c──► bpcell
 cal_ctrl.sv (d_cosim) ◄── SIGN[4:0] ── bpcell;   ──► T1..T5[4:0], SEL[4:0], DONE
```

## Results

From the sign-off run `make test` (signoff run signoff/scrpwl.toml) on commit e75f4a6, 2026-12-25,
on this machine, schematic netlists (no layout is drawn yet); its table is
build/signoff/scrpwl/spec/table.md of that run. Corners: tt (tt, 1.8 V, 27 C, load 0.9 V), slow
(ss, 1.62 V, -40 C, load 1.2 V), fast (ff, 1.98 V, 85 C, load 0.6 V); samples: fixed-seed mismatch
at tt.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| law conformance after trim, against the best-fit line | at most 1.5 dB | 1.53 dB (0.73 slow, 1.01 tt) | fast | **missed**, pending |
| stretch: law conformance at typical | at most 1.0 dB | 1.008 dB | tt | missed (stretch, gates nothing) |
| breakpoint location before trim (printed) | 0.5 dB | 1.87 dB | tt sample 3 | printed (stretch) |
| breakpoint location after trim | at most 0.5 dB | 0.46 dB | tt sample 5 of 10 | met |
| half-wave symmetry at +/-1 uA | at most 4 % | 1.04 % | tt sample 2 of 30 | met |
| 250 kHz sine, 300 nA and 30 uA peak | at most 1 dB | 4.94 dB (0.23 tt, 0.48 fast) | slow, 300 nA | **missed**, pending |
| sign of +/-10 nA resolved | at most 1 us | 0.61 us | slow, -40 C | met on the schematic; the extracted cell is not built |
| quiescent current after trim | at most 180 uA | 41.9 uA | tt | met |
| model against transistors on law error | at most 0.3 dB | 0.029 dB | tt | met |
| main function: best-fit zero, from power-up with calibration | 49.5 to 70 nA | 66.5 nA | tt | met |
| calibration logic bench: failures / outputs unknown after reset | 0 / 0 | 0 / 0 | Icarus | met |
| OpenROAD flow of cal_ctrl: violations, setup and hold slack | 0, >= 0, >= 0 ns | 0, 797 ns, 0.194 ns | slow and fast | met |
| project rows: slope 0.25 uA/dB +/-10 %; rect dV_IN <= 40 mV; V_DS match <= 50 mV; loop phase margin >= 45 deg | | 0.265 uA/dB (fast); 2.1 mV (slow); 35.7 mV (tt); 50.8 deg (fast) | | met |

The verdict of that run was SIGNOFF FAIL, before its two missed rows were entered in signoff/pending.
`.ci/run` on a clean clone of commit e50550b (the same design, with the pending list) gave the same
figures and SIGNOFF OPEN in 11 minutes on 8 cores. Only **SIGNOFF PASS** is signed off.

## Commands

    make sim        # the whole circuit at typical: power-up, calibration, ramps and DC law; prints its figures
    make test       # the tests: the measurement code's cases (make unit), then the sign-off runs that CI makes
                    # (signoff run signoff/scrpwl.toml and signoff/scrpwl_core.toml), pending list first
    make layout     # the drawn core, bpcell and trimdac, from layout/*.tcl into build/layout (Magic)
    make crossings  # the short benches at sf 1.98 V -40 C and fs 1.62 V 85 C (outside CI): doc/crossings.md

All do their own set-up on a fresh machine (`make setup`: Debian's python3-venv and patch if missing,
a virtual environment in build/venv with numpy from PyPI, the xschem netlists, the co-simulation image
of cal_ctrl). `.ci/run` is CI: it runs `make test` with a HOME of its own.

## Tools the project needs

- `signoff`, the sign-off command of this machine (`signoff help`): the project's sign-off. Its last
  line is the verdict; only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the
  pending list.
- ngspice 45 with d_cosim and Icarus Verilog (ivlng), xschem, Icarus Verilog, OpenROAD with its flow in
  $FLOW_HOME, the sky130A kit in $PDK_ROOT, Python 3 with numpy (made by `make setup`).

## Repository

| folder | what |
|---|---|
| xschem/ | the leaf cells, one block a schematic: bias, calsteer, rect, trimdac, bpcell, summer |
| spice/scrpwl.spice | the top level, by hand |
| benches/ | ngspice decks and their post scripts: chip, symmetry, sine, sign, bias, headroom, loop, start-up; the model's decks; crossings.py |
| rtl/ | cal_ctrl.sv (the SAR), its d_cosim wrapper and its self-checking bench |
| layout/ | bpcell.tcl and trimdac.tcl (Magic), cal_ctrl/ (the OpenROAD flow configuration of cal_ctrl) |
| model/ | the Python model (law from block figures, trim steps, output noise) and its command bench |
| signoff/ | the two sign-off configurations, the locked limits, the pending list, the fault patches |
| tests/ | tests of the measurement code: cases/ written here, run.py, misses (cases allowed to fail) |
| notes/ | design failures met, one a note with its cause and fix |
| doc/ | design description, design review table (design_review.rst), datasheet, crossings, plots |

## Open

signoff/pending lists what is not met or not built, each with its reason; `make test` prints it first.
Not built yet: the drawn breakpoint cell and trim DAC (Magic Tcl layout, extraction, the sign row on
the extracted cell). A later revision adds a sixth breakpoint for 80 dB of range.
