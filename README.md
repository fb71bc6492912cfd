# oursplitloopadc

oursplitloopadc is a second-order continuous-time delta-sigma ADC for the acoustic channel of a
wearable body-sound monitor, on SKY130 at 1.8 V. It converts a 20 kHz band at 2.56 MS/s
(oversampling ratio 64) with a full scale of 1.2 V peak-to-peak differential, and is meant to
reach 68 dB SNDR when clocked by the patch's own low-power oscillator with 2 ns rms of jitter.

The loop carries the split loop filter of the jitter-tolerant modulator in "Low Noise, Jitter
Tolerant Continuous-Time Sigma-Delta Modulator" (doctoral dissertation, Texas A&M University,
2016, chapter 4) to this process. A digital low-pass with taps 1, 2, 1 sits between the 3-bit
quantizer and the main feedback DAC, so the main DAC takes few and small steps and clock jitter
on those steps adds little in-band noise. Its exact 0-to-28 output drives the main DAC and is
the converter's output code. A small fast DAC, fed straight from the quantizer, restores the
loop around the FIR's delay and compensates half a clock of excess loop delay. Compared with
the dissertation (40 nm, 500 MS/s, LTE), this design is second order, uses a three-tap FIR so
that no truncation error enters the feedback, a 3-bit quantizer, two DACs (the fast DAC also
feeds the second integrator, where the dissertation splits its main DAC with a current
divider), and an audio band.

## Block diagram

```
          Rin 50k           C1 15.6p                R2 200k     C2 1.95p
 INP ──/\/\──┬──[ ota1 ]──┬── x1 ────/\/\──┬──[ ota2 ]──┬── x2
 INN         │ vgp/vgn    │                │ vg2p/vg2n  │
             │            └── Ra1 102.9k ┐ │            └── Ra2 93.5k ─┐
   main DAC: 28 x 0.43 uA │              │ └── fast DAC, integrator    │
   cascoded PMOS units,   │              │     branch (3.75 uA FS)     │
   DWA-selected, NRZ      │              └────────── sp/sn ────────────┘
   + 100k sinks           │                     │  ▲  Rz 100k to VCM, 343k sinks
             ▲                                  │  └── fast DAC, summing branch (3.5 uA FS)
             │                                  ▼
             │                   quantizer: 7 StrongARM comparators, ladder 6 x 25 mV
             │                                  │ therm[6:0], CLK rise
             │                                  ▼
   code = q + 2 q[n-1] + q[n-2]  ◄──  adc_logic (SystemVerilog): ones count, FIR,
   main_sel[27:0], fast_sel[6:0]      data-weighted averaging, retiming on CLK fall
```

The loop coefficients are c1 = 0.5 and c2 = 0.55 (summing weights of x1 and x2), k0 = 0.6
(fast DAC at the summing node) and kf2 = 2.5 (fast DAC into the second integrator), with both
integrator rates at one per clock. bias_gen makes every current from VCM across a 50 kOhm
res_high_po, so the DAC full scale follows 0.6 V / Rin. It sets the main DAC's large common
gate from a replica of seven DAC units, so the array's full scale settles within the 20 us
that power-up allows (`doc/notes/bias.rst`). The main DAC array is drawn
(`layout/main_dac_array.tcl`, `doc/notes/main_dac_array.rst`) and every modulator run uses its
extracted netlist.

## Results

All figures below come from one `signoff run signoff/adc.toml` of this tree (2026-12-20),
whose verdict was SIGNOFF OPEN with the three model rows pending. "Schematic" means every
analog block as hand-written transistor netlists with estimated wire loads; no block is drawn
yet, so the rows that ask for the extracted DAC array are judged on the schematic until it is.
The logic runs inside ngspice through d_cosim and draws no current there; its share of DVDD is
about 19 uA at 1.8 V, an OpenSTA estimate from the routed netlist with simulated activity.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| sndr | >= 68 dB | not measured | | model | pending: model not built |
| dynamic_range | >= 78 dB | not measured | | model | pending: model not built |
| peak_sndr (stretch) | >= 72 dB | not measured | | model | printed, gates nothing |
| jitter_loss (stretch) | <= 2 dB | not measured | | model | printed, gates nothing |
| dac_unit_sigma | <= 0.2 % | 0.099 % | tt, mean of 10 samples | schematic (array not drawn) | met on the schematic |
| ota1_dm_gain | >= 60 dB | 73.6 dB | ss_hot | schematic | met |
| ota1_dm_pm | >= 60 deg | 68.4 deg | ff_cold | schematic | met |
| ota1_cm_gain | >= 60 dB | 75.2 dB | ss_hot | schematic | met |
| ota1_cm_pm | >= 60 deg | 70.6 deg | ff_cold | schematic | met |
| ota2_dm_gain | >= 60 dB | 69.1 dB | ss_hot | schematic | met |
| ota2_dm_pm | >= 60 deg | 83.6 deg | ff_cold | schematic | met |
| ota2_cm_gain | >= 60 dB | 79.1 dB | ss_hot | schematic | met |
| ota2_cm_pm | >= 60 deg | 69.5 deg | ff_cold | schematic | met |
| bias_pm | >= 60 deg | 69.3 deg | ff_cold | schematic | met |
| bias_startup | <= 20 us | 0.44 us | ss_cold | schematic | met |
| dc_mean_tt | <= 2 % FS | 0.062 % FS | tt, +0.25 FS | schematic | met |
| dc_mean | <= 2 % FS | 0.62 % FS | ss_hot, -0.25 FS | schematic (array not drawn) | met on the schematic |
| supply_current | <= 0.7 mA | 0.325 mA | tt | schematic | met |
| model_agreement | <= 1 % FS | not measured | | model | pending: model not built |
| logic_failures | 0 | 0 | 20,000 cycles | RTL | met |
| logic_cycles | >= 10,000 | 20,000 | | RTL | met |
| logic_reset | 0 bits | 0 | Icarus | RTL | met |
| flow_violations | 0 | 0 | | routed netlist | met |
| setup_slow | >= 0 ns | 8.31 ns | ss 100 C 1.60 V | routed netlist | met |
| hold_slow | >= 0 ns | 0.58 ns | | routed netlist | met |
| setup_fast | >= 0 ns | 9.46 ns | ff -40 C 1.95 V | routed netlist | met |
| hold_fast | >= 0 ns | 0.11 ns | | routed netlist | met |

The project adds three rows of its own.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| railed_recovery | <= 32 clocks | 160 clocks (never left the rails) | ff_cold, negative rail, clean-clone CI run | schematic | missed, pending |
| railed_mean | <= 2 % FS | 0.056 % FS | ss_cold, negative rail | schematic | met |
| int1_noise | <= 15 uV rms | 12.2 uV rms (-90.8 dBFS) | ss_hot | schematic, .noise estimate | met |

The railed runs start both integrators at 1.2 V differential with zero input. At ff_cold, the
corner that the review found riskiest, the loop has a railed limit cycle (codes 0 0 0 7 21 28
28 28 21 7, repeating every 10 clocks). From the negative rail one clean-clone CI run of this
tree stayed in it for all 160 clocks and the next left it after 80. The run above, of the same netlist, escaped it after 20
clocks, and after 17 clocks from the positive rail, so the outcome hangs on small numerical
differences. The other corners left the rails after 7 to 11 clocks. This row stands on the
pending list until the coefficients are derived again with the real loop delays.
`make recovery` repeats the ff_cold pair.

Figures that no row holds, from `signoff sim` runs of the block benches at the four corners
(schematic): the comparator decides in 3.5 to 10.0 ns at 5 mV overdrive with 0.5 to 1.4 mV of
kickback behind 30 kOhm and 2.9 to 5.7 uA each, and its offset over ten mismatch samples at tt
has a sigma of 4.65 mV (budget 10 mV); the quantizer thresholds lie within 0.35 mV of
ideal and the summing-node time constant is 13.2 to 15.8 ns. Block notes are in `doc/notes/`.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, 1.2 Vpp differential full scale, common mode VCM |
| VCM | input | 0.6 V reference from the chip: input and integrator common mode, bias reference |
| VREFP, VREFN | input | quantizer ladder reference, VCM + 75 mV and VCM - 75 mV |
| CLK | input | 2.56 MHz, 1.8 V CMOS, 50 % duty; jitter as defined below |
| RST_N | input | logic reset, active low, asserted asynchronously, released on the falling clock edge |
| CODE[4:0] | output | 0 to 28 at the clock rate, changes on the falling edge |
| VDD, DVDD, VSS | supply | 1.62 to 1.98 V analog and logic supplies, ground |

The 2 ns rms clock jitter is the rms deviation of each CLK edge from an ideal 2.56 MHz clock,
independent from edge to edge (white time-interval error). A free-running oscillator whose
period jitter is white accumulates it, and 2 ns of white period jitter already gives about
-67 dBc of noise within 100 Hz of a 1 kHz tone. The clock source must therefore keep its
accumulated edge deviation within 2 ns rms over the longest period of the band (50 us). The
model's jitter input will take this definition.

## Sign-off

`signoff` is the project's sign-off tool and must be installed (it is on the machine image
at /usr/local/bin/signoff). It judges what the project builds against the locked limits in
`signoff/adc.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failing item on `signoff/pending`, with its reason.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim and runs the whole modulator at the typical corner at +0.25 FS, printing its codes |
| `make test` | builds everything (logic, layout, generated cells), then `signoff run` on every configuration in `signoff/` (the CI command) |
| `make layout` | draws the main DAC array with Magic into `build/layout/main_dac_array.gds` |
| `make recovery` | the modulator at ff_cold from railed integrators, the four sign combinations of x1 and x2, zero input |
| `make powerup` | the modulator from a 10 us supply ramp, reset released after the bias settles, at ss_cold and ff_cold, zero input and +0.25 FS |
| `make tolerance` | modulator_dc at tt and ff_cold, +0.25 FS, with reltol 1e-4 instead of 2e-3 |
| `make mismatch` | the comparator and ota1 offsets over 10 mismatch samples at tt, and modulator_dc at tt and +0.25 FS with two samples |
| `make crossed` | every block bench at the crossed corners of `benches/crossed_corners.toml`, outside CI, and the table of `doc/notes/crossed_corners.rst` |
| `make quantizer` | comparator offset over ten mismatch samples, quantizer thresholds and summing-node pole |
| `make noise` | the first integrator's noise run at the four corners |
| `make logic-bench` | the logic's self-checking bench and reset test |
| `make flow` | the logic through the stock OpenROAD flow |

The tools come with the machine image: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Yosys, OpenROAD with its flow scripts, Magic, Netgen and the SKY130 kit in `$PDK_ROOT`.
`.ci/run` checks them, installs the Debian packages it needs, and calls `make test`.

## CI time by bench

From the same run on 8 cores with 6 jobs (and other work on the machine); CI runs the same
set. The whole `signoff run` took 22.6 minutes of wall time.

| Bench | Runs | Longest run | CPU in all |
|---|---|---|---|
| modulator_dc | 8 (4 corners x 2 inputs) | 7.9 min (ff_cold); 6.5 min at ss_cold | 54 min |
| modulator_railed | 8 (4 corners x 2 rails) | 8.1 min | 62 min |
| flow | 1 | 8.1 min | 8 min |
| int1_noise | 4 | 0.7 min | 2.7 min |
| logic | 1 | under 1 min | under 1 min |
| ota1_loop, ota2_loop, bias_loop, bias_startup | 4 each | a few seconds | under 1 min |
| dac_mismatch | 10 samples at tt | 2 s | 10 s |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit a file (the two DAC cells are written by `scripts/gen_dac_cells.py`) |
| `circuits/` | parents: integrators, summing node, quantizer, modulator top |
| `benches/` | ngspice decks, one a bench, and the crossed-corner configuration |
| `layout/` | the Magic script that draws the main DAC array, and the script of its PNG |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrapper |
| `flow/` | the logic's OpenROAD flow set-up |
| `scripts/` | the logic and flow bench commands, the DAC cell generator, the crossed-corner table |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | logic benches, planted faults (`tests/faults/`), the d_cosim smoke deck (`tests/cases/`) |
| `doc/` | design notes, design review, block notes, the layout PNG |
