v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bpcell: breakpoint cell. Y = w*min(s*x, E_c), w = 7.91; SIGN high when the XIN current exceeds E_c} 0 -160 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MNI W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l25 sig_type=std_logic lab=VO}
C {lab_pin.sym} 1580 220 0 0 {name=l26 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1620 250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MNI: inverter n: narrow for little Miller overlap on XIN, L 2 keeps the crowbar under 1 uA} 1660 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 220 0 0 {name=MPI W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 250 0 1 {name=l29 sig_type=std_logic lab=VO}
C {lab_pin.sym} 2280 220 0 0 {name=l30 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 2320 190 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MPI: inverter p, LVT: trip near 0.8 V tt and 0.73 V ss cold, centred between the follower clamps} 2360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 440 0 0 {name=MNF W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l33 sig_type=std_logic lab=ND}
C {lab_pin.sym} 180 440 0 0 {name=l34 sig_type=std_logic lab=VO}
C {lab_pin.sym} 220 470 0 1 {name=l35 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 220 440 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MNF: n follower, LVT W 1 L 0.35: V_GS at E_c low enough that VO stays 0.2 V under VDD at ss -40 C; small C_gs from VO to XIN} 260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 440 0 0 {name=MPF W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 440 0 0 {name=l38 sig_type=std_logic lab=VO}
C {lab_pin.sym} 920 410 0 1 {name=l39 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 920 440 0 1 {name=l40 sig_type=std_logic lab=XIN}
T {MPF: p follower, own n-well on XIN; W 4 L 0.35 sinks 2.2 uA with VO 0.18 V above VSS at ss -40 C; its leakage at ff 85 C is kept off the trip by the raised MPB trip} 960 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MNB W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l41 sig_type=std_logic lab=SIGN}
C {lab_pin.sym} 1580 440 0 0 {name=l42 sig_type=std_logic lab=VO}
C {lab_pin.sym} 1620 470 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MNB: SIGN buffer n: long, its input rests at a clamp level, not a rail} 1660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 440 0 0 {name=MPB W=3 L=4 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l45 sig_type=std_logic lab=SIGN}
C {lab_pin.sym} 2280 440 0 0 {name=l46 sig_type=std_logic lab=VO}
C {lab_pin.sym} 2320 410 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 440 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MPB: SIGN buffer p, W 3 L 4: trip well above XIN, inside the VO dead zone, away from the p follower leakage at ff 85 C} 2360 420 0 0 0.2 0.2 {}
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
