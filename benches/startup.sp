* startup: rect from power-up among its real neighbours (bias block from a bench IREF, a breakpoint cell on each of
* XC1..XC5 with E_c from the bias block's IE outputs, the summer on XLIN). VDD and IREF ramp from 0 in 10 us with
* 316 nA into IN from the start (cell 1's breakpoint current); rect's self-biased parts (the replica loop that sets
* the followers' idle current, and VCG with its start-up capacitor) must bring the copies up by themselves.
* signoff supplies the models, .param vdd and vload, the temperature and the cell netlists.
* t_start_us  time from VDD at 90 % until XC1 (the copy into cell 1) stays within 5 % of its value at 100 us
* xc1_final_na, vcg_final_v: XC1 and VCG at 100 us, for information.

Vdd vdd 0 pwl(0 0 10u {vdd})
Iref vdd iref pwl(0 0 10u 5u)
xb vdd 0 iref vbn vbnc vbp vbpc ie1 ie2 ie3 ie4 ie5 bias
IX 0 in 316n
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
save v(x1.vcg) @m.x1.xmk1l.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n 100u 0 20n
let ic1 = abs(@m.x1.xmk1l.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran fin find ic1 at=100u
meas tran vcgf find v(x1.vcg) at=100u
let dev = abs(ic1/fin - 1)
* the last time XC1 is more than 5 % off its final value
meas tran tout when dev=0.05 fall=last
let ts = (tout - 9u)*1e6
let fnn = fin*1e9
echo "t_start_us = $&ts"
echo "xc1_final_na = $&fnn"
echo "vcg_final_v = $&vcgf"
.endc
.end
