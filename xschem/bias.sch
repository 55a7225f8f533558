v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascode-free master mirror from the 5 uA bench reference (IREF, sourced in from VDD).
Every bias net is defined by the device and current that set it (see architecture.md, "Blocks"):
VBN  = diode nfet_01v8 W=4 L=1 at 1.25 uA     VBNC = diode nfet_01v8 W=1 L=4 at 1.25 uA
VBP  = diode pfet_01v8 W=4 L=1 at 1.25 uA     VBPC = diode pfet_01v8 W=1 L=4 at 1.25 uA
IE1..IE5 = 316 nA each, cascoded PMOS sources into the trim DACs.} -400 -560 0 0 0.25 0.25 {}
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
T {MNREF: 16 units of W=1 L=1, so each unit carries 5 uA/16 = 312.5 nA (E_nom within 1.1 %, trimmed)} -40 250 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNA[3:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNA: four IREF units (1.25 uA) into the VBP diode} 260 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 200 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 320 170 0 1 {name=l6 lab=VBP}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPA W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPA: the VBP defining diode, W=4 L=1 at 1.25 uA} 260 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPB W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPB: copy of MPA, 1.25 uA into the VBN diode} 560 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -100 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 620 -130 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l15 lab=VBN}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNB: the VBN defining diode, W=4 L=1 at 1.25 uA (kept apart from the IREF pin)} 560 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 620 170 0 1 {name=l18 lab=VBN}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPC W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPC: copy of MPA, 1.25 uA into the VBNC diode} 860 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -100 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 920 -130 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 920 -70 0 1 {name=l23 lab=VBNC}
C {lab_pin.sym} 920 -100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNC W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNC: the VBNC defining diode, W=1 L=4 at 1.25 uA: 0.15-0.2 V above VBN for high-swing cascodes} 860 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 200 0 0 {name=l25 lab=VBNC}
C {lab_pin.sym} 920 170 0 1 {name=l26 lab=VBNC}
C {lab_pin.sym} 920 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MND W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MND: copy of MNB, 1.25 uA out of the VBPC diode} 1160 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 200 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 1220 170 0 1 {name=l30 lab=VBPC}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPD W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPD: the VBPC defining diode, W=1 L=4 at 1.25 uA} 1160 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -100 0 0 {name=l33 lab=VBPC}
C {lab_pin.sym} 1220 -130 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=l35 lab=VBPC}
C {lab_pin.sym} 1220 -100 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNU[3:0] W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNU: four IREF units (1.25 uA) out of the PMOS unit diode VPU} 1460 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 200 0 0 {name=l45 lab=IREF}
C {lab_pin.sym} 1520 170 0 1 {name=l46 lab=VPU}
C {lab_pin.sym} 1520 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPU[15:0] W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPU: 16 PMOS units W=1 L=4 at 78 nA each, the reference of the IE copies} 1760 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 -200 0 0 {name=l49 lab=VPU}
C {lab_pin.sym} 1820 -230 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1820 -170 0 1 {name=l51 lab=VPU}
C {lab_pin.sym} 1820 -200 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPE[20:1] W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPE: four MPU units for each IE, 312.5 nA = E_nom by unit ratio, interleaved; 16 um2 and strong-ish inversion for about 2 % sigma (a single W=1 L=1 unit gave about 5 %: the trim range could not cover it)} 1460 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -200 0 0 {name=l37 lab=VPU}
C {lab_pin.sym} 1520 -230 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1520 -170 0 1 {name=l39 lab=NE[5:1],NE[5:1],NE[5:1],NE[5:1]}
C {lab_pin.sym} 1520 -200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -50 0 0 {name=MPEC[5:1] W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPEC1..5: cascodes on VBPC, so each DAC's IE does not move with its input voltage} 1460 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -50 0 0 {name=l41 lab=VBPC}
C {lab_pin.sym} 1520 -80 0 1 {name=l42 lab=NE[5:1]}
C {lab_pin.sym} 1520 -20 0 1 {name=l43 lab=IE5,IE4,IE3,IE2,IE1}
C {lab_pin.sym} 1520 -50 0 1 {name=l44 lab=VDD}
