# scrpwl design description

## Rectifier and breakpoint cell, second revision

The first cut (one VO node driving both followers; |x| in an LVT PMOS diode) met its rows at tt and
failed at the corners: the sine row at slow (4.94 dB at 300 nA peak), the law at fast (1.53 dB), an
output of 2.2 uA (fast) and 4.7 uA (fs 1.98 V 85 C) with no input, and a loop with no gain at
sf 1.62 V -40 C, +100 uA. This section is the change as written before it was built; "As built" at its
end gives where the circuit differs, and why.

### What the kit allows (single-device DC sweeps, |V_DS| = 0.5 V, body on source)

| device, W/L 200, L = 1 | V_GS at 100 nA: ff 85 C / fs 85 C | at 100 uA: ss -40 C / sf -40 C | I at V_GS = 0: ff / fs |
|---|---|---|---|
| pfet_01v8_lvt | -0.019 / -0.081 V | 0.776 / 0.830 V | 150 / 514 nA |
| pfet_01v8 | 0.599 / 0.569 V | 1.230 / 1.259 V | under 1 pA |
| nfet_01v8_lvt | 0.139 / 0.191 V | 0.567 / 0.516 V | 3.1 / 0.8 nA |
| nfet_01v8 | 0.230 / 0.273 V | 0.673 / 0.631 V | 0.5 / 0.2 nA |

(build/me/devsweep.py, scratch, run on this machine.) An LVT PMOS diode of W/L 200 carrying 100 nA
sits at V_SD = V_SG = 26 mV at fast and 9 mV at fs: deep triode. A copy at any other drain voltage
reads its current times 1/(1 - exp(-V_SD/U_T)), so to hold a copy within 2 % its drain would have to
match D's within about 1 mV at fast and 0.2 mV at fs.

### Review of the first version of this section

A fresh reviewer, given the specification, the plan and the first version of this section, broke it
with hand calculation and single-device sweeps (findings in doc/design_review.rst, F1 to F9). The
level-shifted standard-V_T diode for D cannot work: its gate node (D plus every copy, 5.6 to 11 pF) is
pulled down only by the level shifter's bias, so D needs about 40 us to follow a 300 nA step (F2), and
the drain node DD is the dominant pole of that loop, leaving 4 to 16 deg of phase margin (F3). A p gate
driven by a pfet follower cannot reach below 0.82 V at slow (F1). The LVT flip's drains 1 V apart make
the halves differ by 35 to 60 % (F5). The section below is the version that is built.

### R-a: |x| in the LVT diode, copies held at its drain

D stays a pfet_01v8_lvt diode (headroom at slow). Below about 1 uA at fast and fs it is in triode
(V_SD = V_SG = 26 mV at 100 nA, fast; 9 mV at fs), so each copy's drain is held at D's drain, G1:

- each copy (XC1..XC5, XLIN) gets a common-gate pfet_01v8 between its bottom device and its present
  limit device, all on one gate VCG, each sized to the current density of a replica diode DC;
- DC (pfet_01v8, the same density) has its source on G1 and its gate and drain on VCG, and carries a
  fixed fraction r of |x|: the n follower and the flip's output N2 are each split r : (1 - r), the
  r parts drawing from VCG, the rest from G1, so D still carries |x| and DC carries r|x|;
- then every copy's drain sits at VCG + V_SG(CG) = G1 to the CG devices' mismatch: at fast a copy moves
  about 2.4 % per mV of drain at 100 nA, so the CG devices are large (sigma of V_T about 0.5 mV); at fs
  (9 mV) the same match is 10 % per mV, which no device match reaches: fs at 100 nA stays a known risk;
- at high current at slow and sf the split parts pinch (VCG cannot go below IN), DC's current falls, VCG
  goes low and the CG devices are simply on: the copies are then what they are today (D saturated).

Each copy's CLM against D is then matched too (F9). No new loop: DC is a diode.

### R-b: class-AB followers, the p gate driven directly

The gain stage drives the p follower's gate gp, which it can take to within about 0.1 V of either rail
(F1). The n follower's gate gn is held V_AB above gp by replicas: RP, a p follower the size of MPF (gate
gp, source M, its own n-well on M, drain Q at about the level of P), and RN, an n follower the size of
MNF (gate gn, source M, its own isolated p-well on M, drain VDD, like MNF's drain near VDD at low
current); RP's drain Q sinks I_AB and drives an nfet_01v8 common-source stage that sets gn (a current
source from VDD on gn). In equilibrium RN and RP carry I_AB, so at x = 0 MNF and MPF carry I_q = I_AB
at every corner: V_AB runs from about +0.56 V (slow) to -0.22 V (fs) by itself. Both replicas see their
followers' V_DS (F8). A MIM capacitor from gp to gn carries fast moves (a MOS capacitor biased inside
-0.22 to +0.56 V sits in depletion, F8). The replica loop is a regulating loop: it gets a case in the
loop bench and a start-up case (power-up to first calibration decision within 16 us).

MNF sits in an isolated p-well on IN (deep n-well), MPF in its own n-well on IN: both bodies on their
source (F6). The gain stage's input level sets IN: it must hold the p follower's V_SD and the n
follower's V_DS at +/-100 uA at slow, sf and ff 1.62 V 85 C; this is checked on the stage's transfer at
those points, not by a trip-point window (F6).

Rival route, not built: a translinear (floating current source) class-AB driver between gn and gp,
referenced to a replica of IN, with both gates driven to near the rails.

### R-c: the flip

N1:N2 are nfet_01v8_lvt (saturated at 100 nA at fast); N2's drain is held at N1's by a high-swing
cascode pair (LVT nfet DIBL moves a copy 35 % per volt at 100 nA, F5); P stays at or under 0.57 V at slow.

### R-d: the breakpoint cell's sign and knee

SIGN is taken from the cell's clipped current rather than from VO: the cell's rect- current (E_c - s x
below the knee, drawn by the n follower through the cell's PMOS diode) is compared with a small
fraction f of E_c, so SIGN flips at s x = (1 - f) E_c, f at most 1/128 (0.07 dB under the knee).
Both compared currents are copies scaled up by M (8 to 16) so that the decision node is driven by
M f E_c, not 2.5 nA, and the decision node's swing is clamped; the SIGN tap is taken where the gate
capacitance is small (F7). The sign row (1 us at slow, -40 C and 85 C) judges it.

The breakpoint rows read each breakpoint from the law on held levels (the knee of out(|x|), where
the lines fitted on either side meet), with SIGN's trip on ramps printed beside it: on a ramp the cell's
sense node must cross the comparator's dead zone before its n follower takes over, which moved knees by
up to 3 dB at tt on a 25 us ramp. The held levels (8 us up to 1 uA, 3 us above) have not settled near
the knees either, so the law and breakpoint figures are not DC figures.

### Bias

IE1..IE5 within +/-3 % over corners (the first cut moved -7.2 %/+5.6 %): every unit of the IE path is
cascoded on both sides (W 1 L 1 unit cascodes), and VBPC's diode is W 1 L 6, sized for slow
(notes/bias-ie-cascodes.md). rect's I_G comes from VBP (0.42/2), no new pins.

VBNC comes from MPC, a copy of VBP, whose current passes the cascode MNAC on VBNC: the block also rests
with no current. A start-up senses that state: MSN (gate IREF, which a source that stops at VDD leaves
near VDD while the block is dead) pulls SU low, and MSI (pfet, gate SU) feeds VBNC until MNAC and MNRC
conduct; then MSP, a copy of MPA, holds SU within 10 mV of VDD and MSI is off (under 1 fA), so it adds
no loop to the live block (notes/bias-startup.md).

### calsteer

Every steering switch is an LVT transmission gate (pfet L 0.35, nfet L 0.15) sized to at most 25 uA/um
of its current: IF W 4, R5 W 1.5, R1..R4 W 0.42, the DUMP side as the IN side, two fingers with IN or
DUMP on the shared drain. The pins sit near mid-supply, where a standard-V_T pair is near threshold at
slow (notes/calsteer-if-switch.md).

### As built

| part | written above | as built (xschem/rect.sch, xschem/bpcell.sch) | why (notes/) |
|---|---|---|---|
| DC's current | split followers, r part from VCG | XR, a 0.1 copy of D with its own common gate, into an n mirror that sinks it from VCG; D 1.1x wide; MBY (gate VBN) carries XR's share where DC runs out of V_SG | the split pinned VCG at IN (rect-split-follower.md) |
| gain stage | one stage, n gate V_AB above gp | two equal stages from IN, A to GP and B to GN; the replica loop trims GN only (MG, 28 units of the Q diode, against I_G from VBP) | one stage lost the loop at -100 uA ff/fs (rect-gain-stage.md, rect-idle-gain-stage.md) |
| compensation | MIM from gp to gn | a zero on each gate: high-po 47 um (about 270 kohm) in series with 3 pF MIM | 60 to 80 deg at +/-100 nA; a plain capacitor gave 35 to 45 deg (rect-gain-stage.md) |
| followers | the sizes of the first cut | MPF LVT 160/0.35, MNF 40/0.5, replicas RP and RN the same sizes; gain stages' nfets 0.42/4 | a 6x wider MPF (960/0.35, RP at 1/6, 6 pF zeros) gave 22 dB at +100 uA sf but lost the 250 kHz sine at 300 nA (6.5 to 7.7 dB): reverted (rect-loop-gain-sf.md) |
| start-up | none | 0.3 pF MIM from VCG to VSS, and MSS (senses D without a common gate), MSN (2x XR) and MSU (pulls VCG down while XR is dead) | rect came up dead at slow and sf (rect-vcg-startup.md) |
| flip | high-swing cascode on N2 | N2 0.95x N1 (self-cascoded LVT), which trims its drain 1 V above P to 1 to 3 % | halfwave_symmetry rows met at tt (0.14 %) |
| wells | the kit's junctions | capacitors of the kit junctions' capacitance at 0.9 V reverse (rect); bpcell keeps the kit diode on the p follower's well | the junction models conduct near zero bias and stall DC at nA nodes (rect-well-junction-model.md) |
| SIGN | rect- against f E_c, copies scaled by M | VO against RG, the gate of MRN, a 20x replica of the n follower at about E_c/10; MEG returns the replica's current to XIN | the current taps were slow or imprecise (cell-sign-replica.md) |
| cell loop | not written | inverter's p half fed from MPS (0.1 uA) with a reservoir MCD, MOS capacitor MCO on VO, inverter L 0.5, p follower W 2 with its well on VO | 21 to 35 deg and no hold at 2.5 uA (cell-loop-margin.md) |
| nd sink | not written | a standing sink of about E_c/8 on the rect- diode node (MSK1/MSK2) and its w copy into A (MSW1/MSW2) | a saturated cell's Y crept up for tens of us (bp-slow-offset.md) |

### What is judged, and where

| figure | bench | row |
|---|---|---|
| sine err_db, 300 nA and 30 uA peak | sine | sine_average, every corner |
| law_err_db after trim | chip | law_conformance, every corner |
| output with no input | headroom | project row, at most 0.25 uA, every corner |
| copy errors at 100 nA, 1 uA, 100 uA | headroom | project row, at most 25 nA output-referred |
| DC loop gain at +/-100 uA | loop | project row, at least 20 dB at slow and sf |
| phase margin of the main loop (+/-100 nA, +/-100 uA) and of the replica loop (0, +/-100 nA), IF through calsteer; not run between 0 and -100 nA, where both fall lower | loop | loop_stability |
| main loop crossover at 100 nA; phase margin at x = 0 | loop | printed |
| SIGN trip against Y's knee | sign | project row, within 0.1 dB |
| power-up to a live rect (XC1 at 300 nA in), and its time | startup | project rows, every corner |
| IE1..IE5 against IREF/16 | bias | project row, within 3 %, every corner |
| the whole circuit from 0.1 us and 200 us ramps and after 10 us off, IREF from a source that stops at VDD: output at 1 uA against its DC solution | powerup | project rows, within 0.375 uA, every corner, tt and ff at -40 C, ss 1.8 V 27 C |
| +/-100 uA into IF and each reference's full current into R_k from sources on the supply whose current falls to zero over the last 0.2 V: their shortfall; the pins' voltages from ideal sources | ifpin | project rows, within 0.1 dB, every corner |
| each of the rows above at ff 1.62 V 85 C, ff 1.98 V -40 C, ss 1.98 V 85 C | the same | project rows (names end in the crossing) |

## Estimated wiring and wells (blocks not drawn)

Every schematic net other than VDD and VSS carries a capacitor to VSS for its wiring, until the block is
drawn:

    C_w = 0.3 fF per device terminal on the net + 0.05 fF per um of route,
    route = 5 um per terminal + the widest device on the net (um)

(metal 1 over field, about 0.05 fF/um with fringe). Each follower whose body is not VSS or VDD carries its
well: in rect (both followers and both replicas) as a capacitor of the kit junctions' capacitance at 0.9 V
reverse (p-well to deep n-well 0.264 fF/um2 + 0.314 fF/um; n-well to substrate 0.039 fF/um2 +
0.678 fF/um), since in ngspice 45 the kit's junction models conduct near zero bias and stall the DC
solution at nA nodes; in bpcell the p follower's n-well on VO as the kit's diode
sky130_fd_pr__model__parasitic__diode_ps2dn (VO sits well above zero bias there). A well's area is
(W + 2 um)(L + 2 um) and its perimeter 2(W + L + 4 um) for one device.

Both kinds of estimate carry `lvs_ignore=open`: `make netlist` writes build/xschem/CELL.spice with them
(simulation) and build/xschem/lvs/CELL.spice without them (`set lvs_ignore 1`, for LVS). A drawn block
is simulated from its extraction, so its estimates drop out with its layout key.
