model top: the DC law of the whole circuit at code 16, and its output noise
* Run by model/model_bench.py after the kit header and the cells' netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
* DC: x = sg * 100 nA * 1000^(k/30), k = 0..30, each sign              -> model_top_pos.txt, _neg.txt
* .noise: output current noise (a noiseless CCVS reads i(vload)) at x = 1 uA and 10 uA, rms over
* 1 kHz..10 MHz (onoise_total is already the rms value)
*                                                                         -> printed as noise_*_na
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vdump dump 0 {0.5*vdd}
Vload out 0 {vload}
Hsense ns 0 Vload 1
Vmid mid 0 {0.5*vdd}
Vk k 0 0
Vsg sg 0 1
Bif mid if I = v(sg)*100n*pow(1000, v(k)/30)
Iac mid if dc 0 ac 1
Rif if mid 100Meg
Cif if mid 0.5p
Vr r 0 {0.5*vdd}
Vhi hi 0 {vdd}
xchip vdd 0 if out iref dump r r r r r 0 0 0 0 0 sign1 sign2 sign3 sign4 sign5
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 scrpwl
.control
set num_threads=1
dc vk 0 30 1
let xp = 1e-7*exp(ln(1000)*v(k)/30)
wrdata model_top_pos.txt xp i(vload)
alter vsg dc = -1
dc vk 0 30 1
let xn = -1e-7*exp(ln(1000)*v(k)/30)
wrdata model_top_neg.txt xn i(vload)
* noise at 1 uA (k = 10) and 10 uA (k = 20), positive sign
alter vsg dc = 1
alter vk dc = 10
noise v(ns) Iac dec 10 1k 10Meg
setplot
let n1 = onoise_total*1e9
echo "noise_1u_na = $&n1"
alter vk dc = 20
noise v(ns) Iac dec 10 1k 10Meg
let n10 = onoise_total*1e9
echo "noise_10u_na = $&n10"
.endc
.end
