model rect: rect's copies over the staircase, for model/scrpwl_model.py
* Run by model/model_bench.py after the kit header and the cells' netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST),
* on the real bias block from the 5 uA reference, as in the top level. One block a deck: a DC point
* then solves only this block.
* XC1..XC5 into 0.8 V (a cell's sense node), XLIN into 0.45 V (the summer's node), at
* x = sg * 100 nA * 1000^(k/30), k = 0..30 (the staircase of benches/chip.sp) -> model_rect_pos/neg.txt
Vdd vdd 0 {vdd}
Iref vdd iref 5u
xb vdd 0 iref vbn vbnc vbp vbpc ie1 ie2 ie3 ie4 ie5 bias
Vk k 0 0
Vsg sg 0 1
Bin mid in I = v(sg)*100n*pow(1000, v(k)/30)
Vmid mid 0 {0.5*vdd}
Rin in mid 100Meg
xr vdd 0 in c1 c2 c3 c4 c5 lin vbn vbnc vbp vbpc rect
Vc1 c1 0 0.8
Vc2 c2 0 0.8
Vc3 c3 0 0.8
Vc4 c4 0 0.8
Vc5 c5 0 0.8
Vlin lin 0 0.45
.control
set num_threads=1
dc vk 0 30 1
let xp = 1e-7*exp(ln(1000)*v(k)/30)
wrdata model_rect_pos.txt xp i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vlin)
alter vsg dc = -1
dc vk 0 30 1
let xn = -1e-7*exp(ln(1000)*v(k)/30)
wrdata model_rect_neg.txt xn i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vlin)
.endc
.end
