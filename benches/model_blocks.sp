model blocks: the block figures that model/scrpwl_model.py composes into the law
* Run by model/model_bench.py after the kit header and the cells' netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
* Every block runs on the real bias block from the 5 uA reference, as in the top level.
*   rect:    |x| copies XC1..XC5 (into 0.8 V, a cell's sense node) and XLIN (into 0.45 V, the summer's
*            node) over the 31 staircase points of each sign       -> model_rect.txt
*   bpcell:  Y (into 0.45 V) against its XIN current, 0..2.6 uA, with its trim DAC at code 16
*                                                                  -> model_cell.txt
*   summer:  OUT (into vload) against the SUM current, 0..20 uA  -> model_summer.txt
*   trimdac: E_c at each code 0..31, into the cell's EIN           -> model_dac.txt
Vdd vdd 0 {vdd}
Iref vdd iref 5u
xb vdd 0 iref vbn vbnc vbp vbpc ie1 ie2 ie3 ie4 ie5 bias

* rect: x = sg * 100 nA * 1000^(k/30), k = 0..30 (the staircase of benches/chip.sp)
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

* bpcell and its DAC at code 16 (T4 high), XIN from an ideal source
Vhi hi 0 {vdd}
xd vdd 0 ie1 hi 0 0 0 0 e 0 vbn vbnc vbp vbpc trimdac
Ix vdd x 0
Vy y 0 0.45
xc vdd 0 x e y sg1 vbn vbnc vbp vbpc bpcell

* summer
Is vdd s 0
xs vdd 0 s out vbn vbnc vbp vbpc summer
Vout out 0 {vload}

* trimdac code sweep: its own DAC into a cell whose XIN is idle; the bits are rail levels of v(cd)
Vcd cd 0 0
Bt4 t4 0 V = v(hi)*floor(v(cd)/16)
Bt3 t3 0 V = v(hi)*(floor(v(cd)/8) - 2*floor(v(cd)/16))
Bt2 t2 0 V = v(hi)*(floor(v(cd)/4) - 2*floor(v(cd)/8))
Bt1 t1 0 V = v(hi)*(floor(v(cd)/2) - 2*floor(v(cd)/4))
Bt0 t0 0 V = v(hi)*(v(cd) - 2*floor(v(cd)/2))
xd2 vdd 0 ie2 t4 t3 t2 t1 t0 e2a 0 vbn vbnc vbp vbpc trimdac
Vem e2a e2 0
Ix2 vdd x2 0
Vy2 y2 0 0.45
xc2 vdd 0 x2 e2 y2 sg2 vbn vbnc vbp vbpc bpcell

.control
set num_threads=1
dc vk 0 30 1
let xp = 100n*pow(1000, v(k)/30)
wrdata model_rect_pos.txt xp i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vlin)
alter vsg dc = -1
dc vk 0 30 1
let xn = -100n*pow(1000, v(k)/30)
wrdata model_rect_neg.txt xn i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vlin)
dc ix 0 2.6u 5n
wrdata model_cell.txt i(vy)
dc is 0 20u 50n
wrdata model_summer.txt i(vout)
dc vcd 0 31 1
wrdata model_dac.txt i(vem)
.endc
.end
