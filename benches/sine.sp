scrpwl sine bench: 250 kHz sine of peak iamp on IF, top at code 16
* Two analyses in one run, on the same circuit:
*   1. the sine: 10 periods (40 us); benches/sine_post.py averages the output over the last 6;
*   2. (run first) the DC law of both signs over the same span, from DC operating points: a .dc sweep of IF from -iamp to
*      +iamp in steps of iamp/10, and a second one from -iamp/20 to +iamp/20 in steps of iamp/40 (the law's
*      bend near zero). Each point takes about 5 s (gmin stepping), so the points are few.
* err_db = |mean(out) - mean(law(x(t)))| / (0.25 uA/dB): the output error read as a level error, as
* every law figure is (a ratio reading would hide offsets at 30 uA).
.include $ROOT/spice/scrpwl.spice
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vdump dump 0 {0.5*vdd}
Vload out 0 {vload}
Vmid mid 0 {0.5*vdd}
* IF = iamp * (the sine while v(m) = 0, the DC level v(r1) while v(m) = 1)
Vm m 0 0
Vs s 0 dc 0 sin(0 1 250k)
Vramp r1 0 0
Bif mid ifs I = {iamp}*((1 - v(m))*v(s) + v(m)*v(r1))
Vifm ifs if 0
Rif if mid 100Meg
Cif if mid 0.5p
Vr r 0 {0.5*vdd}
Vhi hi 0 {vdd}
xchip vdd 0 if out iref dump r r r r r 0 0 0 0 0 sign1 sign2 sign3 sign4 sign5
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 scrpwl
* rect's VCG has a second DC solution with every copy off (notes/rect-vcg-startup.md): start the DC
* solutions below it, where the copies are on
.nodeset v(xchip.xrect.vcg)={0.3*vdd}
.control
set num_threads=1
save i(vload) i(vifm)
* the DC law first: after the sine's transient the DC solutions of this circuit fell into the state with every
* copy off (rect's VCG latched); from the bench's own start they find the live one
alter vm dc = 1
dc vramp -1 1 0.1
wrdata sine_dc1.txt i(vifm) i(vload)
dc vramp -0.05 0.05 0.025
wrdata sine_dc2.txt i(vifm) i(vload)
alter vm dc = 0
tran 10n 40u 0 10n
wrdata sine_tran.txt i(vifm) i(vload)
.endc
.end
