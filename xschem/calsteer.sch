v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {calsteer: the IF pin goes to IN while no SEL is set and to DUMP while any is (break-before-make:
a cross-coupled NOR pair with two-inverter delays never lets both switches be on); each bench reference
R_k goes to IN while SEL_k is set, else to DUMP. Switches are minimum transmission gates: IN and DUMP sit
near the same voltage, so an off switch sees almost no V_DS and leaks far under 1 nA; their small
junctions keep the sense node light. Each SEL input is received by an inverter.} -400 -760 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IF}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=IN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=R1}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=R2}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=R3}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=R4}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=R5}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=SEL1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=SEL2}
C {ipin.sym} -400 30 0 0 {name=p12 lab=SEL3}
C {ipin.sym} -400 60 0 0 {name=p13 lab=SEL4}
C {ipin.sym} -400 90 0 0 {name=p14 lab=SEL5}
C {iopin.sym} -400 120 0 0 {name=p15 lab=DUMP}
T {Input inverters: SEL_k -> SB_k (logic sizes)} -40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1[5:1] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=SEL5,SEL4,SEL3,SEL2,SEL1}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=SB5,SB4,SB3,SB2,SB1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1[5:1] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=SEL5,SEL4,SEL3,SEL2,SEL1}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=SB5,SB4,SB3,SB2,SB1}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {Second inverters: SB_k -> S_k, the switch drive} 160 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2[5:1] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l9 lab=SB5,SB4,SB3,SB2,SB1}
C {lab_pin.sym} 220 -230 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=S5,S4,S3,S2,S1}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2[5:1] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=SB5,SB4,SB3,SB2,SB1}
C {lab_pin.sym} 220 -30 0 1 {name=l14 lab=S5,S4,S3,S2,S1}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
T {R_k to IN: transmission gate on while S_k is high; W=0.42 L=0.15 each side: the least junction on IN} 360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN3[5:1] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=S5,S4,S3,S2,S1}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=R5,R4,R3,R2,R1}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=IN}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3[5:1] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l21 lab=SB5,SB4,SB3,SB2,SB1}
C {lab_pin.sym} 420 -230 0 1 {name=l22 lab=R5,R4,R3,R2,R1}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=IN}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VDD}
T {R_k to DUMP: transmission gate on while S_k is low} 560 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN4[5:1] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=SB5,SB4,SB3,SB2,SB1}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=R5,R4,R3,R2,R1}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=DUMP}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP4[5:1] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l29 lab=S5,S4,S3,S2,S1}
C {lab_pin.sym} 620 -230 0 1 {name=l30 lab=R5,R4,R3,R2,R1}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=DUMP}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=VDD}
T {ANYB = NOR(SEL1..5): five series PMOS (W=2 to keep the stack's drive near one inverter's), five parallel NMOS} 760 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP5[5:1] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l33 lab=S5,S4,S3,S2,S1}
C {lab_pin.sym} 820 -430 0 1 {name=l34 lab=VDD,Y4,Y3,Y2,Y1}
C {lab_pin.sym} 820 -370 0 1 {name=l35 lab=Y4,Y3,Y2,Y1,ANYB}
C {lab_pin.sym} 820 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN5[5:1] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l37 lab=S5,S4,S3,S2,S1}
C {lab_pin.sym} 820 -30 0 1 {name=l38 lab=ANYB}
C {lab_pin.sym} 820 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l40 lab=VSS}
T {ANY = NOT ANYB} 960 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l41 lab=ANYB}
C {lab_pin.sym} 1020 -230 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1020 -170 0 1 {name=l43 lab=ANY}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l45 lab=ANYB}
C {lab_pin.sym} 1020 -30 0 1 {name=l46 lab=ANY}
C {lab_pin.sym} 1020 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l48 lab=VSS}
T {Break-before-make: EA = NOR(ANY, EBD) connects IF to IN, EB = NOR(ANYB, EAD) connects IF to DUMP;
EAD and EBD are EA and EB through two inverters each, so one enable falls before the other rises} 1160 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP7[1:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l49 lab=EBD,ANY}
C {lab_pin.sym} 1220 -430 0 1 {name=l50 lab=YA,VDD}
C {lab_pin.sym} 1220 -370 0 1 {name=l51 lab=EA,YA}
C {lab_pin.sym} 1220 -400 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN7[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l53 lab=EBD,ANY}
C {lab_pin.sym} 1220 -30 0 1 {name=l54 lab=EA}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MP8[1:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l57 lab=EAD,ANYB}
C {lab_pin.sym} 1420 -430 0 1 {name=l58 lab=YB,VDD}
C {lab_pin.sym} 1420 -370 0 1 {name=l59 lab=EB,YB}
C {lab_pin.sym} 1420 -400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN8[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l61 lab=EAD,ANYB}
C {lab_pin.sym} 1420 -30 0 1 {name=l62 lab=EB}
C {lab_pin.sym} 1420 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l64 lab=VSS}
T {Delay and complement inverters: EA -> EAB -> EAD, EB -> EBB -> EBD (EAB, EBB also drive the PMOS of the IF switches)} 1560 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MP9[3:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l65 lab=EA,EAB,EB,EBB}
C {lab_pin.sym} 1620 -230 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1620 -170 0 1 {name=l67 lab=EAB,EAD,EBB,EBD}
C {lab_pin.sym} 1620 -200 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN9[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l69 lab=EA,EAB,EB,EBB}
C {lab_pin.sym} 1620 -30 0 1 {name=l70 lab=EAB,EAD,EBB,EBD}
C {lab_pin.sym} 1620 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l72 lab=VSS}
T {IF switches: to IN while EA, to DUMP while EB; W=1 L=0.15 each side for 100 uA of IF with small drop} 1760 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN10[1:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l73 lab=EA,EB}
C {lab_pin.sym} 1820 -30 0 1 {name=l74 lab=IF}
C {lab_pin.sym} 1820 30 0 1 {name=l75 lab=IN,DUMP}
C {lab_pin.sym} 1820 0 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MP10[1:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l77 lab=EAB,EBB}
C {lab_pin.sym} 1820 -230 0 1 {name=l78 lab=IF}
C {lab_pin.sym} 1820 -170 0 1 {name=l79 lab=IN,DUMP}
C {lab_pin.sym} 1820 -200 0 1 {name=l80 lab=VDD}
