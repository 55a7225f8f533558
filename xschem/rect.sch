v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rect: full-wave rectifier of the IF current at IN (second revision). Two gain stages (A: IN to GP, B: IN to GN) drive the
p and n followers' gates; a replica pair (RN, RP) on AB holds both followers at I_q with no input (class AB). |x| flows in
the self-cascoded LVT diode D (the n follower directly, the p half through the flip N1:N2). Every copy (XC1..XC5, XLIN) has a
common-gate device on VCG (pfet_01v8 units; XLIN an LVT one), which the diode DC sets from G1 at the copies' current density, so
each copy's drain sits at D's (G1) while D is in triode (ff and fs below about 1 uA). A start-up (MSS, MSN, MSU) pulls VCG down
while XR carries nothing. Estimated wiring (CW_*) and wells (C*W) carry lvs_ignore=open.
Wells are capacitors: in ngspice 45 the kit's parasitic junctions (pw2dn, ps2dn) conduct like about 10 uS near zero bias
(1 nA at 76 uV) and stall the DC solution at these nA nodes.} -40 -420 0 0 0.3 0.3 {}
C {iopin.sym} -40 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -70 0 0 {name=p2 lab=VSS}
C {iopin.sym} -40 -40 0 0 {name=p3 lab=IN}
C {opin.sym} -40 -10 0 0 {name=p4 lab=XC1}
C {opin.sym} -40 20 0 0 {name=p5 lab=XC2}
C {opin.sym} 260 -100 0 0 {name=p6 lab=XC3}
C {opin.sym} 260 -70 0 0 {name=p7 lab=XC4}
C {opin.sym} 260 -40 0 0 {name=p8 lab=XC5}
C {opin.sym} 260 -10 0 0 {name=p9 lab=XLIN}
C {ipin.sym} 260 20 0 0 {name=p10 lab=VBN}
C {ipin.sym} 560 -100 0 0 {name=p11 lab=VBNC}
C {ipin.sym} 560 -70 0 0 {name=p12 lab=VBP}
C {ipin.sym} 560 -40 0 0 {name=p13 lab=VBPC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MIP W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 120 230 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 80 200 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 120 200 0 0 {name=l4 lab=VDD}
T {gain stage A (IN to GP), p: LVT 1/4; with the standard-V_T n below, the trip (0.78 V ss, 0.89 tt, 1.01 ff) sits high enough for the p follower at +100 uA ss} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MIN W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l5 lab=GP}
C {lab_pin.sym} 120 430 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 80 400 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 120 400 0 0 {name=l8 lab=VSS}
T {gain stage A, n: nfet_01v8 0.42/4 (standard V_T raises the trip)} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 600 0 0 {name=MIP2 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 120 630 0 0 {name=l10 lab=GN}
C {lab_pin.sym} 80 600 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 120 600 0 0 {name=l12 lab=VDD}
T {gain stage B (IN to GN), as A: each follower gate has its own stage, so GN reaches the n follower's drive at -100 uA ff/fs however negative V_AB is (one stage and a level shift lost the loop there)} 160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MIN2 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l13 lab=GN}
C {lab_pin.sym} 120 830 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 80 800 0 0 {name=l15 lab=IN}
C {lab_pin.sym} 120 800 0 0 {name=l16 lab=VSS}
T {gain stage B, n, as MIN} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1000 0 0 {name=MNF W=40 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l17 lab=G1}
C {lab_pin.sym} 120 1030 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 80 1000 0 0 {name=l19 lab=GN}
C {lab_pin.sym} 120 1000 0 0 {name=l20 lab=IN}
T {n follower: LVT 40/0.5, body on IN (isolated p-well in deep n-well), drain G1 (D)} 160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1200 0 0 {name=MPF W=160 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l21 lab=IN}
C {lab_pin.sym} 120 1230 0 0 {name=l22 lab=P}
C {lab_pin.sym} 80 1200 0 0 {name=l23 lab=GP}
C {lab_pin.sym} 120 1200 0 0 {name=l24 lab=IN}
T {p follower: LVT 160/0.35, own n-well on IN; W/L 457 for V_SG at +100 uA ss; its gate area times the GP step at a crossing is charge that bypasses the followers} 160 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1400 0 0 {name=MRN W=40 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 120 1430 0 0 {name=l26 lab=AB}
C {lab_pin.sym} 80 1400 0 0 {name=l27 lab=GN}
C {lab_pin.sym} 120 1400 0 0 {name=l28 lab=AB}
T {replica of MNF (gate GN, source AB, own p-well on AB, drain VDD like MNF's near VDD)} 160 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1600 0 0 {name=MRP W=160 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1570 0 0 {name=l29 lab=AB}
C {lab_pin.sym} 120 1630 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 80 1600 0 0 {name=l31 lab=GP}
C {lab_pin.sym} 120 1600 0 0 {name=l32 lab=AB}
T {replica of MPF (gate GP, source AB, own n-well on AB); drain Q} 160 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MQD W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 820 230 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=Q}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=VSS}
T {Q diode: RP's current} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MG W=0.42 L=1 nf=1 mult=28 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l37 lab=GN}
C {lab_pin.sym} 820 430 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l39 lab=Q}
C {lab_pin.sym} 820 400 0 0 {name=l40 lab=VSS}
T {28 units of MQD (unit devices: one 2.94 um device gave 16x to 44x over corners): pulls GN down by 28 I_RP against I_G plus gain stage B's output, so RN and RP settle near I_G/28. B adds about 130 nA at ff/fs, which at I_G 50 nA and 7x set I_q to 25 nA there (8 nA tt)} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MGP W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 630 0 0 {name=l42 lab=GN}
C {lab_pin.sym} 780 600 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=VDD}
T {I_G from VBP, 0.42/2: about 210 nA, large against gain stage B's output, so I_q is 7 to 14 nA over corners (idle output is about 2 I_q times the copy sum)} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MDB W=220 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 820 830 0 0 {name=l46 lab=DA}
C {lab_pin.sym} 780 800 0 0 {name=l47 lab=G1}
C {lab_pin.sym} 820 800 0 0 {name=l48 lab=VDD}
T {D bottom: LVT, W/L 220 = 1.1 x the copies' reference 200, since D also carries DC's share (XR is 0.1 of D)} 860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MDT W=440 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l49 lab=DA}
C {lab_pin.sym} 820 1030 0 0 {name=l50 lab=G1}
C {lab_pin.sym} 780 1000 0 0 {name=l51 lab=G1}
C {lab_pin.sym} 820 1000 0 0 {name=l52 lab=VDD}
T {D top (self-cascode): W/L 4x the bottom} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MN1B W=200 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l53 lab=NA}
C {lab_pin.sym} 820 1230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l55 lab=P}
C {lab_pin.sym} 820 1200 0 0 {name=l56 lab=VSS}
T {flip N1 bottom: LVT 200/1 (P under 0.6 V at +100 uA ss)} 860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=MN1T W=600 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l57 lab=P}
C {lab_pin.sym} 820 1430 0 0 {name=l58 lab=NA}
C {lab_pin.sym} 780 1400 0 0 {name=l59 lab=P}
C {lab_pin.sym} 820 1400 0 0 {name=l60 lab=VSS}
T {flip N1 top: LVT 600/1, gate P (self-cascode)} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=MN2B W=190 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l61 lab=NB}
C {lab_pin.sym} 820 1630 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 780 1600 0 0 {name=l63 lab=P}
C {lab_pin.sym} 820 1600 0 0 {name=l64 lab=VSS}
T {flip N2 bottom: 0.95 x N1: trims N2's drain (G1, 1 V above P) to 1 to 3 %} 860 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MN2T W=570 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l65 lab=G1}
C {lab_pin.sym} 1520 230 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 1480 200 0 0 {name=l67 lab=P}
C {lab_pin.sym} 1520 200 0 0 {name=l68 lab=VSS}
T {flip N2 top: 0.95 x N1 top, drain G1} 1560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MDC W=10.4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l69 lab=G1}
C {lab_pin.sym} 1520 430 0 0 {name=l70 lab=VCG}
C {lab_pin.sym} 1480 400 0 0 {name=l71 lab=VCG}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=VDD}
T {DC: pfet_01v8 diode from G1 carrying 0.1 of D (through the XR mirror); VCG = G1 - V_SG(DC). W 10.4 = 1.3 x the 8 um CG unit: DC sits at V_SD = V_SG (0.6 V) against the CGs' 0.2 to 0.5 V, and the 1.3 trims that out at ff/fs 100 nA (1.0: copies +12 % ff, +22 % fs; 1.5: -9 % ff, -41 % fs)} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MRB W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1520 630 0 0 {name=l74 lab=RT}
C {lab_pin.sym} 1480 600 0 0 {name=l75 lab=G1}
C {lab_pin.sym} 1520 600 0 0 {name=l76 lab=VDD}
T {XR bottom: 0.1 of D, a copy that feeds DC} 1560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MRT W=40 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l77 lab=RT}
C {lab_pin.sym} 1520 830 0 0 {name=l78 lab=RA}
C {lab_pin.sym} 1480 800 0 0 {name=l79 lab=G1}
C {lab_pin.sym} 1520 800 0 0 {name=l80 lab=VDD}
T {XR top} 1560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MRC W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l81 lab=RA}
C {lab_pin.sym} 1520 1030 0 0 {name=l82 lab=RB}
C {lab_pin.sym} 1480 1000 0 0 {name=l83 lab=VCG}
C {lab_pin.sym} 1520 1000 0 0 {name=l84 lab=VDD}
T {XR common gate: one 8/1 CG unit} 1560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MRM W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l85 lab=RB}
C {lab_pin.sym} 1520 1230 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1480 1200 0 0 {name=l87 lab=RB}
C {lab_pin.sym} 1520 1200 0 0 {name=l88 lab=VSS}
T {XR into the n mirror} 1560 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MRS W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l89 lab=VCG}
C {lab_pin.sym} 1520 1430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1480 1400 0 0 {name=l91 lab=RB}
C {lab_pin.sym} 1520 1400 0 0 {name=l92 lab=VSS}
T {n mirror: DC's current (0.1 of D) out of VCG} 1560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1600 0 0 {name=MBY W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l93 lab=G1}
C {lab_pin.sym} 1520 1630 0 0 {name=l94 lab=VCG}
C {lab_pin.sym} 1480 1600 0 0 {name=l95 lab=VBN}
C {lab_pin.sym} 1520 1600 0 0 {name=l96 lab=VSS}
T {bypass: at ss/sf and high current DC runs out of V_SG; this device (gate VBN) then carries XR's share from G1, so D still carries |x| + XR} 1560 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 200 0 0 {name=MLB W=7.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2220 230 0 0 {name=l98 lab=MLA}
C {lab_pin.sym} 2180 200 0 0 {name=l99 lab=G1}
C {lab_pin.sym} 2220 200 0 0 {name=l100 lab=VDD}
T {XLIN bottom: 0.0366 of 200} 2260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 400 0 0 {name=MLT W=14.64 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l101 lab=MLA}
C {lab_pin.sym} 2220 430 0 0 {name=l102 lab=MLU}
C {lab_pin.sym} 2180 400 0 0 {name=l103 lab=G1}
C {lab_pin.sym} 2220 400 0 0 {name=l104 lab=VDD}
T {XLIN top} 2260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=MLC W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l105 lab=MLU}
C {lab_pin.sym} 2220 630 0 0 {name=l106 lab=XLIN}
C {lab_pin.sym} 2180 600 0 0 {name=l107 lab=VCG}
C {lab_pin.sym} 2220 600 0 0 {name=l108 lab=VDD}
T {XLIN common gate: LVT 20/1, not at DC's density: XLIN is small at low |x|, and at 100 uA ss a standard-V_T one starves the copy (-14 % against -10 %); drives SUM directly} 2260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 800 0 0 {name=MK5B1 W=9.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 2220 830 0 0 {name=l110 lab=MK5B0}
C {lab_pin.sym} 2180 800 0 0 {name=l111 lab=G1}
C {lab_pin.sym} 2220 800 0 0 {name=l112 lab=VDD}
T {XC5 bottom, 4 in series of 9.32/1 (W/L 2 = 0.01 of 200, x 1.165: a series stack reads 0.86 of one device at tt; every copy device at least 7 um wide for the kit's narrow-W step)} 2260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1000 0 0 {name=MK5B2 W=9.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l113 lab=MK5B0}
C {lab_pin.sym} 2220 1030 0 0 {name=l114 lab=MK5B1}
C {lab_pin.sym} 2180 1000 0 0 {name=l115 lab=G1}
C {lab_pin.sym} 2220 1000 0 0 {name=l116 lab=VDD}
T {XC5 bottom 2 of 4} 2260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1200 0 0 {name=MK5B3 W=9.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l117 lab=MK5B1}
C {lab_pin.sym} 2220 1230 0 0 {name=l118 lab=MK5B2}
C {lab_pin.sym} 2180 1200 0 0 {name=l119 lab=G1}
C {lab_pin.sym} 2220 1200 0 0 {name=l120 lab=VDD}
T {XC5 bottom 3 of 4} 2260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1400 0 0 {name=MK5B4 W=9.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l121 lab=MK5B2}
C {lab_pin.sym} 2220 1430 0 0 {name=l122 lab=MK5A}
C {lab_pin.sym} 2180 1400 0 0 {name=l123 lab=G1}
C {lab_pin.sym} 2220 1400 0 0 {name=l124 lab=VDD}
T {XC5 bottom 4 of 4} 2260 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1600 0 0 {name=MK5T W=9.32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 0 {name=l125 lab=MK5A}
C {lab_pin.sym} 2220 1630 0 0 {name=l126 lab=MK5U}
C {lab_pin.sym} 2180 1600 0 0 {name=l127 lab=G1}
C {lab_pin.sym} 2220 1600 0 0 {name=l128 lab=VDD}
T {XC5 top 9.32/1: W/L 4x the stack as for D (8/0.5, 8x, put the stack 50 mV off D at 100 uA ff)} 2260 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 400 0 0 {name=MK5L W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 370 0 0 {name=l133 lab=MK5K}
C {lab_pin.sym} 2920 430 0 0 {name=l134 lab=XC5}
C {lab_pin.sym} 2880 400 0 0 {name=l135 lab=VBPC}
C {lab_pin.sym} 2920 400 0 0 {name=l136 lab=VDD}
T {XC5 limit: LVT 1/8 on VBPC: clips at 3 to 3.6 uA over corners (LVT 2/4 let 10 uA into the cells at 100 uA ff, and the law rose 1 dB at its top; a standard-V_T 2/4 took the copies' headroom at ss)} 2960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 600 0 0 {name=MK4B1 W=12.64 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 570 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 2920 630 0 0 {name=l138 lab=MK4B0}
C {lab_pin.sym} 2880 600 0 0 {name=l139 lab=G1}
C {lab_pin.sym} 2920 600 0 0 {name=l140 lab=VDD}
T {XC4 bottom, 2 in series of 12.64/1} 2960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 800 0 0 {name=MK4B2 W=12.64 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 770 0 0 {name=l141 lab=MK4B0}
C {lab_pin.sym} 2920 830 0 0 {name=l142 lab=MK4A}
C {lab_pin.sym} 2880 800 0 0 {name=l143 lab=G1}
C {lab_pin.sym} 2920 800 0 0 {name=l144 lab=VDD}
T {XC4 bottom 2 of 2} 2960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 1000 0 0 {name=MK4T W=12.64 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 970 0 0 {name=l145 lab=MK4A}
C {lab_pin.sym} 2920 1030 0 0 {name=l146 lab=MK4U}
C {lab_pin.sym} 2880 1000 0 0 {name=l147 lab=G1}
C {lab_pin.sym} 2920 1000 0 0 {name=l148 lab=VDD}
T {XC4 top 12.64/0.5} 2960 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1200 0 0 {name=MK4C1 W=7.584 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1170 0 0 {name=l149 lab=MK4U}
C {lab_pin.sym} 2920 1230 0 0 {name=l150 lab=MK4C1}
C {lab_pin.sym} 2880 1200 0 0 {name=l151 lab=VCG}
C {lab_pin.sym} 2920 1200 0 0 {name=l152 lab=VDD}
T {XC4 common gate, 3 in series of 7.58/1 (DC's density)} 2960 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1400 0 0 {name=MK4C2 W=7.584 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1370 0 0 {name=l153 lab=MK4C1}
C {lab_pin.sym} 2920 1430 0 0 {name=l154 lab=MK4C2}
C {lab_pin.sym} 2880 1400 0 0 {name=l155 lab=VCG}
C {lab_pin.sym} 2920 1400 0 0 {name=l156 lab=VDD}
T {XC4 common gate 2 of 3} 2960 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1600 0 0 {name=MK4C3 W=7.584 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1570 0 0 {name=l157 lab=MK4C2}
C {lab_pin.sym} 2920 1630 0 0 {name=l158 lab=MK4K}
C {lab_pin.sym} 2880 1600 0 0 {name=l159 lab=VCG}
C {lab_pin.sym} 2920 1600 0 0 {name=l160 lab=VDD}
T {XC4 common gate 3 of 3} 2960 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 200 0 0 {name=MK4L W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l161 lab=MK4K}
C {lab_pin.sym} 3620 230 0 0 {name=l162 lab=XC4}
C {lab_pin.sym} 3580 200 0 0 {name=l163 lab=VBPC}
C {lab_pin.sym} 3620 200 0 0 {name=l164 lab=VDD}
T {XC4 limit, as XC5} 3660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 400 0 0 {name=MK3B W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 3620 430 0 0 {name=l166 lab=MK3A}
C {lab_pin.sym} 3580 400 0 0 {name=l167 lab=G1}
C {lab_pin.sym} 3620 400 0 0 {name=l168 lab=VDD}
T {XC3 bottom 20/1} 3660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 600 0 0 {name=MK3T W=40 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l169 lab=MK3A}
C {lab_pin.sym} 3620 630 0 0 {name=l170 lab=MK3U}
C {lab_pin.sym} 3580 600 0 0 {name=l171 lab=G1}
C {lab_pin.sym} 3620 600 0 0 {name=l172 lab=VDD}
T {XC3 top 40/0.5} 3660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=MK3C W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l173 lab=MK3U}
C {lab_pin.sym} 3620 830 0 0 {name=l174 lab=MK3K}
C {lab_pin.sym} 3580 800 0 0 {name=l175 lab=VCG}
C {lab_pin.sym} 3620 800 0 0 {name=l176 lab=VDD}
T {XC3 common gate: one 8/1 unit (the CG unit, DC's density at 0.1 of D)} 3660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1000 0 0 {name=MK3L W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 970 0 0 {name=l177 lab=MK3K}
C {lab_pin.sym} 3620 1030 0 0 {name=l178 lab=XC3}
C {lab_pin.sym} 3580 1000 0 0 {name=l179 lab=VBPC}
C {lab_pin.sym} 3620 1000 0 0 {name=l180 lab=VDD}
T {XC3 limit} 3660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1200 0 0 {name=MK2B W=63.2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 3620 1230 0 0 {name=l182 lab=MK2A}
C {lab_pin.sym} 3580 1200 0 0 {name=l183 lab=G1}
C {lab_pin.sym} 3620 1200 0 0 {name=l184 lab=VDD}
T {XC2 bottom 63.2/1} 3660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1400 0 0 {name=MK2T W=126.4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 0 {name=l185 lab=MK2A}
C {lab_pin.sym} 3620 1430 0 0 {name=l186 lab=MK2U}
C {lab_pin.sym} 3580 1400 0 0 {name=l187 lab=G1}
C {lab_pin.sym} 3620 1400 0 0 {name=l188 lab=VDD}
T {XC2 top 126.4/0.5} 3660 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1600 0 0 {name=MK2C W=8.427 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 0 {name=l189 lab=MK2U}
C {lab_pin.sym} 3620 1630 0 0 {name=l190 lab=MK2K}
C {lab_pin.sym} 3580 1600 0 0 {name=l191 lab=VCG}
C {lab_pin.sym} 3620 1600 0 0 {name=l192 lab=VDD}
T {XC2 common gate 3 x 8.43/1 (units near 8 um: a single 25 um device sits a few mV off DC at ff)} 3660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 200 0 0 {name=MK2L W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 170 0 0 {name=l193 lab=MK2K}
C {lab_pin.sym} 4320 230 0 0 {name=l194 lab=XC2}
C {lab_pin.sym} 4280 200 0 0 {name=l195 lab=VBPC}
C {lab_pin.sym} 4320 200 0 0 {name=l196 lab=VDD}
T {XC2 limit} 4360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 400 0 0 {name=MK1B W=200 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 370 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 4320 430 0 0 {name=l198 lab=MK1A}
C {lab_pin.sym} 4280 400 0 0 {name=l199 lab=G1}
C {lab_pin.sym} 4320 400 0 0 {name=l200 lab=VDD}
T {XC1 bottom 200/1} 4360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 600 0 0 {name=MK1T W=400 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 570 0 0 {name=l201 lab=MK1A}
C {lab_pin.sym} 4320 630 0 0 {name=l202 lab=MK1U}
C {lab_pin.sym} 4280 600 0 0 {name=l203 lab=G1}
C {lab_pin.sym} 4320 600 0 0 {name=l204 lab=VDD}
T {XC1 top 400/0.5} 4360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 800 0 0 {name=MK1C W=8 L=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 770 0 0 {name=l205 lab=MK1U}
C {lab_pin.sym} 4320 830 0 0 {name=l206 lab=MK1K}
C {lab_pin.sym} 4280 800 0 0 {name=l207 lab=VCG}
C {lab_pin.sym} 4320 800 0 0 {name=l208 lab=VDD}
T {XC1 common gate: 10 units of 8/1 (80/1 as one device read 8 % high at ff 100 nA)} 4360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 1000 0 0 {name=MK1L W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 970 0 0 {name=l209 lab=MK1K}
C {lab_pin.sym} 4320 1030 0 0 {name=l210 lab=XC1}
C {lab_pin.sym} 4280 1000 0 0 {name=l211 lab=VBPC}
C {lab_pin.sym} 4320 1000 0 0 {name=l212 lab=VDD}
T {XC1 limit} 4360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 1200 0 0 {name=RZ L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4300 1170 0 0 {name=l213 lab=GP}
C {lab_pin.sym} 4300 1230 0 0 {name=l214 lab=RZ}
C {lab_pin.sym} 4280 1200 0 0 {name=l215 lab=VSS}
T {GP loop zero: high-po 0.35 x 47 um with CZ; PM 60 to 80 deg at +/-100 nA at every corner} 4360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 1400 0 0 {name=CZ W=75 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4300 1370 0 0 {name=l216 lab=RZ}
C {lab_pin.sym} 4300 1430 0 0 {name=l217 lab=VSS}
T {3 pF MIM} 4360 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 1600 0 0 {name=RZN L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4300 1570 0 0 {name=l218 lab=GN}
C {lab_pin.sym} 4300 1630 0 0 {name=l219 lab=RZN}
C {lab_pin.sym} 4280 1600 0 0 {name=l220 lab=VSS}
T {GN loop zero, as RZ} 4360 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 200 0 0 {name=CZN W=75 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5000 170 0 0 {name=l221 lab=RZN}
C {lab_pin.sym} 5000 230 0 0 {name=l222 lab=VSS}
T {3 pF MIM} 5060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 400 0 0 {name=CV W=7.5 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5000 370 0 0 {name=l223 lab=VCG}
C {lab_pin.sym} 5000 430 0 0 {name=l224 lab=VSS}
T {VCG start-up, 0.3 pF MIM: holds VCG low while VDD comes up (1 pF also works but slows VCG after a large step). Without it VCG rose with VDD, every common gate (and XR) stayed off and nothing pulled VCG down: the chip came up with no output at ff. At ss/sf it is not enough (the common gates couple VCG to VDD); MSU does the rest} 5060 380 0 0 0.2 0.2 {}
C {capa.sym} 5000 600 0 0 {name=CNFW m=1 value=55.7f lvs_ignore=open}
C {lab_pin.sym} 5000 570 0 0 {name=l225 lab=IN}
C {lab_pin.sym} 5000 630 0 0 {name=l226 lab=VDD}
T {NF well: the kit junction's capacitance at 0.9 V reverse, as a capacitor (see the note at the top)} 5060 580 0 0 0.2 0.2 {}
C {capa.sym} 5000 800 0 0 {name=CRNW m=1 value=55.7f lvs_ignore=open}
C {lab_pin.sym} 5000 770 0 0 {name=l227 lab=AB}
C {lab_pin.sym} 5000 830 0 0 {name=l228 lab=VDD}
T {RN well: the kit junction's capacitance at 0.9 V reverse, as a capacitor (see the note at the top)} 5060 780 0 0 0.2 0.2 {}
C {capa.sym} 5000 1000 0 0 {name=CPFW m=1 value=237.7f lvs_ignore=open}
C {lab_pin.sym} 5000 970 0 0 {name=l229 lab=IN}
C {lab_pin.sym} 5000 1030 0 0 {name=l230 lab=VSS}
T {PF well: the kit junction's capacitance at 0.9 V reverse, as a capacitor (see the note at the top)} 5060 980 0 0 0.2 0.2 {}
C {capa.sym} 5000 1200 0 0 {name=CRPW m=1 value=237.7f lvs_ignore=open}
C {lab_pin.sym} 5000 1170 0 0 {name=l231 lab=AB}
C {lab_pin.sym} 5000 1230 0 0 {name=l232 lab=VSS}
T {RP well: the kit junction's capacitance at 0.9 V reverse, as a capacitor (see the note at the top)} 5060 1180 0 0 0.2 0.2 {}
C {capa.sym} 5000 1400 0 0 {name=CW_AB m=1 value=10.20f lvs_ignore=open}
C {lab_pin.sym} 5000 1370 0 0 {name=l233 lab=AB}
C {lab_pin.sym} 5000 1430 0 0 {name=l234 lab=VSS}
C {capa.sym} 5000 1600 0 0 {name=CW_DA m=1 value=23.10f lvs_ignore=open}
C {lab_pin.sym} 5000 1570 0 0 {name=l235 lab=DA}
C {lab_pin.sym} 5000 1630 0 0 {name=l236 lab=VSS}
C {capa.sym} 5700 200 0 0 {name=CW_G1 m=1 value=42.80f lvs_ignore=open}
C {lab_pin.sym} 5700 170 0 0 {name=l237 lab=G1}
C {lab_pin.sym} 5700 230 0 0 {name=l238 lab=VSS}
C {capa.sym} 5700 400 0 0 {name=CW_GN m=1 value=5.85f lvs_ignore=open}
C {lab_pin.sym} 5700 370 0 0 {name=l239 lab=GN}
C {lab_pin.sym} 5700 430 0 0 {name=l240 lab=VSS}
C {capa.sym} 5700 600 0 0 {name=CW_GP m=1 value=10.75f lvs_ignore=open}
C {lab_pin.sym} 5700 570 0 0 {name=l241 lab=GP}
C {lab_pin.sym} 5700 630 0 0 {name=l242 lab=VSS}
C {capa.sym} 5700 800 0 0 {name=CW_IN m=1 value=12.40f lvs_ignore=open}
C {lab_pin.sym} 5700 770 0 0 {name=l243 lab=IN}
C {lab_pin.sym} 5700 830 0 0 {name=l244 lab=VSS}
C {capa.sym} 5700 1000 0 0 {name=CW_MK1A m=1 value=21.10f lvs_ignore=open}
C {lab_pin.sym} 5700 970 0 0 {name=l245 lab=MK1A}
C {lab_pin.sym} 5700 1030 0 0 {name=l246 lab=VSS}
C {capa.sym} 5700 1200 0 0 {name=CW_MK1K m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 5700 1170 0 0 {name=l247 lab=MK1K}
C {lab_pin.sym} 5700 1230 0 0 {name=l248 lab=VSS}
C {capa.sym} 5700 1400 0 0 {name=CW_MK1U m=1 value=21.10f lvs_ignore=open}
C {lab_pin.sym} 5700 1370 0 0 {name=l249 lab=MK1U}
C {lab_pin.sym} 5700 1430 0 0 {name=l250 lab=VSS}
C {capa.sym} 5700 1600 0 0 {name=CW_MK2A m=1 value=7.42f lvs_ignore=open}
C {lab_pin.sym} 5700 1570 0 0 {name=l251 lab=MK2A}
C {lab_pin.sym} 5700 1630 0 0 {name=l252 lab=VSS}
C {capa.sym} 6400 200 0 0 {name=CW_MK2K m=1 value=1.52f lvs_ignore=open}
C {lab_pin.sym} 6400 170 0 0 {name=l253 lab=MK2K}
C {lab_pin.sym} 6400 230 0 0 {name=l254 lab=VSS}
C {capa.sym} 6400 400 0 0 {name=CW_MK2U m=1 value=7.42f lvs_ignore=open}
C {lab_pin.sym} 6400 370 0 0 {name=l255 lab=MK2U}
C {lab_pin.sym} 6400 430 0 0 {name=l256 lab=VSS}
C {capa.sym} 6400 600 0 0 {name=CW_MK3A m=1 value=3.10f lvs_ignore=open}
C {lab_pin.sym} 6400 570 0 0 {name=l257 lab=MK3A}
C {lab_pin.sym} 6400 630 0 0 {name=l258 lab=VSS}
C {capa.sym} 6400 800 0 0 {name=CW_MK3K m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 6400 770 0 0 {name=l259 lab=MK3K}
C {lab_pin.sym} 6400 830 0 0 {name=l260 lab=VSS}
C {capa.sym} 6400 1000 0 0 {name=CW_MK3U m=1 value=3.10f lvs_ignore=open}
C {lab_pin.sym} 6400 970 0 0 {name=l261 lab=MK3U}
C {lab_pin.sym} 6400 1030 0 0 {name=l262 lab=VSS}
C {capa.sym} 6400 1200 0 0 {name=CW_MK4A m=1 value=1.73f lvs_ignore=open}
C {lab_pin.sym} 6400 1170 0 0 {name=l263 lab=MK4A}
C {lab_pin.sym} 6400 1230 0 0 {name=l264 lab=VSS}
C {capa.sym} 6400 1400 0 0 {name=CW_MK4B0 m=1 value=1.73f lvs_ignore=open}
C {lab_pin.sym} 6400 1370 0 0 {name=l265 lab=MK4B0}
C {lab_pin.sym} 6400 1430 0 0 {name=l266 lab=VSS}
C {capa.sym} 6400 1600 0 0 {name=CW_MK4C1 m=1 value=1.48f lvs_ignore=open}
C {lab_pin.sym} 6400 1570 0 0 {name=l267 lab=MK4C1}
C {lab_pin.sym} 6400 1630 0 0 {name=l268 lab=VSS}
C {capa.sym} 7100 200 0 0 {name=CW_MK4C2 m=1 value=1.48f lvs_ignore=open}
C {lab_pin.sym} 7100 170 0 0 {name=l269 lab=MK4C2}
C {lab_pin.sym} 7100 230 0 0 {name=l270 lab=VSS}
C {capa.sym} 7100 400 0 0 {name=CW_MK4K m=1 value=1.48f lvs_ignore=open}
C {lab_pin.sym} 7100 370 0 0 {name=l271 lab=MK4K}
C {lab_pin.sym} 7100 430 0 0 {name=l272 lab=VSS}
C {capa.sym} 7100 600 0 0 {name=CW_MK4U m=1 value=1.73f lvs_ignore=open}
C {lab_pin.sym} 7100 570 0 0 {name=l273 lab=MK4U}
C {lab_pin.sym} 7100 630 0 0 {name=l274 lab=VSS}
C {capa.sym} 7100 800 0 0 {name=CW_MK5A m=1 value=1.57f lvs_ignore=open}
C {lab_pin.sym} 7100 770 0 0 {name=l275 lab=MK5A}
C {lab_pin.sym} 7100 830 0 0 {name=l276 lab=VSS}
C {capa.sym} 7100 1000 0 0 {name=CW_MK5B0 m=1 value=1.57f lvs_ignore=open}
C {lab_pin.sym} 7100 970 0 0 {name=l277 lab=MK5B0}
C {lab_pin.sym} 7100 1030 0 0 {name=l278 lab=VSS}
C {capa.sym} 7100 1200 0 0 {name=CW_MK5B1 m=1 value=1.57f lvs_ignore=open}
C {lab_pin.sym} 7100 1170 0 0 {name=l279 lab=MK5B1}
C {lab_pin.sym} 7100 1230 0 0 {name=l280 lab=VSS}
C {capa.sym} 7100 1400 0 0 {name=CW_MK5B2 m=1 value=1.57f lvs_ignore=open}
C {lab_pin.sym} 7100 1370 0 0 {name=l281 lab=MK5B2}
C {lab_pin.sym} 7100 1430 0 0 {name=l282 lab=VSS}
C {capa.sym} 7100 1600 0 0 {name=CW_MK5K m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 7100 1570 0 0 {name=l283 lab=MK5K}
C {lab_pin.sym} 7100 1630 0 0 {name=l284 lab=VSS}
C {capa.sym} 7800 200 0 0 {name=CW_MK5U m=1 value=1.57f lvs_ignore=open}
C {lab_pin.sym} 7800 170 0 0 {name=l285 lab=MK5U}
C {lab_pin.sym} 7800 230 0 0 {name=l286 lab=VSS}
C {capa.sym} 7800 400 0 0 {name=CW_MLA m=1 value=1.83f lvs_ignore=open}
C {lab_pin.sym} 7800 370 0 0 {name=l287 lab=MLA}
C {lab_pin.sym} 7800 430 0 0 {name=l288 lab=VSS}
C {capa.sym} 7800 600 0 0 {name=CW_MLU m=1 value=2.10f lvs_ignore=open}
C {lab_pin.sym} 7800 570 0 0 {name=l289 lab=MLU}
C {lab_pin.sym} 7800 630 0 0 {name=l290 lab=VSS}
C {capa.sym} 7800 800 0 0 {name=CW_NA m=1 value=31.10f lvs_ignore=open}
C {lab_pin.sym} 7800 770 0 0 {name=l291 lab=NA}
C {lab_pin.sym} 7800 830 0 0 {name=l292 lab=VSS}
C {capa.sym} 7800 1000 0 0 {name=CW_NB m=1 value=29.60f lvs_ignore=open}
C {lab_pin.sym} 7800 970 0 0 {name=l293 lab=NB}
C {lab_pin.sym} 7800 1030 0 0 {name=l294 lab=VSS}
C {capa.sym} 7800 1200 0 0 {name=CW_P m=1 value=33.30f lvs_ignore=open}
C {lab_pin.sym} 7800 1170 0 0 {name=l295 lab=P}
C {lab_pin.sym} 7800 1230 0 0 {name=l296 lab=VSS}
C {capa.sym} 7800 1400 0 0 {name=CW_Q m=1 value=10.20f lvs_ignore=open}
C {lab_pin.sym} 7800 1370 0 0 {name=l297 lab=Q}
C {lab_pin.sym} 7800 1430 0 0 {name=l298 lab=VSS}
C {capa.sym} 7800 1600 0 0 {name=CW_RA m=1 value=3.10f lvs_ignore=open}
C {lab_pin.sym} 7800 1570 0 0 {name=l299 lab=RA}
C {lab_pin.sym} 7800 1630 0 0 {name=l300 lab=VSS}
C {capa.sym} 8500 200 0 0 {name=CW_RB m=1 value=4.35f lvs_ignore=open}
C {lab_pin.sym} 8500 170 0 0 {name=l301 lab=RB}
C {lab_pin.sym} 8500 230 0 0 {name=l302 lab=VSS}
C {capa.sym} 8500 400 0 0 {name=CW_RT m=1 value=3.10f lvs_ignore=open}
C {lab_pin.sym} 8500 370 0 0 {name=l303 lab=RT}
C {lab_pin.sym} 8500 430 0 0 {name=l304 lab=VSS}
C {capa.sym} 8500 600 0 0 {name=CW_RZ m=1 value=1.10f lvs_ignore=open}
C {lab_pin.sym} 8500 570 0 0 {name=l305 lab=RZ}
C {lab_pin.sym} 8500 630 0 0 {name=l306 lab=VSS}
C {capa.sym} 8500 800 0 0 {name=CW_RZN m=1 value=1.10f lvs_ignore=open}
C {lab_pin.sym} 8500 770 0 0 {name=l307 lab=RZN}
C {lab_pin.sym} 8500 830 0 0 {name=l308 lab=VSS}
C {capa.sym} 8500 1000 0 0 {name=CW_VBN m=1 value=1.35f lvs_ignore=open}
C {lab_pin.sym} 8500 970 0 0 {name=l309 lab=VBN}
C {lab_pin.sym} 8500 1030 0 0 {name=l310 lab=VSS}
C {capa.sym} 8500 1200 0 0 {name=CW_VBP m=1 value=0.57f lvs_ignore=open}
C {lab_pin.sym} 8500 1170 0 0 {name=l311 lab=VBP}
C {lab_pin.sym} 8500 1230 0 0 {name=l312 lab=VSS}
C {capa.sym} 8500 1400 0 0 {name=CW_VBPC m=1 value=2.80f lvs_ignore=open}
C {lab_pin.sym} 8500 1370 0 0 {name=l313 lab=VBPC}
C {lab_pin.sym} 8500 1430 0 0 {name=l314 lab=VSS}
C {capa.sym} 8500 1600 0 0 {name=CW_VCG m=1 value=14.00f lvs_ignore=open}
C {lab_pin.sym} 8500 1570 0 0 {name=l315 lab=VCG}
C {lab_pin.sym} 8500 1630 0 0 {name=l316 lab=VSS}
C {capa.sym} 9200 200 0 0 {name=CW_XC1 m=1 value=0.60f lvs_ignore=open}
C {lab_pin.sym} 9200 170 0 0 {name=l317 lab=XC1}
C {lab_pin.sym} 9200 230 0 0 {name=l318 lab=VSS}
C {capa.sym} 9200 400 0 0 {name=CW_XC2 m=1 value=0.60f lvs_ignore=open}
C {lab_pin.sym} 9200 370 0 0 {name=l319 lab=XC2}
C {lab_pin.sym} 9200 430 0 0 {name=l320 lab=VSS}
C {capa.sym} 9200 600 0 0 {name=CW_XC3 m=1 value=0.60f lvs_ignore=open}
C {lab_pin.sym} 9200 570 0 0 {name=l321 lab=XC3}
C {lab_pin.sym} 9200 630 0 0 {name=l322 lab=VSS}
C {capa.sym} 9200 800 0 0 {name=CW_XC4 m=1 value=0.60f lvs_ignore=open}
C {lab_pin.sym} 9200 770 0 0 {name=l323 lab=XC4}
C {lab_pin.sym} 9200 830 0 0 {name=l324 lab=VSS}
C {capa.sym} 9200 1000 0 0 {name=CW_XC5 m=1 value=0.60f lvs_ignore=open}
C {lab_pin.sym} 9200 970 0 0 {name=l325 lab=XC5}
C {lab_pin.sym} 9200 1030 0 0 {name=l326 lab=VSS}
C {capa.sym} 9200 1200 0 0 {name=CW_XLIN m=1 value=1.55f lvs_ignore=open}
C {lab_pin.sym} 9200 1170 0 0 {name=l327 lab=XLIN}
C {lab_pin.sym} 9200 1230 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9900 200 0 0 {name=MSS W=7 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9920 170 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 9920 230 0 0 {name=l330 lab=SU}
C {lab_pin.sym} 9880 200 0 0 {name=l331 lab=G1}
C {lab_pin.sym} 9920 200 0 0 {name=l332 lab=VDD}
T {start-up sense: 1/180 of D with no common gate, so it conducts in the dead state too. Without drain match it reads up to 13x at fs idle (at 7/1 it read D/2.4 there and held MSU on)} 9960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9900 400 0 0 {name=MSN W=32 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9920 370 0 0 {name=l333 lab=SU}
C {lab_pin.sym} 9920 430 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 9880 400 0 0 {name=l335 lab=RB}
C {lab_pin.sym} 9920 400 0 0 {name=l336 lab=VSS}
T {2x XR (2/11 of D) against MSS: holds SU low while live, with margin for MSS reading 2.2x at ff (no drain match). At 4/0.5 (0.27x of XR) SU stayed high: a third state with MSU on} 9960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9900 600 0 0 {name=MSU W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9920 570 0 0 {name=l337 lab=VCG}
C {lab_pin.sym} 9920 630 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 9880 600 0 0 {name=l339 lab=SU}
C {lab_pin.sym} 9920 600 0 0 {name=l340 lab=VSS}
T {start-up pull-down on VCG: on only while XR is dead; off it leaks a few pA at ff (DC carries 10 nA at 100 nA)} 9960 580 0 0 0.2 0.2 {}
C {capa.sym} 9200 1400 0 0 {name=CW_SU m=1 value=3.25f lvs_ignore=open}
C {lab_pin.sym} 9200 1370 0 0 {name=l341 lab=SU}
C {lab_pin.sym} 9200 1430 0 0 {name=l342 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 10600 200 0 0 {name=MK5C1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10620 170 0 0 {name=l5c1a lab=MK5U}
C {lab_pin.sym} 10620 230 0 0 {name=l5c1b lab=MK5G1}
C {lab_pin.sym} 10580 200 0 0 {name=l5c1c lab=VCG}
C {lab_pin.sym} 10620 200 0 0 {name=l5c1d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10600 400 0 0 {name=MK5C2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10620 370 0 0 {name=l5c2a lab=MK5G1}
C {lab_pin.sym} 10620 430 0 0 {name=l5c2b lab=MK5G2}
C {lab_pin.sym} 10580 400 0 0 {name=l5c2c lab=VCG}
C {lab_pin.sym} 10620 400 0 0 {name=l5c2d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10600 600 0 0 {name=MK5C3 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10620 570 0 0 {name=l5c3a lab=MK5G2}
C {lab_pin.sym} 10620 630 0 0 {name=l5c3b lab=MK5G3}
C {lab_pin.sym} 10580 600 0 0 {name=l5c3c lab=VCG}
C {lab_pin.sym} 10620 600 0 0 {name=l5c3d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10600 800 0 0 {name=MK5C4 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10620 770 0 0 {name=l5c4a lab=MK5G3}
C {lab_pin.sym} 10620 830 0 0 {name=l5c4b lab=MK5G4}
C {lab_pin.sym} 10580 800 0 0 {name=l5c4c lab=VCG}
C {lab_pin.sym} 10620 800 0 0 {name=l5c4d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10600 1000 0 0 {name=MK5C5 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10620 970 0 0 {name=l5c5a lab=MK5G4}
C {lab_pin.sym} 10620 1030 0 0 {name=l5c5b lab=MK5G5}
C {lab_pin.sym} 10580 1000 0 0 {name=l5c5c lab=VCG}
C {lab_pin.sym} 10620 1000 0 0 {name=l5c5d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10600 1200 0 0 {name=MK5C6 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10620 1170 0 0 {name=l5c6a lab=MK5G5}
C {lab_pin.sym} 10620 1230 0 0 {name=l5c6b lab=MK5G6}
C {lab_pin.sym} 10580 1200 0 0 {name=l5c6c lab=VCG}
C {lab_pin.sym} 10620 1200 0 0 {name=l5c6d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10600 1400 0 0 {name=MK5C7 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10620 1370 0 0 {name=l5c7a lab=MK5G6}
C {lab_pin.sym} 10620 1430 0 0 {name=l5c7b lab=MK5G7}
C {lab_pin.sym} 10580 1400 0 0 {name=l5c7c lab=VCG}
C {lab_pin.sym} 10620 1400 0 0 {name=l5c7d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10600 1600 0 0 {name=MK5C8 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10620 1570 0 0 {name=l5c8a lab=MK5G7}
C {lab_pin.sym} 10620 1630 0 0 {name=l5c8b lab=MK5G8}
C {lab_pin.sym} 10580 1600 0 0 {name=l5c8c lab=VCG}
C {lab_pin.sym} 10620 1600 0 0 {name=l5c8d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10600 1800 0 0 {name=MK5C9 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10620 1770 0 0 {name=l5c9a lab=MK5G8}
C {lab_pin.sym} 10620 1830 0 0 {name=l5c9b lab=MK5G9}
C {lab_pin.sym} 10580 1800 0 0 {name=l5c9c lab=VCG}
C {lab_pin.sym} 10620 1800 0 0 {name=l5c9d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10600 2000 0 0 {name=MK5C10 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10620 1970 0 0 {name=l5c10a lab=MK5G9}
C {lab_pin.sym} 10620 2030 0 0 {name=l5c10b lab=MK5K}
C {lab_pin.sym} 10580 2000 0 0 {name=l5c10c lab=VCG}
C {lab_pin.sym} 10620 2000 0 0 {name=l5c10d lab=VDD}
C {capa.sym} 11300 200 0 0 {name=CW_MK5G1 m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 11300 170 0 0 {name=lcg1a lab=MK5G1}
C {lab_pin.sym} 11300 230 0 0 {name=lcg1b lab=VSS}
C {capa.sym} 11300 400 0 0 {name=CW_MK5G2 m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 11300 370 0 0 {name=lcg2a lab=MK5G2}
C {lab_pin.sym} 11300 430 0 0 {name=lcg2b lab=VSS}
C {capa.sym} 11300 600 0 0 {name=CW_MK5G3 m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 11300 570 0 0 {name=lcg3a lab=MK5G3}
C {lab_pin.sym} 11300 630 0 0 {name=lcg3b lab=VSS}
C {capa.sym} 11300 800 0 0 {name=CW_MK5G4 m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 11300 770 0 0 {name=lcg4a lab=MK5G4}
C {lab_pin.sym} 11300 830 0 0 {name=lcg4b lab=VSS}
C {capa.sym} 11300 1000 0 0 {name=CW_MK5G5 m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 11300 970 0 0 {name=lcg5a lab=MK5G5}
C {lab_pin.sym} 11300 1030 0 0 {name=lcg5b lab=VSS}
C {capa.sym} 11300 1200 0 0 {name=CW_MK5G6 m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 11300 1170 0 0 {name=lcg6a lab=MK5G6}
C {lab_pin.sym} 11300 1230 0 0 {name=lcg6b lab=VSS}
C {capa.sym} 11300 1400 0 0 {name=CW_MK5G7 m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 11300 1370 0 0 {name=lcg7a lab=MK5G7}
C {lab_pin.sym} 11300 1430 0 0 {name=lcg7b lab=VSS}
C {capa.sym} 11300 1600 0 0 {name=CW_MK5G8 m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 11300 1570 0 0 {name=lcg8a lab=MK5G8}
C {lab_pin.sym} 11300 1630 0 0 {name=lcg8b lab=VSS}
C {capa.sym} 11300 1800 0 0 {name=CW_MK5G9 m=1 value=1.50f lvs_ignore=open}
C {lab_pin.sym} 11300 1770 0 0 {name=lcg9a lab=MK5G9}
C {lab_pin.sym} 11300 1830 0 0 {name=lcg9b lab=VSS}
T {XC5 common gate, 10 in series of 8/1 (DC's density, as XC4): the 32/1 one let XC5 read 4.2x at 100 nA fs; at ss it reads 0.86 at its breakpoint (31.6 uA) against 0.87} 10660 180 0 0 0.2 0.2 {}
T {XC5 common gate 2 of 10} 10660 380 0 0 0.2 0.2 {}
T {XC5 common gate 3 of 10} 10660 580 0 0 0.2 0.2 {}
T {XC5 common gate 4 of 10} 10660 780 0 0 0.2 0.2 {}
T {XC5 common gate 5 of 10} 10660 980 0 0 0.2 0.2 {}
T {XC5 common gate 6 of 10} 10660 1180 0 0 0.2 0.2 {}
T {XC5 common gate 7 of 10} 10660 1380 0 0 0.2 0.2 {}
T {XC5 common gate 8 of 10} 10660 1580 0 0 0.2 0.2 {}
T {XC5 common gate 9 of 10} 10660 1780 0 0 0.2 0.2 {}
T {XC5 common gate 10 of 10} 10660 1980 0 0 0.2 0.2 {}
