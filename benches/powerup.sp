scrpwl power-up bench: the whole circuit from a supply ramp, IREF from a source that stops at VDD
* No initial condition: each transient starts from its operating point at VDD = 0. IREF is 5 uA from a
* source whose current falls to zero within 0.2 V of VDD (50 Mohm across it), as an on-chip reference
* would be; an ideal source would drive IREF above VDD and force the bias's cascodes on.
* Codes 16, no SEL set, references off; IF 1 uA (100 Mohm || 0.5 pF to VDD/2) from 20 us after the ramp.
* Run 1: VDD 0 to {vdd} in 0.1 us; read 40 us after the IF step; VDD off (0 V) for 10 us, IF off; up
*        again in 0.1 us, IF on 20 us later, read 40 us after that.
* Run 2: VDD 0 to {vdd} in 200 us; IF on 20 us after the ramp, read 40 us later.
* The reference is the DC solution of the same circuit (IREF ideal, IF 1 uA), taken first.
* Files for benches/powerup_post.py: powerup_dc.txt (DC), powerup_fast.txt (run 1), powerup_slow.txt
* (run 2), each i(vload) and VBNC; the read times are the post script's (tup + 60 us, tup + 130.3 us).
.include $ROOT/spice/scrpwl.spice
.param tup=0.1u
Vdd vdd 0 dc {vdd} pwl(0 0 {tup} {vdd} {tup+60.1u} {vdd} {tup+60.2u} 0 {tup+70.2u} 0 {tup+70.3u} {vdd})
* v(lim) = 1 makes the reference ideal (DC solution only)
Vlim lim 0 dc 1 pwl(0 0)
Bref vdd iref I = 5u*max(v(lim), max(0, min(1, (v(vdd) - v(iref))/0.2)))
Rref vdd iref 50Meg
Edump dump 0 vdd 0 0.5
Emid mid 0 vdd 0 0.5
Iif mid if dc 1u pwl(0 0 {tup+20u} 0 {tup+20.01u} 1u {tup+60.1u} 1u {tup+60.11u} 0 {tup+90.3u} 0
+ {tup+90.31u} 1u)
Rif if mid 100Meg
Cif if mid 0.5p
Vload out 0 {vload}
Cload out 0 1p
xchip vdd 0 if out iref dump dump dump dump dump dump 0 0 0 0 0 sign1 sign2 sign3 sign4 sign5
+ vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 scrpwl
.control
set num_threads=1
save i(vload) v(xchip.vbnc)
op
wrdata powerup_dc.txt i(vload) v(xchip.vbnc)
tran 0.1u 130.4u 0 0.2u
wrdata powerup_fast.txt i(vload) v(xchip.vbnc)
alterparam tup=200u
reset
tran 0.2u 260u 0 0.5u
wrdata powerup_slow.txt i(vload) v(xchip.vbnc)
.endc
.end
