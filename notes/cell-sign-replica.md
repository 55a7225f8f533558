# bpcell: SIGN from VO could not track the knee; the first clipped-current taps were slow or imprecise

Seen: the SIGN buffer on VO tripped in the follower dead zone, which is 0.8 V wide at ss -40 C and
a few mV at ff and fs 85 C (design review R10: +5 % at ff 1.62 V 85 C). Two taps of the clipped
current were then tried in scratch decks (build/h-cell):
- a copy of rect- from the diode ND: ND carries the eight w copies' gates (several pF), so going from
  12.5 nA to 2.5 nA takes tens of us (finding F7);
- the p follower split into a sense half on a small NMOS diode kept alive by a standing bias I_b, its
  32x copy against 32 I_b + E_c/8: the decision was a 6 % difference of two 600 nA currents, and the
  copy's DIBL (LVT, L 0.5) alone held the decision node low at every input.
Fix: SIGN compares VO with RG, the gate of MRN, a replica of the n follower MNF (20x its W) carrying
I_r (about E_c/10) from a copy of EIN, so RG = XIN + V_GS of MNF at about E_c/200. VO under RG means
the n follower carries less than that: SIGN flips at x = (1 - f) E_c. The replica's current is taken
back out of XIN by an equal copy (MEG1/MEG2), so the knee stays where it was. A small NMOS pair (MC1/MC2,
W 0.42 L 0.25) with an LVT mirror load and a second stage that trips at c2 = c1 compares the two.
At sf (1.62 V, -40 C) a 16x replica read E_c/90 (trip_knee_db -0.099 dB): its drain sits 0.2 V under
MNF's (DIBL of the L 0.35 LVT device); at 20x the worst is -0.086 dB (ff 1.98 V -40 C), -0.038 dB at
slow (sign bench, code 16, scratch with the committed rect).
Also met: a single-device w copy (W 15.82 in place of eight W 1.98 units) read Y 12 % high at fast;
the unit copies were kept.
