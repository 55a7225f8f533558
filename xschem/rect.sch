v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rect: full-wave input rectifier (comparator paper Fig. 8/9). IN is the sense node; a CMOS inverter drives VO;
the n follower (gate VO, source IN) draws from D, the p follower (body = IN) feeds the flip N1:N2, whose copy also
sinks from D. |x| flows in ONE diode D; every copy is taken from D. D and every copy are self-cascoded units
(bottom W=4 L=2, top W=8 L=0.5, both LVT): the bottom devices of reference and copy see the same V_DS at any current,
so the short-channel DIBL of the LVT devices does not spoil the copy ratio.} -40 -260 0 0 0.3 0.3 {}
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
T {VBN, VBNC, VBP: unused in this cut, kept for the common bias bus} 200 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MIP W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 230 0 0 {name=l3 lab=VO}
C {lab_pin.sym} 120 200 0 0 {name=l4 lab=VDD}
T {inverter p: W=3 L=1 against the n's 0.42/8 puts the trip near 0.8 V at tt, between the clamps} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MIN W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l5 lab=VO}
C {lab_pin.sym} 80 400 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 120 430 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 400 0 0 {name=l8 lab=VSS}
T {inverter n: long and narrow, so the crowbar stays under 1 uA and the gain is high} 160 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=MNF W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l9 lab=G1}
C {lab_pin.sym} 80 600 0 0 {name=l10 lab=VO}
C {lab_pin.sym} 120 630 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 120 600 0 0 {name=l12 lab=VSS}
T {n follower: LVT for headroom; W=20 so 100 uA needs VGS about 0.75 V; L=0.5 keeps off-leakage down} 160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 800 0 0 {name=MPF W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 80 800 0 0 {name=l14 lab=VO}
C {lab_pin.sym} 120 830 0 0 {name=l15 lab=P}
C {lab_pin.sym} 120 800 0 0 {name=l16 lab=IN}
T {p follower: LVT in its own n-well tied to IN (no body effect); same size as the n follower} 160 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MD1[99:0] W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 680 200 0 0 {name=l18 lab=G1}
C {lab_pin.sym} 720 230 0 0 {name=l19 lab=DA}
C {lab_pin.sym} 720 200 0 0 {name=l20 lab=VDD}
T {D bottom: 100 units of 4/2, the unit of every copy; L=2 for low DIBL; 100 uA at VSG about 0.6 V tt} 760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MD2[99:0] W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l21 lab=DA}
C {lab_pin.sym} 680 400 0 0 {name=l22 lab=G1}
C {lab_pin.sym} 720 430 0 0 {name=l23 lab=G1}
C {lab_pin.sym} 720 400 0 0 {name=l24 lab=VDD}
T {D top: 8x the bottom's W/L, so the bottom sits at V_DS 0.1 to 0.2 V and the top is always saturated} 760 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MN1B[39:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l25 lab=NA}
C {lab_pin.sym} 680 600 0 0 {name=l26 lab=P}
C {lab_pin.sym} 720 630 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l28 lab=VSS}
T {flip N1 bottom: 40 x 4/2 standard nfet; 100 uA at VGS about 0.65 V tt, leaves the p follower V_SD} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=MN1T[39:0] W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l29 lab=P}
C {lab_pin.sym} 680 800 0 0 {name=l30 lab=P}
C {lab_pin.sym} 720 830 0 0 {name=l31 lab=NA}
C {lab_pin.sym} 720 800 0 0 {name=l32 lab=VSS}
T {flip N1 top: LVT, so the V_T step holds the bottom at V_DS about 0.1 V at every current} 760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MN2B[39:0] W=3.95 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 680 1000 0 0 {name=l34 lab=P}
C {lab_pin.sym} 720 1030 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 720 1000 0 0 {name=l36 lab=VSS}
T {flip N2 bottom: 1:1 copy of N1; W=3.95 trims the top's residual +1 % (drain at G1, 1.2 to 1.6 V)} 760 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=MN2T[39:0] W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l37 lab=G1}
C {lab_pin.sym} 680 1200 0 0 {name=l38 lab=P}
C {lab_pin.sym} 720 1230 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 720 1200 0 0 {name=l40 lab=VSS}
T {flip N2 top: as N1 top; sinks the p half from D} 760 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=ML1[2:0] W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=G1}
C {lab_pin.sym} 1320 230 0 0 {name=l43 lab=LA}
C {lab_pin.sym} 1320 200 0 0 {name=l44 lab=VDD}
T {XLIN = 3.667 units of D = 0.0367 |x|: 3 whole units ...} 1360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=ML2[2:0] W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l45 lab=LA}
C {lab_pin.sym} 1280 400 0 0 {name=l46 lab=G1}
C {lab_pin.sym} 1320 430 0 0 {name=l47 lab=LC}
C {lab_pin.sym} 1320 400 0 0 {name=l48 lab=VDD}
T {... their tops} 1360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=MLF1[1:0] W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l50 lab=G1}
C {lab_pin.sym} 1320 630 0 0 {name=l51 lab=LFA}
C {lab_pin.sym} 1320 600 0 0 {name=l52 lab=VDD}
T {... plus 2/3 unit: two whole units in parallel ...} 1360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 800 0 0 {name=MLF2[1:0] W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l53 lab=LFA}
C {lab_pin.sym} 1280 800 0 0 {name=l54 lab=G1}
C {lab_pin.sym} 1320 830 0 0 {name=l55 lab=LF}
C {lab_pin.sym} 1320 800 0 0 {name=l56 lab=VDD}
T {... (their tops) ...} 1360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1000 0 0 {name=MLF3 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l57 lab=LF}
C {lab_pin.sym} 1280 1000 0 0 {name=l58 lab=G1}
C {lab_pin.sym} 1320 1030 0 0 {name=l59 lab=LFB}
C {lab_pin.sym} 1320 1000 0 0 {name=l60 lab=VDD}
T {... in series with one whole unit (same-gate series = 1/(1/2+1/1) = 2/3, no narrow devices)} 1360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1200 0 0 {name=MLF4 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l61 lab=LFB}
C {lab_pin.sym} 1280 1200 0 0 {name=l62 lab=G1}
C {lab_pin.sym} 1320 1230 0 0 {name=l63 lab=LC}
C {lab_pin.sym} 1320 1200 0 0 {name=l64 lab=VDD}
T {... (its top)} 1360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MLC W=40 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l65 lab=LC}
C {lab_pin.sym} 1280 1400 0 0 {name=l66 lab=VBPC}
C {lab_pin.sym} 1320 1430 0 0 {name=l67 lab=XLIN}
C {lab_pin.sym} 1320 1400 0 0 {name=l68 lab=VDD}
T {XLIN cascode on VBPC: holds the copy's drain near VDD-0.4 V, nearer D's, against SUM at 0.55 V; W=40 keeps its V_SG low at 3.7 uA} 1360 1380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 200 0 0 {name=MK5B W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1880 200 0 0 {name=l70 lab=G1}
C {lab_pin.sym} 1920 230 0 0 {name=l71 lab=K5A}
C {lab_pin.sym} 1920 200 0 0 {name=l72 lab=VDD}
T {XC5 = 1 unit of D = 0.01 |x|} 1960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 400 0 0 {name=MK5T W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l73 lab=K5A}
C {lab_pin.sym} 1880 400 0 0 {name=l74 lab=G1}
C {lab_pin.sym} 1920 430 0 0 {name=l75 lab=K5}
C {lab_pin.sym} 1920 400 0 0 {name=l76 lab=VDD}
T {(its top)} 1960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MK5L W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l77 lab=K5}
C {lab_pin.sym} 1880 600 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 1920 630 0 0 {name=l79 lab=XC5}
C {lab_pin.sym} 1920 600 0 0 {name=l80 lab=VDD}
T {XC5 limit and common gate on VBPC: W=16 L=1 so XC5 stays linear to 1 uA (|x| = 100 uA); clips far above} 1960 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 800 0 0 {name=MK4B[2:0] W=4.21 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1880 800 0 0 {name=l82 lab=G1}
C {lab_pin.sym} 1920 830 0 0 {name=l83 lab=K4A}
C {lab_pin.sym} 1920 800 0 0 {name=l84 lab=VDD}
T {XC4 = 3 units widened 1.053 = 0.0316 |x|} 1960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1000 0 0 {name=MK4T[2:0] W=8.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 970 0 0 {name=l85 lab=K4A}
C {lab_pin.sym} 1880 1000 0 0 {name=l86 lab=G1}
C {lab_pin.sym} 1920 1030 0 0 {name=l87 lab=K4}
C {lab_pin.sym} 1920 1000 0 0 {name=l88 lab=VDD}
T {(their tops)} 1960 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=MK4L W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 0 {name=l89 lab=K4}
C {lab_pin.sym} 1880 1200 0 0 {name=l90 lab=VBPC}
C {lab_pin.sym} 1920 1230 0 0 {name=l91 lab=XC4}
C {lab_pin.sym} 1920 1200 0 0 {name=l92 lab=VDD}
T {limit and common gate: 2/4 on VBPC (the 1/4 diode's gate at 1.25 uA) clips at about 2.5 uA = 8 E_nom} 1960 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=MK3B[9:0] W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2480 200 0 0 {name=l94 lab=G1}
C {lab_pin.sym} 2520 230 0 0 {name=l95 lab=K3A}
C {lab_pin.sym} 2520 200 0 0 {name=l96 lab=VDD}
T {XC3 = 10 units = 0.1 |x|} 2560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 400 0 0 {name=MK3T[9:0] W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l97 lab=K3A}
C {lab_pin.sym} 2480 400 0 0 {name=l98 lab=G1}
C {lab_pin.sym} 2520 430 0 0 {name=l99 lab=K3}
C {lab_pin.sym} 2520 400 0 0 {name=l100 lab=VDD}
T {(their tops)} 2560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=MK3L W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l101 lab=K3}
C {lab_pin.sym} 2480 600 0 0 {name=l102 lab=VBPC}
C {lab_pin.sym} 2520 630 0 0 {name=l103 lab=XC3}
C {lab_pin.sym} 2520 600 0 0 {name=l104 lab=VDD}
T {limit and common gate, as XC4's} 2560 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 800 0 0 {name=MK2B[31:0] W=3.95 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2480 800 0 0 {name=l106 lab=G1}
C {lab_pin.sym} 2520 830 0 0 {name=l107 lab=K2A}
C {lab_pin.sym} 2520 800 0 0 {name=l108 lab=VDD}
T {XC2 = 32 units narrowed 0.9875 = 0.316 |x|} 2560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1000 0 0 {name=MK2T[31:0] W=7.9 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 970 0 0 {name=l109 lab=K2A}
C {lab_pin.sym} 2480 1000 0 0 {name=l110 lab=G1}
C {lab_pin.sym} 2520 1030 0 0 {name=l111 lab=K2}
C {lab_pin.sym} 2520 1000 0 0 {name=l112 lab=VDD}
T {(their tops)} 2560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=MK2L W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l113 lab=K2}
C {lab_pin.sym} 2480 1200 0 0 {name=l114 lab=VBPC}
C {lab_pin.sym} 2520 1230 0 0 {name=l115 lab=XC2}
C {lab_pin.sym} 2520 1200 0 0 {name=l116 lab=VDD}
T {limit and common gate, as XC4's} 2560 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 200 0 0 {name=MK1B[99:0] W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 170 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 3080 200 0 0 {name=l118 lab=G1}
C {lab_pin.sym} 3120 230 0 0 {name=l119 lab=K1A}
C {lab_pin.sym} 3120 200 0 0 {name=l120 lab=VDD}
T {XC1 = 100 units = |x|} 3160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 400 0 0 {name=MK1T[99:0] W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 370 0 0 {name=l121 lab=K1A}
C {lab_pin.sym} 3080 400 0 0 {name=l122 lab=G1}
C {lab_pin.sym} 3120 430 0 0 {name=l123 lab=K1}
C {lab_pin.sym} 3120 400 0 0 {name=l124 lab=VDD}
T {(their tops)} 3160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 600 0 0 {name=MK1L W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 570 0 0 {name=l125 lab=K1}
C {lab_pin.sym} 3080 600 0 0 {name=l126 lab=VBPC}
C {lab_pin.sym} 3120 630 0 0 {name=l127 lab=XC1}
C {lab_pin.sym} 3120 600 0 0 {name=l128 lab=VDD}
T {limit and common gate, as XC4's: the 100-unit copy never loads the cell's sense node} 3160 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MCN W=14 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 80 1000 0 0 {name=l130 lab=VO}
C {lab_pin.sym} 120 1030 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 120 1000 0 0 {name=l132 lab=VSS}
T {loop compensation at VO, MOS cap to VSS (about 1.4 pF when VO is high): puts the inverter's unity gain below the sense-node pole gm_f/C_IN} 160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MCP W=14 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 80 1200 0 0 {name=l134 lab=VO}
C {lab_pin.sym} 120 1230 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 120 1200 0 0 {name=l136 lab=VDD}
T {loop compensation at VO, MOS cap to VDD (about 1.4 pF when VO is low)} 160 1180 0 0 0.2 0.2 {}
