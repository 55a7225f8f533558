# scrpwl datasheet

Current-mode logarithmic RSSI detector, SKY130 1.8 V devices. Every figure below comes from run D
unless its line names another run: the full sign-off of both configurations (the commands of `make
signoff`), run by .ci/run on a clean clone of commit 51bff12, 2026-12-26, this machine (records in
signoff/results/), with bpcell and trimdac drawn and extracted and the other blocks
from their schematics with estimated wiring and wells. Run D ended SIGNOFF OPEN: scrpwl is not signed
off, and the rows it misses are named as missed below. The plot doc/law_tt.png is made by doc/plots.py
from run D's chip bench at tt.

## Function

    out(x) = m_lin*|x| + sum_k w*min(s_k*|x|, E_c),   k = 1..5

0.25 uA/dB over 60 dB, 100 nA to 100 uA of IF current of either sign; breakpoints at 316 nA, 1 uA,
3.16 uA, 10 uA and 31.6 uA.

**Law error** is read against the best-fit line of each sign: the minimax (Chebyshev) line of out
against 20*log10(|x|) over that sign's 31 staircase points (benches/lawfit.py); the error is the worst
distance from it, in dB of the line's slope, and the worse sign is given. A least-squares line reads
higher (chip bench, run D: 1.18 dB at tt against 0.89). **The points are held levels, not DC points:**
the chip bench (benches/chip.sp) holds each point 8 us up to 1 uA and 3 us above (28 us for the first)
and averages the output over the last 40 % of the hold. Near the knees the output has not settled in
that time, so the law error, slope, zero and breakpoint figures below are not DC figures. The ideal
five-breakpoint law alone is 0.70 dB against its minimax line (31 points), with its zero at 63.7 nA.

**Calibration.** cal_ctrl (rtl/cal_ctrl.sv, synthesisable SystemVerilog) trims each cell's threshold
E_c = E_nom*(0.8 + code/80), code 0..31, with a 5-bit successive-approximation search, cell 1 to 5 in
turn: SEL_k steers reference R_k into the rectifier in place of IF (IF goes to DUMP), and cell k's
SIGN decides each bit. Reset sets every code to 16 and SEL to 0. With a 1 MHz clock DONE rises 273 to
281 us after reset is released (run D, five corners). **Reset timing:** every sign-off run holds
cal_ctrl's reset until 160 us after the end of a 10 us supply ramp (benches/chip.sp), so the figures
here hold for release at least 160 us after the supply is up. Rect's copy XC1 stays within 5 % of its
final value from 8.6 us after the ramp at worst (rect_start_time, fs). A release 5 us after the ramp
was run once, at slow, on commit ada0a13, before calsteer's switches were resized (codes 14 12 9 7 6,
law 0.94 dB; notes/bias-startup.md); it is not signed off.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| IF source | a current with 100 Mohm and at most 0.5 pF to VDD/2 (the benches' source): the loop margins here hold for it at the loop bench's points only (see the loop row under Characteristics). A larger capacitance takes loops under 45 deg: with 1 pF, rect's replica loop at tt with no input reads 42.8 deg (49.3 with 0.5 pF) and its main loop at fs with -100 nA 39.8 deg (51.4); loop bench with 1 pF, signoff sim at tt and at fs on commit 54e2bb4, whose circuits are run D's |
| OUT load | voltage 0.6 to 1.2 V |
| IREF | 5 uA sourced in from VDD |
| calibration clock | 1 MHz |

## Pins

| pin | kind | what |
|---|---|---|
| VDD, VSS | supply | |
| IF | analog in | IF current, 100 nA to 100 uA peak, either sign; at +/-100 uA the pin sits 0.51 V or more inside the rails (slow, the worst corner; ifpin bench) |
| OUT | analog out | output current sourced into the load |
| IREF | bias in | 5 uA reference; its source need not reach above VDD - 0.2 V (the bias starts by itself) |
| DUMP | analog | node that takes the steered-away currents (the benches hold it at VDD/2) |
| R1..R5 | analog in | calibration reference currents 316 nA, 1, 3.16, 10, 31.6 uA (off after DONE); at full current the highest pin voltage is VDD - 0.44 V, selected or not (slow, the worst corner; ifpin bench) |
| SEL1..SEL5, Tk_4..Tk_0 | digital in | from cal_ctrl: reference select, the five 5-bit trim codes |
| SIGN1..SIGN5 | digital out | to cal_ctrl: cell k's comparator, high when its input exceeds E_c |

## Characteristics

Corners: tt (1.8 V, 27 C, 0.9 V load), slow (ss, 1.62 V, -40 C, 1.2 V), fast (ff, 1.98 V, 85 C,
0.6 V), sf (sf, 1.62 V, -40 C, 1.2 V), fs (fs, 1.98 V, 85 C, 0.6 V). **Bold**: the limit is missed.

| figure | tt | slow | fast | sf | fs | limit |
|---|---|---|---|---|---|---|
| law error after trim, minimax line, worse sign, on held levels, not DC (dB) | 0.89 | 0.95 | 1.44 | 1.06 | **2.56** | 1.5 |
| slope of the best-fit line (uA/dB) | 0.266 | 0.234 | **0.282** | 0.231 | **0.279** | 0.225..0.275 |
| best-fit zero (nA) | 61.0 | 56.3 | 70.9 | 55.5 | 78.7 | 49.5..70 (tt) |
| worst breakpoint after trim, read from the law on held levels, not DC (dB) | 0.26 | 0.23 | **1.44** | 0.24 | **unread** | 0.5 |
| trim codes, cells 1..5 | 18 17 16 14 14 | 14 12 10 7 6 | 18 18 17 16 14 | 14 12 10 6 5 | 14 15 17 16 14 | |
| quiescent supply current after trim (uA) | 43.9 | 39.6 | 50.4 | 40.6 | 49.6 | 180 (tt) |
| output with no input (uA) | 0.19 | 0.23 | **0.32** | 0.18 | **0.43** | 0.25 |
| 250 kHz sine, 300 nA peak (dB) | 0.42 | 0.10 | **5.05** | 0.23 | **6.23** | 1.0 |
| 250 kHz sine, 30 uA peak (dB) | 0.30 | 0.25 | 0.24 | 0.22 | 0.16 | 1.0 |
| output at +1 uA against -1 uA (%) | 0.19 | 0.45 | 0.40 | 0.27 | 0.95 | 4 |
| rect dV_IN, +100 nA against -100 nA (mV) | 1.3 | 0.9 | 7.8 | 1.0 | 14.1 | 40 |
| worst loop phase margin at the points run, below (deg) | 49.3 | 45.8 | 54.5 | 47.6 | 51.4 | 45 |
| shortfall of +/-100 uA into IF and of each reference (dB) | 0 | 0 | 0 | 0 | 0 | 0.1 |

The loop row is the worst over the loop bench's points only (benches/loop.sp): rect's main loop at
+/-100 nA and +/-100 uA, its replica loop at 0 and +/-100 nA, and bpcell's comparator loop at four
inputs, IF through calsteer with no SEL set. It is not the worst over the input: between 0 and -100 nA
of IF, which the loop bench does not run, the main loop falls under 45 deg at every corner, and the
replica loop at tt, slow and sf (runs at -10 and -30 nA outside the sign-off, not recorded here).

The "unread" breakpoint at fs: the - sign's law has no step in slope near 316 nA, so the knee cannot
be read. The zero's limit and the quiescent current's apply at tt; the other corners' figures are
printed by the chip bench.

Crossings (run D): ff 1.62 V 85 C: output with no input **0.251 uA** (missed), loop margin 51.3 deg;
ff 1.98 V -40 C: loop margin 47.5 deg, 300 nA sine 0.28 dB; ss 1.98 V 85 C: loop margin 55.2 deg.

Mismatch, fixed seeds at tt: the worst breakpoint after trim is 0.24 to 0.70 dB over 10 samples and
**misses 0.5 dB** in two (0.70 dB, cell 2 of sample 7; 0.62 dB, cell 3 of sample 3); output at +1 uA
against -1 uA 0.015 to 1.42 % over 30 samples (limit 4 %).

Sign of +/-10 nA at cell 1, through rect's copy, on the drawn and extracted cell with its trim DAC, at
slow: 1.83 us at -40 C and 2.15 us at 85 C, **missing the 1 us limit** at both.

Power-up with IREF from a source that stops at VDD (0.1 us and 200 us ramps, and after 10 us off):
the output at 1 uA in lies within 0.009 uA of its DC solution at every corner run (limit 0.375 uA).

Model (model/model_bench.py): **not measured** in run D; the bench did not finish within its 10
minutes, so the model's agreement with the transistors (limit 0.3 dB) is open.

## Not met

signoff/pending gives each missed row with its cause and what was tried:

- law conformance at fs; the slope at fast and fs;
- breakpoint location after trim at fast and fs, and in two of the ten mismatch samples;
- the 250 kHz sine at 300 nA peak at fast and fs;
- sign of +/-10 nA within 1 us on the drawn cell, at slow;
- output with no input at fast, fs and ff 1.62 V 85 C;
- the model against the transistors: not measured;
- rect's internal rows of the design review: copy errors at 100 nA, 1 uA and 100 uA, and the main
  loop's DC gain at sf, +100 uA.
