ota2 loop: ota2 in the second integrator, loaded by the summing node
.include "$ROOT/circuits/integrators.spice"
.include "$ROOT/circuits/summer.spice"

* supplies, the device under test on its own source
vdut vdd_dut 0 {vdd}
rdut vdd_dut vdd1 1
vana vdd_ana 0 {vdd}
rana vdd_ana vdd2 1

* common mode, ota2 pin on its own source to carry the CM test signal
vcm vcm_src 0 0.6
rcm vcm_src vcm 100
vcmt vcmt_src 0 dc 0.6 ac 0
rcmt vcmt_src vcm2 100

* bias and DAC currents as bias_gen makes them, from VCM over a 50 kOhm res_high_po
vref vref 0 0.6
xrref vref 0 0 sky130_fd_pr__res_high_po_1p41 l=215.89
rib2 ibias2 ib2 1k
iib2 ib2 0 5u
rib3 ibias3 ib3 1k
iib3 ib3 0 3u

* The first integrator's outputs are held near VCM by a stiff source. In the
* modulator its loop keeps x1 stiff, and here this also removes the positive DC
* path from x2 through the summing node, x1 and R2 back to vg2.
* The fast DAC's reset code puts half a unit of differential current into vg2,
* which in the modulator x1 returns through R2. A servo with a time constant of
* 1e9 s sets that x1 difference at DC only and is open in every AC run.
vx1 x1_src 0 0.6
ex1p x1ps x1_src x1d 0 0.5
ex1n x1ns x1_src x1d 0 -0.5
rx1p x1ps x1p 10
rx1n x1ns x1n 10
esv x1e 0 x2p x2n -100
rsv x1e x1d 1g
csv x1d 0 1

* second integrator, amplifier pins reached through the loop probe
xrc2 x1p x1n vg2p vg2n x2p x2n 0 int2_rc
vtp gp vg2p dc 0 ac 0
vtn gn vg2n dc 0 ac 0
itp 0 gp dc 0 ac 0
itn 0 gn dc 0 ac 0
xdut gp gn x2p x2n vcm2 ibias2 vdd1 0 ota2

* fast DAC at the reset code, four units on
vselh selh 0 {vdd}
xfast ibias3 selh selh selh selh 0 0 0 vdd2 sp sn vg2p vg2n vdd2 0 fast_dac

* The integrator has no DC path around C2, so the bench holds its operating
* point with resistors that are open above 100 Hz and too weak to couple the
* output common mode back into the input pair.
rhold2p x2n vg2p 1g
rhold2n x2p vg2n 1g

* test current into the outputs, common mode
iocp 0 x2p dc 0 ac 0
iocn 0 x2n dc 0 ac 0

* summing node
xsum x1p x1n x2p x2n sp sn vcm 0 summer

.control
set num_threads=1
save vg2p vg2n gp gn x1p x1n x2p x2n vcm2 xdut.cms xdut.dn vtp#branch vtn#branch vref#branch vdut#branch

* bias follows the reference resistor of this corner
op
let iref = -vref#branch
if iref < 8e-6 or iref > 17e-6
  echo "bias reference failed: iref = $&iref"
  quit 1
end
let ib2 = iref*5/12
let ib3 = iref/4
alter iib2 dc = $&ib2
alter iib3 dc = $&ib3

* operating point check
op
let x1cm = (v(x1p)+v(x1n))/2
let x2cm = (v(x2p)+v(x2n))/2
let x2dm = v(x2p)-v(x2n)
let x1dm = v(x1p)-v(x1n)
let vgcm = (v(vg2p)+v(vg2n))/2
let supply = -vdut#branch*1e6
set supply_ua = "$&supply"
let opbad = 0
echo "op: x1cm = $&x1cm x1dm = $&x1dm x2cm = $&x2cm x2dm = $&x2dm vg2cm = $&vgcm"
if abs(x1cm-0.6) > 0.05 or abs(x2cm-0.6) > 0.05 or abs(x2dm) > 0.01 or abs(vgcm-0.6) > 0.05
  echo "operating point out of range"
  let opbad = 1
end
set opbad = "$&opbad"

* differential loop, voltage injection
alter vtp ac = 0.5
alter vtn ac = -0.5
ac dec 20 1 1e9
set pv = $curplot
let va1 = v(vg2p)-v(vg2n)
let vb1 = v(gp)-v(gn)
let vo1 = v(x2p)-v(x2n)

* differential loop, current injection
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 0.5
alter itn ac = -0.5
ac dec 20 1 1e9
set pi = $curplot
let ir2 = (i(vtp)-i(vtn))/2
alter itp ac = 0
alter itn ac = 0

* common-mode loop: reference excitation, then output current
alter vcmt ac = 1
ac dec 20 1 1e9
set pr = $curplot
let x3 = v(xdut.cms)
let d3 = v(xdut.dn)
alter vcmt ac = 0
alter iocp ac = 1
alter iocn ac = 1
ac dec 20 1 1e9
set po = $curplot
let x4 = v(xdut.cms)
let d4 = v(xdut.dn)

* Middlebrook double injection (voltage and current) at the amplifier inputs
setplot $pv
let tv = -{$pv}.va1/{$pv}.vb1
let ti = {$pi}.ir2/(0.5-{$pi}.ir2)
let tdm = (tv*ti-1)/(tv+ti+2)
let adm = {$pv}.vo1/{$pv}.vb1

* common-mode return ratio at the sense node, from the two excitations
let tcm = -({$po}.d4/{$po}.x4)*({$pr}.x3/{$pr}.d3)

* amplifier gain and its unity-gain frequency
let loop_gain = adm
let loop_from = 1e5
.include "$ROOT/benches/measure/loop_margin.spice"
let dm_gain_db = loop_gain_db
let gbw_mhz = loop_fu_hz/1e6

* differential loop
let loop_gain = tdm
let loop_from = 1e5
.include "$ROOT/benches/measure/loop_margin.spice"
let dm_pm = loop_pm_deg
let fc_dm_mhz = loop_fu_hz/1e6
let dm_gain_180_db = loop_gain_180_db

* common-mode loop
let loop_gain = tcm
let loop_from = 1e4
.include "$ROOT/benches/measure/loop_margin.spice"
let cm_gain_db = loop_gain_db
let cm_pm = loop_pm_deg
let fc_cm_mhz = loop_fu_hz/1e6
let cm_gain_180_db = loop_gain_180_db

* every figure fails when the operating point was wrong
if $opbad = 1
  let dm_gain_db = -999
  let dm_pm = -999
  let cm_gain_db = -999
  let cm_pm = -999
  let gbw_mhz = -999
  set supply_ua = "-999"
end

echo "dm_gain_db = $&dm_gain_db"
echo "dm_pm_deg = $&dm_pm"
echo "cm_gain_db = $&cm_gain_db"
echo "cm_pm_deg = $&cm_pm"
echo "gbw_mhz = $&gbw_mhz"
echo "supply_ua = $supply_ua"
echo "dm loop: crossover $&fc_dm_mhz MHz, loop gain at -180 degrees $&dm_gain_180_db dB"
echo "cm loop: crossover $&fc_cm_mhz MHz, loop gain at -180 degrees $&cm_gain_180_db dB"
.endc
.end
