# scrpwl datasheet (first cut, schematic level)

Current-mode logarithmic RSSI detector, SKY130 1.8 V devices. Every figure below comes from the
sign-off run `make test` on commit e75f4a6 (2026-12-25, this machine), simulated on the schematic
netlists (no layout is drawn yet), unless its line names another run. The plot is doc/law_tt.png,
made by doc/plots.py from that run's chip bench at tt.

## Function

    out(x) = m_lin*|x| + sum_k w*min(s_k*|x|, E_c),   k = 1..5

0.25 uA/dB over 60 dB, 100 nA to 100 uA of IF current of either sign; breakpoints at 316 nA, 1 uA,
3.16 uA, 10 uA and 31.6 uA; the ideal law's best-fit zero is 63.7 nA and its own error against that
line is 0.70 dB (31 points). A start-up calibration (cal_ctrl, a 5-bit SAR for each cell, 281 us at
1 MHz) trims each cell's threshold E_c = E_nom*(0.8 + code/80) so that its comparator changes at its
bench reference current R_k = x_k; the IF pin is steered away during it.

## Pins

| pin | kind | what |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IF | analog in | IF current, 100 nA to 100 uA peak, either sign; at +/-100 uA the pin sits 0.51 V or more inside the rails (slow, the worst corner; ifpin bench, sign-off run of 51bff12) |
| OUT | analog out | output current sourced into a 0.6 to 1.2 V load |
| IREF | bias in | 5 uA reference, sourced in from VDD; its source need not reach above VDD - 0.2 V (the bias starts by itself) |
| DUMP | analog | node that takes the steered-away currents (the bench holds it at VDD/2) |
| R1..R5 | analog in | calibration reference currents 316 nA, 1, 3.16, 10, 31.6 uA (off after DONE); at full current each pin sits 0.44 V or more under VDD, selected or not (slow, the worst corner; ifpin bench, sign-off run of 51bff12) |
| SEL1..SEL5, Tk_4..Tk_0 | digital in | from cal_ctrl: reference select, the five 5-bit trim codes |
| SIGN1..SIGN5 | digital out | to cal_ctrl: cell k's comparator, high when its input exceeds E_c |

## Characteristics

| figure | tt (1.8 V, 27 C, 0.9 V load) | slow (ss, 1.62 V, -40 C, 1.2 V) | fast (ff, 1.98 V, 85 C, 0.6 V) | limit |
|---|---|---|---|---|
| law error after trim, worse sign (dB) | 1.008 | 0.728 | 1.529 | 1.5 |
| slope of the best-fit line (uA/dB) | 0.260 | 0.238 | 0.265 | 0.225..0.275 |
| best-fit zero (nA) | 66.5 | 62.6 | 35.2 | 49.5..70 (tt) |
| worst breakpoint after trim (dB) | 0.34 | 0.27 | 0.50 | 0.5 (tt samples) |
| quiescent supply current after trim (uA) | 41.9 | 33.4 | 66.0 | 180 (tt) |
| 250 kHz sine, 300 nA peak, err (dB) | 0.11 | 4.94 | 0.59 | 1.0 |
| 250 kHz sine, 30 uA peak, err (dB) | 0.16 | 0.35 | 0.03 | 1.0 |
| rect dV_IN, +100 nA against -100 nA (mV) | 1.35 | 2.13 | 0.66 | 40 |
| worst V_DS match of the \|x\| copies at 100 uA (mV) | 35.7 | 34.7 | 34.9 | 50 |
| worst comparator loop phase margin (deg) | 52.6 | 62.5 | 50.8 | 45 |

Mismatch, fixed seeds at tt: breakpoint after trim 0.15 to 0.46 dB over 10 samples; half-wave
symmetry at +/-1 uA 0.001 to 1.04 % over 30 samples (limit 4 %). Sign of +/-10 nA at the cell's sense
node: 0.61 us at slow, -40 C and 0.51 us at 85 C (limit 1 us; the row is for the extracted cell,
which is not drawn yet). The breakpoint of cell 1 lands 0.27 to 0.34 dB below 316 nA after trim at
every corner, the other four within 0.15 dB; not yet explained.

Model (model/scrpwl_model.py, bench `model`, tt, code 16): the law composed from block figures agrees
with the whole circuit within 0.029 dB at every one of the 62 DC points (law error 0.936 dB model,
0.931 dB transistors); trim steps 0.066 to 0.165 dB a code, range -20.0 % to +19.2 % of E_c(16);
output noise 16.2 nA rms at 1 uA and 21.5 nA rms at 10 uA of input, 1 kHz to 10 MHz, that is 0.065 dB
and 0.086 dB of level.

## Not met, not built

- Law conformance at fast: 1.53 dB. rect's LVT diode bank conducts about 150 nA at V_SG = 0 when hot
  and fast, so near 100 nA every |x| copy reads about 2.2x (notes/rect-fast-leakage.md).
- 250 kHz sine at 300 nA peak at slow: 4.94 dB. The charge lost at each zero crossing in rect's
  comparator at -40 C (notes/rect-zero-crossing.md).
- The drawn breakpoint cell and trim DAC, their extraction and the sign row on the extracted cell.
