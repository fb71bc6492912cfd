* modulator bench fixture: supplies, references, input, clock and the modulator
.include "$ROOT/circuits/integrators.spice"
.include "$ROOT/circuits/summer.spice"
.include "$ROOT/circuits/quantizer.spice"
.include "$ROOT/circuits/modulator.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.param ts=390.625n
.param vin_diff={dc_fs*1.2}

* supplies
vsup vdd 0 {vdd}
vdsup dvdd 0 {dvdd}

* references and input, each through its driver's impedance
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 100
vrp_src vrp_s 0 0.675
rrp vrp_s vrefp 100
vrn_src vrn_s 0 0.525
rrn vrn_s vrefn 100
vinp_src inp_s 0 {0.6 + vin_diff/2}
rinp inp_s inp 100
vinn_src inn_s 0 {0.6 - vin_diff/2}
rinn inn_s inn 100

* clock, falling at 2 ns + k Ts and rising half a period later. Verilator starts every
* flop at zero and sees no reset edge at time zero, so the first falling edge comes at 2 ns
* and loads the reset values before the zero state can kick the DACs. The reset is released
* before the second falling edge, and the synchronizer lets the first new code out at
* the fourth (3 Ts + 2 ns).
vclk_src clk_s 0 pulse({dvdd} 0 2n 1n 1n {ts/2-1n} {ts})
rclk clk_s clk 50
.param reset_release={0.2*ts}
vrst_src rst_s 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {dvdd})
rrst rst_s rst_n 50

* the requested input as a node, for the measurement
vfs_src fs 0 {dc_fs}
rfs fs 0 1meg

xdut inp inn vcm vrefp vrefn clk rst_n code4 code3 code2 code1 code0 vdd dvdd 0 modulator

