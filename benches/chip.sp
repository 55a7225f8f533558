scrpwl chip bench: the whole circuit with cal_ctrl co-simulated, from a supply ramp
* Time line (us):
*   0-10     supply ramp; cal_ctrl held in reset (codes 16, SEL 0) until 170
*   15-167   pre-trim knee points: the staircase's points on either side of each breakpoint
*            (indices 2 3 7 8 12 13 17 18 22 23 27 28 of the 31), + then -: 28 us for the first
*            point of a sign, 8 us below 1 uA, 3 us above
*   170-455  calibration, with a 30 uA 250 kHz sine on IF throughout; the bench clock runs 300
*            cycles from 170.5 us and then stops (the SAR needs 281)
*   460-560  post-trim log ramps 100 nA..100 uA, up +, down +, up -, down -, 25 us each: SIGN's
*            trips, printed beside the breakpoints
*   560-575  idle, IF = 0: quiescent current averaged over 565-575
*   575-901  DC staircase, 31 log-spaced points 100 nA..100 uA, + then -: the first point 28 us (the
*            input wakes from zero, or from the other sign at 100 uA), then 8 us a point up to 1 uA
*            (slow settling at low current), 3 us above; the law and the breakpoints after trim
* Every law and breakpoint figure is read on held DC levels: on a ramp each cell's sign change lags
* while its sense node crosses the comparator's dead zone, which moves a knee by up to 3 dB.
* benches/chip_post.py reads chip.txt and prints the figures.
.include $ROOT/spice/scrpwl.spice

.param vdump={0.5*vdd}
.param tr=25u lnr={ln(1000)}
* staircase point index at time t into a staircase: 28 us for the first, 8 us for the next 9, then 3 us
.func stairk(t) {(t < 28u) ? 0 : (t < 100u) ? 1 + floor((t-28u)/8u) : 10 + floor((t-100u)/3u)}
* knee point i (0..11) at time t into its staircase (28 us, then 8 us for 3, then 3 us), and its index
.func kneei(t) {(t < 28u) ? 0 : (t < 52u) ? 1 + floor((t-28u)/8u) : 4 + floor((t-52u)/3u)}
.func kneek(i) {5*floor(i/2) + 2 + i - 2*floor(i/2)}

* supplies and bench references (R1..R5 from their own supply: not counted in Iq)
Vdd vdd 0 PWL(0 0 10u {vdd})
Vrs vrs 0 {vdd}
Iref vdd iref PWL(0 0 10u 5u)
Vdump dump 0 {vdump}
Vload out 0 {vload}
Ir1 vrs r1 316.2n
Ir2 vrs r2 1u
Ir3 vrs r3 3.162u
Ir4 vrs r4 10u
Ir5 vrs r5 31.62u

* IF: ideal current with 100 Mohm || 0.5 pF to VDD/2; Vifm reads the current into the pin
Vmid mid 0 {0.5*vdd}
Bif mid ifs I = (time < 15u) ? 0 :
+ (time < 91u)   ?  100n*pow(1000, kneek(kneei(time-15u))/30) :
+ (time < 167u)  ? -100n*pow(1000, kneek(kneei(time-91u))/30) :
+ (time < 170u)  ? 0 :
+ (time < 455u)  ?  30u*sin(2*pi*250k*(time-170u)) :
+ (time < 460u)  ? 0 :
+ (time < 485u)  ?  100n*exp(lnr*(time-460u)/tr) :
+ (time < 510u)  ?  100u*exp(-lnr*(time-485u)/tr) :
+ (time < 535u)  ? -100n*exp(lnr*(time-510u)/tr) :
+ (time < 560u)  ? -100u*exp(-lnr*(time-535u)/tr) :
+ (time < 575u)  ? 0 :
+ (time < 738u)  ?  100n*pow(1000, stairk(time-575u)/30) :
+ (time < 901u)  ? -100n*pow(1000, stairk(time-738u)/30) : 0
Vifm ifs if 0
Rif if mid 100Meg
Cif if mid 0.5p

xchip vdd 0 if out iref dump r1 r2 r3 r4 r5 sel1 sel2 sel3 sel4 sel5
+ sign1 sign2 sign3 sign4 sign5
+ t4 t3 t2 t1 t0 t9 t8 t7 t6 t5 t14 t13 t12 t11 t10 t19 t18 t17 t16 t15 t24 t23 t22 t21 t20
+ scrpwl

* cal_ctrl through d_cosim (Icarus): one input vector {rst_n, clk, sign[4:0]}, one output vector
* {done, sel[4:0], trim[24:0]}; bridges at the corner's rails (R6): thresholds 0.45/0.55 VDD, out_undef 0
Vclk clk 0 PULSE(0 {vdd} 170.5u 10n 10n 490n 1u 300)
Vrst rst_n 0 PWL(0 0 170u 0 170.01u {vdd})
Aadc [rst_n clk sign5 sign4 sign3 sign2 sign1] [rst_n_d clk_d s4_d s3_d s2_d s1_d s0_d] adc
.model adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1n fall_delay=1n
Acal [rst_n_d clk_d s4_d s3_d s2_d s1_d s0_d] [done_d sel4_d sel3_d sel2_d sel1_d sel0_d t24_d t23_d
+ t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d
+ t5_d t4_d t3_d t2_d t1_d t0_d] cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl"]
Adac [done_d sel4_d sel3_d sel2_d sel1_d sel0_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d
+ t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] [done sel5
+ sel4 sel3 sel2 sel1 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4
+ t3 t2 t1 t0] dac
.model dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=5n t_fall=5n

.control
set num_threads=1
option interp
save i(vdd) i(vload) i(vifm) v(sign1) v(sign2) v(sign3) v(sign4) v(sign5) v(done) v(vdd)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
tran 0.1u 901u 0 0.1u
wrdata chip.txt i(vdd) i(vload) i(vifm) v(sign1) v(sign2) v(sign3) v(sign4) v(sign5) v(done)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
.endc
.end
