bias: IE1..IE5 against IREF/16, with the bias block in its circuit
* The bias block from a bench IREF (5 uA from VDD), each IE through an ammeter into its trim DAC
* (code 16), each DAC into its breakpoint cell, the cells on rect's copies, the summer into the load;
* calsteer with no SEL set and no input current.
* Prints ie1_na..ie5_na, ie_err_pct (the IE error of largest magnitude against IREF/16 = 312.5 nA,
* with its sign) and the bias voltages vbn_v, vbnc_v, vbp_v, vbpc_v.
* signoff supplies the models, corner, temperature and the cells.
.param vdump={0.5*vdd}
vdd vdd 0 {vdd}
iref vdd iref 5u
vdump dump 0 {vdump}
vload out 0 {vload}
vhi hi 0 {vdd}
vr r 0 {vdump}
vmid mid 0 {0.5*vdd}
rif if mid 100Meg
cif if mid 0.5p
xbias vdd 0 iref vbn vbnc vbp vbpc ie1 ie2 ie3 ie4 ie5 bias
xsteer vdd 0 if in r r r r r 0 0 0 0 0 dump calsteer
xrect vdd 0 in xc1 xc2 xc3 xc4 xc5 sum vbn vbnc vbp vbpc rect
vie1 ie1 d1 0
vie2 ie2 d2 0
vie3 ie3 d3 0
vie4 ie4 d4 0
vie5 ie5 d5 0
xdac1 vdd 0 d1 hi 0 0 0 0 e1 0 vbn vbnc vbp vbpc trimdac
xcell1 vdd 0 xc1 e1 sum sign1 vbn vbnc vbp vbpc bpcell
xdac2 vdd 0 d2 hi 0 0 0 0 e2 0 vbn vbnc vbp vbpc trimdac
xcell2 vdd 0 xc2 e2 sum sign2 vbn vbnc vbp vbpc bpcell
xdac3 vdd 0 d3 hi 0 0 0 0 e3 0 vbn vbnc vbp vbpc trimdac
xcell3 vdd 0 xc3 e3 sum sign3 vbn vbnc vbp vbpc bpcell
xdac4 vdd 0 d4 hi 0 0 0 0 e4 0 vbn vbnc vbp vbpc trimdac
xcell4 vdd 0 xc4 e4 sum sign4 vbn vbnc vbp vbpc bpcell
xdac5 vdd 0 d5 hi 0 0 0 0 e5 0 vbn vbnc vbp vbpc trimdac
xcell5 vdd 0 xc5 e5 sum sign5 vbn vbnc vbp vbpc bpcell
xsum vdd 0 sum out vbn vbnc vbp vbpc summer

.control
set num_threads=1
op
let ie=vector(5)
let ie[0]=i(vie1)
let ie[1]=i(vie2)
let ie[2]=i(vie3)
let ie[3]=i(vie4)
let ie[4]=i(vie5)
let err=(ie/312.5e-9-1)*100
let ie_err_pct=0
let k=0
while k < 5
  if abs(err[k]) > abs(ie_err_pct)
    let ie_err_pct=err[k]
  end
  let k=k+1
end
let ie1_na=ie[0]*1e9
let ie2_na=ie[1]*1e9
let ie3_na=ie[2]*1e9
let ie4_na=ie[3]*1e9
let ie5_na=ie[4]*1e9
let vbn_v=v(vbn)
let vbnc_v=v(vbnc)
let vbp_v=v(vbp)
let vbpc_v=v(vbpc)
print ie1_na ie2_na ie3_na ie4_na ie5_na ie_err_pct
print vbn_v vbnc_v vbp_v vbpc_v
.endc
.end
