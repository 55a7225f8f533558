v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rect: full-wave input rectifier (comparator paper Fig. 8/9). IN is the sense node; a CMOS inverter drives VO;
the n follower (gate VO, source IN) draws from D, the p follower (body = IN) feeds the flip N1:N2, whose copy also
sinks from D. |x| flows in ONE diode D; every copy is taken from D. D and every copy are self-cascoded
(bottom L=1, top L=0.5, both LVT), each a single wide device: 33 instances in all, for simulation time.
Copy ratios are W/L ratios (the kit's continuous model scales smoothly with W above about 7 um; below it
steps, so XC5 is four W=9.32 devices in series). XC2..XC4 are longer (L 1.5 and 2) for gate area against
V_T mismatch (each copy under 3 % sigma against D at its breakpoint); their W carries a trim for the kit's
V_T step between L=1 and the longer bins.} -40 -300 0 0 0.3 0.3 {}
C {iopin.sym} -40 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -70 0 0 {name=p2 lab=VSS}
C {iopin.sym} -40 -40 0 0 {name=p3 lab=IN}
C {opin.sym} 100 -100 0 0 {name=p4 lab=XC1}
C {opin.sym} 100 -70 0 0 {name=p5 lab=XC2}
C {opin.sym} 100 -40 0 0 {name=p6 lab=XC3}
C {opin.sym} 100 -10 0 0 {name=p7 lab=XC4}
C {opin.sym} 100 20 0 0 {name=p8 lab=XC5}
C {opin.sym} 100 50 0 0 {name=p9 lab=XLIN}
C {ipin.sym} 240 -100 0 0 {name=p10 lab=VBN}
C {ipin.sym} 240 -70 0 0 {name=p11 lab=VBNC}
C {ipin.sym} 240 -40 0 0 {name=p12 lab=VBP}
C {ipin.sym} 240 -10 0 0 {name=p13 lab=VBPC}
T {VBN, VBNC, VBP: unused in this cut, kept for the common bias bus} 200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MIP W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 230 0 0 {name=l3 lab=VO}
C {lab_pin.sym} 120 200 0 0 {name=l4 lab=VDD}
T {inverter p: LVT 2/8 against the standard n 0.42/8: trip near VDD/2 (0.80 ss, 0.95 tt, 1.10 fast), centred between the flip V_GS and D V_SG at 100 uA; crowbar 0.2 to 1.7 uA} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MIN W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l5 lab=VO}
C {lab_pin.sym} 80 400 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 120 430 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 400 0 0 {name=l8 lab=VSS}
T {inverter n: long and narrow, so the crowbar stays near 1 uA and the gain is high} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=MNF W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l9 lab=G1}
C {lab_pin.sym} 80 600 0 0 {name=l10 lab=VO}
C {lab_pin.sym} 120 630 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 120 600 0 0 {name=l12 lab=IN}
T {n follower: LVT, body = IN (isolated p-well in deep n-well): no body effect, 100 uA at V_GS 0.64 V ss} 160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 800 0 0 {name=MPF W=100 L=0.5 nf=1 mult=1 ad=29 as=29 pd=200.58 ps=200.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 80 800 0 0 {name=l14 lab=VO}
C {lab_pin.sym} 120 830 0 0 {name=l15 lab=P}
C {lab_pin.sym} 120 800 0 0 {name=l16 lab=IN}
T {p follower: LVT, own n-well on IN; W=100 (was 160): its gate-to-IN capacitance times the VO step (0.5 V) is charge lost at every zero crossing (160: -8 %, 100: -2.3 %, 80: -0.6 % of a 300 nA sine); 80 lost the loop at +100 uA ss, 100 keeps it with 1.6 dB} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1000 0 0 {name=MD1 W=200 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 80 1000 0 0 {name=l18 lab=G1}
C {lab_pin.sym} 120 1030 0 0 {name=l19 lab=DA}
C {lab_pin.sym} 120 1000 0 0 {name=l20 lab=VDD}
T {D bottom: W/L 200 keeps V_SG at 100 uA near 0.6 V tt; L=1 (not 2 or 4): the gate area on G1 (D plus all copies) sets the time constant C_G1*n*U_T/|x|, which at 4 L=4 lost 40 % of a 300 nA sine} 160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1200 0 0 {name=MD2 W=400 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l21 lab=DA}
C {lab_pin.sym} 80 1200 0 0 {name=l22 lab=G1}
C {lab_pin.sym} 120 1230 0 0 {name=l23 lab=G1}
C {lab_pin.sym} 120 1200 0 0 {name=l24 lab=VDD}
T {D top (self-cascode): W/L 4x the bottom, so the bottom sits at V_DS 0.1 to 0.2 V and the top is always saturated} 160 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MN1B W=160 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l25 lab=NA}
C {lab_pin.sym} 80 1400 0 0 {name=l26 lab=P}
C {lab_pin.sym} 120 1430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 120 1400 0 0 {name=l28 lab=VSS}
T {flip N1 bottom: standard nfet, W/L 160; L=1 (was 2) halves the gate area on P, the same time constant as G1 for the positive half} 160 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1600 0 0 {name=MN1T W=160 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1570 0 0 {name=l29 lab=P}
C {lab_pin.sym} 80 1600 0 0 {name=l30 lab=P}
C {lab_pin.sym} 120 1630 0 0 {name=l31 lab=NA}
C {lab_pin.sym} 120 1600 0 0 {name=l32 lab=VSS}
T {flip N1 top: LVT, so the V_T step holds the bottom at V_DS about 0.1 V at every current} 160 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MN2B W=158 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 680 200 0 0 {name=l34 lab=P}
C {lab_pin.sym} 720 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 720 200 0 0 {name=l36 lab=VSS}
T {flip N2 bottom: 1:1 copy of N1; W=158 trims the residual +1 % of its drain at G1 (1.2 to 1.6 V)} 760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=MN2T W=160 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l37 lab=G1}
C {lab_pin.sym} 680 400 0 0 {name=l38 lab=P}
C {lab_pin.sym} 720 430 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 720 400 0 0 {name=l40 lab=VSS}
T {flip N2 top: as N1 top; sinks the p half from D} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=MLB W=7.14 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 680 600 0 0 {name=l42 lab=G1}
C {lab_pin.sym} 720 630 0 0 {name=l43 lab=LA}
C {lab_pin.sym} 720 600 0 0 {name=l44 lab=VDD}
T {XLIN bottom: 0.0366 of D (7.32) trimmed -2.4 % for the copy error at tt; one device (W above the narrow-model step near 7 um)} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=MLT W=14.29 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l45 lab=LA}
C {lab_pin.sym} 680 800 0 0 {name=l46 lab=G1}
C {lab_pin.sym} 720 830 0 0 {name=l47 lab=LC}
C {lab_pin.sym} 720 800 0 0 {name=l48 lab=VDD}
T {XLIN top: 2x the bottom W, as D} 760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=MLL W=40 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l49 lab=LC}
C {lab_pin.sym} 680 1000 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 720 1030 0 0 {name=l51 lab=XLIN}
C {lab_pin.sym} 720 1000 0 0 {name=l52 lab=VDD}
T {XLIN cascode on VBPC, LVT: holds the copy drain near VDD-0.35 V, close to G1, against SUM at 0.55 V} 760 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=MK5B1 W=9.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 680 1200 0 0 {name=l54 lab=G1}
C {lab_pin.sym} 720 1230 0 0 {name=l55 lab=K5M1}
C {lab_pin.sym} 720 1200 0 0 {name=l56 lab=VDD}
T {XC5 bottom 1 of 4 in series with one gate: 8.1/4 = 0.01 of D, widened 1.15 for the copy error at tt; four series devices of W=8 avoid the narrow-model step of a single W=2 device} 760 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1400 0 0 {name=MK5B2 W=9.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l57 lab=K5M1}
C {lab_pin.sym} 680 1400 0 0 {name=l58 lab=G1}
C {lab_pin.sym} 720 1430 0 0 {name=l59 lab=K5M2}
C {lab_pin.sym} 720 1400 0 0 {name=l60 lab=VDD}
T {XC5 bottom 2 of 4} 760 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=MK5B3 W=9.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l61 lab=K5M2}
C {lab_pin.sym} 680 1600 0 0 {name=l62 lab=G1}
C {lab_pin.sym} 720 1630 0 0 {name=l63 lab=K5M3}
C {lab_pin.sym} 720 1600 0 0 {name=l64 lab=VDD}
T {XC5 bottom 3 of 4} 760 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=MK5B4 W=9.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l65 lab=K5M3}
C {lab_pin.sym} 1280 200 0 0 {name=l66 lab=G1}
C {lab_pin.sym} 1320 230 0 0 {name=l67 lab=K5A}
C {lab_pin.sym} 1320 200 0 0 {name=l68 lab=VDD}
T {XC5 bottom 4 of 4} 1360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=MK5T W=9.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l69 lab=K5A}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=G1}
C {lab_pin.sym} 1320 430 0 0 {name=l71 lab=K5}
C {lab_pin.sym} 1320 400 0 0 {name=l72 lab=VDD}
T {XC5 top: one device, L=1 so its W/L is 4x the stack (as D); at L=0.5 the stack V_DS was 59 mV off D at fast} 1360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=MK5L W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l73 lab=K5}
C {lab_pin.sym} 1280 600 0 0 {name=l74 lab=VBPC}
C {lab_pin.sym} 1320 630 0 0 {name=l75 lab=XC5}
C {lab_pin.sym} 1320 600 0 0 {name=l76 lab=VDD}
T {XC5 limit and common gate on VBPC, LVT 16/1: linear to 1 uA (|x| = 100 uA); clips far above} 1360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 800 0 0 {name=MK4B W=16.28 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1280 800 0 0 {name=l78 lab=G1}
C {lab_pin.sym} 1320 830 0 0 {name=l79 lab=K4A}
C {lab_pin.sym} 1320 800 0 0 {name=l80 lab=VDD}
T {XC4 bottom: 0.0316 of D at L=2 for matching (6.32/1 had 4.8 % sigma over 10 seeds, 16.28/2: 2.1 %); W 1.29x 12.64: the L=2 kit model reads 0.76 of L=1 at one W/L in weak inversion (tt; ss 0.79, ff 0.77)} 1360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1000 0 0 {name=MK4T W=32.56 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l81 lab=K4A}
C {lab_pin.sym} 1280 1000 0 0 {name=l82 lab=G1}
C {lab_pin.sym} 1320 1030 0 0 {name=l83 lab=K4}
C {lab_pin.sym} 1320 1000 0 0 {name=l84 lab=VDD}
T {XC4 top: W/L 4x the bottom, area as the bottom (top mismatch counts about 1/5)} 1360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MK4L W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l85 lab=K4}
C {lab_pin.sym} 1280 1200 0 0 {name=l86 lab=VBPC}
C {lab_pin.sym} 1320 1230 0 0 {name=l87 lab=XC4}
C {lab_pin.sym} 1320 1200 0 0 {name=l88 lab=VDD}
T {limit and common gate: 2/4 on VBPC clips at about 2.5 uA = 8 E_nom} 1360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1400 0 0 {name=MK3B W=52.8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1280 1400 0 0 {name=l90 lab=G1}
C {lab_pin.sym} 1320 1430 0 0 {name=l91 lab=K3A}
C {lab_pin.sym} 1320 1400 0 0 {name=l92 lab=VDD}
T {XC3 bottom: 0.1 of D at L=2 for matching (20/1: 3.0 % sigma, 52.8/2: 1.6 %); W 1.32x 40 for the L=2 model step, as XC4} 1360 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1600 0 0 {name=MK3T W=105.6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l93 lab=K3A}
C {lab_pin.sym} 1280 1600 0 0 {name=l94 lab=G1}
C {lab_pin.sym} 1320 1630 0 0 {name=l95 lab=K3}
C {lab_pin.sym} 1320 1600 0 0 {name=l96 lab=VDD}
T {XC3 top: W/L 4x the bottom, area as the bottom} 1360 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MK3L W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l97 lab=K3}
C {lab_pin.sym} 1880 200 0 0 {name=l98 lab=VBPC}
C {lab_pin.sym} 1920 230 0 0 {name=l99 lab=XC3}
C {lab_pin.sym} 1920 200 0 0 {name=l100 lab=VDD}
T {limit and common gate, as XC4} 1960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 400 0 0 {name=MK2B W=120.7 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1880 400 0 0 {name=l102 lab=G1}
C {lab_pin.sym} 1920 430 0 0 {name=l103 lab=K2A}
C {lab_pin.sym} 1920 400 0 0 {name=l104 lab=VDD}
T {XC2 bottom: 0.316 of D at L=1.5 for matching (63.2/1: 2.7 % sigma, 120.7/1.5: 1.9 %); W 1.27x 94.8 for the L=1.5 model step} 1960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 600 0 0 {name=MK2T W=241.4 L=0.75 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l105 lab=K2A}
C {lab_pin.sym} 1880 600 0 0 {name=l106 lab=G1}
C {lab_pin.sym} 1920 630 0 0 {name=l107 lab=K2}
C {lab_pin.sym} 1920 600 0 0 {name=l108 lab=VDD}
T {XC2 top: W/L 4x the bottom, area as the bottom} 1960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 800 0 0 {name=MK2L W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l109 lab=K2}
C {lab_pin.sym} 1880 800 0 0 {name=l110 lab=VBPC}
C {lab_pin.sym} 1920 830 0 0 {name=l111 lab=XC2}
C {lab_pin.sym} 1920 800 0 0 {name=l112 lab=VDD}
T {limit and common gate, as XC4} 1960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1000 0 0 {name=MK1B W=200 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 970 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1880 1000 0 0 {name=l114 lab=G1}
C {lab_pin.sym} 1920 1030 0 0 {name=l115 lab=K1A}
C {lab_pin.sym} 1920 1000 0 0 {name=l116 lab=VDD}
T {XC1 bottom: 1:1 copy of D (one device: its own mismatch draw, area as D)} 1960 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1200 0 0 {name=MK1T W=400 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 0 {name=l117 lab=K1A}
C {lab_pin.sym} 1880 1200 0 0 {name=l118 lab=G1}
C {lab_pin.sym} 1920 1230 0 0 {name=l119 lab=K1}
C {lab_pin.sym} 1920 1200 0 0 {name=l120 lab=VDD}
T {XC1 top} 1960 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1400 0 0 {name=MK1L W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1370 0 0 {name=l121 lab=K1}
C {lab_pin.sym} 1880 1400 0 0 {name=l122 lab=VBPC}
C {lab_pin.sym} 1920 1430 0 0 {name=l123 lab=XC1}
C {lab_pin.sym} 1920 1400 0 0 {name=l124 lab=VDD}
T {limit and common gate, as XC4: the large copy never loads the cell sense node} 1960 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1600 0 0 {name=MCN W=14 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1570 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1880 1600 0 0 {name=l126 lab=VO}
C {lab_pin.sym} 1920 1630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1920 1600 0 0 {name=l128 lab=VSS}
T {loop compensation at VO, MOS cap to VSS (about 1.4 pF when VO is high): inverter unity gain below the sense-node pole gm_f/C_IN} 1960 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MCP W=14 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 2480 200 0 0 {name=l130 lab=VO}
C {lab_pin.sym} 2520 230 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 2520 200 0 0 {name=l132 lab=VDD}
T {loop compensation at VO, MOS cap to VDD (about 1.4 pF when VO is low)} 2560 180 0 0 0.2 0.2 {}
T {Run (round 4): benches/headroom.sp and benches/loop.sp at tt, slow and fast (signoff sim); scratch DC copy sweep, a
250 kHz sine check (300 nA and 30 uA peak against the same sine at 250 Hz) and a 10-seed mismatch DC run at the
breakpoints, at tt. See notes/rect-*.md for what is open.} -40 -450 0 0 0.25 0.25 {}
