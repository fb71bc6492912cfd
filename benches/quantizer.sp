quantizer with summing network: thresholds and summing-node pole
.include "$ROOT/circuits/summer.spice"
.include "$ROOT/circuits/quantizer.spice"
.param tclk=390.625n
.param vstep=26.4m
.param vspan=475m
.param nramp=720
.param tstep1={4*tclk+tclk/4}
.param tstep2={8*tclk+3*tclk/4}
.param tramp={12*tclk+tclk/4}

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

* OTA outputs, same differential on x1 and x2: y = 0.758 of it
* a +-20 mV step in reset, one back in evaluation, then a ramp over +-180 mV
vxp xps 0 pwl(0 {0.6-vstep/2} {tstep1} {0.6-vstep/2} {tstep1+1n} {0.6+vstep/2}
+ {tstep2} {0.6+vstep/2} {tstep2+1n} {0.6-vstep/2}
+ {tramp} {0.6-vstep/2} {tramp+1n} {0.6-vspan/2} {tramp+nramp*tclk} {0.6+vspan/2})
vxn xns 0 pwl(0 {0.6+vstep/2} {tstep1} {0.6+vstep/2} {tstep1+1n} {0.6-vstep/2}
+ {tstep2} {0.6-vstep/2} {tstep2+1n} {0.6+vstep/2}
+ {tramp} {0.6+vstep/2} {tramp+1n} {0.6+vspan/2} {tramp+nramp*tclk} {0.6-vspan/2})
rx1p xps x1p 200
rx1n xns x1n 200
rx2p xps x2p 200
rx2n xns x2n 200

* fast DAC common-mode current, 1.75 uA a side
ifp 0 fp 1.75u
rfp fp sp 10k
ifn 0 fn 1.75u
rfn fn sn 10k

xsum x1p x1n x2p x2n sp sn vcm 0 summer
xq sp sn vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer

.save v(vdd) v(clk) v(sp) v(sn) v(vrefp) v(vrefn) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)

.control
set num_threads=1
option klu
option method=gear reltol=1e-4
tran 0.2n 297u 0 0.5n
let tclk = 390.625e-9
let tstep1 = 4*tclk + tclk/4
let tstep2 = 8*tclk + 3*tclk/4
let tramp = 12*tclk + tclk/4
let hv = v(vdd)[0]/2
let vy = v(sp) - v(sn)
let span = 1
let vr = v(vrefp) - v(vrefn)
meas tran span find vr at=$&tramp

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

* thresholds from the first high decision of each comparator on the ramp
let worst = 0
let k = 0
while k < 7
  let tq = 0
  let yq = 1e9
  meas tran tq when v(q$&k)=$&hv rise=1 from=$&tramp
  let kedge = floor((tq - tclk/2)/tclk)
  let tedge = kedge*tclk + tclk/2
  meas tran yq find vy at=$&tedge
  let step = 0.758*475e-3/720
  let err = yq - step/2 - (k - 3)*span/3
  if tq <= tramp
    let err = 1
  end
  echo "threshold $&k: $&yq V, error $&err V"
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
