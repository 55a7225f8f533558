sign: SIGN of breakpoint cell 1 against +/-10 nA at its trip, and its trip against the knee of Y
* The real neighbours: bias from a bench IREF, calsteer with SEL1 set (reference R1 into IN, as in
* calibration), rect fed from that current, five trimdacs at code 16 and five cells on rect's copies,
* the summer on SUM into the load. Cell 1 is judged; ammeters on its XIN, EIN and Y.
* The trip is found by two DC sweeps of the R1 current: 3 nA steps over -3 % to +3.5 % of the R1
* current that puts E_c into XIN (from the first operating point; 20 nA steps over 100 nA..1 uA if that
* does not bracket SIGN's rise), then 0.5 nA steps over the bracket, SIGN interpolated at VDD/2. Each DC
* point costs a gmin stepping with rect in the circuit (notes/cell-sign-bench-gmin.md): short sweeps.
* The knee of
* Y by two DC sweeps, lines fitted below (0.55..0.85 of the trip's R1 current) and above (1.15..1.45),
* where they meet. Then a transient holds XIN at trip - 10 nA for 5 us, steps to trip + 10 nA, holds
* 5 us and steps back.
* Prints: trip_na (XIN current at the trip), ec_na (E_c from the DAC), trip_err_pct, knee_na,
* trip_knee_db (trip against the knee, dB), xin_lo_na, xin_hi_na, t_rise_us, t_fall_us and t_sign_us
* (the worse edge, step to SIGN at VDD/2).
* signoff supplies the models, corner, temperature and the cells.
.param vdump={0.5*vdd}
vdd vdd 0 {vdd}
iref vdd iref 5u
vdump dump 0 {vdump}
vload out 0 {vload}
vhi hi 0 {vdd}
* the other references off, their pins at DUMP's voltage; IF pin with its source's 100 Mohm || 0.5 pF
vr r 0 {vdump}
vmid mid 0 {0.5*vdd}
rif if mid 100Meg
cif if mid 0.5p
* reference R1: isrc is the level, istep the step
vrs vrs 0 {vdd}
isrc vrs r1 300n
istep vrs r1 pulse(0 20n 5u 1n 1n 5u 20u)
xbias vdd 0 iref vbn vbnc vbp vbpc ie1 ie2 ie3 ie4 ie5 bias
xsteer vdd 0 if in r1 r r r r hi 0 0 0 0 dump calsteer
xrect vdd 0 in xc1 xc2 xc3 xc4 xc5 sum vbn vbnc vbp vbpc rect
* cell 1 under test, ammeters on XIN, EIN and Y
vxin xc1 xin 0
xdac1 vdd 0 ie1 hi 0 0 0 0 eout 0 vbn vbnc vbp vbpc trimdac
vec eout ein 0
xcell1 vdd 0 xin ein y1 sign vbn vbnc vbp vbpc bpcell
vy1 y1 sum 0
* cells 2 to 5 load rect's other copies, all at code 16
xdac2 vdd 0 ie2 hi 0 0 0 0 e2 0 vbn vbnc vbp vbpc trimdac
xcell2 vdd 0 xc2 e2 sum sign2 vbn vbnc vbp vbpc bpcell
xdac3 vdd 0 ie3 hi 0 0 0 0 e3 0 vbn vbnc vbp vbpc trimdac
xcell3 vdd 0 xc3 e3 sum sign3 vbn vbnc vbp vbpc bpcell
xdac4 vdd 0 ie4 hi 0 0 0 0 e4 0 vbn vbnc vbp vbpc trimdac
xcell4 vdd 0 xc4 e4 sum sign4 vbn vbnc vbp vbpc bpcell
xdac5 vdd 0 ie5 hi 0 0 0 0 e5 0 vbn vbnc vbp vbpc trimdac
xcell5 vdd 0 xc5 e5 sum sign5 vbn vbnc vbp vbpc bpcell
xsum vdd 0 sum out vbn vbnc vbp vbpc summer

.save v(sign) v(xin) v(vdd) i(vxin) i(vec) i(vy1)

.control
set num_threads=1
* every figure's vector is made here, before the first analysis, so it lives in the constant plot
* and keeps its value across the analyses below
let vh=0
let lo=150e-9
let hi=3e-6
let ilo=0
let ihi=0
let amp=0
let mid=0
let n=0
let ok=1
let trip=0
let tripx=0
let ecn=0
let vhh=0
let tr=-1
let tf=-1
let k=1
let slope=0
let j=0
let jt=0
let a1=0
let b1=0
let a2=0
let b2=0
let st=0
let kb=0
let cb=0
let ka=0
let ca=0
let knee=0
let ip=0
let c0=0
let cs=0
* ---- trip point: a coarse DC sweep of isrc brackets SIGN's rise, a fine one over the bracket ----
op
let vh=v(vdd)/2
* the R1 current that puts E_c into XIN, on rect's copy ratio at 300 nA
let ip=300n*i(vec)/i(vxin)
let c0=3n*floor(0.97*ip/3n)
let b1=c0+21n
let cs=3n
dc isrc $&c0 $&b1 3n
let sg=v(sign)
* no bracket (SIGN high at the start, or never high): the wide sweep
if (sg[0] > vh) + (vecmax(sg) <= vh) > 0
  let c0=100n
  let cs=20n
  dc isrc 100n 1u 20n
  let sg=v(sign)
  if sg[0] > vh
    let ok=0
  end
end
let len=length(sg)
let j=1
let jt=-1
while j < len
  if jt < 0
    if sg[j] > vh
      let jt=j
    end
  end
  let j=j+1
end
let is=c0+cs*vector(length(sg))
if jt < 0
  let ok=0
  let jt=1
end
let a1=is[jt-1]-0.5n
let b1=is[jt]+0.5n
dc isrc $&a1 $&b1 0.5n
let sg=v(sign)
let is=a1+0.5n*vector(length(sg))
let xs=i(vxin)
let len=length(sg)
let j=1
let jt=-1
while j < len
  if jt < 0
    if sg[j] > vh
      let jt=j
    end
  end
  let j=j+1
end
if jt < 1
  let ok=0
  let jt=1
end
let tripx=xs[jt-1]+(xs[jt]-xs[jt-1])*(vh-sg[jt-1])/(sg[jt]-sg[jt-1])
let trip=is[jt-1]+(is[jt]-is[jt-1])*(vh-sg[jt-1])/(sg[jt]-sg[jt-1])
* the isrc values for trip - 10 nA and trip + 10 nA at XIN, on the fine sweep's slope of XIN
* against isrc (rect's copy is linear over +/-15 nA; xin_lo_na and xin_hi_na print what was reached)
let slope=(xs[len-1]-xs[0])/(is[len-1]-is[0])
if slope > 0
  let ilo=trip-10n/slope
  let ihi=trip+10n/slope
else
  let ok=0
end
let amp=ihi-ilo
alter isrc dc=trip
op
let ecn=i(vec)
* ---- knee of Y: least-squares lines below and above the trip, where they meet ----
let a1=0.55*trip
let b1=0.85*trip
let st=0.05*trip
dc isrc $&a1 $&b1 $&st
let xb=i(vxin)
let yb=i(vy1)
let kb=mean((xb-mean(xb))*(yb-mean(yb)))/mean((xb-mean(xb))*(xb-mean(xb)))
let cb=mean(yb)-kb*mean(xb)
let a2=1.15*trip
let b2=1.45*trip
dc isrc $&a2 $&b2 $&st
let xa=i(vxin)
let ya=i(vy1)
let ka=mean((xa-mean(xa))*(ya-mean(ya)))/mean((xa-mean(xa))*(xa-mean(xa)))
let ca=mean(ya)-ka*mean(xa)
if kb > ka
  let knee=(ca-cb)/(kb-ka)
else
  let ok=0
end
* ---- transient: trip - 10 nA for 5 us, trip + 10 nA for 5 us, back ----
alter isrc dc=ilo
alter @istep[pulse] = [ 0 $&amp 5u 1n 1n 5u 20u ]
tran 2n 15u
let vhh=v(vdd)[0]/2
let s=v(sign)
let ix=i(vxin)
let xlo=0
let xhi=0
let t=time
let len=length(t)
while k < len
  if tr < 0
    if t[k] > 5u
      if s[k] > vhh
        if s[k-1] <= vhh
          let tr=t[k-1]+(vhh-s[k-1])*(t[k]-t[k-1])/(s[k]-s[k-1])-5u
        end
      end
    end
  end
  if tf < 0
    if t[k] > 10u
      if s[k] < vhh
        if s[k-1] >= vhh
          let tf=t[k-1]+(s[k-1]-vhh)*(t[k]-t[k-1])/(s[k-1]-s[k])-10u
        end
      end
    end
  end
  if t[k] < 4.99u
    let xlo=ix[k]
  end
  if t[k] < 9.99u
    let xhi=ix[k]
  end
  let k=k+1
end
* before the first step SIGN must rest low; a crossing not found stays negative and prints nothing
if s[0] > vhh
  let ok=0
end
if ok > 0
  let trip_na=tripx*1e9
  let ec_na=ecn*1e9
  let trip_err_pct=(tripx/ecn-1)*100
  let knee_na=knee*1e9
  let trip_knee_db=20*log10(tripx/knee)
  let xin_lo_na=xlo*1e9
  let xin_hi_na=xhi*1e9
  print trip_na ec_na trip_err_pct knee_na trip_knee_db xin_lo_na xin_hi_na
  if tr > 0
    if tf > 0
      let t_rise_us=tr*1e6
      let t_fall_us=tf*1e6
      let t_sign_us=t_rise_us
      if t_fall_us > t_rise_us
        let t_sign_us=t_fall_us
      end
      print t_rise_us t_fall_us t_sign_us
    else
      echo "sign: SIGN did not fall within 5 us of the step down; no t_sign_us"
    end
  else
    echo "sign: SIGN did not rise within 5 us of the step up; no t_sign_us"
  end
else
  echo "sign: SIGN did not bracket the trip over 100 nA..1 uA, rested high, or Y had no knee; no figures"
end
.endc
.end
