scrpwl symmetry bench: half-wave symmetry at +/-1 uA DC, top at code 16
* asym_pct = |out(+1 uA) - out(-1 uA)| / mean * 100.
.include $ROOT/spice/scrpwl.spice
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vdump dump 0 {0.5*vdd}
Vload out 0 {vload}
Vmid mid 0 {0.5*vdd}
Iif mid if 1u
Rif if mid 100Meg
Cif if mid 0.5p
* calibration references off (their pins at DUMP's voltage), SEL 0, all codes 16 from rail sources
Vr r 0 {0.5*vdd}
Vhi hi 0 {vdd}
xchip vdd 0 if out iref dump r r r r r 0 0 0 0 0 sign1 sign2 sign3 sign4 sign5
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 scrpwl
.control
set num_threads=1
op
alter iif dc = -1u
op
let opos = op1.i(vload)*1e6
let oneg = op2.i(vload)*1e6
let asym = 100*abs(opos - oneg)/(0.5*(opos + oneg))
echo "out_pos_ua = $&opos"
echo "out_neg_ua = $&oneg"
echo "asym_pct = $&asym"
.endc
.end
