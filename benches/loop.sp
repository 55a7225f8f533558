* loop: phase margin of every feedback loop: rect's main loop (IN -> gain stages A and B -> GP, GN -> followers
* -> IN), rect's replica loop (Q -> MG -> GN -> RN -> AB -> RP -> Q) and the breakpoint cell's comparator loop.
* signoff supplies the models, .param vdd and vload, the temperature and the cell netlists.
* Each loop is opened for AC only and kept closed at DC: copies of the circuit at the same operating point, each
* rect among its real neighbours (bias block from its own IREF, breakpoint cells on XC1..XC5 with E_c from the bias
* block's IE outputs, the summer on XLIN, calsteer with no SEL set and the references off), the input an ideal
* current into IF with 100 Mohm || 0.5 pF to VDD/2.
*   main loop, two paths: XA forces IN (1 V through 1 F) -> a_p = v(GP)/v(IN), a_n = v(GN)/v(IN);
*     XB forces GP (GN held for AC) -> b_p = v(IN)/v(GP); XE forces GN (GP held) -> b_n = v(IN)/v(GN);
*     T = -(a_p b_p + a_n b_n)
*   replica loop: XC forces Q -> v(GN)/v(Q); XD forces GN -> v(Q)/v(GN); T = -product
*   pm = 180 + phase(T) where |T| = 1 (phase taken in (-360, 0]); gain = |T| at 1 Hz
* rect cases: +100 nA, -100 nA, +100 uA, -100 uA (main loop), the replica loop at 0 and +/-100 nA (where it
* regulates); printed: the main loop at 0 and its crossover at +/-100 nA.
* bpcell cases (E_c = 316 nA ideal into EIN, code 16; XIN from an ideal source; Y into 0.55 V):
* XIN = 0, E_c - 100 nA (n follower on), E_c + 100 nA (p follower on), 2.5 uA (top of the clipped copy).
* pm_deg is the worst of all judged cases, loop_gain_db the DC loop gain of that case; pm_rect_deg the worst of
* rect's judged cases. A case whose |T| never
* reaches 1 reads pm 0.

.param ix=100n icx=0
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
VMID mid 0 {vdd/2}

.subckt rch vdd in mid ix=0
Iref vdd iref 5u
xb vdd 0 iref vbn vbnc vbp vbpc ie1 ie2 ie3 ie4 ie5 bias
IX 0 if {ix}
RX if mid 100Meg
CX if mid 0.5p
xst vdd 0 if in mid mid mid mid mid 0 0 0 0 0 mid calsteer
X1 vdd 0 in xc1 xc2 xc3 xc4 xc5 sum vbn vbnc vbp vbpc rect
xc1 vdd 0 xc1 ie1 sum s1 vbn vbnc vbp vbpc bpcell
xc2 vdd 0 xc2 ie2 sum s2 vbn vbnc vbp vbpc bpcell
xc3 vdd 0 xc3 ie3 sum s3 vbn vbnc vbp vbpc bpcell
xc4 vdd 0 xc4 ie4 sum s4 vbn vbnc vbp vbpc bpcell
xc5 vdd 0 xc5 ie5 sum s5 vbn vbnc vbp vbpc bpcell
xs vdd 0 sum out vbn vbnc vbp vbpc summer
Vload out 0 {vload}
.ends rch

XA vdd ina mid rch ix={ix}
VA a1 0 dc 0 ac 1
CA a1 ina 1
XB vdd inb mid rch ix={ix}
VB b1 0 dc 0 ac 1
CB b1 xb.x1.gp 1
VB0 b0 0 dc 0 ac 0
CB0 b0 xb.x1.gn 1
XE vdd ine mid rch ix={ix}
VE e1 0 dc 0 ac 1
CE e1 xe.x1.gn 1
VE0 e0 0 dc 0 ac 0
CE0 e0 xe.x1.gp 1
XC vdd inc mid rch ix={ix}
VC c1 0 dc 0 ac 1
CC c1 xc.x1.q 1
XD vdd ind mid rch ix={ix}
VD d1 0 dc 0 ac 1
CD d1 xd.x1.gn 1

* bias for the cell cases, ideal 1.25 uA into each defining device
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
IBN vddb vbn 1.25u
XBNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
IBNC vddb vbnc 1.25u
XBP vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1
IBP vbp 0 1.25u
XBPC vbpc vbpc vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=4
IBPC vbpc 0 1.25u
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
set pmr = 1000
* kind: 1 main loop (judged), 2 replica loop (judged), 3 main loop (printed only), 4 cell loop (judged)
set names = ( p100n n100n p100u n100u x0 rep_x0 rep_p100n rep_n100n cell_x0 cell_ecm100n cell_ecp100n cell_x2u5 )
set rcur = ( 100e-9 -100e-9 100e-6 -100e-6 0 0 100e-9 -100e-9 100e-9 100e-9 100e-9 100e-9 )
set ccur = ( 0 0 0 0 0 0 0 0 0 216e-9 416e-9 2.5e-6 )
set kind = ( 1 1 1 1 3 2 2 2 4 4 4 4 )
let k = 1
while k <= 12
  set rc = $rcur[$&k]
  set cc = $ccur[$&k]
  set nm = $names[$&k]
  set kd = $kind[$&k]
  alterparam ix=$rc
  alterparam icx=$cc
  reset
  ac dec 20 1 10g
  if $kd = 2
    let tl = -(v(xc.x1.gn)/v(xc.x1.q))*(v(xd.x1.q)/v(xd.x1.gn))
  else
    if $kd = 4
      let tl = -(v(xc1.vo)/v(cx1))*(v(cx2)/v(xc2.vo))
    else
      let tl = -((v(xa.x1.gp)/v(ina))*(v(inb)/v(xb.x1.gp)) + (v(xa.x1.gn)/v(ina))*(v(ine)/v(xe.x1.gn)))
    end
  end
  let tm = mag(tl)
  let tp = cph(tl)*180/pi
  let g0 = db(tm[0])
  if vecmax(tm) > 1
    meas ac fc when tm=1 fall=last
    meas ac phc find tp at=fc
    let ph = phc
    while ph > 0
      let ph = ph - 360
    end
    while ph <= -360
      let ph = ph + 360
    end
    let pm = 180 + ph
    let fck = fc/1000
  else
*   |T| < 1 everywhere: the gates sit at a rail and the loop does not hold its node; counted as no margin
    let pm = 0
    let fck = 0
  end
  echo "pm_$nm = $&pm"
  echo "gain_$nm = $&g0"
  if k <= 2
    echo "fc_khz_$nm = $&fck"
  end
  if $kd < 3
    if pm < $pmr
      set pmr = $&pm
    end
  end
  if $kd <> 3
    if pm < $pmw
      set pmw = $&pm
      set gw = $&g0
    end
  end
  let k = k + 1
end
echo "pm_rect_deg = $pmr"
echo "pm_deg = $pmw"
echo "loop_gain_db = $gw"
.endc
.end
