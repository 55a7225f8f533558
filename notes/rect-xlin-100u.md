# rect: XLIN 1 to 11 % off at 100 uA

Seen (headroom bench, copy_err_pct_100u, XLIN against 0.0366 |x|): tt 1.37 %, slow 9.95, sf 11.2, fast 5.50,
fs 6.17 (row at most 0.64 % at every corner).
Cause, two parts (scratch DC, per device):
- drain: XLIN's common gate MLC (LVT 20/1) holds XLIN's top drain MLU at VCG + 0.47 V: 0.95 V at fs against
  G1 = 1.60 V, so XLIN's top (LVT, L=0.5) sees 0.65 V more V_SD than D's and its DIBL lowers the bottom's
  drain 25 mV (MLA 1.798 V against DA 1.824 V): +6 % at fs, +5.5 % fast. At ss MLU sits 0.11 V above G1
  (0.94 against 0.83 V): the copy reads low.
- reference: at +100 uA ss/sf D carries 1.04 |x|, not 1.1 |x|: XR's standard-V_T common gate starves (XR
  0.084 |x|) once DC has no V_SG left (VCG at 0.08 V), and N2 is 0.95 of N1. XLIN can read at best 0.944 there.
Tried (scratch DC, XLIN/(0.0366|x|) at +100 uA / -100 uA):
- MLC as pfet_01v8 at DC's density (3 x 8.78/1 in series): fs 0.997 / 0.995, 1.07 at 100 nA (was 4.96);
  ss 0.823 / 0.850 (was 0.900 / 0.932). One 8.78/1: fs 1.013, ss 0.845; two in series: fs 1.005, ss 0.834.
- MLT (XLIN top) at L=1 (29.28/1): fs 0.896, ss 0.783.
- MLC LVT 60/1: fs 1.065, ss 0.905.
Not fixed: a common gate that holds MLU at G1 at fs starves at ss, where G1 is 0.83 V and VCG cannot go under
0.08 V. It needs XLIN's drain held at G1 by a bias that keeps working at ss 100 uA (a common gate of LVT
density, biased by its own LVT replica diode from G1) and D's share held at 1.1 |x| there (XR's common gate).
