Design review table
===================

Every finding of the reviews held on the design, with the fix (or the reason for none), the test or run
that covers it, and its result. R1 to R7 are the findings of the review of the architecture before any
circuit was drawn; R8 to R15 of the review of the first cut at the corners; F1 to F9 of one fresh
reviewer's reading of the rectifier and breakpoint-cell revision (doc/design.md, "Rectifier and
breakpoint cell, second revision"), found by hand calculation and single-device sweeps of the kit's
models. Severity: *high* breaks a row of the specification, *medium* moves a figure by a sizeable part
of its limit, *low* a margin or a reading.

Runs named in the result column: **[A]** the sign-off run of commit 0760a0b (``.ci/run`` on a clean
clone, this machine, 2026-12-25: ``signoff run signoff/scrpwl.toml`` and ``signoff/scrpwl_core.toml``,
bpcell and trimdac extracted, the other blocks from their schematics); **[B]** the sine, headroom, start-up and
loop benches re-run (``signoff sim``, one corner each) after rect's wide p follower of [A] was reverted. The
whole sign-off was not re-run after the revert. Unmet rows stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - R1
     - comparator stack does not fit in 1.62 V (slow, sine at 300 nA)
     - high
     - LVT followers and D; each follower's body on its source (MNF in an isolated p-well, MPF in its own n-well); two gain stages drive the follower gates directly
     - row rect_dvin every corner and crossing (headroom); loop bench DC gain rows; sine_average at slow
     - rect_dvin met at every corner: 0.6 (slow) to 22 mV (fs) [A]; sine_average: see R8
   * - R2
     - large s_1 copy loads cell 1's sense node
     - medium
     - each cell copy leaves rect through a common-gate pfet on VCG
     - sign bench drives cell 1 through rect's real copy XC1 (rows sign_time, sign_time_drawn)
     - sign_time missed: 1.99 us (-40 C) and 2.36 us (85 C) at slow on the drawn cell [A, core]; pending
   * - R3
     - negative half never trimmed or tested
     - high
     - \|x\| in one diode D, the p half through one N1:N2 flip, every copy from D
     - chip bench: ramps and staircase of both signs, worse sign; sine DC law of both signs; halfwave_symmetry rows
     - halfwave_symmetry met: 1.21 % worst of 30 samples, 0.87 % worst corner (fs) [A]
   * - R4
     - 100 uA mirror chain without drain-voltage match at slow
     - medium
     - self-cascoded LVT D and copies, common gates on VCG holding each copy's drain at D's
     - row rect_vds_match every corner (headroom)
     - rect_vds_match met: 48.2 mV worst (sf) [A]
   * - R5
     - sign bench started inside the dead zone
     - medium
     - trip found by two DC sweeps in the same run; held at trip - 10 nA for 5 us, stepped to trip + 10 nA and back, worse edge
     - sign bench as built
     - sign bench as built; sign_time missed (R2)
   * - R6
     - undecided SIGN writes an unknown into a trim code
     - high
     - bridges at the corner's rails; cal_ctrl registers SIGN twice and keeps a bit only on a definite 1
     - logic bench (x and late SIGN edges); fault sar_decision
     - logic_bench 0 failures, logic_reset 0 [A]; fault sar_decision caught [A]
   * - R7
     - IF current at power-up upsets the trim
     - high
     - calsteer steers IF to DUMP while any SEL is set, break-before-make
     - chip bench keeps a 30 uA 250 kHz sine on IF through the calibration
     - chip bench as built; codes at every corner printed, none at 0 or 31 [A]
   * - R8
     - rectifier cannot follow 250 kHz at 300 nA when cold (4.94 dB at slow)
     - high
     - class-AB followers with a replica-set standing current; less capacitance on VO, IN and G1; two gain stages
     - sine_average at every corner (sf and fs are corners); loop bench prints the crossover at 100 nA
     - sine_average missed at 300 nA: 6.5 to 7.7 dB at every corner with the wide p follower [A]; after its revert 0.44 dB tt, 0.86 dB slow, 5.06 dB fast, missed [B]; 30 uA met, 0.25 dB worst [A]
   * - R9
     - leakage at hot fast-PMOS corners lifts the floor and saturates cell 1
     - high
     - copies' drains held at D's drain (common gates on VCG set by the diode DC); standing current ratio-set by replicas
     - row rect_idle every corner and crossing; law_conformance at fast and fs
     - rect_idle missed at fs (0.43 uA [B]) and fast (0.36 [A]); law_conformance at fast 1.47 dB met, at fs 2.59 dB missed [A]
   * - R10
     - calibration trims the comparator's trip, not the law's knee
     - high
     - SIGN from a replica of the n follower at a small fraction of E_c (bpcell)
     - row sign_trip_knee every corner and crossing; breakpoints read from the law (chip bench)
     - sign_trip_knee met at every corner and crossing: -0.094 dB worst (fast) [A]; breakpoints read from the law: see R15
   * - R11
     - rect loop collapses at +100 uA when the p side is weak (sf)
     - high
     - gain stages drive the p gate to near either rail; rule becomes DC loop gain at least 20 dB
     - rows rect_loop_gain_pos and rect_loop_gain_neg at slow and sf (loop bench)
     - rect_loop_gain_pos 22 dB at sf with the wide p follower [A]; reverted for R8: 2.76 dB at sf [B], missed (pending)
   * - R12
     - copy gains at slow far outside the 1 % budget
     - medium
     - drain-matched copies (common gates on VCG), longer XC5 and XLIN stacks
     - rows rect_copy_100n, rect_copy_1u, rect_copy_100u every corner (headroom)
     - rect_copy rows: 100 nA met at slow and fs [B], missed at tt (31 nA), fast; 1 uA missed at slow (59) and sf (68); 100 uA missed everywhere (1.4 to 11 %) [A]; pending
   * - R13
     - bias IE moves -7.2 %/+5.6 % over corners
     - medium
     - every unit of the IE path cascoded on both sides, VBPC diode W 1 L 6
     - row bias_ie every corner and crossing (bias bench); trim codes printed by the chip bench
     - bias_ie met: -0.18 % to +0.24 % over corners and crossings [A]
   * - R14
     - block benches use ideal stand-ins and loads; no wire loads or wells
     - medium
     - benches instantiate the bias block from a bench IREF, the cells, DACs and summer as loads; estimated wiring and wells on every schematic net (doc/design.md)
     - headroom, loop, sign, startup and bias benches as built
     - benches as built; every row runs among the real neighbours
   * - R15
     - breakpoint 1 lands 0.27 to 0.34 dB low after trim
     - medium
     - breakpoints read from the law on held levels (not settled near the knees: not DC figures); SIGN's trip set near Y's knee (R10)
     - breakpoint_after_trim and its corner row (chip bench)
     - breakpoint_after_trim_corners: 0.29 (tt), 0.29 (slow), 0.22 (sf) met; 1.43 dB at fast (breakpoint 1) missed; fs unread (no knee at 316 nA) [A]; breakpoint_after_trim: 1.34 dB worst of 10 samples, missed [A]
   * - F1
     - a p gate driven by a pfet follower cannot reach below 0.82 V at slow
     - high
     - gain stage B drives the p follower's gate GP directly
     - headroom prints gp_p100u_v; rect_loop_gain_pos at slow and sf
     - gp_p100u_v printed by headroom; rect_loop_gain_pos see R11
   * - F2
     - level-shifted diode's gate node (5.6 to 11 pF) slews for about 40 us on a 300 nA step
     - high
     - route not built: D stays an LVT diode, copies' drains held at its drain
     - none (not built)
     - not built
   * - F3
     - level-shifted diode's drain node is the loop's dominant pole: 4 to 16 deg
     - high
     - route not built
     - none (not built)
     - not built
   * - F4
     - level shifter's positive bias path within 5 % of latching
     - high
     - route not built
     - none (not built)
     - not built
   * - F5
     - LVT flip's drains 1 V apart: halves differ 35 to 60 %
     - high
     - N2 self-cascoded at 0.95x N1, which trims its drain 1 V above P to 1 to 3 % (the cascode pair was not built)
     - halfwave_symmetry rows; fault flip_ratio
     - halfwave_symmetry met (R3); fault flip_ratio (N2 narrowed 21 %): 9.6 % at tt in the patched copy, caught
   * - F6
     - followers' bodies and IN's level at +/-100 uA at 1.62 V
     - medium
     - bodies on their sources; IN's level checked on the stage's transfer
     - headroom prints vin_pos_mv, vin_neg_mv, vsd_mpf_mv, vds_mnf_mv; rect_dvin
     - vin_pos_mv, vin_neg_mv, vsd_mpf_mv, vds_mnf_mv printed; rect_dvin met (R1)
   * - F7
     - SIGN decision node driven by 2.5 nA; tap on a large gate
     - medium
     - compared currents scaled up; SIGN tap on a small gate
     - sign_time rows
     - sign_time missed (R2): the time is rect's copy, not the decision node
   * - F8
     - replicas must see their followers' V_DS; a MOS capacitor between the gates sits in depletion
     - medium
     - replicas RN, RP at their followers' drain levels; two gain stages, one a gate, with a zero each, in place of the MIM from GP to GN
     - loop bench replica case (loop_stability); rect_idle
     - replica loop's margin within pm_rect_deg: 52.8 (fast) to 58.5 deg (fs) [A], 47.95 deg at sf after the revert [B]; rect_idle see R9
   * - F9
     - copies' channel-length modulation not matched to D
     - low
     - common gates hold each copy's drain at D's
     - rect_copy rows (headroom)
     - rect_copy rows (R12)

   * - P1
     - bias rests with no current from power-up when IREF's source stops at VDD (slow, sf, -40 C)
     - high
     - start-up MSN, MSP, MSI on VBNC (notes/bias-startup.md)
     - powerup rows; fault no_startup
     - met, at most 0.010 uA (sign-off run of b495ee7)
   * - P2
     - IF pin above VDD at +100 uA at slow, R5's at 31.6 uA: calsteer's switches near threshold mid-supply
     - high
     - LVT switches sized by current (notes/calsteer-if-switch.md)
     - ifpin rows; fault narrow_if_switch
     - met, pins 0.44 V or more inside the rails, at slow (sign-off run of 51bff12)
   * - P3
     - IF source capacitance above 0.5 pF
     - medium
     - none in the circuit; datasheet limits the source
     - loop bench, 1 pF, tt and fs, on 54e2bb4
     - replica loop 42.8 deg (tt, no input), main loop 39.8 deg (fs, -100 nA)
