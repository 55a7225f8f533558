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

Run **D**: the full sign-off of both configurations (the commands of `make signoff`), run by
.ci/run on a clean clone of commit 51bff12, 2026-12-26, this machine; bpcell and trimdac drawn and extracted, the other blocks from their
schematics with estimated wiring and wells. Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C), fast
(ff, 1.98 V, 85 C), sf (1.62 V, -40 C), fs (1.98 V, 85 C); samples: fixed-seed mismatch at tt. Its
record, with every row's table: signoff/results/scrpwl.md and scrpwl_core.md.

| row | limit | worst figure (run D) | where | status |
|---|---|---|---|---|
| law conformance after trim: worst distance from the minimax (Chebyshev) line of each sign (a least-squares line reads higher: 1.18 dB at tt), on the chip bench's held levels (8 us each up to 1 uA, 3 us above), which near the knees have not settled: not a DC figure | at most 1.5 dB | 2.56 dB; 0.89 tt, 0.95 slow, 1.44 fast, 1.06 sf | fs | **missed** |
| breakpoint location after trim, samples, read on the same held levels: not a DC figure | at most 0.5 dB | 0.70 dB; 0.24 to 0.62 on the other nine | tt sample 7 | **missed** |
| breakpoint location after trim, corners, read on the same held levels: not a DC figure | at most 0.5 dB | 1.44 dB at fast, cell 1; fs unread (no knee at 316 nA); 0.23 to 0.26 elsewhere | fast, fs | **missed** |
| half-wave symmetry at +/-1 uA | at most 4 % | 1.42 % of 30 samples; 0.95 % at fs | | met |
| 250 kHz sine, 300 nA peak | at most 1 dB | 6.23 dB fs, 5.05 dB fast; 0.10 to 0.42 dB elsewhere | fs, fast | **missed** |
| 250 kHz sine, 30 uA peak | at most 1 dB | 0.30 dB | tt | met |
| sign of +/-10 nA resolved, drawn cell | at most 1 us | 1.83 us (-40 C), 2.15 us (85 C) | slow | **missed** |
| quiescent current after trim | at most 180 uA | 43.93 uA | tt | met |
| main function: best-fit zero | 49.5 to 70 nA | 61.0 nA | tt | met |
| slope of the law, every corner | 0.225 to 0.275 uA/dB | 0.282 fast, 0.279 fs; 0.231 to 0.266 elsewhere | fast, fs | **missed** |
| phase margin of every loop, IF through calsteer, at the loop bench's points: main loop +/-100 nA and +/-100 uA, replica loop 0 and +/-100 nA, cell loop (between 0 and -100 nA of IF, which the loop bench does not run, the main loop falls under 45 deg at every corner and the replica loop at tt, slow and sf) | at least 45 deg | 45.8 deg; 47.5 deg at ff 1.98 V -40 C | slow | met at the points run |
| calibration logic: failures, unknowns after reset | 0, 0 | 0, 0 | Icarus | met |
| OpenROAD flow of cal_ctrl | 0 violations, slack >= 0 | 0, 797 ns, 0.194 ns | | met |
| drawn core: DRC, LVS, extraction | clean | clean | bpcell, trimdac | met |
| bias IE over corners and crossings | within 3 % | 0.24 % | fast | met |
| output with no input | at most 0.25 uA | 0.43 uA fs, 0.32 fast, 0.251 at ff 1.62 V 85 C | fs, fast | **missed** |
| output after power-up, IREF's source stopping at VDD, against the DC solution | at most 0.375 uA | 0.009 uA | tt -40 C | met |
| +/-100 uA into IF and each reference into R_k from sources on the supply that stop 0.2 V short of their rail: shortfall | at most 0.1 dB | 0 dB at every corner and crossing; IF pin 0.51 V and R_k pins 0.44 V or more inside the rails | slow | met |
| model against transistors | within 0.3 dB | not measured: the model bench timed out at 10 min | tt | **open** |

Run D took 105 minutes on 8 cores and ended SIGNOFF OPEN for both configurations: every row that
failed stands in signoff/pending. Only **SIGNOFF PASS** is signed off.

## Commands

    make sim        # the whole circuit at typical: power-up, calibration, ramps and the law on held levels; prints its figures
    make test       # CI: the measurement code's cases (make unit), the pending list, signoff/scrpwl_core.toml
                    # whole, signoff/scrpwl.toml without its spec rows and faults (--only lock,models,rebuilt,
                    # goals), and make sim beside them (signoff sim: printed, not a sign-off); 19 to 21 min on 8 cores
    make signoff    # the full sign-off: every row, corner, sample and fault of both configurations (105 min
                    # on 8 cores, outside CI); writes signoff/results/NAME.md, which is committed
    make layout     # the drawn core, bpcell and trimdac, from layout/*.tcl into build/layout (Magic)
    make crossings  # the short benches at sf 1.98 V -40 C and fs 1.62 V 85 C (outside CI): doc/crossings.md
                    # (not run on this revision: doc/crossings.md is not written yet)

All do their own set-up on a fresh machine (`make setup`: Debian's python3-venv and patch if missing,
a virtual environment in build/venv with numpy from PyPI, the xschem netlists, the co-simulation image
of cal_ctrl). `.ci/run` is CI: it runs `make test` with a HOME of its own (19 and 21 min on clean
clones of 79f8d78 and f0e40ad, 8 cores).

## Tools the project needs

- `signoff`, the sign-off command of this machine (`signoff help`): the project's sign-off. Its last
  line is the verdict; only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the
  pending list.
- ngspice 45 with d_cosim and Icarus Verilog (ivlng), xschem, Icarus Verilog, Magic, Netgen, KLayout,
  OpenROAD with its flow in $FLOW_HOME, the sky130A kit in $PDK_ROOT, Python 3 with numpy (made by
  `make setup`).

## Repository

| folder | what |
|---|---|
| xschem/ | the leaf cells, one block a schematic: bias, calsteer, rect, trimdac, bpcell, summer |
| spice/scrpwl.spice | the top level, by hand |
| benches/ | ngspice decks and their post scripts: chip, symmetry, sine, sign, bias, headroom, loop, start-up, power-up, IF pin; the model's decks; crossings.py; results.py |
| rtl/ | cal_ctrl.sv (the SAR), its d_cosim wrapper and its self-checking bench |
| layout/ | bpcell.tcl and trimdac.tcl (Magic), cal_ctrl/ (the OpenROAD flow configuration of cal_ctrl) |
| model/ | the Python model (law from block figures, trim steps, output noise) and its command bench |
| signoff/ | the two sign-off configurations, the locked limits, the pending list, the fault patches, results/ (make signoff's record) |
| tests/ | tests of the measurement code: cases/ written here, run.py, misses (cases allowed to fail) |
| notes/ | design failures met, one a note with its cause and fix |
| doc/ | design description, design review table (design_review.rst), datasheet, crossings, plots |

## Open

signoff/pending lists every row that is not met, each with its figure, its reason and what was tried,
and what CI leaves to make signoff (ci_scope); `make test` prints it first. A sixth breakpoint for
80 dB of range is a later revision.
