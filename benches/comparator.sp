comparator: offset, decision time, kickback and supply current
.param tclk=390.625n
.param tq={tclk/4}
.param vos=0
.param vstep=2.5m

* supply and clock
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 1k

* +-5 mV about vos, alternating for 16 cycles; vstep = 0 leaves a DC input of vos
vdp dps 0 pwl(0 {0.6+vos/2+vstep}
+ {tq+1*tclk} {0.6+vos/2+vstep} {tq+1*tclk+1n} {0.6+vos/2-vstep}
+ {tq+2*tclk} {0.6+vos/2-vstep} {tq+2*tclk+1n} {0.6+vos/2+vstep}
+ {tq+3*tclk} {0.6+vos/2+vstep} {tq+3*tclk+1n} {0.6+vos/2-vstep}
+ {tq+4*tclk} {0.6+vos/2-vstep} {tq+4*tclk+1n} {0.6+vos/2+vstep}
+ {tq+5*tclk} {0.6+vos/2+vstep} {tq+5*tclk+1n} {0.6+vos/2-vstep}
+ {tq+6*tclk} {0.6+vos/2-vstep} {tq+6*tclk+1n} {0.6+vos/2+vstep}
+ {tq+7*tclk} {0.6+vos/2+vstep} {tq+7*tclk+1n} {0.6+vos/2-vstep}
+ {tq+8*tclk} {0.6+vos/2-vstep} {tq+8*tclk+1n} {0.6+vos/2+vstep}
+ {tq+9*tclk} {0.6+vos/2+vstep} {tq+9*tclk+1n} {0.6+vos/2-vstep}
+ {tq+10*tclk} {0.6+vos/2-vstep} {tq+10*tclk+1n} {0.6+vos/2+vstep}
+ {tq+11*tclk} {0.6+vos/2+vstep} {tq+11*tclk+1n} {0.6+vos/2-vstep}
+ {tq+12*tclk} {0.6+vos/2-vstep} {tq+12*tclk+1n} {0.6+vos/2+vstep}
+ {tq+13*tclk} {0.6+vos/2+vstep} {tq+13*tclk+1n} {0.6+vos/2-vstep}
+ {tq+14*tclk} {0.6+vos/2-vstep} {tq+14*tclk+1n} {0.6+vos/2+vstep}
+ {tq+15*tclk} {0.6+vos/2+vstep} {tq+15*tclk+1n} {0.6+vos/2-vstep}
+ {16*tclk} {0.6+vos/2-vstep})
vdn dns 0 pwl(0 {0.6-vos/2-vstep}
+ {tq+1*tclk} {0.6-vos/2-vstep} {tq+1*tclk+1n} {0.6-vos/2+vstep}
+ {tq+2*tclk} {0.6-vos/2+vstep} {tq+2*tclk+1n} {0.6-vos/2-vstep}
+ {tq+3*tclk} {0.6-vos/2-vstep} {tq+3*tclk+1n} {0.6-vos/2+vstep}
+ {tq+4*tclk} {0.6-vos/2+vstep} {tq+4*tclk+1n} {0.6-vos/2-vstep}
+ {tq+5*tclk} {0.6-vos/2-vstep} {tq+5*tclk+1n} {0.6-vos/2+vstep}
+ {tq+6*tclk} {0.6-vos/2+vstep} {tq+6*tclk+1n} {0.6-vos/2-vstep}
+ {tq+7*tclk} {0.6-vos/2-vstep} {tq+7*tclk+1n} {0.6-vos/2+vstep}
+ {tq+8*tclk} {0.6-vos/2+vstep} {tq+8*tclk+1n} {0.6-vos/2-vstep}
+ {tq+9*tclk} {0.6-vos/2-vstep} {tq+9*tclk+1n} {0.6-vos/2+vstep}
+ {tq+10*tclk} {0.6-vos/2+vstep} {tq+10*tclk+1n} {0.6-vos/2-vstep}
+ {tq+11*tclk} {0.6-vos/2-vstep} {tq+11*tclk+1n} {0.6-vos/2+vstep}
+ {tq+12*tclk} {0.6-vos/2+vstep} {tq+12*tclk+1n} {0.6-vos/2-vstep}
+ {tq+13*tclk} {0.6-vos/2-vstep} {tq+13*tclk+1n} {0.6-vos/2+vstep}
+ {tq+14*tclk} {0.6-vos/2+vstep} {tq+14*tclk+1n} {0.6-vos/2-vstep}
+ {tq+15*tclk} {0.6-vos/2-vstep} {tq+15*tclk+1n} {0.6-vos/2+vstep}
+ {16*tclk} {0.6-vos/2+vstep})
vref refs 0 0.6

* 30k source resistance on every input
rinp dps inp 30k
rinn dns inn 30k
rrefp refs refp 30k
rrefn refs refn 30k

xdut inp inn refp refn clk outp outn vdd 0 comparator

.save v(vdd) v(clk) v(inp) v(inn) v(refp) v(refn) v(outp) i(vsup)

* Every run resets the circuit, which drops options set in the control section.
.option klu method=gear reltol=1e-5

.control
set num_threads=1
let tclk = 390.625e-9

* offset by bisection over a DC input, each step deciding from the fourth clock
alterparam vstep = 0
set offset_param = vos
set offset_out = outp
set offset_supply = vdd
let offset_tstep = 0.2e-9
let offset_tstop = 4*tclk
let offset_tmax = 0.5e-9
let offset_decide_at = 4*tclk - 1e-9
let offset_check_at = 3*tclk - 1e-9
.include "$ROOT/benches/measure/offset_bisection.spice"

* the rest at +-5 mV about this sample's own offset
alterparam vstep = 2.5m
alterparam vos = $offset_vos
reset
tran 0.2n 6.6u 0 0.5n
let tclk = 390.625e-9
let hv = v(vdd)[0]/2

* decision time, cycles 8 (+5 mV) and 9 (-5 mV)
let t8 = 8*tclk + tclk/2 - 2e-9
let t9 = 9*tclk + tclk/2 - 2e-9
let tdr = 1e-6
let tdf = 1e-6
meas tran tdr trig v(clk) val=$&hv rise=1 td=$&t8 targ v(outp) val=$&hv rise=1 td=$&t8
meas tran tdf trig v(clk) val=$&hv rise=1 td=$&t9 targ v(outp) val=$&hv fall=1 td=$&t9
let decision = tdr
if tdf > tdr
  let decision = tdf
end
if decision > 100e-9
  let decision = 1e-6
end
let decision_ns = decision*1e9

* supply current over cycles 2 to 15
let ta = 2*tclk
let tb = 16*tclk
let isup = 1
meas tran isup avg i(vsup) from=$&ta to=$&tb
let supply_ua = -isup*1e6

* kickback on each input, from just before the edge to the next input change
let kick = 0
let k = 8
while k < 10
  let tpre = k*tclk + tclk/2 - 0.5e-9
  let tend = (k+1)*tclk + tclk/4 - 1e-9
  let n = 0
  while n < 4
    if n = 0
      let vin = v(inp)
    end
    if n = 1
      let vin = v(inn)
    end
    if n = 2
      let vin = v(refp)
    end
    if n = 3
      let vin = v(refn)
    end
    let v0 = 1e9
    let vmax = -1e9
    let vmin = 1e9
    meas tran v0 find vin at=$&tpre
    meas tran vmax max vin from=$&tpre to=$&tend
    meas tran vmin min vin from=$&tpre to=$&tend
    let up = abs(vmax - v0)
    let down = abs(v0 - vmin)
    if up > kick
      let kick = up
    end
    if down > kick
      let kick = down
    end
    let n = n + 1
  end
  let k = k + 1
end
let kickback_mv = kick*1e3

echo "decision_ns = $&decision_ns"
echo "kickback_mv = $&kickback_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
