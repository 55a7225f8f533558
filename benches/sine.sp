scrpwl sine bench: 250 kHz sine of peak iamp on IF, top at code 16
* architecture.md "Benches" (sine). Two transients in one run, on the same circuit:
*   1. the sine: 10 periods (40 us); benches/sine_post.py averages the output over the last 6;
*   2. the DC law of both signs over the same span: a slow ramp of IF from -iamp to +iamp in 200 us,
*      after 10 us at -iamp. It stands in for a .dc sweep, which needed gmin stepping at every point of
*      this high-gain circuit and took over 5 minutes; at 200 us the ramp is quasi-static (its slope is
*      0.3 uA/us at 30 uA peak; the cells decide within 1 us).
* err_db = |mean(out) - mean(law(x(t)))| / (0.25 uA/dB): the output error read as a level error, as
* every law figure is (design-review case of issue 5: a ratio reading would hide offsets at 30 uA).
.include $ROOT/spice/scrpwl.spice
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vdump dump 0 {0.5*vdd}
Vload out 0 {vload}
Vmid mid 0 {0.5*vdd}
* IF = iamp * (the sine while v(m) = 0, the ramp while v(m) = 1)
Vm m 0 0
Vs s 0 dc 0 sin(0 1 250k)
Vramp r1 0 pwl(0 -1 10u -1 210u 1)
Bif mid ifs I = {iamp}*((1 - v(m))*v(s) + v(m)*v(r1))
Vifm ifs if 0
Rif if mid 100Meg
Cif if mid 0.5p
Vr r 0 {0.5*vdd}
Vhi hi 0 {vdd}
xchip vdd 0 if out iref dump r r r r r 0 0 0 0 0 sign1 sign2 sign3 sign4 sign5
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 scrpwl
.control
set num_threads=1
save i(vload) i(vifm)
tran 10n 40u 0 10n
wrdata sine_tran.txt i(vifm) i(vload)
alter vm dc = 1
tran 0.1u 210u 0 0.2u
wrdata sine_ramp.txt i(vifm) i(vload)
.endc
.end
