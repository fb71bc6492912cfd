ota1 loop: ota1 in the first integrator, loaded by int2 and the summing node
.include "$ROOT/circuits/integrators.spice"
.include "$ROOT/circuits/summer.spice"

* supplies, the device under test on its own source
vdut vdd_dut 0 {vdd}
rdut vdd_dut vdd1 1
vana vdd_ana 0 {vdd}
rana vdd_ana vdd2 1

* common mode, ota1 pin on its own source to carry the CM test signal
vcm vcm_src 0 0.6
rcm vcm_src vcm 100
vcmt vcmt_src 0 dc 0.6 ac 0
rcmt vcmt_src vcm1 100

* bias and DAC currents as bias_gen makes them, from VCM over a 50 kOhm res_high_po
vref vref 0 0.6
xrref vref 0 0 sky130_fd_pr__res_high_po_1p41 l=215.89
rib1 ibias1 ib1 1k
iib1 ib1 0 10u
rib2 ibias2 ib2 1k
iib2 ib2 0 5u
rib3 ibias3 ib3 1k
iib3 ib3 0 3u

* modulator input at VCM
vin vin_src 0 0.6
rinp vin_src inp 50
rinn vin_src inn 50

* first integrator, amplifier pins reached through the loop probe
xrc1 inp inn vgp vgn x1p x1n 0 int1_rc
vtp gp vgp dc 0 ac 0
vtn gn vgn dc 0 ac 0
itp 0 gp dc 0 ac 0
itn 0 gn dc 0 ac 0
xdut gp gn x1p x1n vcm1 ibias1 vdd1 0 ota1

* main DAC common-mode current and its resistor sinks
idacp vdd2 vgp 6u
idacn vdd2 vgn 6u
xsink vgp vgn 0 main_dac_sink

* The integrators have no DC path around C1 and C2, so the bench holds their
* operating points. The resistors across C1 are open above a few hundred Hz.
* The inductors tie int2's virtual ground to VCM up to about 1 MHz, so at DC
* ota1 sees R2 into a virtual ground and Ra1 into the summing node, and ota2,
* with no input left, cannot amplify x1 back into that node. At the ota1
* crossover they are 100 kOhm against a virtual ground of a few kOhm.
rhold1p x1n vgp 100meg
rhold1n x1p vgn 100meg
lhold2p vg2p vcm 1m
lhold2n vg2n vcm 1m

* test current into the outputs, common mode
iocp 0 x1p dc 0 ac 0
iocn 0 x1n dc 0 ac 0

* second integrator, summing node and fast DAC as the load
* The fast DAC holds the reset code, four units on, so half a unit of differential
* current goes into vg2 and the summing node. The inductors take it at vg2.
xint2 x1p x1n vg2p vg2n x2p x2n vcm ibias2 vdd2 0 int2
xsum x1p x1n x2p x2n sp sn vcm 0 summer
vselh selh 0 {vdd}
xfast ibias3 selh selh selh selh 0 0 0 vdd2 sp sn vg2p vg2n vdd2 0 fast_dac

.control
set num_threads=1
save vgp vgn gp gn x1p x1n x2p x2n vcm1 xdut.cms xdut.dn vtp#branch vtn#branch vref#branch vdut#branch

* bias follows the reference resistor of this corner
op
let iref = -vref#branch
if iref < 8e-6 or iref > 17e-6
  echo "bias reference failed: iref = $&iref"
  quit 1
end
let ib1 = iref*10/12
let ib2 = iref*5/12
let idac = iref/2
let ib3 = iref/4
alter iib1 dc = $&ib1
alter iib2 dc = $&ib2
alter iib3 dc = $&ib3
alter idacp dc = $&idac
alter idacn dc = $&idac

* operating point check
op
let x1cm = (v(x1p)+v(x1n))/2
let x2cm = (v(x2p)+v(x2n))/2
let x1dm = v(x1p)-v(x1n)
let vgcm = (v(vgp)+v(vgn))/2
let supply = -vdut#branch*1e6
set supply_ua = "$&supply"
let opbad = 0
echo "op: x1cm = $&x1cm x2cm = $&x2cm x1dm = $&x1dm vgcm = $&vgcm"
if abs(x1cm-0.6) > 0.05 or abs(x2cm-0.6) > 0.05 or abs(x1dm) > 0.01 or abs(vgcm-0.6) > 0.05
  echo "operating point out of range"
  let opbad = 1
end
set opbad = "$&opbad"

* differential loop, voltage injection
alter vtp ac = 0.5
alter vtn ac = -0.5
ac dec 20 1 1e9
set pv = $curplot
let va1 = v(vgp)-v(vgn)
let vb1 = v(gp)-v(gn)
let vo1 = v(x1p)-v(x1n)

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
