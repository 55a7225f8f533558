* headroom: rect at DC among its real neighbours: the bias block from a bench IREF, a breakpoint cell on each of
* XC1..XC5 (E_c from the bias block's IE outputs, code 16 of the DACs stands there), the summer on XLIN.
* signoff supplies the models, .param vdd and vload, the temperature and the cell netlists.
* dvin_mv           |V(IN) at +100 nA - V(IN) at -100 nA|                                (row rect_dvin, <= 40 mV)
* vds_match_mv      worst |V_SD(copy bottom) - V_SD(D bottom)| at |x| = 100 uA, both signs, over the copies not
*                   clipped there (XLIN, XC5), and at +100 uA the flip's N2 against N1     (row rect_vds_match, <= 50 mV)
* idle_out_ua       output with no input: 17/16 (XLIN + 7.91 (XC1 + .. + XC5)), the copies as the summer and the
*                   cells pass them on                                                   (row rect_idle, <= 0.25 uA)
* copy_err_na_100n, copy_err_na_1u
*                   worst output-referred copy error, both signs, over the unclipped copies (s_k |x| under half of
*                   E_nom = 316 nA): |copy - s_k |x|| times 7.91 * 17/16 (cells) or 17/16 (XLIN)  (row rect_copy, <= 25 nA)
* copy_err_pct_100u XLIN (the only unclipped copy at 100 uA) against 0.0366 |x|, worst sign, in %
* vsd_mpf_mv, vds_mnf_mv  p follower's V_SD at +100 uA and n follower's V_DS at -100 uA; gp_p100u_v, gn_n100u_v
*                   their gate levels there (the gain stages' transfer at the ends of the range)
* idle_sum_na, vin_pos_mv, vin_neg_mv: for information.

.param ix=0
Vdd vdd 0 {vdd}
Iref vdd iref 5u
xb vdd 0 iref vbn vbnc vbp vbpc ie1 ie2 ie3 ie4 ie5 bias
* input: ideal current into IN with 100 Mohm || 0.5 pF to VDD/2
IX 0 in {ix}
RX in mid 100Meg
CX in mid 0.5p
VMID mid 0 {vdd/2}
X1 vdd 0 in xc1 xc2 xc3 xc4 xc5 sum vbn vbnc vbp vbpc rect
xc1 vdd 0 xc1 ie1 sum s1 vbn vbnc vbp vbpc bpcell
xc2 vdd 0 xc2 ie2 sum s2 vbn vbnc vbp vbpc bpcell
xc3 vdd 0 xc3 ie3 sum s3 vbn vbnc vbp vbpc bpcell
xc4 vdd 0 xc4 ie4 sum s4 vbn vbnc vbp vbpc bpcell
xc5 vdd 0 xc5 ie5 sum s5 vbn vbnc vbp vbpc bpcell
xs vdd 0 sum out vbn vbnc vbp vbpc summer
Vload out 0 {vload}

.control
set num_threads=1
* each copy leaves rect through its limit (XC1..XC5) or its common-gate device (XLIN); s_k and the weights
* into OUT: 7.91*17/16 for a cell's copy, 17/16 for XLIN; a copy counts as unclipped while s_k |x| < 158 nA
alterparam ix=0
reset
op
let c = vector(6)
let c[0] = abs(@m.x1.xmk1l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[1] = abs(@m.x1.xmk2l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[2] = abs(@m.x1.xmk3l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[3] = abs(@m.x1.xmk4l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[4] = abs(@m.x1.xmk5l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[5] = abs(@m.x1.xmlc.msky130_fd_pr__pfet_01v8_lvt[id])
let sk = vector(6)
let sk[0] = 1
let sk[1] = 0.316
let sk[2] = 0.1
let sk[3] = 0.0316
let sk[4] = 0.01
let sk[5] = 0.0366
let wk = 0*sk + 7.91*17/16
let wk[5] = 17/16
let ax = abs(0)
let uc = sk*ax lt 158e-9
let e = abs(c - sk*ax)*wk*uc
let t = vecmax(e)*1e9
set err_x0 = $&t
let t = v(in)
set vin_x0 = $&t
let t = 100*abs(c[5]/(0.0366*ax + 1e-30) - 1)
set pct_x0 = $&t
let dd = v(vdd) - v(x1.da)
let t = abs((v(vdd) - v(x1.mla)) - dd)
set mla_x0 = $&t
let t = abs((v(vdd) - v(x1.mk5a)) - dd)
set mk5_x0 = $&t
let t = abs(v(x1.nb) - v(x1.na))
set mnb_x0 = $&t
let t = (c[5] + 7.91*(c[0] + c[1] + c[2] + c[3] + c[4]))*17/16*1e6
set out_x0 = $&t
let t = (c[0] + c[1] + c[2] + c[3] + c[4] + c[5])*1e9
set sum_x0 = $&t
let t = (v(in) - v(x1.p))*1000
set vsdp_x0 = $&t
let t = (v(x1.g1) - v(in))*1000
set vdsn_x0 = $&t
let t = v(x1.gp)
set gp_x0 = $&t
let t = v(x1.gn)
set gn_x0 = $&t
alterparam ix=100e-9
reset
op
let c = vector(6)
let c[0] = abs(@m.x1.xmk1l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[1] = abs(@m.x1.xmk2l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[2] = abs(@m.x1.xmk3l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[3] = abs(@m.x1.xmk4l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[4] = abs(@m.x1.xmk5l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[5] = abs(@m.x1.xmlc.msky130_fd_pr__pfet_01v8_lvt[id])
let sk = vector(6)
let sk[0] = 1
let sk[1] = 0.316
let sk[2] = 0.1
let sk[3] = 0.0316
let sk[4] = 0.01
let sk[5] = 0.0366
let wk = 0*sk + 7.91*17/16
let wk[5] = 17/16
let ax = abs(100e-9)
let uc = sk*ax lt 158e-9
let e = abs(c - sk*ax)*wk*uc
let t = vecmax(e)*1e9
set err_p100n = $&t
let t = v(in)
set vin_p100n = $&t
let t = 100*abs(c[5]/(0.0366*ax + 1e-30) - 1)
set pct_p100n = $&t
let dd = v(vdd) - v(x1.da)
let t = abs((v(vdd) - v(x1.mla)) - dd)
set mla_p100n = $&t
let t = abs((v(vdd) - v(x1.mk5a)) - dd)
set mk5_p100n = $&t
let t = abs(v(x1.nb) - v(x1.na))
set mnb_p100n = $&t
let t = (c[5] + 7.91*(c[0] + c[1] + c[2] + c[3] + c[4]))*17/16*1e6
set out_p100n = $&t
let t = (c[0] + c[1] + c[2] + c[3] + c[4] + c[5])*1e9
set sum_p100n = $&t
let t = (v(in) - v(x1.p))*1000
set vsdp_p100n = $&t
let t = (v(x1.g1) - v(in))*1000
set vdsn_p100n = $&t
let t = v(x1.gp)
set gp_p100n = $&t
let t = v(x1.gn)
set gn_p100n = $&t
alterparam ix=-100e-9
reset
op
let c = vector(6)
let c[0] = abs(@m.x1.xmk1l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[1] = abs(@m.x1.xmk2l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[2] = abs(@m.x1.xmk3l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[3] = abs(@m.x1.xmk4l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[4] = abs(@m.x1.xmk5l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[5] = abs(@m.x1.xmlc.msky130_fd_pr__pfet_01v8_lvt[id])
let sk = vector(6)
let sk[0] = 1
let sk[1] = 0.316
let sk[2] = 0.1
let sk[3] = 0.0316
let sk[4] = 0.01
let sk[5] = 0.0366
let wk = 0*sk + 7.91*17/16
let wk[5] = 17/16
let ax = abs(-100e-9)
let uc = sk*ax lt 158e-9
let e = abs(c - sk*ax)*wk*uc
let t = vecmax(e)*1e9
set err_n100n = $&t
let t = v(in)
set vin_n100n = $&t
let t = 100*abs(c[5]/(0.0366*ax + 1e-30) - 1)
set pct_n100n = $&t
let dd = v(vdd) - v(x1.da)
let t = abs((v(vdd) - v(x1.mla)) - dd)
set mla_n100n = $&t
let t = abs((v(vdd) - v(x1.mk5a)) - dd)
set mk5_n100n = $&t
let t = abs(v(x1.nb) - v(x1.na))
set mnb_n100n = $&t
let t = (c[5] + 7.91*(c[0] + c[1] + c[2] + c[3] + c[4]))*17/16*1e6
set out_n100n = $&t
let t = (c[0] + c[1] + c[2] + c[3] + c[4] + c[5])*1e9
set sum_n100n = $&t
let t = (v(in) - v(x1.p))*1000
set vsdp_n100n = $&t
let t = (v(x1.g1) - v(in))*1000
set vdsn_n100n = $&t
let t = v(x1.gp)
set gp_n100n = $&t
let t = v(x1.gn)
set gn_n100n = $&t
alterparam ix=1e-6
reset
op
let c = vector(6)
let c[0] = abs(@m.x1.xmk1l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[1] = abs(@m.x1.xmk2l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[2] = abs(@m.x1.xmk3l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[3] = abs(@m.x1.xmk4l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[4] = abs(@m.x1.xmk5l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[5] = abs(@m.x1.xmlc.msky130_fd_pr__pfet_01v8_lvt[id])
let sk = vector(6)
let sk[0] = 1
let sk[1] = 0.316
let sk[2] = 0.1
let sk[3] = 0.0316
let sk[4] = 0.01
let sk[5] = 0.0366
let wk = 0*sk + 7.91*17/16
let wk[5] = 17/16
let ax = abs(1e-6)
let uc = sk*ax lt 158e-9
let e = abs(c - sk*ax)*wk*uc
let t = vecmax(e)*1e9
set err_p1u = $&t
let t = v(in)
set vin_p1u = $&t
let t = 100*abs(c[5]/(0.0366*ax + 1e-30) - 1)
set pct_p1u = $&t
let dd = v(vdd) - v(x1.da)
let t = abs((v(vdd) - v(x1.mla)) - dd)
set mla_p1u = $&t
let t = abs((v(vdd) - v(x1.mk5a)) - dd)
set mk5_p1u = $&t
let t = abs(v(x1.nb) - v(x1.na))
set mnb_p1u = $&t
let t = (c[5] + 7.91*(c[0] + c[1] + c[2] + c[3] + c[4]))*17/16*1e6
set out_p1u = $&t
let t = (c[0] + c[1] + c[2] + c[3] + c[4] + c[5])*1e9
set sum_p1u = $&t
let t = (v(in) - v(x1.p))*1000
set vsdp_p1u = $&t
let t = (v(x1.g1) - v(in))*1000
set vdsn_p1u = $&t
let t = v(x1.gp)
set gp_p1u = $&t
let t = v(x1.gn)
set gn_p1u = $&t
alterparam ix=-1e-6
reset
op
let c = vector(6)
let c[0] = abs(@m.x1.xmk1l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[1] = abs(@m.x1.xmk2l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[2] = abs(@m.x1.xmk3l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[3] = abs(@m.x1.xmk4l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[4] = abs(@m.x1.xmk5l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[5] = abs(@m.x1.xmlc.msky130_fd_pr__pfet_01v8_lvt[id])
let sk = vector(6)
let sk[0] = 1
let sk[1] = 0.316
let sk[2] = 0.1
let sk[3] = 0.0316
let sk[4] = 0.01
let sk[5] = 0.0366
let wk = 0*sk + 7.91*17/16
let wk[5] = 17/16
let ax = abs(-1e-6)
let uc = sk*ax lt 158e-9
let e = abs(c - sk*ax)*wk*uc
let t = vecmax(e)*1e9
set err_n1u = $&t
let t = v(in)
set vin_n1u = $&t
let t = 100*abs(c[5]/(0.0366*ax + 1e-30) - 1)
set pct_n1u = $&t
let dd = v(vdd) - v(x1.da)
let t = abs((v(vdd) - v(x1.mla)) - dd)
set mla_n1u = $&t
let t = abs((v(vdd) - v(x1.mk5a)) - dd)
set mk5_n1u = $&t
let t = abs(v(x1.nb) - v(x1.na))
set mnb_n1u = $&t
let t = (c[5] + 7.91*(c[0] + c[1] + c[2] + c[3] + c[4]))*17/16*1e6
set out_n1u = $&t
let t = (c[0] + c[1] + c[2] + c[3] + c[4] + c[5])*1e9
set sum_n1u = $&t
let t = (v(in) - v(x1.p))*1000
set vsdp_n1u = $&t
let t = (v(x1.g1) - v(in))*1000
set vdsn_n1u = $&t
let t = v(x1.gp)
set gp_n1u = $&t
let t = v(x1.gn)
set gn_n1u = $&t
alterparam ix=100e-6
reset
op
let c = vector(6)
let c[0] = abs(@m.x1.xmk1l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[1] = abs(@m.x1.xmk2l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[2] = abs(@m.x1.xmk3l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[3] = abs(@m.x1.xmk4l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[4] = abs(@m.x1.xmk5l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[5] = abs(@m.x1.xmlc.msky130_fd_pr__pfet_01v8_lvt[id])
let sk = vector(6)
let sk[0] = 1
let sk[1] = 0.316
let sk[2] = 0.1
let sk[3] = 0.0316
let sk[4] = 0.01
let sk[5] = 0.0366
let wk = 0*sk + 7.91*17/16
let wk[5] = 17/16
let ax = abs(100e-6)
let uc = sk*ax lt 158e-9
let e = abs(c - sk*ax)*wk*uc
let t = vecmax(e)*1e9
set err_p100u = $&t
let t = v(in)
set vin_p100u = $&t
let t = 100*abs(c[5]/(0.0366*ax + 1e-30) - 1)
set pct_p100u = $&t
let dd = v(vdd) - v(x1.da)
let t = abs((v(vdd) - v(x1.mla)) - dd)
set mla_p100u = $&t
let t = abs((v(vdd) - v(x1.mk5a)) - dd)
set mk5_p100u = $&t
let t = abs(v(x1.nb) - v(x1.na))
set mnb_p100u = $&t
let t = (c[5] + 7.91*(c[0] + c[1] + c[2] + c[3] + c[4]))*17/16*1e6
set out_p100u = $&t
let t = (c[0] + c[1] + c[2] + c[3] + c[4] + c[5])*1e9
set sum_p100u = $&t
let t = (v(in) - v(x1.p))*1000
set vsdp_p100u = $&t
let t = (v(x1.g1) - v(in))*1000
set vdsn_p100u = $&t
let t = v(x1.gp)
set gp_p100u = $&t
let t = v(x1.gn)
set gn_p100u = $&t
alterparam ix=-100e-6
reset
op
let c = vector(6)
let c[0] = abs(@m.x1.xmk1l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[1] = abs(@m.x1.xmk2l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[2] = abs(@m.x1.xmk3l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[3] = abs(@m.x1.xmk4l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[4] = abs(@m.x1.xmk5l.msky130_fd_pr__pfet_01v8_lvt[id])
let c[5] = abs(@m.x1.xmlc.msky130_fd_pr__pfet_01v8_lvt[id])
let sk = vector(6)
let sk[0] = 1
let sk[1] = 0.316
let sk[2] = 0.1
let sk[3] = 0.0316
let sk[4] = 0.01
let sk[5] = 0.0366
let wk = 0*sk + 7.91*17/16
let wk[5] = 17/16
let ax = abs(-100e-6)
let uc = sk*ax lt 158e-9
let e = abs(c - sk*ax)*wk*uc
let t = vecmax(e)*1e9
set err_n100u = $&t
let t = v(in)
set vin_n100u = $&t
let t = 100*abs(c[5]/(0.0366*ax + 1e-30) - 1)
set pct_n100u = $&t
let dd = v(vdd) - v(x1.da)
let t = abs((v(vdd) - v(x1.mla)) - dd)
set mla_n100u = $&t
let t = abs((v(vdd) - v(x1.mk5a)) - dd)
set mk5_n100u = $&t
let t = abs(v(x1.nb) - v(x1.na))
set mnb_n100u = $&t
let t = (c[5] + 7.91*(c[0] + c[1] + c[2] + c[3] + c[4]))*17/16*1e6
set out_n100u = $&t
let t = (c[0] + c[1] + c[2] + c[3] + c[4] + c[5])*1e9
set sum_n100u = $&t
let t = (v(in) - v(x1.p))*1000
set vsdp_n100u = $&t
let t = (v(x1.g1) - v(in))*1000
set vdsn_n100u = $&t
let t = v(x1.gp)
set gp_n100u = $&t
let t = v(x1.gn)
set gn_n100u = $&t
let r = vector(6)
let r[0] = $err_p100n
let r[1] = $err_n100n
let r[2] = $err_p1u
let r[3] = $err_n1u
let r[4] = $pct_p100u
let r[5] = $pct_n100u
let e100n = vecmax(r[0,1])
let e1u = vecmax(r[2,3])
let p100u = vecmax(r[4,5])
let v = vector(5)
let v[0] = $mla_p100u
let v[1] = $mk5_p100u
let v[2] = $mnb_p100u
let v[3] = $mla_n100u
let v[4] = $mk5_n100u
let vdsm = vecmax(v)*1000
let dvin = abs($vin_p100n - $vin_n100n)*1000
let vinp = $vin_p100n*1000
let vinn = $vin_n100n*1000
echo "dvin_mv = $&dvin"
echo "vds_match_mv = $&vdsm"
echo "idle_out_ua = $out_x0"
echo "idle_sum_na = $sum_x0"
echo "copy_err_na_100n = $&e100n"
echo "copy_err_na_1u = $&e1u"
echo "copy_err_pct_100u = $&p100u"
echo "vsd_mpf_mv = $vsdp_p100u"
echo "vds_mnf_mv = $vdsn_n100u"
echo "gp_p100u_v = $gp_p100u"
echo "gn_n100u_v = $gn_n100u"
echo "vin_pos_mv = $&vinp"
echo "vin_neg_mv = $&vinn"
.endc
.end
