v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bpcell: breakpoint cell. Y = w*min(s*x, E_c), w = 7.91; SIGN high when the XIN current exceeds (1 - f) E_c, f about 1/200: VO under RG, the n follower replica at f E_c} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=XIN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=EIN}
C {opin.sym} -400 160 0 0 {name=p5 lab=Y}
C {opin.sym} -400 200 0 0 {name=p6 lab=SIGN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VBNC}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VBP}
C {ipin.sym} -400 360 0 0 {name=p10 lab=VBPC}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=ME0 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=ne0}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {ME0: EIN diode for E_c; W 2 L 16: 32 um2 and gm/I 12.5/V at 316 nA (strong-ish inversion) for a trip copy within about 1.5 % sigma (2/2 gave about 9 %: the trim range could not cover it); EIN near 0.68 V} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MEC W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 30 0 1 {name=l7 sig_type=std_logic lab=ne0}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MEC: high-swing cascode on VBNC: holds ME0 V_DS at about 0.16 V, the same as its copies (nfet_01v8 DIBL is 1 %/0.1 V)} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MX W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1580 0 0 0 {name=l10 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 1620 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MX: 1:1 copy of E_c sunk from the sense node: sets the trip point; the size of ME0, for matching} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MXC W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l13 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 2280 0 0 0 {name=l14 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2320 30 0 1 {name=l15 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2320 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MXC: cascode as MEC, so the trip copy matches E_c within 0.1 %} 2360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MA[7:0] W=1.9775 L=16 nf=1 mult=1 ad=0.5735 as=0.5735 pd=4.535 ps=4.535 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l17 sig_type=std_logic lab=na}
C {lab_pin.sym} 180 220 0 0 {name=l18 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 220 250 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MA[7:0]: w copy of E_c into A: 8 units of W 2*7.91/8 L 16 (the L of ME0), one draw each} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MAC W=15.82 L=1 nf=1 mult=1 ad=4.5878 as=4.5878 pd=32.22 ps=32.22 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 880 220 0 0 {name=l22 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 250 0 1 {name=l23 sig_type=std_logic lab=na}
C {lab_pin.sym} 920 220 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MAC: cascode, W 7.91x MEC for the same V_GS and so the same V_DS under MA} 960 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 660 0 0 {name=MRD W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l49 sig_type=std_logic lab=ND}
C {lab_pin.sym} 180 660 0 0 {name=l50 sig_type=std_logic lab=ND}
C {lab_pin.sym} 220 630 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 660 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MRD: rect- diode on the n follower drain, LVT for headroom at 1.62 V; L 8 (copy error 0.15 %/0.1 V of V_SD against 0.6 % at L 4), W 8 so W/L 1 keeps ND 0.13 V above XIN at ss -40 C} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 660 0 0 {name=MRW[7:0] W=7.91 L=8 nf=1 mult=1 ad=2.2939 as=2.2939 pd=16.4 ps=16.4 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l53 sig_type=std_logic lab=A}
C {lab_pin.sym} 880 660 0 0 {name=l54 sig_type=std_logic lab=ND}
C {lab_pin.sym} 920 630 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 660 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {MRW[7:0]: w copy of rect- into A, 8 units of W 8*7.91/8 at MRD L 8; exact ratio, since MCG keeps their V_SD at or above the diode V_SG} 960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 660 0 0 {name=MD W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 660 0 0 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 630 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 660 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MD: A diode (on nb, through MCG) carries w*(E_c - rect-) up to 2.5 uA; W 8 L 8 keeps its V_SG near the MY V_SD set by MYC} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 660 0 0 {name=MY W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 690 0 1 {name=l61 sig_type=std_logic lab=ny}
C {lab_pin.sym} 2280 660 0 0 {name=l62 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2320 630 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 660 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MY: 1:1 copy of MD: sources Y; L 8 for low DIBL} 2360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 880 0 0 {name=MYC W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=l65 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 880 0 0 {name=l66 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 850 0 1 {name=l67 sig_type=std_logic lab=ny}
C {lab_pin.sym} 220 880 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {MYC: LVT cascode on VBPC, W 2: holds MY V_SD near MD V_SG (Y saturated within 13 nA of w*E_c at tt, ss and ff)} 260 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=MCG W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l69 sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 880 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 910 0 1 {name=l71 sig_type=std_logic lab=A}
C {lab_pin.sym} 920 880 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MCG: nfet_01v8 common gate on VDD from the A diode (nb) into A: holds A at least V_GS below VDD, so MRW stays saturated when w*(E_c - rect-) is small; at x = 0 it cuts off and Y(0) is its leakage (was 64 nA at ff through the diode MD on A)} 960 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MNI W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=ln1 sig_type=std_logic lab=VO}
C {lab_pin.sym} 1580 220 0 0 {name=ln2 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1620 250 0 1 {name=ln3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 220 0 1 {name=ln4 sig_type=std_logic lab=VSS}
T {MNI: inverter n, W 0.42 L 0.5: small gate on XIN (charge to cross the dead zone, and the follower pole); its current is MPS's} 1660 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 220 0 0 {name=MPI W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 250 0 1 {name=ln5 sig_type=std_logic lab=VO}
C {lab_pin.sym} 2280 220 0 0 {name=ln6 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 2320 190 0 1 {name=ln7 sig_type=std_logic lab=vi}
C {lab_pin.sym} 2320 220 0 1 {name=ln8 sig_type=std_logic lab=VDD}
T {MPI: inverter p, LVT, source on vi (MPS): the inverter's standing current is MPS's, not its own trip current (0.8 to 3 uA, gm 20 to 40 uS, put the loop's crossover past the follower pole)} 2360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 440 0 0 {name=MNF W=0.6 L=0.35 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=ln9 sig_type=std_logic lab=ND}
C {lab_pin.sym} 180 440 0 0 {name=ln10 sig_type=std_logic lab=VO}
C {lab_pin.sym} 220 470 0 1 {name=ln11 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 220 440 0 1 {name=ln12 sig_type=std_logic lab=VSS}
T {MNF: n follower, LVT W 0.6 L 0.35: VO 0.18 V under VDD at x = 0 (E_c), ss -40 C; little gate overlap from VO to XIN} 260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 440 0 0 {name=MPF W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=ln13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 440 0 0 {name=ln14 sig_type=std_logic lab=VO}
C {lab_pin.sym} 920 410 0 1 {name=ln15 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 920 440 0 1 {name=ln16 sig_type=std_logic lab=VO}
T {MPF: p follower, own n-well on VO (gate and body tied): off, its gate sees no well charge; the well is off XIN and loads VO; forward body bias and the source-well diode sink 2.2 uA at sf -40 C (body on XIN: VO at VSS, no loop gain); W 2 for the pole at 100 nA} 960 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MEF1 W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=ln17 sig_type=std_logic lab=pf1}
C {lab_pin.sym} 1580 440 0 0 {name=ln18 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 1620 470 0 1 {name=ln19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 440 0 1 {name=ln20 sig_type=std_logic lab=VSS}
T {MEF1: with MEF2: W 0.5 L 32 in series, E_c/8 by W/L and about E_c/10 as simulated (narrow W): I_r into the PR diode} 1660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 440 0 0 {name=MEF2 W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 410 0 1 {name=ln21 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2280 440 0 0 {name=ln22 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 2320 470 0 1 {name=ln23 sig_type=std_logic lab=pf1}
C {lab_pin.sym} 2320 440 0 1 {name=ln24 sig_type=std_logic lab=VSS}
T {MEF2: upper half of the I_r copy} 2360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=MPR W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 910 0 1 {name=ln25 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1580 880 0 0 {name=ln26 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1620 850 0 1 {name=ln27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 880 0 1 {name=ln28 sig_type=std_logic lab=VDD}
T {MPR: I_r diode} 1660 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 880 0 0 {name=MPG W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 910 0 1 {name=ln29 sig_type=std_logic lab=RG}
C {lab_pin.sym} 2280 880 0 0 {name=ln30 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2320 850 0 1 {name=ln31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 880 0 1 {name=ln32 sig_type=std_logic lab=VDD}
T {MPG: I_r into the replica RG, 1:1 with MPR} 2360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1100 0 0 {name=MRN W=12 L=0.35 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=ln33 sig_type=std_logic lab=RG}
C {lab_pin.sym} 180 1100 0 0 {name=ln34 sig_type=std_logic lab=RG}
C {lab_pin.sym} 220 1130 0 1 {name=ln35 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 220 1100 0 1 {name=ln36 sig_type=std_logic lab=VSS}
T {MRN: replica of MNF, 20x its W at I_r (about E_c/10): RG = XIN + V_GS of MNF at about E_c/200, the trip; 16x read E_c/90 at sf (its drain 0.2 V under MNF's: DIBL)} 260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MEG1 W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=ln37 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 880 1100 0 0 {name=ln38 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 920 1130 0 1 {name=ln39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=ln40 sig_type=std_logic lab=VSS}
T {MEG1: with MEG2: as MEF1/MEF2, sinks I_r back out of XIN, so the replica leaves the knee where it was} 960 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MEG2 W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=ln41 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1580 1100 0 0 {name=ln42 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 1620 1130 0 1 {name=ln43 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 1620 1100 0 1 {name=ln44 sig_type=std_logic lab=VSS}
T {MEG2: upper half} 1660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=MCT W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=ln45 sig_type=std_logic lab=ct}
C {lab_pin.sym} 2280 1100 0 0 {name=ln46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320 1130 0 1 {name=ln47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1100 0 1 {name=ln48 sig_type=std_logic lab=VSS}
T {MCT: comparator tail, 625 nA from VBN} 2360 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=MC1 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1290 0 1 {name=ln49 sig_type=std_logic lab=c1}
C {lab_pin.sym} 180 1320 0 0 {name=ln50 sig_type=std_logic lab=RG}
C {lab_pin.sym} 220 1350 0 1 {name=ln51 sig_type=std_logic lab=ct}
C {lab_pin.sym} 220 1320 0 1 {name=ln52 sig_type=std_logic lab=VSS}
T {MC1: comparator input on RG} 260 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=MC2 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1290 0 1 {name=ln53 sig_type=std_logic lab=c2}
C {lab_pin.sym} 880 1320 0 0 {name=ln54 sig_type=std_logic lab=VO}
C {lab_pin.sym} 920 1350 0 1 {name=ln55 sig_type=std_logic lab=ct}
C {lab_pin.sym} 920 1320 0 1 {name=ln56 sig_type=std_logic lab=VSS}
T {MC2: comparator input on VO: small, VO carries little capacitance (0.5/0.5 was 30 ns slower)} 960 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1320 0 0 {name=ML1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 1 {name=ln57 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1580 1320 0 0 {name=ln58 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1620 1290 0 1 {name=ln59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1320 0 1 {name=ln60 sig_type=std_logic lab=VDD}
T {ML1: load diode, LVT for headroom at 1.62 V (RG near 1.25 V)} 1660 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1320 0 0 {name=ML2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1350 0 1 {name=ln61 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2280 1320 0 0 {name=ln62 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2320 1290 0 1 {name=ln63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1320 0 1 {name=ln64 sig_type=std_logic lab=VDD}
T {ML2: load copy: c2 high when VO falls under RG} 2360 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1540 0 0 {name=MP3 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=ln65 sig_type=std_logic lab=c3}
C {lab_pin.sym} 180 1540 0 0 {name=ln66 sig_type=std_logic lab=c2}
C {lab_pin.sym} 220 1510 0 1 {name=ln67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1540 0 1 {name=ln68 sig_type=std_logic lab=VDD}
T {MP3: second stage, as ML1 against half the tail: trips at c2 = c1, so the first stage adds no offset of its own} 260 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1540 0 0 {name=MN3 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1510 0 1 {name=ln69 sig_type=std_logic lab=c3}
C {lab_pin.sym} 880 1540 0 0 {name=ln70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 1570 0 1 {name=ln71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1540 0 1 {name=ln72 sig_type=std_logic lab=VSS}
T {MN3: second stage load, 312 nA from VBN (half the tail)} 960 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1540 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 1 {name=ln73 sig_type=std_logic lab=SIGN}
C {lab_pin.sym} 1580 1540 0 0 {name=ln74 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1620 1570 0 1 {name=ln75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1540 0 1 {name=ln76 sig_type=std_logic lab=VSS}
T {MSN: SIGN output inverter} 1660 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1540 0 0 {name=MSP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=ln77 sig_type=std_logic lab=SIGN}
C {lab_pin.sym} 2280 1540 0 0 {name=ln78 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2320 1510 0 1 {name=ln79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1540 0 1 {name=ln80 sig_type=std_logic lab=VDD}
T {MSP: SIGN output inverter} 2360 1520 0 0 0.2 0.2 {}
C {capa.sym} -400 2300 0 0 {name=CW1 m=1 value=10.69f lvs_ignore=open}
C {lab_pin.sym} -400 2270 0 0 {name=lw1 sig_type=std_logic lab=A}
C {lab_pin.sym} -400 2330 0 0 {name=lw2 sig_type=std_logic lab=VSS}
C {capa.sym} -200 2300 0 0 {name=CW2 m=1 value=18.25f lvs_ignore=open}
C {lab_pin.sym} -200 2270 0 0 {name=lw3 sig_type=std_logic lab=EIN}
C {lab_pin.sym} -200 2330 0 0 {name=lw4 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2300 0 0 {name=CW3 m=1 value=7.0f lvs_ignore=open}
C {lab_pin.sym} 0 2270 0 0 {name=lw5 sig_type=std_logic lab=ND}
C {lab_pin.sym} 0 2330 0 0 {name=lw6 sig_type=std_logic lab=VSS}
C {capa.sym} 200 2300 0 0 {name=CW4 m=1 value=2.25f lvs_ignore=open}
C {lab_pin.sym} 200 2270 0 0 {name=lw7 sig_type=std_logic lab=PR}
C {lab_pin.sym} 200 2330 0 0 {name=lw8 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2300 0 0 {name=CW5 m=1 value=2.8f lvs_ignore=open}
C {lab_pin.sym} 400 2270 0 0 {name=lw9 sig_type=std_logic lab=RG}
C {lab_pin.sym} 400 2330 0 0 {name=lw10 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2300 0 0 {name=CW6 m=1 value=1.14f lvs_ignore=open}
C {lab_pin.sym} 600 2270 0 0 {name=lw11 sig_type=std_logic lab=SIGN}
C {lab_pin.sym} 600 2330 0 0 {name=lw12 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2300 0 0 {name=CW7 m=1 value=1.2f lvs_ignore=open}
C {lab_pin.sym} 800 2270 0 0 {name=lw13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 2330 0 0 {name=lw14 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 2300 0 0 {name=CW8 m=1 value=2.44f lvs_ignore=open}
C {lab_pin.sym} 1000 2270 0 0 {name=lw15 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1000 2330 0 0 {name=lw16 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2300 0 0 {name=CW9 m=1 value=0.65f lvs_ignore=open}
C {lab_pin.sym} 1200 2270 0 0 {name=lw17 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1200 2330 0 0 {name=lw18 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2300 0 0 {name=CW10 m=1 value=3.95f lvs_ignore=open}
C {lab_pin.sym} 1400 2270 0 0 {name=lw19 sig_type=std_logic lab=VO}
C {lab_pin.sym} 1400 2330 0 0 {name=lw20 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 2300 0 0 {name=CW11 m=1 value=4.45f lvs_ignore=open}
C {lab_pin.sym} 1600 2270 0 0 {name=lw21 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1600 2330 0 0 {name=lw22 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 2300 0 0 {name=CW12 m=1 value=0.65f lvs_ignore=open}
C {lab_pin.sym} 1800 2270 0 0 {name=lw23 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1800 2330 0 0 {name=lw24 sig_type=std_logic lab=VSS}
C {capa.sym} -400 2460 0 0 {name=CW13 m=1 value=2.3f lvs_ignore=open}
C {lab_pin.sym} -400 2430 0 0 {name=lw25 sig_type=std_logic lab=c1}
C {lab_pin.sym} -400 2490 0 0 {name=lw26 sig_type=std_logic lab=VSS}
C {capa.sym} -200 2460 0 0 {name=CW14 m=1 value=1.75f lvs_ignore=open}
C {lab_pin.sym} -200 2430 0 0 {name=lw27 sig_type=std_logic lab=c2}
C {lab_pin.sym} -200 2490 0 0 {name=lw28 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2460 0 0 {name=CW15 m=1 value=2.3f lvs_ignore=open}
C {lab_pin.sym} 0 2430 0 0 {name=lw29 sig_type=std_logic lab=c3}
C {lab_pin.sym} 0 2490 0 0 {name=lw30 sig_type=std_logic lab=VSS}
C {capa.sym} 200 2460 0 0 {name=CW16 m=1 value=1.75f lvs_ignore=open}
C {lab_pin.sym} 200 2430 0 0 {name=lw31 sig_type=std_logic lab=ct}
C {lab_pin.sym} 200 2490 0 0 {name=lw32 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2460 0 0 {name=CW17 m=1 value=5.74f lvs_ignore=open}
C {lab_pin.sym} 400 2430 0 0 {name=lw33 sig_type=std_logic lab=na}
C {lab_pin.sym} 400 2490 0 0 {name=lw34 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2460 0 0 {name=CW18 m=1 value=2.6f lvs_ignore=open}
C {lab_pin.sym} 600 2430 0 0 {name=lw35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 2490 0 0 {name=lw36 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2460 0 0 {name=CW19 m=1 value=1.2f lvs_ignore=open}
C {lab_pin.sym} 800 2430 0 0 {name=lw37 sig_type=std_logic lab=ne0}
C {lab_pin.sym} 800 2490 0 0 {name=lw38 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 2460 0 0 {name=CW20 m=1 value=1.2f lvs_ignore=open}
C {lab_pin.sym} 1000 2430 0 0 {name=lw39 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1000 2490 0 0 {name=lw40 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2460 0 0 {name=CW21 m=1 value=1.5f lvs_ignore=open}
C {lab_pin.sym} 1200 2430 0 0 {name=lw41 sig_type=std_logic lab=ny}
C {lab_pin.sym} 1200 2490 0 0 {name=lw42 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2460 0 0 {name=CW22 m=1 value=1.12f lvs_ignore=open}
C {lab_pin.sym} 1400 2430 0 0 {name=lw43 sig_type=std_logic lab=pf1}
C {lab_pin.sym} 1400 2490 0 0 {name=lw44 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 2460 0 0 {name=CW23 m=1 value=1.12f lvs_ignore=open}
C {lab_pin.sym} 1600 2430 0 0 {name=lw45 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 1600 2490 0 0 {name=lw46 sig_type=std_logic lab=VSS}
T {CW1..CW23: estimated wiring, 0.3 fF a terminal + 0.05 fF/um of route (5 um a terminal + the widest device); dropped by the lvs netlist} -400 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} -400 2720 0 0 {name=DWP model=model__parasitic__diode_ps2dn area=9.4 perim=12.7 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} -400 2750 0 0 {name=lw900 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 2690 0 0 {name=lw901 sig_type=std_logic lab=VO}
T {DWP: the p follower's n-well on VO to the substrate, (W + 2 um)(L + 2 um); dropped by the lvs netlist} -340 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=MPS W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=ln81 sig_type=std_logic lab=vi}
C {lab_pin.sym} 180 1760 0 0 {name=ln82 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 1730 0 1 {name=ln83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1760 0 1 {name=ln84 sig_type=std_logic lab=VDD}
T {MPS: the inverter's supply, 94 to 132 nA from VBP (W 0.42 L 4; ff 85 C to ss -40 C)} 260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1760 0 0 {name=MCD W=3 L=4 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1730 0 1 {name=ln85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1760 0 0 {name=ln86 sig_type=std_logic lab=vi}
C {lab_pin.sym} 920 1790 0 1 {name=ln87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1760 0 1 {name=ln88 sig_type=std_logic lab=VSS}
T {MCD: reservoir on vi, about 100 fF (MOS, inverted: vi 1.0 to 1.45 V): the inverter still slews VO through the dead zone at uA} 960 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1760 0 0 {name=MCO W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1730 0 1 {name=ln89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1760 0 0 {name=ln90 sig_type=std_logic lab=VO}
C {lab_pin.sym} 1620 1790 0 1 {name=ln91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1760 0 1 {name=ln92 sig_type=std_logic lab=VDD}
T {MCO: VO's compensation, about 15 fF (MOS to VDD, inverted for VO under 1 V, where the p follower is on): VO the loop's dominant pole; off near the n follower's end, which keeps the dead zone short} 1660 1740 0 0 0.2 0.2 {}
C {capa.sym} 1800 2460 0 0 {name=CW24 m=1 value=1.8f lvs_ignore=open}
C {lab_pin.sym} 1800 2430 0 0 {name=lw47 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1800 2490 0 0 {name=lw48 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 2460 0 0 {name=CW25 m=1 value=0.57f lvs_ignore=open}
C {lab_pin.sym} 2000 2430 0 0 {name=lw49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2000 2490 0 0 {name=lw50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1980 0 0 {name=MSK2 W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1950 0 1 {name=ls100 sig_type=std_logic lab=ND}
C {lab_pin.sym} 180 1980 0 0 {name=ls101 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 220 2010 0 1 {name=ls102 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 220 1980 0 1 {name=ls103 sig_type=std_logic lab=VSS}
T {MSK2: with MSK1, I_s = E_c/8 by W/L (about E_c/10, as MEF1/MEF2) standing sink on ND: ND settles in about 1.3 us when the follower stops drawing, not in a 1/t tail} 260 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1980 0 0 {name=MSK1 W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1950 0 1 {name=ls104 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 880 1980 0 0 {name=ls105 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 920 2010 0 1 {name=ls106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1980 0 1 {name=ls107 sig_type=std_logic lab=VSS}
T {MSK1: lower half of the sink} 960 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1980 0 0 {name=MSW2[7:0] W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 1 {name=ls108 sig_type=std_logic lab=A}
C {lab_pin.sym} 1580 1980 0 0 {name=ls109 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 1620 2010 0 1 {name=ls110 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1620 1980 0 1 {name=ls111 sig_type=std_logic lab=VSS}
T {MSW2[7:0]: w copy of I_s into A, 8 stacks of the sink, so Y is unchanged; 8 against w 7.91 leaves Y(0) 1 % of w I_s high, never under zero} 1660 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1980 0 0 {name=MSW1[7:0] W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1950 0 1 {name=ls112 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 2280 1980 0 0 {name=ls113 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 2320 2010 0 1 {name=ls114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1980 0 1 {name=ls115 sig_type=std_logic lab=VSS}
T {MSW1[7:0]: lower halves, mid nodes shared} 2360 1960 0 0 0.2 0.2 {}
C {capa.sym} 2200 2460 0 0 {name=CW26 m=1 value=1.12f lvs_ignore=open}
C {lab_pin.sym} 2200 2430 0 0 {name=lw51 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 2200 2490 0 0 {name=lw52 sig_type=std_logic lab=VSS}
C {capa.sym} 2400 2460 0 0 {name=CW27 m=1 value=8.83f lvs_ignore=open}
C {lab_pin.sym} 2400 2430 0 0 {name=lw53 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 2400 2490 0 0 {name=lw54 sig_type=std_logic lab=VSS}
