ota1 offset: input-referred differential offset of ota1 in the first integrator
.include "$ROOT/circuits/integrators.spice"
.include "$ROOT/circuits/summer.spice"

* supplies
vdut vdd_dut 0 {vdd}
rdut vdd_dut vdd1 1
vana vdd_ana 0 {vdd}
rana vdd_ana vdd2 1

* common mode
vcm vcm_src 0 0.6
rcm vcm_src vcm 100

* bias and DAC currents as bias_gen makes them, from VCM over a 50 kOhm res_high_po
vref vref 0 0.6
xrref vref 0 0 sky130_fd_pr__res_high_po_1p41 l=215.89
rib1 ibias1 ib1 1k
iib1 ib1 0 10u
rib3 ibias3 ib3 1k
iib3 ib3 0 3u

* modulator input at VCM
vin vin_src 0 0.6
rinp vin_src inp 50
rinn vin_src inn 50

* first integrator with the main DAC common-mode current and its sinks
xrc1 inp inn vgp vgn x1p x1n 0 int1_rc
xdut vgp vgn x1p x1n vcm ibias1 vdd1 0 ota1
idacp vdd2 vgp 6u
idacn vdd2 vgn 6u
xsink vgp vgn 0 main_dac_sink

* DC feedback across C1, the differential part of a 50 kOhm resistor, so x1 stays within a
* few times the offset. Resistors here would also pull the pins' common mode up with x1's,
* and at ss the operating point then latched with x1 near vdd, the pins near 1 V and the
* tail source out of saturation.
gfbp vgp 0 x1p x1n 10u
gfbn vgn 0 x1n x1p 10u

* next stage at its balance point: vg2 and x2 held at VCM, fast DAC at the reset code
xrc2 x1p x1n vg2p vg2n x2p x2n 0 int2_rc
xsum x1p x1n x2p x2n sp sn vcm 0 summer
vselh selh 0 {vdd}
xfast ibias3 selh selh selh selh 0 0 0 vdd2 sp sn vg2p vg2n vdd2 0 fast_dac
vhold hold_src 0 0.6
rhvp hold_src vg2p 10
rhvn hold_src vg2n 10
rhxp hold_src x2p 10
rhxn hold_src x2n 10

* The pins' difference is a few hundred uV on nodes at 0.6 V, finer than the default reltol
* settles. At 1e-5 it no longer depends on the path ngspice takes to the operating point.
.option reltol=1e-5

.control
set num_threads=1

* bias follows the reference resistor of this corner
op
let iref = -vref#branch
if iref < 8e-6 or iref > 17e-6
  echo "bias reference failed: iref = $&iref"
  quit 1
end
let ib1 = iref*10/12
let ib3 = iref/4
let idac = iref/2
alter iib1 dc = $&ib1
alter iib3 dc = $&ib3
alter idacp dc = $&idac
alter idacn dc = $&idac

* The pins' difference is the offset less x1dm over the DC gain (about 5000),
* so the output must not be railed. The output common mode moves by tens of mV
* with mismatch in the CMFB pair, so its window here is wider than in the loop bench.
op
let pin_difference = v(vgp)-v(vgn)
let pin_output = v(x1p)-v(x1n)
let pin_common = (v(x1p)+v(x1n))/2 - 0.6
let pin_output_max = 0.3
let pin_common_max = 0.15
echo "op: x1dm = $&pin_output"
.include "$ROOT/benches/measure/pin_offset.spice"
.endc
.end
