* headroom: rect sense-node step at the zero crossing and V_DS match of the |x| copies (DC, one corner)
* signoff supplies the models, .param vdd, the temperature and the rect netlist.
* dvin_mv      = |V(IN) at +100 nA - V(IN) at -100 nA|                       (row rect_dvin, <= 40 mV)
* vds_match_mv = worst |V_DS(copy bottom) - V_DS(reference bottom)| at |x| = 100 uA, both signs, over
*                the copies not clipped there: XLIN (LA), XC5 (K5A) against D (DA), and at +100 uA the
*                flip's N2 (NB) against N1 (NA)                               (row rect_vds_match, <= 50 mV)
* vin_pos_mv, vin_neg_mv: V(IN) at +100 nA and -100 nA, for information.

.param ix=100n
Vdd vdd 0 {vdd}
* bias nets: ideal 1.25 uA into the device that defines each net (common.md), from their own supply
Vddb vddb 0 {vdd}
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
IBN vddb vbn 1.25u
XBNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
IBNC vddb vbnc 1.25u
XBP vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1
IBP vbp 0 1.25u
XBPC vbpc vbpc vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=4
IBPC vbpc 0 1.25u
* input source: ideal current into IN with 100 Mohm || 0.5 pF to VDD/2
IX 0 in {ix}
RX in mid 100Meg
CX in mid 0.5p
VMID mid 0 {vdd/2}
X1 vdd 0 in xc1 xc2 xc3 xc4 xc5 xlin vbn vbnc vbp vbpc rect
* loads: a cell's sense node near VDD/2 on XC1..XC5, the summer node on XLIN
V1 xc1 0 0.9
V2 xc2 0 0.9
V3 xc3 0 0.9
V4 xc4 0 0.9
V5 xc5 0 0.9
VL xlin 0 0.55

.control
set num_threads=1
alterparam ix=100n
reset
op
let t = v(in)
set vinp = $&t
alterparam ix=-100n
reset
op
let t = v(in)
set vinn = $&t
alterparam ix=100u
reset
op
let dd = v(vdd) - v(x1.da)
let t = abs((v(vdd) - v(x1.la)) - dd)
set mp1 = $&t
let t = abs((v(vdd) - v(x1.k5a)) - dd)
set mp2 = $&t
let t = abs(v(x1.nb) - v(x1.na))
set mp3 = $&t
alterparam ix=-100u
reset
op
let dd = v(vdd) - v(x1.da)
let mn1 = abs((v(vdd) - v(x1.la)) - dd)
let mn2 = abs((v(vdd) - v(x1.k5a)) - dd)
let vm = vector(5)
let vm[0] = $mp1
let vm[1] = $mp2
let vm[2] = $mp3
let vm[3] = mn1
let vm[4] = mn2
let vdsm = vecmax(vm)*1000
let dvin = abs($vinp - $vinn)*1000
let vinp_mv = $vinp*1000
let vinn_mv = $vinn*1000
echo "dvin_mv = $&dvin"
echo "vds_match_mv = $&vdsm"
echo "vin_pos_mv = $&vinp_mv"
echo "vin_neg_mv = $&vinn_mv"
.endc
.end
