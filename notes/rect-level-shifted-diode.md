# rect: |x| in a standard-V_T diode with a level-shifted gate (rejected at review)

Proposed: D a pfet_01v8 (no leakage at fs), its gate driven from its drain through an nfet source
follower whose bias grows with |x|, so that D and its copies stay saturated at every corner.
Found by the review of the design section (doc/design_review.rst, F2 to F4), by hand from device sweeps:
the gate node (D and every copy, 5.6 to 11 pF) is pulled down only by the follower's bias, so D needs
about 40 us to follow a 10 to 300 nA step; the drain node is the loop's dominant pole, leaving 4 to
16 deg of phase margin; the follower's positive bias path comes within 5 % of latching.
Fix: not built. D stays an LVT diode and the copies' drains are held at its drain (doc/design.md, R-a).
