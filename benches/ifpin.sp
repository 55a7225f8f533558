scrpwl IF pin bench: the whole circuit at DC, its IF and reference pins driven from sources on the supply
* Codes 16; IF has 100 Mohm to VDD/2 as in the other benches. Each case is one operating point:
*   if+ / if-   no SEL set, references into DUMP; 100 uA into IF / out of IF
*   r1 .. r5    IF 0, SEL_k alone set; every reference on, R_k's full current into IN
* each case first from ideal sources (the pins' voltages), then from sources on the supply: the IF source
* on VDD (+) or VSS (-) and each reference on VDD, whose current falls linearly to zero over the last
* 0.2 V before its rail, as a current source's output device leaves saturation.
* ifpin.txt, one line a case in the order of benches/ifpin_post.py's CASES: v(vdd) v(if) i(vifm)
* v(r1..r5) i(vr1m..vr5m), each value after a scale column (wrdata).
.include $ROOT/spice/scrpwl.spice
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vdump dump 0 {0.5*vdd}
Vmid mid 0 {0.5*vdd}
Vload out 0 {vload}
* v(lim) 0: ideal sources, 1: limited; v(x) the IF current in units of 100 uA
Vlim lim 0 0
Vx x 0 0
.func clip(a) {max(0, min(1, a))}
Bifp vdd ifs I = 100u*max(v(x), 0)*(1 - v(lim) + v(lim)*clip((v(vdd) - v(ifs))/0.2))
Bifn ifs 0 I = 100u*max(-v(x), 0)*(1 - v(lim) + v(lim)*clip(v(ifs)/0.2))
Vifm ifs if 0
Rif if mid 100Meg
Br1 vdd r1s I = 316.2n*(1 - v(lim) + v(lim)*clip((v(vdd) - v(r1s))/0.2))
Br2 vdd r2s I = 1u*(1 - v(lim) + v(lim)*clip((v(vdd) - v(r2s))/0.2))
Br3 vdd r3s I = 3.162u*(1 - v(lim) + v(lim)*clip((v(vdd) - v(r3s))/0.2))
Br4 vdd r4s I = 10u*(1 - v(lim) + v(lim)*clip((v(vdd) - v(r4s))/0.2))
Br5 vdd r5s I = 31.62u*(1 - v(lim) + v(lim)*clip((v(vdd) - v(r5s))/0.2))
Vr1m r1s r1 0
Vr2m r2s r2 0
Vr3m r3s r3 0
Vr4m r4s r4 0
Vr5m r5s r5 0
* SEL_k = VDD while v(ck) = 1
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Bs1 sel1 0 V = v(vdd)*v(c1)
Bs2 sel2 0 V = v(vdd)*v(c2)
Bs3 sel3 0 V = v(vdd)*v(c3)
Bs4 sel4 0 V = v(vdd)*v(c4)
Bs5 sel5 0 V = v(vdd)*v(c5)
xchip vdd 0 if out iref dump r1 r2 r3 r4 r5 sel1 sel2 sel3 sel4 sel5 sign1 sign2 sign3 sign4 sign5
+ vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 scrpwl
.control
set num_threads=1
set appendwrite
foreach lim 0 1
  alter vlim dc = $lim
  foreach x 1 -1
    alter vx dc = $x
    op
    wrdata ifpin.txt v(vdd) v(if) i(vifm) v(r1) v(r2) v(r3) v(r4) v(r5) i(vr1m) i(vr2m) i(vr3m) i(vr4m) i(vr5m)
  end
  alter vx dc = 0
  foreach k 1 2 3 4 5
    alter vc{$k} dc = 1
    op
    wrdata ifpin.txt v(vdd) v(if) i(vifm) v(r1) v(r2) v(r3) v(r4) v(r5) i(vr1m) i(vr2m) i(vr3m) i(vr4m) i(vr5m)
    alter vc{$k} dc = 0
  end
end
.endc
.end
