scrpwl sine bench: 250 kHz sine of peak iamp on IF, top at code 16
* architecture.md "Benches" (sine). The DC law of both signs comes from a .dc sweep in the same run;
* benches/sine_post.py averages it over the waveform and compares with the averaged transient output:
* err_db = |mean(out) - mean(law(x(t)))| / (0.25 uA/dB), the law-error reading of the specification.
.include $ROOT/spice/scrpwl.spice
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vdump dump 0 {0.5*vdd}
Vload out 0 {vload}
Vmid mid 0 {0.5*vdd}
* IF = iamp * v(vx): the .dc sweeps vx over +/-1, the transient drives it with the sine
Vx vx 0 dc 0 sin(0 1 250k)
Gif mid ifs vx 0 {iamp}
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
dc vx -1 1 0.005
wrdata sine_dc.txt i(vifm) i(vload)
* 12 periods; the post script averages over the last 8
tran 5n 48u 0 5n
wrdata sine_tran.txt i(vifm) i(vload)
.endc
.end
