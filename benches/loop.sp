* loop: phase margin of every comparator loop: rect's (IN -> inverter -> VO -> followers -> IN) and the
* breakpoint cell's (XIN -> inverter -> VO -> followers -> XIN)
* signoff supplies the models, .param vdd, the temperature and the rect netlist.
* The loop is opened for AC only and kept closed at DC: two copies of rect at the same operating point.
*   X1: IN forced for AC (1 V through 1 F)  -> a(f) = v(VO)/v(IN), the inverter with its true load
*   X2: VO forced for AC (1 V through 1 F)  -> b(f) = v(IN)/v(VO), the followers into the sense node
*   return ratio T = -a*b; pm = 180 + phase(T) where |T| = 1; loop_gain_db = |T| at 1 Hz.
* rect cases: IN = +100 nA (p follower on), -100 nA (n follower on), +100 uA, -100 uA.
* bpcell cases (E_c = 316 nA ideal into EIN, code 16; XIN from an ideal source; Y into 0.55 V):
* XIN = 0, E_c - 100 nA (n follower on), E_c + 100 nA (p follower on), 2.5 uA (top of the clipped copy).
* pm_deg is the worst of all eight, loop_gain_db the DC loop gain of that case. A case whose |T| never
* reaches 1 (VO at a rail) reads pm 0.

.param ix=100n icx=0
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
IBN vddb vbn 1.25u
XBNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
IBNC vddb vbnc 1.25u
XBP vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1
IBP vbp 0 1.25u
XBPC vbpc vbpc vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=4
IBPC vbpc 0 1.25u
VMID mid 0 {vdd/2}

* copy 1: IN forced for AC
IX1 0 in1 {ix}
RX1 in1 mid 100Meg
CX1 in1 mid 0.5p
VA a1 0 dc 0 ac 1
CA a1 in1 1
X1 vdd 0 in1 c11 c12 c13 c14 c15 l1 vbn vbnc vbp vbpc rect
V11 c11 0 0.9
V12 c12 0 0.9
V13 c13 0 0.9
V14 c14 0 0.9
V15 c15 0 0.9
V1L l1 0 0.55

* copy 2: VO forced for AC
IX2 0 in2 {ix}
RX2 in2 mid 100Meg
CX2 in2 mid 0.5p
VB b2 0 dc 0 ac 1
CB b2 x2.vo 1
X2 vdd 0 in2 c21 c22 c23 c24 c25 l2 vbn vbnc vbp vbpc rect
V21 c21 0 0.9
V22 c22 0 0.9
V23 c23 0 0.9
V24 c24 0 0.9
V25 c25 0 0.9
V2L l2 0 0.55

* cell copy 1: XIN forced for AC
IC1 vddb cx1 {icx}
IE1 vddb ce1 316n
VCA ca1 0 dc 0 ac 1
CCA ca1 cx1 1
VCY1 cy1 0 0.55
XC1 vdd 0 cx1 ce1 cy1 cs1 vbn vbnc vbp vbpc bpcell
* cell copy 2: VO forced for AC
IC2 vddb cx2 {icx}
IE2 vddb ce2 316n
VCB cb2 0 dc 0 ac 1
CCB cb2 xc2.vo 1
VCY2 cy2 0 0.55
XC2 vdd 0 cx2 ce2 cy2 cs2 vbn vbnc vbp vbpc bpcell

.control
set num_threads=1
set pmw = 1000
set gw = 0
* rect cases, then cell cases: the same a*b measurement at the block's sense node and VO
set names = ( p100n n100n p100u n100u cell_x0 cell_ecm100n cell_ecp100n cell_x2u5 )
set rcur = ( 100e-9 -100e-9 100e-6 -100e-6 100e-9 100e-9 100e-9 100e-9 )
set ccur = ( 0 0 0 0 0 216e-9 416e-9 2.5e-6 )
let k = 1
while k <= 8
  set rc = $rcur[$&k]
  set cc = $ccur[$&k]
  set nm = $names[$&k]
  alterparam ix=$rc
  alterparam icx=$cc
  reset
  ac dec 20 1 10g
  if k <= 4
    let tl = -(v(x1.vo)/v(in1))*(v(in2)/v(x2.vo))
  else
    let tl = -(v(xc1.vo)/v(cx1))*(v(cx2)/v(xc2.vo))
  end
  let tm = mag(tl)
  let tp = cph(tl)*180/pi
  let g0 = db(tm[0])
  if vecmax(tm) > 1
    meas ac fc when tm=1 fall=last
    meas ac phc find tp at=fc
    let pm = 180 + phc
  else
*   |T| < 1 everywhere: VO sits at a rail and the loop does not hold its node; counted as no margin
    let fc = 0
    let pm = 0
  end
  let k = k + 1
  echo "pm_$nm = $&pm"
  echo "gain_$nm = $&g0"
  if pm < $pmw
    set pmw = $&pm
    set gw = $&g0
  end
end
echo "pm_deg = $pmw"
echo "loop_gain_db = $gw"
.endc
.end
