model summer: the summer's output against its input, for model/scrpwl_model.py
* Run by model/model_bench.py after the kit header and the cells' netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST),
* on the real bias block from the 5 uA reference, as in the top level.
* OUT (into vload) against the SUM current, 0..20 uA in 0.25 uA steps      -> model_summer.txt
Vdd vdd 0 {vdd}
Iref vdd iref 5u
xb vdd 0 iref vbn vbnc vbp vbpc ie1 ie2 ie3 ie4 ie5 bias
Is vdd s 0
xs vdd 0 s out vbn vbnc vbp vbpc summer
Vout out 0 {vload}
.control
set num_threads=1
dc is 0 20u 0.25u
wrdata model_summer.txt i(vout)
.endc
.end
