v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac: E_c = E_nom*(0.8 + code/80), code = T4..T0, E_nom = IE = 316 nA; PMOS units of 4 LSB (bits 1 and 0 as series stacks of units), binary steered to EOUT or DUMP} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IE}
C {ipin.sym} -400 120 0 0 {name=p4 lab=T4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=T3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=T2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=T1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=T0}
C {opin.sym} -400 320 0 0 {name=p9 lab=EOUT}
C {iopin.sym} -400 360 0 0 {name=p10 lab=DUMP}
C {ipin.sym} -400 400 0 0 {name=p11 lab=VBN}
C {ipin.sym} -400 440 0 0 {name=p12 lab=VBNC}
C {ipin.sym} -400 480 0 0 {name=p13 lab=VBP}
C {ipin.sym} -400 520 0 0 {name=p14 lab=VBPC}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MI0 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=ni0}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IE}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MI0: IE diode, 316 nA in; W 2 L 16 as the cell's ME0: 32 um2 at gm/I 12.5/V, for about 1.5 % sigma of the flip} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MIC W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 sig_type=std_logic lab=IE}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 30 0 1 {name=l7 sig_type=std_logic lab=ni0}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MIC: high-swing cascode on VBNC: same V_DS as the flip copy} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MI1 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 sig_type=std_logic lab=ni1}
C {lab_pin.sym} 1580 0 0 0 {name=l10 sig_type=std_logic lab=IE}
C {lab_pin.sym} 1620 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MI1: flip copy: sinks E_nom from the PMOS reference} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MI1C W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l13 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2280 0 0 0 {name=l14 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2320 30 0 1 {name=l15 sig_type=std_logic lab=ni1}
C {lab_pin.sym} 2320 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MI1C: cascode as MIC} 2360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MP[19:0] W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l17 sig_type=std_logic lab=pr0}
C {lab_pin.sym} 180 220 0 0 {name=l18 sig_type=std_logic lab=PR}
C {lab_pin.sym} 220 190 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 220 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MP[19:0]: PMOS reference: 20 units carry E_nom, so a unit is 4 LSB (E_nom/20 = 15.8 nA); W 1 L 4 each, own draw. 4-LSB units (not 1-LSB) keep the DAC at 49 units: simulation time} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MPC W=8.4 L=2 nf=1 mult=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l21 sig_type=std_logic lab=PR}
C {lab_pin.sym} 880 220 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 190 0 1 {name=l23 sig_type=std_logic lab=pr0}
C {lab_pin.sym} 920 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MPC: high-swing cascode on VBPC: width per unit as every other cascode, so the unit V_SD is the same} 960 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=MF[15:0] W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l25 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1580 220 0 0 {name=l26 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1620 190 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MF[15:0]: fixed part: 16 units = 64 LSB = 0.8 E_nom, always to EOUT} 1660 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 220 0 0 {name=MFC W=6.72 L=2 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 250 0 1 {name=l29 sig_type=std_logic lab=EOUT}
C {lab_pin.sym} 2280 220 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2320 190 0 1 {name=l31 sig_type=std_logic lab=pf}
C {lab_pin.sym} 2320 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MFC: cascode of the fixed part} 2360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=MU4[3:0] W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l33 sig_type=std_logic lab=u4}
C {lab_pin.sym} 180 440 0 0 {name=l34 sig_type=std_logic lab=PR}
C {lab_pin.sym} 220 410 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 440 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {MU4[3:0]: bit 4: 4 units = 16 LSB} 260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=MUC4 W=1.68 L=2 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l37 sig_type=std_logic lab=c4}
C {lab_pin.sym} 880 440 0 0 {name=l38 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 410 0 1 {name=l39 sig_type=std_logic lab=u4}
C {lab_pin.sym} 920 440 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MUC4: cascode of bit 4, width per unit as the rest (0.42 floor for bits 1, 0)} 960 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=MSE4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l41 sig_type=std_logic lab=EOUT}
C {lab_pin.sym} 1580 440 0 0 {name=l42 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1620 410 0 1 {name=l43 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1620 440 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MSE4: steers bit 4 to EOUT when T4 is high} 1660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 440 0 0 {name=MSD4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l45 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2280 440 0 0 {name=l46 sig_type=std_logic lab=TD4}
C {lab_pin.sym} 2320 410 0 1 {name=l47 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2320 440 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MSD4: steers bit 4 to DUMP when T4 is low} 2360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l49 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 180 660 0 0 {name=l50 sig_type=std_logic lab=T4}
C {lab_pin.sym} 220 690 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 660 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MIN4: receiving inverter of T4 (the bridge sees a gate)} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=MIP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l53 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 880 660 0 0 {name=l54 sig_type=std_logic lab=T4}
C {lab_pin.sym} 920 630 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 660 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {MIP4: receiving inverter of T4} 960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=MJN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l57 sig_type=std_logic lab=TD4}
C {lab_pin.sym} 1580 660 0 0 {name=l58 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1620 690 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 660 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MJN4: second inverter: gate of the DUMP switch} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 660 0 0 {name=MJP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 690 0 1 {name=l61 sig_type=std_logic lab=TD4}
C {lab_pin.sym} 2280 660 0 0 {name=l62 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 2320 630 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 660 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MJP4: second inverter} 2360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MU3[1:0] W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=l65 sig_type=std_logic lab=u3}
C {lab_pin.sym} 180 880 0 0 {name=l66 sig_type=std_logic lab=PR}
C {lab_pin.sym} 220 850 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 880 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {MU3[1:0]: bit 3: 2 units = 8 LSB} 260 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MUC3 W=0.84 L=2 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 910 0 1 {name=l69 sig_type=std_logic lab=c3}
C {lab_pin.sym} 880 880 0 0 {name=l70 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 850 0 1 {name=l71 sig_type=std_logic lab=u3}
C {lab_pin.sym} 920 880 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {MUC3: cascode of bit 3, width per unit as the rest (0.42 floor for bits 1, 0)} 960 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=MSE3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 910 0 1 {name=l73 sig_type=std_logic lab=EOUT}
C {lab_pin.sym} 1580 880 0 0 {name=l74 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1620 850 0 1 {name=l75 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1620 880 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {MSE3: steers bit 3 to EOUT when T3 is high} 1660 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 880 0 0 {name=MSD3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 910 0 1 {name=l77 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2280 880 0 0 {name=l78 sig_type=std_logic lab=TD3}
C {lab_pin.sym} 2320 850 0 1 {name=l79 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2320 880 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {MSD3: steers bit 3 to DUMP when T3 is low} 2360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l81 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 180 1100 0 0 {name=l82 sig_type=std_logic lab=T3}
C {lab_pin.sym} 220 1130 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {MIN3: receiving inverter of T3 (the bridge sees a gate)} 260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=MIP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1130 0 1 {name=l85 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 880 1100 0 0 {name=l86 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 1070 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1100 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {MIP3: receiving inverter of T3} 960 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MJN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l89 sig_type=std_logic lab=TD3}
C {lab_pin.sym} 1580 1100 0 0 {name=l90 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1620 1130 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1100 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MJN3: second inverter: gate of the DUMP switch} 1660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1100 0 0 {name=MJP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1130 0 1 {name=l93 sig_type=std_logic lab=TD3}
C {lab_pin.sym} 2280 1100 0 0 {name=l94 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 2320 1070 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1100 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {MJP3: second inverter} 2360 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=MU2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1350 0 1 {name=l97 sig_type=std_logic lab=u2}
C {lab_pin.sym} 180 1320 0 0 {name=l98 sig_type=std_logic lab=PR}
C {lab_pin.sym} 220 1290 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1320 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {MU2: bit 2: 1 unit = 4 LSB} 260 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1320 0 0 {name=MUC2 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1350 0 1 {name=l101 sig_type=std_logic lab=c2}
C {lab_pin.sym} 880 1320 0 0 {name=l102 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1290 0 1 {name=l103 sig_type=std_logic lab=u2}
C {lab_pin.sym} 920 1320 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {MUC2: cascode of bit 2, width per unit as the rest (0.42 floor for bits 1, 0)} 960 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1320 0 0 {name=MSE2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 1 {name=l105 sig_type=std_logic lab=EOUT}
C {lab_pin.sym} 1580 1320 0 0 {name=l106 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1620 1290 0 1 {name=l107 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1620 1320 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {MSE2: steers bit 2 to EOUT when T2 is high} 1660 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1320 0 0 {name=MSD2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1350 0 1 {name=l109 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2280 1320 0 0 {name=l110 sig_type=std_logic lab=TD2}
C {lab_pin.sym} 2320 1290 0 1 {name=l111 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2320 1320 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {MSD2: steers bit 2 to DUMP when T2 is low} 2360 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1540 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1510 0 1 {name=l113 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 180 1540 0 0 {name=l114 sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 1570 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1540 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {MIN2: receiving inverter of T2 (the bridge sees a gate)} 260 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1540 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l117 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 880 1540 0 0 {name=l118 sig_type=std_logic lab=T2}
C {lab_pin.sym} 920 1510 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1540 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {MIP2: receiving inverter of T2} 960 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1540 0 0 {name=MJN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 1 {name=l121 sig_type=std_logic lab=TD2}
C {lab_pin.sym} 1580 1540 0 0 {name=l122 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1620 1570 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1540 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {MJN2: second inverter: gate of the DUMP switch} 1660 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1540 0 0 {name=MJP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=l125 sig_type=std_logic lab=TD2}
C {lab_pin.sym} 2280 1540 0 0 {name=l126 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2320 1510 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1540 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {MJP2: second inverter} 2360 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=MU1[1:0] W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l129 sig_type=std_logic lab=u1,m1}
C {lab_pin.sym} 180 1760 0 0 {name=l130 sig_type=std_logic lab=PR}
C {lab_pin.sym} 220 1730 0 1 {name=l131 sig_type=std_logic lab=m1,VDD}
C {lab_pin.sym} 220 1760 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {MU1[1:0]: bit 1: two units in series with a common gate, 2.3 LSB (a stack carries more than 1/n in weak inversion; steps stay within +/-0.4 LSB)} 260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1760 0 0 {name=MUC1 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l133 sig_type=std_logic lab=c1}
C {lab_pin.sym} 880 1760 0 0 {name=l134 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1730 0 1 {name=l135 sig_type=std_logic lab=u1}
C {lab_pin.sym} 920 1760 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {MUC1: cascode of bit 1, width per unit as the rest (0.42 floor for bits 1, 0)} 960 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1760 0 0 {name=MSE1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l137 sig_type=std_logic lab=EOUT}
C {lab_pin.sym} 1580 1760 0 0 {name=l138 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1620 1730 0 1 {name=l139 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1620 1760 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {MSE1: steers bit 1 to EOUT when T1 is high} 1660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1760 0 0 {name=MSD1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1790 0 1 {name=l141 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2280 1760 0 0 {name=l142 sig_type=std_logic lab=TD1}
C {lab_pin.sym} 2320 1730 0 1 {name=l143 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2320 1760 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {MSD1: steers bit 1 to DUMP when T1 is low} 2360 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1980 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1950 0 1 {name=l145 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 180 1980 0 0 {name=l146 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 2010 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1980 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {MIN1: receiving inverter of T1 (the bridge sees a gate)} 260 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1980 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2010 0 1 {name=l149 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 880 1980 0 0 {name=l150 sig_type=std_logic lab=T1}
C {lab_pin.sym} 920 1950 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1980 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {MIP1: receiving inverter of T1} 960 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1980 0 0 {name=MJN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 1 {name=l153 sig_type=std_logic lab=TD1}
C {lab_pin.sym} 1580 1980 0 0 {name=l154 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1620 2010 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1980 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {MJN1: second inverter: gate of the DUMP switch} 1660 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1980 0 0 {name=MJP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2010 0 1 {name=l157 sig_type=std_logic lab=TD1}
C {lab_pin.sym} 2280 1980 0 0 {name=l158 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2320 1950 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1980 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {MJP1: second inverter} 2360 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=MU0[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2230 0 1 {name=l161 sig_type=std_logic lab=u0,m04,m03,m02,m01}
C {lab_pin.sym} 180 2200 0 0 {name=l162 sig_type=std_logic lab=PR}
C {lab_pin.sym} 220 2170 0 1 {name=l163 sig_type=std_logic lab=m04,m03,m02,m01,VDD}
C {lab_pin.sym} 220 2200 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {MU0[4:0]: bit 0: five units in series with a common gate = 1 LSB (four gave 1.26 LSB: in weak inversion a stack carries more than 1/n)} 260 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2200 0 0 {name=MUC0 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2230 0 1 {name=l165 sig_type=std_logic lab=c0}
C {lab_pin.sym} 880 2200 0 0 {name=l166 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 2170 0 1 {name=l167 sig_type=std_logic lab=u0}
C {lab_pin.sym} 920 2200 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {MUC0: cascode of bit 0, width per unit as the rest (0.42 floor for bits 1, 0)} 960 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2200 0 0 {name=MSE0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2230 0 1 {name=l169 sig_type=std_logic lab=EOUT}
C {lab_pin.sym} 1580 2200 0 0 {name=l170 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1620 2170 0 1 {name=l171 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1620 2200 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {MSE0: steers bit 0 to EOUT when T0 is high} 1660 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2200 0 0 {name=MSD0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2230 0 1 {name=l173 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2280 2200 0 0 {name=l174 sig_type=std_logic lab=TD0}
C {lab_pin.sym} 2320 2170 0 1 {name=l175 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2320 2200 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {MSD0: steers bit 0 to DUMP when T0 is low} 2360 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2420 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2390 0 1 {name=l177 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 180 2420 0 0 {name=l178 sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 2450 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2420 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {MIN0: receiving inverter of T0 (the bridge sees a gate)} 260 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2420 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2450 0 1 {name=l181 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 880 2420 0 0 {name=l182 sig_type=std_logic lab=T0}
C {lab_pin.sym} 920 2390 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2420 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {MIP0: receiving inverter of T0} 960 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2420 0 0 {name=MJN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2390 0 1 {name=l185 sig_type=std_logic lab=TD0}
C {lab_pin.sym} 1580 2420 0 0 {name=l186 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1620 2450 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2420 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {MJN0: second inverter: gate of the DUMP switch} 1660 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2420 0 0 {name=MJP0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2450 0 1 {name=l189 sig_type=std_logic lab=TD0}
C {lab_pin.sym} 2280 2420 0 0 {name=l190 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 2320 2390 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 2420 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {MJP0: second inverter} 2360 2400 0 0 0.2 0.2 {}
C {capa.sym} -400 2750 0 0 {name=CW1 m=1 value=2.77f lvs_ignore=open}
C {lab_pin.sym} -400 2720 0 0 {name=lw1 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} -400 2780 0 0 {name=lw2 sig_type=std_logic lab=VSS}
C {capa.sym} -200 2750 0 0 {name=CW2 m=1 value=3.64f lvs_ignore=open}
C {lab_pin.sym} -200 2720 0 0 {name=lw3 sig_type=std_logic lab=EOUT}
C {lab_pin.sym} -200 2780 0 0 {name=lw4 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2750 0 0 {name=CW3 m=1 value=1.75f lvs_ignore=open}
C {lab_pin.sym} 0 2720 0 0 {name=lw5 sig_type=std_logic lab=IE}
C {lab_pin.sym} 0 2780 0 0 {name=lw6 sig_type=std_logic lab=VSS}
C {capa.sym} 200 2750 0 0 {name=CW4 m=1 value=29.02f lvs_ignore=open}
C {lab_pin.sym} 200 2720 0 0 {name=lw7 sig_type=std_logic lab=PR}
C {lab_pin.sym} 200 2780 0 0 {name=lw8 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2750 0 0 {name=CW5 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 400 2720 0 0 {name=lw9 sig_type=std_logic lab=T0}
C {lab_pin.sym} 400 2780 0 0 {name=lw10 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2750 0 0 {name=CW6 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 600 2720 0 0 {name=lw11 sig_type=std_logic lab=T1}
C {lab_pin.sym} 600 2780 0 0 {name=lw12 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2750 0 0 {name=CW7 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 800 2720 0 0 {name=lw13 sig_type=std_logic lab=T2}
C {lab_pin.sym} 800 2780 0 0 {name=lw14 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 2750 0 0 {name=CW8 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 1000 2720 0 0 {name=lw15 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1000 2780 0 0 {name=lw16 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2750 0 0 {name=CW9 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 1200 2720 0 0 {name=lw17 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1200 2780 0 0 {name=lw18 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2750 0 0 {name=CW10 m=1 value=2.79f lvs_ignore=open}
C {lab_pin.sym} 1400 2720 0 0 {name=lw19 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1400 2780 0 0 {name=lw20 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 2750 0 0 {name=CW11 m=1 value=2.79f lvs_ignore=open}
C {lab_pin.sym} 1600 2720 0 0 {name=lw21 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1600 2780 0 0 {name=lw22 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 2750 0 0 {name=CW12 m=1 value=2.79f lvs_ignore=open}
C {lab_pin.sym} 1800 2720 0 0 {name=lw23 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1800 2780 0 0 {name=lw24 sig_type=std_logic lab=VSS}
C {capa.sym} -400 2910 0 0 {name=CW13 m=1 value=2.79f lvs_ignore=open}
C {lab_pin.sym} -400 2880 0 0 {name=lw25 sig_type=std_logic lab=TB3}
C {lab_pin.sym} -400 2940 0 0 {name=lw26 sig_type=std_logic lab=VSS}
C {capa.sym} -200 2910 0 0 {name=CW14 m=1 value=2.79f lvs_ignore=open}
C {lab_pin.sym} -200 2880 0 0 {name=lw27 sig_type=std_logic lab=TB4}
C {lab_pin.sym} -200 2940 0 0 {name=lw28 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2910 0 0 {name=CW15 m=1 value=1.69f lvs_ignore=open}
C {lab_pin.sym} 0 2880 0 0 {name=lw29 sig_type=std_logic lab=TD0}
C {lab_pin.sym} 0 2940 0 0 {name=lw30 sig_type=std_logic lab=VSS}
C {capa.sym} 200 2910 0 0 {name=CW16 m=1 value=1.69f lvs_ignore=open}
C {lab_pin.sym} 200 2880 0 0 {name=lw31 sig_type=std_logic lab=TD1}
C {lab_pin.sym} 200 2940 0 0 {name=lw32 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2910 0 0 {name=CW17 m=1 value=1.69f lvs_ignore=open}
C {lab_pin.sym} 400 2880 0 0 {name=lw33 sig_type=std_logic lab=TD2}
C {lab_pin.sym} 400 2940 0 0 {name=lw34 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2910 0 0 {name=CW18 m=1 value=1.69f lvs_ignore=open}
C {lab_pin.sym} 600 2880 0 0 {name=lw35 sig_type=std_logic lab=TD3}
C {lab_pin.sym} 600 2940 0 0 {name=lw36 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2910 0 0 {name=CW19 m=1 value=1.69f lvs_ignore=open}
C {lab_pin.sym} 800 2880 0 0 {name=lw37 sig_type=std_logic lab=TD4}
C {lab_pin.sym} 800 2940 0 0 {name=lw38 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 2910 0 0 {name=CW20 m=1 value=1.2f lvs_ignore=open}
C {lab_pin.sym} 1000 2880 0 0 {name=lw39 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1000 2940 0 0 {name=lw40 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2910 0 0 {name=CW21 m=1 value=4.27f lvs_ignore=open}
C {lab_pin.sym} 1200 2880 0 0 {name=lw41 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1200 2940 0 0 {name=lw42 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2910 0 0 {name=CW22 m=1 value=1.67f lvs_ignore=open}
C {lab_pin.sym} 1400 2880 0 0 {name=lw43 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1400 2940 0 0 {name=lw44 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 2910 0 0 {name=CW23 m=1 value=1.67f lvs_ignore=open}
C {lab_pin.sym} 1600 2880 0 0 {name=lw45 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1600 2940 0 0 {name=lw46 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 2910 0 0 {name=CW24 m=1 value=1.67f lvs_ignore=open}
C {lab_pin.sym} 1800 2880 0 0 {name=lw47 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1800 2940 0 0 {name=lw48 sig_type=std_logic lab=VSS}
C {capa.sym} -400 3070 0 0 {name=CW25 m=1 value=1.69f lvs_ignore=open}
C {lab_pin.sym} -400 3040 0 0 {name=lw49 sig_type=std_logic lab=c3}
C {lab_pin.sym} -400 3100 0 0 {name=lw50 sig_type=std_logic lab=VSS}
C {capa.sym} -200 3070 0 0 {name=CW26 m=1 value=1.73f lvs_ignore=open}
C {lab_pin.sym} -200 3040 0 0 {name=lw51 sig_type=std_logic lab=c4}
C {lab_pin.sym} -200 3100 0 0 {name=lw52 sig_type=std_logic lab=VSS}
C {capa.sym} 0 3070 0 0 {name=CW27 m=1 value=1.15f lvs_ignore=open}
C {lab_pin.sym} 0 3040 0 0 {name=lw53 sig_type=std_logic lab=m01}
C {lab_pin.sym} 0 3100 0 0 {name=lw54 sig_type=std_logic lab=VSS}
C {capa.sym} 200 3070 0 0 {name=CW28 m=1 value=1.15f lvs_ignore=open}
C {lab_pin.sym} 200 3040 0 0 {name=lw55 sig_type=std_logic lab=m02}
C {lab_pin.sym} 200 3100 0 0 {name=lw56 sig_type=std_logic lab=VSS}
C {capa.sym} 400 3070 0 0 {name=CW29 m=1 value=1.15f lvs_ignore=open}
C {lab_pin.sym} 400 3040 0 0 {name=lw57 sig_type=std_logic lab=m03}
C {lab_pin.sym} 400 3100 0 0 {name=lw58 sig_type=std_logic lab=VSS}
C {capa.sym} 600 3070 0 0 {name=CW30 m=1 value=1.15f lvs_ignore=open}
C {lab_pin.sym} 600 3040 0 0 {name=lw59 sig_type=std_logic lab=m04}
C {lab_pin.sym} 600 3100 0 0 {name=lw60 sig_type=std_logic lab=VSS}
C {capa.sym} 800 3070 0 0 {name=CW31 m=1 value=1.15f lvs_ignore=open}
C {lab_pin.sym} 800 3040 0 0 {name=lw61 sig_type=std_logic lab=m1}
C {lab_pin.sym} 800 3100 0 0 {name=lw62 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 3070 0 0 {name=CW32 m=1 value=1.2f lvs_ignore=open}
C {lab_pin.sym} 1000 3040 0 0 {name=lw63 sig_type=std_logic lab=ni0}
C {lab_pin.sym} 1000 3100 0 0 {name=lw64 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 3070 0 0 {name=CW33 m=1 value=1.2f lvs_ignore=open}
C {lab_pin.sym} 1200 3040 0 0 {name=lw65 sig_type=std_logic lab=ni1}
C {lab_pin.sym} 1200 3100 0 0 {name=lw66 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 3070 0 0 {name=CW34 m=1 value=9.69f lvs_ignore=open}
C {lab_pin.sym} 1400 3040 0 0 {name=lw67 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1400 3100 0 0 {name=lw68 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 3070 0 0 {name=CW35 m=1 value=11.97f lvs_ignore=open}
C {lab_pin.sym} 1600 3040 0 0 {name=lw69 sig_type=std_logic lab=pr0}
C {lab_pin.sym} 1600 3100 0 0 {name=lw70 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 3070 0 0 {name=CW36 m=1 value=1.15f lvs_ignore=open}
C {lab_pin.sym} 1800 3040 0 0 {name=lw71 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1800 3100 0 0 {name=lw72 sig_type=std_logic lab=VSS}
C {capa.sym} -400 3230 0 0 {name=CW37 m=1 value=1.15f lvs_ignore=open}
C {lab_pin.sym} -400 3200 0 0 {name=lw73 sig_type=std_logic lab=u1}
C {lab_pin.sym} -400 3260 0 0 {name=lw74 sig_type=std_logic lab=VSS}
C {capa.sym} -200 3230 0 0 {name=CW38 m=1 value=1.15f lvs_ignore=open}
C {lab_pin.sym} -200 3200 0 0 {name=lw75 sig_type=std_logic lab=u2}
C {lab_pin.sym} -200 3260 0 0 {name=lw76 sig_type=std_logic lab=VSS}
C {capa.sym} 0 3230 0 0 {name=CW39 m=1 value=1.7f lvs_ignore=open}
C {lab_pin.sym} 0 3200 0 0 {name=lw77 sig_type=std_logic lab=u3}
C {lab_pin.sym} 0 3260 0 0 {name=lw78 sig_type=std_logic lab=VSS}
C {capa.sym} 200 3230 0 0 {name=CW40 m=1 value=2.83f lvs_ignore=open}
C {lab_pin.sym} 200 3200 0 0 {name=lw79 sig_type=std_logic lab=u4}
C {lab_pin.sym} 200 3260 0 0 {name=lw80 sig_type=std_logic lab=VSS}
T {CW1..CW40: estimated wiring, 0.3 fF a terminal + 0.05 fF/um of route (5 um a terminal + the widest device); dropped by the lvs netlist} -400 2650 0 0 0.2 0.2 {}
