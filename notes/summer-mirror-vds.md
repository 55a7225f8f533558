# summer: LVT mirrors lose 10 %/V of V_DS

**Seen.** First cut of `summer` (simple NMOS diode at SUM, NMOS copy with one cascode on the bias
block's VBNC, PMOS wide-swing cascode on a fixed gate): gain 1.10 at 0.5 uA falling to 0.91 at 16 uA
(tt), 0.88 at 16 uA at slow. Run: build/me/sum_t.sp, DC sweep of the SUM current 0.5-20 uA, output
into the corner's load voltage.

**Cause.** nfet_01v8_lvt W=4 L=1 copies move by about 10 % per volt of V_DS (the same bench sweeping a
copy's drain from 0.15 to 1.2 V: 0.89 to 1.33 at 100 nA), so a copy whose drain sits 0.2-0.4 V away
from its diode's is off by several percent, and differently at each current. On the PMOS side, a
fixed cascode gate left the reference cascode in triode at low current (a sub-threshold V_SG of 0.3 V
leaves no window between the two saturation limits).

**Fix.** Wide-swing cascode mirrors on both sides, each bottom pair seeing the same drain voltage:
NMOS MN0/MN1 under MN0C/MN1C on a local VNC (MNBC, an LVT diode at 1.25 uA, so VNC tracks the LVT
cascodes over corners); PMOS MP0/MP1 long (W=2 L=2) so their V_SG sits above the cascode window, under
MP0C/MP1C on a local VPC (MPB, LVT W=2 L=2 at 1.25 uA). Gain now 1.027 at 0.5 uA, 1.009-1.016 from
2 to 20 uA at tt; 0.998 to 0.978 at slow with the 1.2 V load. The remaining 2.7 % at 0.5 uA (tt) is
MP0C near triode at the lowest current; it is a gain error at the bottom of the law (about 0.1 dB).
