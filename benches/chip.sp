scrpwl chip bench: the whole circuit with cal_ctrl co-simulated, from a supply ramp
* architecture.md "Benches" (chip) and design review R3, R6, R7. Time line (us):
*   0-10 supply ramp; cal_ctrl held in reset (codes 16, SEL 0) until 120
*   15-115  pre-trim log ramps 200 nA..50 uA: up +, down +, up -, down - (25 us each; printed only)
*   120-405 calibration, with a 30 uA 250 kHz sine on IF throughout (R7); the bench clock runs
*           300 cycles from 120.5 us and then stops (the SAR needs 281)
*   410-610 post-trim ramps as before, 50 us each (judged: slower, for the breakpoint figure)
*   610-625 idle, IF = 0: quiescent current averaged over 615-625
*   625-951 DC staircase, 31 log-spaced points 100 nA..100 uA, + then -: the first point 28 us (the
*           input wakes from zero, or from the other sign at 100 uA), then 8 us a point up to 1 uA
*           (slow settling at low current), 3 us above
* benches/chip_post.py reads chip.txt and prints the figures.
.include $ROOT/spice/scrpwl.spice

.param vdump={0.5*vdd}
.param tr=50u lnr={ln(250)}
* staircase point index at time t into a staircase: 28 us for the first, 8 us for the next 9, then 3 us
.func stairk(t) {(t < 28u) ? 0 : (t < 100u) ? 1 + floor((t-28u)/8u) : 10 + floor((t-100u)/3u)}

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
+ (time < 40u)   ?  200n*exp(lnr*(time-15u)/25u)  :
+ (time < 65u)   ?  50u*exp(-lnr*(time-40u)/25u)  :
+ (time < 90u)   ? -200n*exp(lnr*(time-65u)/25u)  :
+ (time < 115u)  ? -50u*exp(-lnr*(time-90u)/25u)  :
+ (time < 120u)  ? 0 :
+ (time < 405u)  ?  30u*sin(2*pi*250k*(time-120u)) :
+ (time < 410u)  ? 0 :
+ (time < 460u)  ?  200n*exp(lnr*(time-410u)/tr) :
+ (time < 510u)  ?  50u*exp(-lnr*(time-460u)/tr) :
+ (time < 560u)  ? -200n*exp(lnr*(time-510u)/tr) :
+ (time < 610u)  ? -50u*exp(-lnr*(time-560u)/tr) :
+ (time < 625u)  ? 0 :
+ (time < 788u)  ?  100n*pow(1000, stairk(time-625u)/30) :
+ (time < 951u)  ? -100n*pow(1000, stairk(time-788u)/30) : 0
Vifm ifs if 0
Rif if mid 100Meg
Cif if mid 0.5p

xchip vdd 0 if out iref dump r1 r2 r3 r4 r5 sel1 sel2 sel3 sel4 sel5
+ sign1 sign2 sign3 sign4 sign5
+ t4 t3 t2 t1 t0 t9 t8 t7 t6 t5 t14 t13 t12 t11 t10 t19 t18 t17 t16 t15 t24 t23 t22 t21 t20
+ scrpwl

* cal_ctrl through d_cosim (Icarus): one input vector {rst_n, clk, sign[4:0]}, one output vector
* {done, sel[4:0], trim[24:0]}; bridges at the corner's rails (R6): thresholds 0.45/0.55 VDD, out_undef 0
Vclk clk 0 PULSE(0 {vdd} 120.5u 10n 10n 490n 1u 300)
Vrst rst_n 0 PWL(0 0 120u 0 120.01u {vdd})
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
tran 0.1u 951u 0 0.1u
wrdata chip.txt i(vdd) i(vload) i(vifm) v(sign1) v(sign2) v(sign3) v(sign4) v(sign5) v(done)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
.endc
.end
