v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer: every Y and XLIN is sourced into the NMOS diode at SUM; one flip (MN1 with cascode MN1C)
into a high-swing cascode PMOS mirror (MP0/MP0C reference, MP1/MP1C output) that sources OUT into the
0.6 to 1.2 V load. Gain 17/16, which centres the law's slope. The cascode gate VPC is made here by MPB (a narrow LVT diode) so that it
tracks the LVT cascodes over corners. Full scale 16.2 uA at 100 uA input.} -400 -560 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=SUM}
C {opin.sym} -400 -210 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=VBNC}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=VBPC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN0[7:0] W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MN0: input device, 8 units W=4 L=1 LVT, 2 uA a unit at full scale; its gate is SUM (wide-swing cascode mirror)} -40 250 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l1 lab=SUM}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=N0}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=MN0C[7:0] W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MN0C: reference cascode on VNC; with MN1C it holds MN1's drain at MN0's (these LVT devices lose about 10 %/V of V_DS)} -40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 50 0 0 {name=l41 lab=VNC}
C {lab_pin.sym} 20 20 0 1 {name=l42 lab=SUM}
C {lab_pin.sym} 20 80 0 1 {name=l43 lab=N0}
C {lab_pin.sym} 20 50 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MN1[7:0] W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MN1: 1:1 copy of MN0, unit by unit} 260 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 200 0 0 {name=l5 lab=SUM}
C {lab_pin.sym} 320 170 0 1 {name=l6 lab=N1}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 50 0 0 {name=MN1C[7:0] W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MN1C: copy of MN0C} 260 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 50 0 0 {name=l9 lab=VNC}
C {lab_pin.sym} 320 20 0 1 {name=l10 lab=NG}
C {lab_pin.sym} 320 80 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 320 50 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MNBC W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MNBC: narrow LVT diode at 1.25 uA sets VNC about 0.15 V above the cascodes' own V_GS} 1460 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 200 0 0 {name=l61 lab=VNC}
C {lab_pin.sym} 1520 170 0 1 {name=l62 lab=VNC}
C {lab_pin.sym} 1520 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MPBN W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPBN: the VBP unit, 1.25 uA into MNBC} 1460 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -250 0 0 {name=l65 lab=VBP}
C {lab_pin.sym} 1520 -280 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1520 -220 0 1 {name=l67 lab=VNC}
C {lab_pin.sym} 1520 -250 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MP0[15:0] W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MP0: output mirror reference, 16 units W=2 L=2 LVT: 1 uA a unit at full scale; long enough that V_SG stays above the cascode window at low current} 560 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -250 0 0 {name=l13 lab=NG}
C {lab_pin.sym} 620 -280 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 620 -220 0 1 {name=l15 lab=N2}
C {lab_pin.sym} 620 -250 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MP0C[15:0] W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MP0C: reference cascode on VPC; the mirror's gate NG is taken below it (high-swing), so MP0 and MP1 see equal V_SD} 560 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=VPC}
C {lab_pin.sym} 620 -130 0 1 {name=l18 lab=N2}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=NG}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=N2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=MP1[16:0] W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MP1: output copy of MP0, 17 units against 16: a gain of 1.0625 centres the law's slope (the |x| copies and the summer together read 3.5 % low at tt and 12 % low at slow, build/me chip runs)} 860 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -250 0 0 {name=l21 lab=NG}
C {lab_pin.sym} 920 -280 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 920 -220 0 1 {name=l23 lab=N3}
C {lab_pin.sym} 920 -250 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MP1C[16:0] W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MP1C: output cascode on VPC, one unit for each MP1 unit, as MP0C} 860 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -100 0 0 {name=l25 lab=VPC}
C {lab_pin.sym} 920 -130 0 1 {name=l26 lab=N3}
C {lab_pin.sym} 920 -70 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=N3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -250 0 0 {name=MPB W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MPB: LVT diode W=2 L=2 at 1.25 uA sets VPC so that MP0C and MP1C stay saturated from 1 to 20 uA (tt and ss checked)} 1160 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -250 0 0 {name=l29 lab=VPC}
C {lab_pin.sym} 1220 -280 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1220 -220 0 1 {name=l31 lab=VPC}
C {lab_pin.sym} 1220 -250 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNB: the VBN unit, 1.25 uA through MPB} 1160 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 200 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 1220 170 0 1 {name=l34 lab=VPC}
C {lab_pin.sym} 1220 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l36 lab=VSS}
C {capa.sym} -400 530 0 0 {name=CW1 m=1 value=9.0f lvs_ignore=open}
C {lab_pin.sym} -400 500 0 0 {name=lw1 sig_type=std_logic lab=N0}
C {lab_pin.sym} -400 560 0 0 {name=lw2 sig_type=std_logic lab=VSS}
C {capa.sym} -200 530 0 0 {name=CW2 m=1 value=9.0f lvs_ignore=open}
C {lab_pin.sym} -200 500 0 0 {name=lw3 sig_type=std_logic lab=N1}
C {lab_pin.sym} -200 560 0 0 {name=lw4 sig_type=std_logic lab=VSS}
C {capa.sym} 0 530 0 0 {name=CW3 m=1 value=26.6f lvs_ignore=open}
C {lab_pin.sym} 0 500 0 0 {name=lw5 sig_type=std_logic lab=N2}
C {lab_pin.sym} 0 560 0 0 {name=lw6 sig_type=std_logic lab=VSS}
C {capa.sym} 200 530 0 0 {name=CW4 m=1 value=28.25f lvs_ignore=open}
C {lab_pin.sym} 200 500 0 0 {name=lw7 sig_type=std_logic lab=N3}
C {lab_pin.sym} 200 560 0 0 {name=lw8 sig_type=std_logic lab=VSS}
C {capa.sym} 400 530 0 0 {name=CW5 m=1 value=31.55f lvs_ignore=open}
C {lab_pin.sym} 400 500 0 0 {name=lw9 sig_type=std_logic lab=NG}
C {lab_pin.sym} 400 560 0 0 {name=lw10 sig_type=std_logic lab=VSS}
C {capa.sym} 600 530 0 0 {name=CW6 m=1 value=9.55f lvs_ignore=open}
C {lab_pin.sym} 600 500 0 0 {name=lw11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 560 0 0 {name=lw12 sig_type=std_logic lab=VSS}
C {capa.sym} 800 530 0 0 {name=CW7 m=1 value=13.4f lvs_ignore=open}
C {lab_pin.sym} 800 500 0 0 {name=lw13 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 800 560 0 0 {name=lw14 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 530 0 0 {name=CW8 m=1 value=0.75f lvs_ignore=open}
C {lab_pin.sym} 1000 500 0 0 {name=lw15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1000 560 0 0 {name=lw16 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 530 0 0 {name=CW9 m=1 value=0.75f lvs_ignore=open}
C {lab_pin.sym} 1200 500 0 0 {name=lw17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1200 560 0 0 {name=lw18 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 530 0 0 {name=CW10 m=1 value=10.65f lvs_ignore=open}
C {lab_pin.sym} 1400 500 0 0 {name=lw19 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 1400 560 0 0 {name=lw20 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 530 0 0 {name=CW11 m=1 value=20.0f lvs_ignore=open}
C {lab_pin.sym} 1600 500 0 0 {name=lw21 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1600 560 0 0 {name=lw22 sig_type=std_logic lab=VSS}
T {CW1..CW11: estimated wiring, 0.3 fF a terminal + 0.05 fF/um of route (5 um a terminal + the widest device); dropped by the lvs netlist} -400 430 0 0 0.2 0.2 {}
