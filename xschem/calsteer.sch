v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {calsteer: the IF pin goes to IN while no SEL is set and to DUMP while any is (break-before-make:
a cross-coupled NOR pair with two-inverter delays never lets both switches be on); each bench reference
R_k goes to IN while SEL_k is set, else to DUMP. Switches are LVT transmission gates sized by their
current (IF 100 uA, R_k 316 nA to 31.6 uA); an off switch's gates sit 0.4 V or more past its channel,
so the IF pair leaks 1.5 pA at fast with 0.5 V across it. Each SEL input is received by an inverter.} -400 -760 0 0 0.25 0.25 {}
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
T {R_k to IN while S_k is high. Every steering switch is LVT: at slow a standard pair at mid-rail sits near threshold and drops 0.8 V at 31.6 uA. W for 25 uA/um or less: R5 1.5 um, R1..R4 minimum} 360 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN3[4:1] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=S4,S3,S2,S1}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=R4,R3,R2,R1}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MN3[5] W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l81 lab=S5}
C {lab_pin.sym} 420 70 0 1 {name=l82 lab=IN}
C {lab_pin.sym} 420 130 0 1 {name=l83 lab=R5}
C {lab_pin.sym} 420 100 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP3[4:1] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l21 lab=SB4,SB3,SB2,SB1}
C {lab_pin.sym} 420 -230 0 1 {name=l22 lab=R4,R3,R2,R1}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=IN}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP3[5] W=1.5 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l85 lab=SB5}
C {lab_pin.sym} 420 -330 0 1 {name=l86 lab=R5}
C {lab_pin.sym} 420 -270 0 1 {name=l87 lab=IN}
C {lab_pin.sym} 420 -300 0 1 {name=l88 lab=VDD}
T {R_k to DUMP while S_k is low: as to IN, so the pin holds its voltage when SEL_k changes} 560 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN4[4:1] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=SB4,SB3,SB2,SB1}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=R4,R3,R2,R1}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=DUMP}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MN4[5] W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l89 lab=SB5}
C {lab_pin.sym} 620 70 0 1 {name=l90 lab=R5}
C {lab_pin.sym} 620 130 0 1 {name=l91 lab=DUMP}
C {lab_pin.sym} 620 100 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MP4[4:1] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l29 lab=S4,S3,S2,S1}
C {lab_pin.sym} 620 -230 0 1 {name=l30 lab=R4,R3,R2,R1}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=DUMP}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MP4[5] W=1.5 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l93 lab=S5}
C {lab_pin.sym} 620 -330 0 1 {name=l94 lab=R5}
C {lab_pin.sym} 620 -270 0 1 {name=l95 lab=DUMP}
C {lab_pin.sym} 620 -300 0 1 {name=l96 lab=VDD}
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
T {IF switches: to IN while EA, to DUMP while EB; LVT W=4 each side for 100 uA (pin 0.35 V from IN at slow), two fingers with IN or DUMP on the shared drain} 1760 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MN10[1:0] W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l73 lab=EA,EB}
C {lab_pin.sym} 1820 -30 0 1 {name=l74 lab=IN,DUMP}
C {lab_pin.sym} 1820 30 0 1 {name=l75 lab=IF}
C {lab_pin.sym} 1820 0 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=MP10[1:0] W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l77 lab=EAB,EBB}
C {lab_pin.sym} 1820 -230 0 1 {name=l78 lab=IF}
C {lab_pin.sym} 1820 -170 0 1 {name=l79 lab=IN,DUMP}
C {lab_pin.sym} 1820 -200 0 1 {name=l80 lab=VDD}
C {capa.sym} -400 420 0 0 {name=CW1 m=1 value=2.25f lvs_ignore=open}
C {lab_pin.sym} -400 390 0 0 {name=lw1 sig_type=std_logic lab=ANY}
C {lab_pin.sym} -400 450 0 0 {name=lw2 sig_type=std_logic lab=VSS}
C {capa.sym} -200 420 0 0 {name=CW2 m=1 value=5.6f lvs_ignore=open}
C {lab_pin.sym} -200 390 0 0 {name=lw3 sig_type=std_logic lab=ANYB}
C {lab_pin.sym} -200 450 0 0 {name=lw4 sig_type=std_logic lab=VSS}
C {capa.sym} 0 420 0 0 {name=CW3 m=1 value=6.8f lvs_ignore=open}
C {lab_pin.sym} 0 390 0 0 {name=lw5 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 0 450 0 0 {name=lw6 sig_type=std_logic lab=VSS}
C {capa.sym} 200 420 0 0 {name=CW4 m=1 value=3.5f lvs_ignore=open}
C {lab_pin.sym} 200 390 0 0 {name=lw7 sig_type=std_logic lab=EA}
C {lab_pin.sym} 200 450 0 0 {name=lw8 sig_type=std_logic lab=VSS}
C {capa.sym} 400 420 0 0 {name=CW5 m=1 value=2.95f lvs_ignore=open}
C {lab_pin.sym} 400 390 0 0 {name=lw9 sig_type=std_logic lab=EAB}
C {lab_pin.sym} 400 450 0 0 {name=lw10 sig_type=std_logic lab=VSS}
C {capa.sym} 600 420 0 0 {name=CW6 m=1 value=2.25f lvs_ignore=open}
C {lab_pin.sym} 600 390 0 0 {name=lw11 sig_type=std_logic lab=EAD}
C {lab_pin.sym} 600 450 0 0 {name=lw12 sig_type=std_logic lab=VSS}
C {capa.sym} 800 420 0 0 {name=CW7 m=1 value=3.5f lvs_ignore=open}
C {lab_pin.sym} 800 390 0 0 {name=lw13 sig_type=std_logic lab=EB}
C {lab_pin.sym} 800 450 0 0 {name=lw14 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 420 0 0 {name=CW8 m=1 value=2.95f lvs_ignore=open}
C {lab_pin.sym} 1000 390 0 0 {name=lw15 sig_type=std_logic lab=EBB}
C {lab_pin.sym} 1000 450 0 0 {name=lw16 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 420 0 0 {name=CW9 m=1 value=2.25f lvs_ignore=open}
C {lab_pin.sym} 1200 390 0 0 {name=lw17 sig_type=std_logic lab=EBD}
C {lab_pin.sym} 1200 450 0 0 {name=lw18 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 420 0 0 {name=CW10 m=1 value=2.4f lvs_ignore=open}
C {lab_pin.sym} 1400 390 0 0 {name=lw19 sig_type=std_logic lab=IF}
C {lab_pin.sym} 1400 450 0 0 {name=lw20 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 420 0 0 {name=CW11 m=1 value=6.8f lvs_ignore=open}
C {lab_pin.sym} 1600 390 0 0 {name=lw21 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1600 450 0 0 {name=lw22 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 420 0 0 {name=CW12 m=1 value=2.22f lvs_ignore=open}
C {lab_pin.sym} 1800 390 0 0 {name=lw23 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1800 450 0 0 {name=lw24 sig_type=std_logic lab=VSS}
C {capa.sym} -400 580 0 0 {name=CW13 m=1 value=2.22f lvs_ignore=open}
C {lab_pin.sym} -400 550 0 0 {name=lw25 sig_type=std_logic lab=R2}
C {lab_pin.sym} -400 610 0 0 {name=lw26 sig_type=std_logic lab=VSS}
C {capa.sym} -200 580 0 0 {name=CW14 m=1 value=2.22f lvs_ignore=open}
C {lab_pin.sym} -200 550 0 0 {name=lw27 sig_type=std_logic lab=R3}
C {lab_pin.sym} -200 610 0 0 {name=lw28 sig_type=std_logic lab=VSS}
C {capa.sym} 0 580 0 0 {name=CW15 m=1 value=2.22f lvs_ignore=open}
C {lab_pin.sym} 0 550 0 0 {name=lw29 sig_type=std_logic lab=R4}
C {lab_pin.sym} 0 610 0 0 {name=lw30 sig_type=std_logic lab=VSS}
C {capa.sym} 200 580 0 0 {name=CW16 m=1 value=2.27f lvs_ignore=open}
C {lab_pin.sym} 200 550 0 0 {name=lw31 sig_type=std_logic lab=R5}
C {lab_pin.sym} 200 610 0 0 {name=lw32 sig_type=std_logic lab=VSS}
C {capa.sym} 400 580 0 0 {name=CW17 m=1 value=3.4f lvs_ignore=open}
C {lab_pin.sym} 400 550 0 0 {name=lw33 sig_type=std_logic lab=S1}
C {lab_pin.sym} 400 610 0 0 {name=lw34 sig_type=std_logic lab=VSS}
C {capa.sym} 600 580 0 0 {name=CW18 m=1 value=3.4f lvs_ignore=open}
C {lab_pin.sym} 600 550 0 0 {name=lw35 sig_type=std_logic lab=S2}
C {lab_pin.sym} 600 610 0 0 {name=lw36 sig_type=std_logic lab=VSS}
C {capa.sym} 800 580 0 0 {name=CW19 m=1 value=3.4f lvs_ignore=open}
C {lab_pin.sym} 800 550 0 0 {name=lw37 sig_type=std_logic lab=S3}
C {lab_pin.sym} 800 610 0 0 {name=lw38 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 580 0 0 {name=CW20 m=1 value=3.4f lvs_ignore=open}
C {lab_pin.sym} 1000 550 0 0 {name=lw39 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1000 610 0 0 {name=lw40 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 580 0 0 {name=CW21 m=1 value=3.4f lvs_ignore=open}
C {lab_pin.sym} 1200 550 0 0 {name=lw41 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1200 610 0 0 {name=lw42 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 580 0 0 {name=CW22 m=1 value=3.34f lvs_ignore=open}
C {lab_pin.sym} 1400 550 0 0 {name=lw43 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 1400 610 0 0 {name=lw44 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 580 0 0 {name=CW23 m=1 value=3.34f lvs_ignore=open}
C {lab_pin.sym} 1600 550 0 0 {name=lw45 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1600 610 0 0 {name=lw46 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 580 0 0 {name=CW24 m=1 value=3.34f lvs_ignore=open}
C {lab_pin.sym} 1800 550 0 0 {name=lw47 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 1800 610 0 0 {name=lw48 sig_type=std_logic lab=VSS}
C {capa.sym} -400 740 0 0 {name=CW25 m=1 value=3.34f lvs_ignore=open}
C {lab_pin.sym} -400 710 0 0 {name=lw49 sig_type=std_logic lab=SB4}
C {lab_pin.sym} -400 770 0 0 {name=lw50 sig_type=std_logic lab=VSS}
C {capa.sym} -200 740 0 0 {name=CW26 m=1 value=3.34f lvs_ignore=open}
C {lab_pin.sym} -200 710 0 0 {name=lw51 sig_type=std_logic lab=SB5}
C {lab_pin.sym} -200 770 0 0 {name=lw52 sig_type=std_logic lab=VSS}
C {capa.sym} 0 740 0 0 {name=CW27 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 0 710 0 0 {name=lw53 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 0 770 0 0 {name=lw54 sig_type=std_logic lab=VSS}
C {capa.sym} 200 740 0 0 {name=CW28 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 200 710 0 0 {name=lw55 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 200 770 0 0 {name=lw56 sig_type=std_logic lab=VSS}
C {capa.sym} 400 740 0 0 {name=CW29 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 400 710 0 0 {name=lw57 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 400 770 0 0 {name=lw58 sig_type=std_logic lab=VSS}
C {capa.sym} 600 740 0 0 {name=CW30 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 600 710 0 0 {name=lw59 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 600 770 0 0 {name=lw60 sig_type=std_logic lab=VSS}
C {capa.sym} 800 740 0 0 {name=CW31 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 800 710 0 0 {name=lw61 sig_type=std_logic lab=SEL5}
C {lab_pin.sym} 800 770 0 0 {name=lw62 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 740 0 0 {name=CW32 m=1 value=1.2f lvs_ignore=open}
C {lab_pin.sym} 1000 710 0 0 {name=lw63 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1000 770 0 0 {name=lw64 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 740 0 0 {name=CW33 m=1 value=1.2f lvs_ignore=open}
C {lab_pin.sym} 1200 710 0 0 {name=lw65 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1200 770 0 0 {name=lw66 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 740 0 0 {name=CW34 m=1 value=1.2f lvs_ignore=open}
C {lab_pin.sym} 1400 710 0 0 {name=lw67 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1400 770 0 0 {name=lw68 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 740 0 0 {name=CW35 m=1 value=1.2f lvs_ignore=open}
C {lab_pin.sym} 1600 710 0 0 {name=lw69 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 1600 770 0 0 {name=lw70 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 740 0 0 {name=CW36 m=1 value=1.15f lvs_ignore=open}
C {lab_pin.sym} 1800 710 0 0 {name=lw71 sig_type=std_logic lab=YA}
C {lab_pin.sym} 1800 770 0 0 {name=lw72 sig_type=std_logic lab=VSS}
C {capa.sym} -400 900 0 0 {name=CW37 m=1 value=1.15f lvs_ignore=open}
C {lab_pin.sym} -400 870 0 0 {name=lw73 sig_type=std_logic lab=YB}
C {lab_pin.sym} -400 930 0 0 {name=lw74 sig_type=std_logic lab=VSS}
T {CW1..CW37: estimated wiring, 0.3 fF a terminal + 0.05 fF/um of route (5 um a terminal + the widest device); dropped by the lvs netlist} -400 320 0 0 0.2 0.2 {}
