* scrpwl: current-mode logarithmic RSSI detector, top level (hand-written; blocks as in doc/design.md).
* IF current in (100 nA to 100 uA, either sign), dB-linear current OUT sourced into a 0.6-1.2 V load.
* Leaves (xschem, netlisted into build/xschem): bias, calsteer, rect, trimdac, bpcell, summer.
*
* Ports: supplies; the IF pin; the output; the bench reference IREF (5 uA sourced in from VDD);
* DUMP, the low-impedance node that takes steered-away currents (a bench source near the input's
* voltage); R1..R5, the calibration reference currents; SEL1..SEL5 from cal_ctrl; SIGN1..SIGN5 to
* cal_ctrl; Tk_4..Tk_0, the 5-bit trim code of cell k (Tk_4 the MSB).
.subckt scrpwl VDD VSS IF OUT IREF DUMP R1 R2 R3 R4 R5 SEL1 SEL2 SEL3 SEL4 SEL5
+ SIGN1 SIGN2 SIGN3 SIGN4 SIGN5
+ T1_4 T1_3 T1_2 T1_1 T1_0 T2_4 T2_3 T2_2 T2_1 T2_0 T3_4 T3_3 T3_2 T3_1 T3_0
+ T4_4 T4_3 T4_2 T4_1 T4_0 T5_4 T5_3 T5_2 T5_1 T5_0
xbias VDD VSS IREF VBN VBNC VBP VBPC IE1 IE2 IE3 IE4 IE5 bias
xsteer VDD VSS IF IN R1 R2 R3 R4 R5 SEL1 SEL2 SEL3 SEL4 SEL5 DUMP calsteer
* rect: |x| copies s_k*|x| to each cell, m_lin*|x| straight into the summer node
xrect VDD VSS IN XC1 XC2 XC3 XC4 XC5 SUM VBN VBNC VBP VBPC rect
* five identical breakpoint cells, each with its own trim DAC (DAC's unused bits to VSS)
xdac1 VDD VSS IE1 T1_4 T1_3 T1_2 T1_1 T1_0 E1 VSS VBN VBNC VBP VBPC trimdac
xcell1 VDD VSS XC1 E1 SUM SIGN1 VBN VBNC VBP VBPC bpcell
xdac2 VDD VSS IE2 T2_4 T2_3 T2_2 T2_1 T2_0 E2 VSS VBN VBNC VBP VBPC trimdac
xcell2 VDD VSS XC2 E2 SUM SIGN2 VBN VBNC VBP VBPC bpcell
xdac3 VDD VSS IE3 T3_4 T3_3 T3_2 T3_1 T3_0 E3 VSS VBN VBNC VBP VBPC trimdac
xcell3 VDD VSS XC3 E3 SUM SIGN3 VBN VBNC VBP VBPC bpcell
xdac4 VDD VSS IE4 T4_4 T4_3 T4_2 T4_1 T4_0 E4 VSS VBN VBNC VBP VBPC trimdac
xcell4 VDD VSS XC4 E4 SUM SIGN4 VBN VBNC VBP VBPC bpcell
xdac5 VDD VSS IE5 T5_4 T5_3 T5_2 T5_1 T5_0 E5 VSS VBN VBNC VBP VBPC trimdac
xcell5 VDD VSS XC5 E5 SUM SIGN5 VBN VBNC VBP VBPC bpcell
xsum VDD VSS SUM OUT VBN VBNC VBP VBPC summer
.ends scrpwl
