quantizer with summing network: thresholds and summing-node pole
.include "$ROOT/circuits/summer.spice"
.include "$ROOT/circuits/quantizer.spice"
.param tclk=390.625n
.param g=0.6125
.param vstep={20m/g}
.param tstep1={4*tclk+tclk/4}
.param tstep2={8*tclk+3*tclk/4}
.param t0={12*tclk+tclk/4}
.param tw={34*tclk}

* supplies, references and clock
vsup vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 100
vrp vrps 0 0.675
rrp vrps vrefp 50
vrn vrns 0 0.525
rrn vrns vrefn 50
vclk clks 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 200

* OTA outputs, the same differential v on x1 and x2, so y = g v
* a 40 mV step in y during reset and one back during evaluation, then for each
* threshold a hold of 2 cycles and a ramp over +-8 mV at 0.5 mV a cycle
vxp xpd 0 pwl(0 {0.6+(-vstep)/2} {tstep1} {0.6+(-vstep)/2} {tstep1+1n} {0.6+(vstep)/2}
+ {tstep2} {0.6+(vstep)/2} {tstep2+1n} {0.6+(-vstep)/2} {t0} {0.6+(-vstep)/2}
+ {t0+1n} {0.6+((-150m-8m)/g)/2} {t0+2*tclk} {0.6+((-150m-8m)/g)/2} {t0+tw} {0.6+((-150m+8m)/g)/2}
+ {t0+tw+1n} {0.6+((-100m-8m)/g)/2} {t0+tw+2*tclk} {0.6+((-100m-8m)/g)/2}
+ {t0+2*tw} {0.6+((-100m+8m)/g)/2} {t0+2*tw+1n} {0.6+((-50m-8m)/g)/2}
+ {t0+2*tw+2*tclk} {0.6+((-50m-8m)/g)/2} {t0+3*tw} {0.6+((-50m+8m)/g)/2}
+ {t0+3*tw+1n} {0.6+((-8m)/g)/2} {t0+3*tw+2*tclk} {0.6+((-8m)/g)/2} {t0+4*tw} {0.6+((8m)/g)/2}
+ {t0+4*tw+1n} {0.6+((50m-8m)/g)/2} {t0+4*tw+2*tclk} {0.6+((50m-8m)/g)/2}
+ {t0+5*tw} {0.6+((50m+8m)/g)/2} {t0+5*tw+1n} {0.6+((100m-8m)/g)/2}
+ {t0+5*tw+2*tclk} {0.6+((100m-8m)/g)/2} {t0+6*tw} {0.6+((100m+8m)/g)/2}
+ {t0+6*tw+1n} {0.6+((150m-8m)/g)/2} {t0+6*tw+2*tclk} {0.6+((150m-8m)/g)/2}
+ {t0+7*tw} {0.6+((150m+8m)/g)/2})
vxn xnd 0 pwl(0 {0.6-(-vstep)/2} {tstep1} {0.6-(-vstep)/2} {tstep1+1n} {0.6-(vstep)/2}
+ {tstep2} {0.6-(vstep)/2} {tstep2+1n} {0.6-(-vstep)/2} {t0} {0.6-(-vstep)/2}
+ {t0+1n} {0.6-((-150m-8m)/g)/2} {t0+2*tclk} {0.6-((-150m-8m)/g)/2} {t0+tw} {0.6-((-150m+8m)/g)/2}
+ {t0+tw+1n} {0.6-((-100m-8m)/g)/2} {t0+tw+2*tclk} {0.6-((-100m-8m)/g)/2}
+ {t0+2*tw} {0.6-((-100m+8m)/g)/2} {t0+2*tw+1n} {0.6-((-50m-8m)/g)/2}
+ {t0+2*tw+2*tclk} {0.6-((-50m-8m)/g)/2} {t0+3*tw} {0.6-((-50m+8m)/g)/2}
+ {t0+3*tw+1n} {0.6-((-8m)/g)/2} {t0+3*tw+2*tclk} {0.6-((-8m)/g)/2} {t0+4*tw} {0.6-((8m)/g)/2}
+ {t0+4*tw+1n} {0.6-((50m-8m)/g)/2} {t0+4*tw+2*tclk} {0.6-((50m-8m)/g)/2}
+ {t0+5*tw} {0.6-((50m+8m)/g)/2} {t0+5*tw+1n} {0.6-((100m-8m)/g)/2}
+ {t0+5*tw+2*tclk} {0.6-((100m-8m)/g)/2} {t0+6*tw} {0.6-((100m+8m)/g)/2}
+ {t0+6*tw+1n} {0.6-((150m-8m)/g)/2} {t0+6*tw+2*tclk} {0.6-((150m-8m)/g)/2}
+ {t0+7*tw} {0.6-((150m+8m)/g)/2})
rx1p xpd x1p 200
rx1n xnd x1n 200
rx2p xpd x2p 200
rx2n xnd x2n 200

* fast DAC common-mode current, 1.75 uA a side at tt
* The real DAC current scales with the bias resistor, so the control section sets
* it from a replica of Rs at 0.6 V, keeping sp and sn at vcm at every corner.
ifp 0 fp 1.75u
rfp fp sp 10k
ifn 0 fn 1.75u
rfn fn sn 10k
vrep rep 0 0.6
xrrep rep 0 0 sky130_fd_pr__res_high_po_0p69 l=727.2

xsum x1p x1n x2p x2n sp sn vcm 0 summer
xq sp sn vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer

.save i(vrep) v(vdd) v(x1p) v(x1n) v(sp) v(sn) v(vrefp) v(vrefn) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)

.control
set num_threads=1
option klu
option method=gear reltol=1e-4
op
let icm = -i(vrep)
set icms = "$&icm"

* The summer's gain g is measured here, so the input steps follow any change
* of its resistors. Reset drops the options and the altered currents.
let gain = (v(sp) - v(sn))/(v(x1p) - v(x1n))
set gains = "$&gain"
echo "common-mode current $icms A a side, summing gain $gains"
alterparam g = $gains
reset
option klu
option method=gear reltol=1e-4
alter ifp dc = $icms
alter ifn dc = $icms
tran 0.2n 98u 0 1n
let tclk = 390.625e-9
let tstep1 = 4*tclk + tclk/4
let tstep2 = 8*tclk + 3*tclk/4
let t0 = 12*tclk + tclk/4
let tw = 34*tclk
let hv = v(vdd)[0]/2
let vy = v(sp) - v(sn)
let vr = v(vrefp) - v(vrefn)
let span = 1
meas tran span find vr at=$&t0

* summing-node time constant, comparators in reset, then evaluating
let tau = 0
let ts = tstep1
while ts < tstep2 + 1e-9
  let ta = ts - 1e-9
  let tb = ts + 90e-9
  let y0 = 1e9
  let yf = 1e9
  let t63 = 0
  meas tran y0 find vy at=$&ta
  meas tran yf find vy at=$&tb
  let y63 = y0 + 0.632*(yf - y0)
  let tm = ts + 0.5e-9
  if yf > y0
    meas tran t63 when vy=$&y63 rise=1 from=$&tm
  else
    meas tran t63 when vy=$&y63 fall=1 from=$&tm
  end
  let t63 = t63 - tm
  if t63 <= 0
    let t63 = 1
  end
  if t63 > tau
    let tau = t63
  end
  let ts = ts + (tstep2 - tstep1)
end
let summing_pole_ns = tau*1e9

* each threshold from the first high decision in its window
let worst = 0
let k = 0
while k < 7
  let tws = t0 + k*tw
  let twr = tws + 2*tclk
  let twe = tws + tw
  let tq = 0
  let yq = 1e9
  meas tran tq when v(q$&k)=$&hv rise=1 from=$&tws to=$&twe
  let kedge = floor((tq - tclk/2)/tclk)
  let tedge = kedge*tclk + tclk/2
  meas tran yq find vy at=$&tedge
  let err = yq - 0.25e-3 - (k - 3)*span/3
  if tedge < twr + tclk
    let err = 1
  end
  if tq <= tws
    let err = 1
  end
  echo "threshold $&k at $&yq V, error $&err V"
  if abs(err) > worst
    let worst = abs(err)
  end
  let k = k + 1
end
let threshold_error_mv = worst*1e3

echo "threshold_error_mv = $&threshold_error_mv"
echo "summing_pole_ns = $&summing_pole_ns"
.endc
.end
