v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: master mirror from the 5 uA bench reference (IREF, sourced in from VDD).
Every bias net is defined by the device and current that set it:
VBN  = diode nfet_01v8 W=4 L=1 at 1.25 uA     VBNC = diode nfet_01v8 W=1 L=4 at 1.25 uA
VBP  = diode pfet_01v8 W=4 L=1 at 1.25 uA     VBPC = diode pfet_01v8 W=1 L=6 at 1.25 uA
IE1..IE5 = IREF/16 = 312.5 nA each, from unit mirrors cascoded on both sides (every unit drain at the same V_DS).
VBNC's loop (MPC from VBP, whose current passes MNAC on VBNC) also rests with no current: MSN, MSP and MSI start it.} -400 -700 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 -210 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 -180 0 0 {name=p5 lab=VBNC}
C {opin.sym} -400 -150 0 0 {name=p6 lab=VBP}
C {opin.sym} -400 -120 0 0 {name=p7 lab=VBPC}
C {opin.sym} -400 -90 0 0 {name=p8 lab=IE1}
C {opin.sym} -400 -60 0 0 {name=p9 lab=IE2}
C {opin.sym} -400 -30 0 0 {name=p10 lab=IE3}
C {opin.sym} -400 0 0 0 {name=p11 lab=IE4}
C {opin.sym} -400 30 0 0 {name=p12 lab=IE5}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNREF[15:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=nr}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {MNREF[15:0]: 16 units of W=1 L=1, each 5 uA/16 = 312.5 nA (E_nom within 1.1 %, trimmed)} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNRC[15:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 480 200 0 0 {name=l6 lab=VBNC}
C {lab_pin.sym} 520 230 0 1 {name=l7 lab=nr}
C {lab_pin.sym} 520 200 0 1 {name=l8 lab=VSS}
T {MNRC[15:0]: their cascodes on VBNC, one a unit: the units sit at VBNC - V_GS, as every copy} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNA[3:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l9 lab=na}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 1020 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l12 lab=VSS}
T {MNA[3:0]: four IREF units (1.25 uA) into the VBP diode} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNAC[3:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 1480 200 0 0 {name=l14 lab=VBNC}
C {lab_pin.sym} 1520 230 0 1 {name=l15 lab=na}
C {lab_pin.sym} 1520 200 0 1 {name=l16 lab=VSS}
T {MNAC[3:0]: cascodes as MNRC} 1460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPA W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 1980 200 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 2020 170 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 2020 200 0 1 {name=l20 lab=VDD}
T {MPA: the VBP defining diode, W=4 L=1 at 1.25 uA} 1960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MPB W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 230 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} 2480 200 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 2520 170 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2520 200 0 1 {name=l24 lab=VDD}
T {MPB: copy of MPA, 1.25 uA into the VBN diode} 2460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MNB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} -20 460 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 20 490 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 460 0 1 {name=l28 lab=VSS}
T {MNB: the VBN defining diode, W=4 L=1 at 1.25 uA} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 460 0 0 {name=MPC W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l29 lab=VBNC}
C {lab_pin.sym} 480 460 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 520 430 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 520 460 0 1 {name=l32 lab=VDD}
T {MPC: copy of MPA, 1.25 uA into the VBNC diode} 460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=MNC W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l33 lab=VBNC}
C {lab_pin.sym} 980 460 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 1020 490 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 460 0 1 {name=l36 lab=VSS}
T {MNC: the VBNC defining diode, W=1 L=4 at 1.25 uA: 0.15-0.2 V above VBN for high-swing cascodes} 960 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=MND W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l37 lab=VBPC}
C {lab_pin.sym} 1480 460 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 1520 490 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 460 0 1 {name=l40 lab=VSS}
T {MND: copy of MNB, 1.25 uA out of the VBPC diode; saturated down to VBPC 0.1 V} 1460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 460 0 0 {name=MPD W=1 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l41 lab=VBPC}
C {lab_pin.sym} 1980 460 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 2020 430 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2020 460 0 1 {name=l44 lab=VDD}
T {MPD: the VBPC defining diode, W=1 L=6 at 1.25 uA: sized for slow, VBPC 0.13 V at ss 1.62 V -40 C (L=4 gave 0.21 V and left the PMOS cascodes' units 0.08 V less)} 1960 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 460 0 0 {name=MNU[3:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 430 0 1 {name=l45 lab=nu}
C {lab_pin.sym} 2480 460 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 2520 490 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2520 460 0 1 {name=l48 lab=VSS}
T {MNU[3:0]: four IREF units (1.25 uA) out of the PMOS unit diode} 2460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNUC[3:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=VPU}
C {lab_pin.sym} -20 720 0 0 {name=l50 lab=VBNC}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=nu}
C {lab_pin.sym} 20 720 0 1 {name=l52 lab=VSS}
T {MNUC[3:0]: cascodes as MNRC} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 720 0 0 {name=MPU[15:0] W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l53 lab=pu}
C {lab_pin.sym} 480 720 0 0 {name=l54 lab=VPU}
C {lab_pin.sym} 520 690 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 520 720 0 1 {name=l56 lab=VDD}
T {MPU[15:0]: 16 PMOS units W=1 L=4 at 78 nA each, the reference of the IE copies} 460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=MPUC[3:0] W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l57 lab=VPU}
C {lab_pin.sym} 980 720 0 0 {name=l58 lab=VBPC}
C {lab_pin.sym} 1020 690 0 1 {name=l59 lab=pu}
C {lab_pin.sym} 1020 720 0 1 {name=l60 lab=VDD}
T {MPUC[3:0]: their cascodes on VBPC, W=1 L=1 at 312.5 nA as MPEC: the units sit at the V_SD of every IE unit} 960 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 720 0 0 {name=MPE[20:1] W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l61 lab=NE[5:1],NE[5:1],NE[5:1],NE[5:1]}
C {lab_pin.sym} 1480 720 0 0 {name=l62 lab=VPU}
C {lab_pin.sym} 1520 690 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1520 720 0 1 {name=l64 lab=VDD}
T {MPE[20:1]: four MPU units for each IE, 312.5 nA = E_nom by unit ratio, interleaved; 16 um2 and strong-ish inversion for about 2 % sigma} 1460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 720 0 0 {name=MPEC[5:1] W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l65 lab=IE5,IE4,IE3,IE2,IE1}
C {lab_pin.sym} 1980 720 0 0 {name=l66 lab=VBPC}
C {lab_pin.sym} 2020 690 0 1 {name=l67 lab=NE[5:1]}
C {lab_pin.sym} 2020 720 0 1 {name=l68 lab=VDD}
T {MPEC[5:1]: cascodes on VBPC, so each IE does not move with its DAC input voltage} 1960 770 0 0 0.2 0.2 {}
C {capa.sym} -400 1200 0 0 {name=CW1 m=1 value=0.6f lvs_ignore=open}
C {lab_pin.sym} -400 1170 0 0 {name=lw1 lab=IE1}
C {lab_pin.sym} -400 1230 0 0 {name=lw2 lab=VSS}
C {capa.sym} -200 1200 0 0 {name=CW2 m=1 value=0.6f lvs_ignore=open}
C {lab_pin.sym} -200 1170 0 0 {name=lw3 lab=IE2}
C {lab_pin.sym} -200 1230 0 0 {name=lw4 lab=VSS}
C {capa.sym} 0 1200 0 0 {name=CW3 m=1 value=0.6f lvs_ignore=open}
C {lab_pin.sym} 0 1170 0 0 {name=lw5 lab=IE3}
C {lab_pin.sym} 0 1230 0 0 {name=lw6 lab=VSS}
C {capa.sym} 200 1200 0 0 {name=CW4 m=1 value=0.6f lvs_ignore=open}
C {lab_pin.sym} 200 1170 0 0 {name=lw7 lab=IE4}
C {lab_pin.sym} 200 1230 0 0 {name=lw8 lab=VSS}
C {capa.sym} 400 1200 0 0 {name=CW5 m=1 value=0.6f lvs_ignore=open}
C {lab_pin.sym} 400 1170 0 0 {name=lw9 lab=IE5}
C {lab_pin.sym} 400 1230 0 0 {name=lw10 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=CW6 m=1 value=22.6f lvs_ignore=open}
C {lab_pin.sym} 600 1170 0 0 {name=lw11 lab=IREF}
C {lab_pin.sym} 600 1230 0 0 {name=lw12 lab=VSS}
C {capa.sym} 800 1200 0 0 {name=CW7 m=1 value=2.8f lvs_ignore=open}
C {lab_pin.sym} 800 1170 0 0 {name=lw13 lab=NE[1]}
C {lab_pin.sym} 800 1230 0 0 {name=lw14 lab=VSS}
C {capa.sym} 1000 1200 0 0 {name=CW8 m=1 value=2.8f lvs_ignore=open}
C {lab_pin.sym} 1000 1170 0 0 {name=lw15 lab=NE[2]}
C {lab_pin.sym} 1000 1230 0 0 {name=lw16 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=CW9 m=1 value=2.8f lvs_ignore=open}
C {lab_pin.sym} 1200 1170 0 0 {name=lw17 lab=NE[3]}
C {lab_pin.sym} 1200 1230 0 0 {name=lw18 lab=VSS}
C {capa.sym} 1400 1200 0 0 {name=CW10 m=1 value=2.8f lvs_ignore=open}
C {lab_pin.sym} 1400 1170 0 0 {name=lw19 lab=NE[4]}
C {lab_pin.sym} 1400 1230 0 0 {name=lw20 lab=VSS}
C {capa.sym} 1600 1200 0 0 {name=CW11 m=1 value=2.8f lvs_ignore=open}
C {lab_pin.sym} 1600 1170 0 0 {name=lw21 lab=NE[5]}
C {lab_pin.sym} 1600 1230 0 0 {name=lw22 lab=VSS}
C {capa.sym} 1800 1200 0 0 {name=CW12 m=1 value=2.4f lvs_ignore=open}
C {lab_pin.sym} 1800 1170 0 0 {name=lw23 lab=VBN}
C {lab_pin.sym} 1800 1230 0 0 {name=lw24 lab=VSS}
C {capa.sym} -400 1360 0 0 {name=CW13 m=1 value=15.6f lvs_ignore=open}
C {lab_pin.sym} -400 1330 0 0 {name=lw25 lab=VBNC}
C {lab_pin.sym} -400 1390 0 0 {name=lw26 lab=VSS}
C {capa.sym} -200 1360 0 0 {name=CW14 m=1 value=5.15f lvs_ignore=open}
C {lab_pin.sym} -200 1330 0 0 {name=lw27 lab=VBP}
C {lab_pin.sym} -200 1390 0 0 {name=lw28 lab=VSS}
C {capa.sym} 0 1360 0 0 {name=CW15 m=1 value=6.8f lvs_ignore=open}
C {lab_pin.sym} 0 1330 0 0 {name=lw29 lab=VBPC}
C {lab_pin.sym} 0 1390 0 0 {name=lw30 lab=VSS}
C {capa.sym} 200 1360 0 0 {name=CW16 m=1 value=24.25f lvs_ignore=open}
C {lab_pin.sym} 200 1330 0 0 {name=lw31 lab=VPU}
C {lab_pin.sym} 200 1390 0 0 {name=lw32 lab=VSS}
C {capa.sym} 400 1360 0 0 {name=CW17 m=1 value=4.45f lvs_ignore=open}
C {lab_pin.sym} 400 1330 0 0 {name=lw33 lab=na}
C {lab_pin.sym} 400 1390 0 0 {name=lw34 lab=VSS}
C {capa.sym} 600 1360 0 0 {name=CW18 m=1 value=17.65f lvs_ignore=open}
C {lab_pin.sym} 600 1330 0 0 {name=lw35 lab=nr}
C {lab_pin.sym} 600 1390 0 0 {name=lw36 lab=VSS}
C {capa.sym} 800 1360 0 0 {name=CW19 m=1 value=4.45f lvs_ignore=open}
C {lab_pin.sym} 800 1330 0 0 {name=lw37 lab=nu}
C {lab_pin.sym} 800 1390 0 0 {name=lw38 lab=VSS}
C {capa.sym} 1000 1360 0 0 {name=CW20 m=1 value=11.05f lvs_ignore=open}
C {lab_pin.sym} 1000 1330 0 0 {name=lw39 lab=pu}
C {lab_pin.sym} 1000 1390 0 0 {name=lw40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MSN W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l69 lab=SU}
C {lab_pin.sym} -20 980 0 0 {name=l70 lab=IREF}
C {lab_pin.sym} 20 1010 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 980 0 1 {name=l72 lab=VSS}
T {MSN: 140 to 210 nA once live (drain near VDD); with the block dead IREF sits near VDD and MSN holds SU low} -40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 980 0 0 {name=MSP W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1010 0 1 {name=l73 lab=SU}
C {lab_pin.sym} 480 980 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 520 950 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 520 980 0 1 {name=l76 lab=VDD}
T {MSP: copy of MPA, 1.25 uA once live, 6 to 9x MSN: SU within 10 mV of VDD} 460 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 980 0 0 {name=MSI W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l77 lab=VBNC}
C {lab_pin.sym} 980 980 0 0 {name=l78 lab=SU}
C {lab_pin.sym} 1020 950 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1020 980 0 1 {name=l80 lab=VDD}
T {MSI: start-up, feeds VBNC while SU is low, until MNAC and MNRC conduct; off once live (V_SG under 10 mV)} 960 1030 0 0 0.2 0.2 {}
C {capa.sym} 1200 1360 0 0 {name=CW21 m=1 value=1.85f lvs_ignore=open}
C {lab_pin.sym} 1200 1330 0 0 {name=lw41 lab=SU}
C {lab_pin.sym} 1200 1390 0 0 {name=lw42 lab=VSS}
T {CW1..CW21: estimated wiring, 0.3 fF a terminal + 0.05 fF/um of route (5 um a terminal + the widest device); dropped by the lvs netlist} -400 1100 0 0 0.2 0.2 {}
