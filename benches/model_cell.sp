model cell: the breakpoint cell's output against its input, and its DAC's codes, for model/scrpwl_model.py
* Run by model/model_bench.py after the kit header and the cells' netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST),
* on the real bias block from the 5 uA reference, as in the top level.
* Y (into 0.45 V) against the XIN current, 0..2.6 uA in 50 nA steps and 280..360 nA in 4 nA steps about
* the knee, with its trim DAC at code 16                                 -> model_cell.txt, _knee.txt
* E_c at each code 0..31 (the bits are rail levels of v(cd)), into the same cell's EIN -> model_dac.txt
Vdd vdd 0 {vdd}
Iref vdd iref 5u
xb vdd 0 iref vbn vbnc vbp vbpc ie1 ie2 ie3 ie4 ie5 bias
Vhi hi 0 {vdd}
Vcd cd 0 16
Bt4 t4 0 V = v(hi)*floor(v(cd)/16)
Bt3 t3 0 V = v(hi)*(floor(v(cd)/8) - 2*floor(v(cd)/16))
Bt2 t2 0 V = v(hi)*(floor(v(cd)/4) - 2*floor(v(cd)/8))
Bt1 t1 0 V = v(hi)*(floor(v(cd)/2) - 2*floor(v(cd)/4))
Bt0 t0 0 V = v(hi)*(v(cd) - 2*floor(v(cd)/2))
xd vdd 0 ie1 t4 t3 t2 t1 t0 ea 0 vbn vbnc vbp vbpc trimdac
Vem ea e 0
Ix vdd x 0
Vy y 0 0.45
xc vdd 0 x e y sg1 vbn vbnc vbp vbpc bpcell
.control
set num_threads=1
dc ix 0 2.6u 50n
wrdata model_cell.txt i(vy)
dc ix 280n 360n 4n
wrdata model_cell_knee.txt i(vy)
alter ix dc = 0
dc vcd 0 31 1
wrdata model_dac.txt i(vem)
.endc
.end
