# rect: DC fed by a split of the followers pins VCG at IN (second revision, R-a as written)

Seen (scratch DC, build/h-rect/gen.py): with the n follower split r : (1 - r), its r part drawing from VCG, VCG
cannot go below IN: at ss and tt, where DC (pfet_01v8) needs more V_SG than G1 - IN leaves, the r part
conducts backwards and holds VCG near IN, so every common gate's source sits above G1 and the copies are
squeezed (XC1 0.63 of |x| at 100 nA ss). A split N2 pinches the same way at +100 uA and the flip then loses
a few % of its gain.
Fix: DC's current comes from XR, a 0.1 copy of D with its own common gate, through an n mirror (MRM:MRS) that
sinks it from VCG; N2 and the n follower are whole. D then carries 1.1 |x| (its W is 1.1x the copies'
reference). Where DC runs out of V_SG (ss/sf, high current) MBY (gate VBN) carries XR's share from G1 so D
still carries the same share.
Left: at 100 uA ss/sf the common gates' V_SG (standard V_T, DC's density) leaves XR and the copies about
0.3 V less V_SD than D, XR reads low and the copies read 7 to 10 % low there (XLIN -10 % ss).
