* sign: trimdac + bpcell at code 16; time for SIGN to resolve +/-10 nA around the trip point
* (architecture.md "Benches"; design review R2 and R5).
* XIN is fed through a copy of rect's s_1 output stage (design review R2): an ideal current into a copy
* of rect's diode D (self-cascoded pfet_01v8_lvt W=200 L=1 under W=400 L=0.5), the s_1 copy of the same
* sizes (MK1B, MK1T), and its limit and common-gate device MK1L (pfet_01v8 W=2 L=4 on VBPC) into XIN,
* so XIN sees the copy's real output node and the large copy device stays off the sense node.
* The trip point is found in this run, by bisection on SIGN at the operating point; then a transient
* holds trip - 10 nA for 5 us, steps to trip + 10 nA, holds 5 us and steps back (currents at XIN).
* Prints: trip_na (XIN current at the trip), ec_na (E_c from the DAC), trip_err_pct,
* t_rise_us, t_fall_us and t_sign_us (the worse edge, step to SIGN at VDD/2).
* The cells (trimdac, bpcell), models, corner and temperature are supplied by signoff.

* bias nets, each made as the bias block defines it: an ideal current into a diode of its size
vdd vdd 0 {vdd}
ibn vdd vbn 1.25u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
ibnc vdd vbnc 1.25u
xbnc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
ibp vbp 0 1.25u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
ibpc vbpc 0 1.25u
xbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4

* trim DAC at code 16 (T4 high), E_nom from an ideal 316 nA into IE
ie vdd ie 316n
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdac vdd 0 ie t4 t3 t2 t1 t0 eout 0 vbn vbnc vbp vbpc trimdac
* ammeter on E_c
vec eout ein 0

* copy of rect's s_1 output stage (rect.sch: MD1/MD2, MK1B/MK1T, MK1L); isrc is the |x| current,
* istep the +20 nA step
xd1 da d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=1
xd2 d d da vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=0.5
isrc d 0 300n
istep d 0 pulse(0 20n 5u 1n 1n 5u 20u)
xk1b k1a d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=1
xk1t nc d k1a vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=0.5
xcg ncg vbpc nc vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ammeter on the XIN current
vxin ncg xin 0

* the cell; Y into the summer's node, an ideal 0.55 V
vy y 0 0.55
xcell vdd 0 xin ein y sign vbn vbnc vbp vbpc bpcell

.save v(sign) v(xin) v(vdd) i(vxin) i(vec)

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
* ---- trip point: bisection on SIGN, 0.01 nA resolution over 150 nA..3 uA of isrc ----
op
let vh=v(vdd)/2
alter isrc dc=lo
op
if v(sign) > vh
  let ok=0
end
alter isrc dc=hi
op
if v(sign) < vh
  let ok=0
end
while n < 19
  let mid=(lo+hi)/2
  alter isrc dc=mid
  op
  if v(sign) > vh
    let hi=mid
  else
    let lo=mid
  end
  let n=n+1
end
let trip=(lo+hi)/2
alter isrc dc=trip
op
let tripx=i(vxin)
let ecn=i(vec)
* ---- the isrc values that put trip - 10 nA and trip + 10 nA into XIN (bisection on i(vxin)):
* the stand-in's copy need not pass isrc 1:1 (its V_SD is small when cold), XIN is what counts ----
let lo=0
let hi=3e-6
let n=0
while n < 22
  let mid=(lo+hi)/2
  alter isrc dc=mid
  op
  if i(vxin) > tripx-10e-9
    let hi=mid
  else
    let lo=mid
  end
  let n=n+1
end
let ilo=(lo+hi)/2
let lo=0
let hi=3e-6
let n=0
while n < 22
  let mid=(lo+hi)/2
  alter isrc dc=mid
  op
  if i(vxin) > tripx+10e-9
    let hi=mid
  else
    let lo=mid
  end
  let n=n+1
end
let ihi=(lo+hi)/2
let amp=ihi-ilo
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
  let xin_lo_na=xlo*1e9
  let xin_hi_na=xhi*1e9
  print trip_na ec_na trip_err_pct xin_lo_na xin_hi_na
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
  echo "sign: SIGN did not bracket the trip over 150 nA..3 uA (or rested high); no figures"
end
.endc
.end
