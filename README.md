# oursplitloopadc

oursplitloopadc is a second-order continuous-time delta-sigma ADC for the acoustic channel of a
wearable body-sound monitor, on SKY130 at 1.8 V. It converts a 20 kHz band at 2.56 MS/s
(oversampling ratio 64) with a full scale of 1.2 V peak-to-peak differential. Clocked by the
patch's own low-power oscillator with 2 ns rms of jitter, its model gives at least 77.2 dB SNDR
and 82.9 dB dynamic range at every corner and mismatch sample of CI, against 68 and 78 dB.
The datasheet is `doc/datasheet.rst`: ports, operating conditions, every result with its run,
the model and its use, plots, and what changed from the dissertation.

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
   main_sel[27:0], fast_sel[6:0]      data-weighted averaging, registers on CLK fall
   retimed at each DAC unit by a latch on CLK fall delayed 2.4 to 5.4 ns (dac_clock)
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

All figures below come from the clean-clone CI run of commit 97b10cc (`bash .ci/run` with an
empty HOME, 2026-12-21), which exited 0. `signoff run` ended SIGNOFF OPEN on
`signoff/adc.toml` (33 of 34 rows met, model_recovery on `signoff/pending`; 4 of 4 faults
caught) and SIGNOFF PASS on `signoff/main_dac_array.toml` (DRC, LVS, extraction, its fault) and
`signoff/crossed.toml`. The later commits change documents, the pending list's wording and
tools that CI does not run.
"Model" means the real-number model with its parameters from the block runs of the same corner
and mismatch sample. "Schematic" means a block bench on the block's hand-written transistor
netlist with estimated wire loads. "Transistors, array extracted" means a bench of the
modulator or of the bias with every analog block as such a netlist, except the main DAC array,
which is drawn and enters every run as its extracted netlist (capacitance only). The logic runs
inside ngspice through d_cosim and draws no current there; its share of DVDD is about 19 uA at
1.8 V, an OpenSTA estimate from the routed netlist with simulated activity. The datasheet's
table (`doc/results_table.rst`) is written from the same run by `doc/results_table.py`.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| sndr | >= 68 dB | 77.2 dB | ss_cold sample 2 | model | met |
| dynamic_range | >= 78 dB | 82.9 dB | ss_hot sample 2 | model | met |
| peak_sndr (stretch) | >= 72 dB | 79.4 dB | ss_cold sample 2 | model | stretch, met |
| jitter_loss (stretch) | <= 2 dB | 9.22 dB | ff_cold sample 1 | model | stretch, not met |
| dac_unit_sigma | <= 0.2 % | 0.107 % | tt, mean of 10 samples | extracted array | met |
| ota1_dm_gain | >= 60 dB | 74.4 dB | ss_hot | schematic | met |
| ota1_dm_pm | >= 60 deg | 74.7 deg | ff_cold | schematic | met |
| ota1_cm_gain | >= 60 dB | 75.4 dB | ss_hot | schematic | met |
| ota1_cm_pm | >= 60 deg | 77.4 deg | ff_cold | schematic | met |
| ota2_dm_gain | >= 60 dB | 70.1 dB | ss_hot | schematic | met |
| ota2_dm_pm | >= 60 deg | 85.1 deg | ff_cold | schematic | met |
| ota2_cm_gain | >= 60 dB | 79.5 dB | ss_hot | schematic | met |
| ota2_cm_pm | >= 60 deg | 73.6 deg | ff_cold | schematic | met |
| bias_pm | >= 60 deg | 69.3 deg | ff_cold | transistors, array extracted | met |
| bias_startup | <= 20 us | 17.8 us | ss_hot | transistors, array extracted | met |
| dc_mean_tt | <= 2 % FS | 0.091 % FS | tt +0.25 FS | transistors, array extracted | met |
| dc_mean | <= 2 % FS | 0.256 % FS | ss_cold -0.25 FS | transistors, array extracted | met |
| supply_current | <= 0.7 mA | 0.346 mA | tt +0.25 FS | transistors, array extracted | met |
| model_agreement | <= 1 % FS | 0.215 % FS | ss_cold +0.25 FS | model against transistors, array extracted | met |
| logic_failures | <= 0 mismatches | 0 mismatches | tt | RTL | met |
| logic_cycles | >= 10,000 cycles | 20,000 cycles | tt | RTL | met |
| logic_reset | <= 0 bits | 0 bits | tt | RTL | met |
| flow_violations | <= 0 violations | 0 violations | tt | routed netlist | met |
| setup_slow | >= 0 ns | 8.32 ns | tt | routed netlist | met |
| hold_slow | >= 0 ns | 0.286 ns | tt | routed netlist | met |
| setup_fast | >= 0 ns | 9.47 ns | tt | routed netlist | met |
| hold_fast | >= 0 ns | 0.0785 ns | tt | routed netlist | met |

The project adds rows of its own.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| comparator_offset | <= 10 mV | 6.72 mV | tt, sigma of 10 samples | schematic | met |
| ota1_offset | -6 to 6 mV | 1.43 mV | tt, 3sigma of 10 samples | schematic | met |
| railed_recovery | <= 32 clocks | 13 clocks | ss_cold +0.25 FS | transistors, array extracted | met |
| replica_pm | >= 60 deg | 61.5 deg | ff_cold | transistors, array extracted | met |
| driver_pm | >= 60 deg | 65.5 deg | ff_cold | transistors, array extracted | met |
| fast_dac_kf2 | -5 to 5 % | -3.41 % | ss_cold | transistors, array extracted | met |
| fast_dac_k0 | -5 to 5 % | -3.54 % | ss_cold | transistors, array extracted | met |
| int1_noise | <= 15 uV rms | 12.2 uV rms | ss_hot | transistors, array extracted, .noise estimate | met |
| model_recovery | <= 16 clocks | 18 clocks | ff_cold sample 1 | model | not met, on `signoff/pending` |

SNDR is measured on a coherent -3 dBFS tone at 1015.625 Hz (13 bins of a 2^15 record) with
2 ns rms clock jitter, each sample's DAC and comparator mismatch, each DAC unit's switching
times and the first integrator's `.noise` density. Dynamic range is the power of a full-scale
sine over the in-band noise and distortion of a -60 dBFS tone under the same conditions. The
jitter_loss stretch row is not met: the split loop loses 1.1 to 9.2 dB from 0 to 2 ns, because
with the loop's present NTF the main DAC's jitter sets the floor near -81 dBFS, as the
architecture's study foresaw. It is printed and gates nothing. The ota1_offset budget is
0.5 % FS of the dc_mean limit's 2 % FS (`doc/notes/ota.rst`).

Every modulator_dc run starts both integrators railed at 1.2 V differential against its input,
so it gives the recovery (railed_recovery) and then the mean of codes 24 to 151 after reset
(dc_mean, supply_current and, through its post script, model_agreement). The model starts from
the same railed state and averages the same codes. The separate railed runs of earlier trees
are gone from CI; `make recovery` keeps the four sign combinations at zero input.

Five planted faults are in the configuration: a unit selection off by one in the logic
(logic_failures), ota2's Miller capacitors at a quarter of their area (ota2_dm_pm), a missing
via2 on the array's cascode gate strap (LVS), the fast DAC's second-integrator branch at half
its width (fast_dac_kf2, -51.7 % at ss_cold), and one pull-up of the DAC unit driver's latch
drawn 2 um long, which the characterisation carries into the model (sndr 54.7 to 56.1 dB at ss_cold and ss_hot, 68.6 dB at tt sample 2). All five were caught in the CI run.
Block figures that no row holds (comparator decision time and kickback, quantizer thresholds,
summing-node pole, bias currents) are in the block notes of `doc/notes/`.

Five items stand on `signoff/pending`. model_recovery reads 18 clocks at ff_cold sample 1
against 16: after the +2 dBFS burst the model rings between the rails for 18 clocks with the
retimed driver's switching times (12 with the previous driver's), while the transistors
recover within 13 clocks from railed integrators at every corner. The switching's second
harmonic meets its -90 dBc budget at seven of the eight model runs (below). No transistor
spectrum is recorded yet: both runs of `make tone-spectrum` (the present and the previous
driver) were still running when this tree was closed (below). The replica loop's phase margin at
the cold high-RC crossings (57.8 to 59.2 deg, review R10) is not mended in this tree. The
logic's DVDD share is an OpenSTA estimate. No locked row rests on any of them.

## Model

`model/oursplitloopadc_model.sv` is a real-number SystemVerilog model of the whole modulator
for the chip's top-level simulations: a differential real input, CLK with a jitter input (rms
in seconds and a seed), RST_N and CODE[4:0]. Between clock events the loop filter is linear,
so the model carries its state exactly with the matrix exponential of its state equations:
both integrators with single-pole amplifiers of measured gain, unity-gain frequency and swing,
the summing node's pole, the seven comparator thresholds with their offsets and aperture, the
project's `adc_logic` RTL itself, the 28 main DAC unit currents and the 7 fast DAC units
switching after each jittered falling edge, each main unit with its own step time for turning
on and for turning off (the charge a unit moves early or late against the mean is put on its
integrator at the switching event), and the input-referred white and flicker noise of the
first integrator's `.noise` run as a seeded sequence. `model/characterise.py` measures those
parameters from the block subcircuits at the corner and mismatch sample that signoff sets:
every main DAC unit is stepped both ways in one transient with the real drivers, buffers and
retiming clock, and one fast DAC unit likewise, about 70 CPU-seconds a run. The `model` bench runs it, then the model, and computes the
figures with `model/spectrum.py`. The datasheet (`doc/datasheet.rst`) describes the model's
ports and plusargs and the definitions of SNDR and dynamic range.

signoff names a header file in `SIGNOFF_HEADER` for a deck's post script but does not write it
(seen in a `signoff run` of a one-bench probe configuration, 2026-12-20). The post scripts
(`model/model_dc.py`, `model/tone_compare.py`) therefore take the corner's model lines from the
part of the run's own `run.sp` above its cells include, which signoff wrote for the same run.

## DAC switching

Each main DAC unit's two switch gates are written by a small latch at the unit
(`cells/dac_driver.spice`): a cross-coupled pair with clocked pull-downs, clocked by a copy of
the falling clock edge delayed through a res_high_po and MIM RC (`cells/dac_clock.spice`), by
2.4 ns at ff_cold to 5.4 ns at ss_cold, after the logic's selections have settled. Turning a
unit on and turning it off are then the same event with the two sides swapped, so the charge a
unit moves does not depend on the direction or on the logic's output delays. The fast DAC's
units use the same driver. The first driver made the two gates with a chain of two inverters,
and its unit stepped 0.21 ns later one way than the other at ss_cold.

The model rows before and after the change, with the model applying the characterised step
times per direction in both cases. "Before" is the tree of commit e7b7e4b with its
characterisation reading unit 0's two directions and giving them to every unit (skew is
unit 0's on time less its off time); "after" is this tree with every unit's own two times
(skew is their mean difference over the 28 units). Both from `signoff sim signoff/adc.toml
model` at the four corners with both samples, 2026-12-21, sndr and hd2 from the -3 dBFS record
with 2 ns rms jitter.

| Corner | Sample | Skew before | sndr before | HD2 before | Skew after | sndr after | HD2 after | dynamic range after |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 63 ps | 79.12 dB | -83.6 dBc | -3 ps | 81.16 dB | -95.2 dBc | 84.66 dB |
| tt | 2 | -58 ps | 78.91 dB | -83.5 dBc | -7 ps | 79.77 dB | -98.5 dBc | 84.20 dB |
| ss_cold | 1 | 212 ps | 71.73 dB | -72.9 dBc | 10 ps | 78.39 dB | -92.6 dBc | 84.86 dB |
| ss_cold | 2 | 50 ps | 77.37 dB | -85.0 dBc | 39 ps | 77.21 dB | -86.4 dBc | 83.63 dB |
| ss_hot | 1 | -94 ps | 75.93 dB | -79.8 dBc | -8 ps | 78.88 dB | -97.5 dBc | 83.92 dB |
| ss_hot | 2 | -99 ps | 75.69 dB | -79.4 dBc | -15 ps | 77.50 dB | -95.4 dBc | 82.88 dB |
| ff_cold | 1 | -163 ps | 73.59 dB | -74.9 dBc | 1 ps | 79.73 dB | -95.7 dBc | 83.94 dB |
| ff_cold | 2 | -92 ps | 76.72 dB | -79.5 dBc | -2 ps | 80.18 dB | -93.3 dBc | 83.80 dB |

Without mismatch the two directions differ by under 3 ps at every corner. With mismatch the
units' differences spread by 6 to 30 ps (one sigma over the 28 units) at tt and 75 to 145 ps at
ss_cold, and their mean over the array sets the second harmonic. The -90 dBc budget for the
switching is met at seven of the eight runs and missed at ss_cold sample 2 (-86.4 dBc, 39 ps),
which stays on `signoff/pending`; three driver variants left that sample between 34 and 39 ps
(`doc/design_notes.rst`). The planted fault `dac_driver_pullup_long` (one latch pull-up 2 um
long) gives the units 1.65 ns of skew at ss_cold and takes sndr to 54.7 dB there.

## Records outside CI

Jitter tolerance (`make plots`, on the tree of commit 4cf247c, 2026-12-20, model at tt): SNDR of
a -3 dBFS tone against rms clock jitter for the split loop and for the same model with the FIR
bypassed, so that the main DAC takes four times the ones count (the conventional loop). The
dissertation reports about 10 dB of jitter tolerance from its low-pass; this design gains
10.1 dB at 2 ns and 12.1 dB at 4 ns, and keeps 68 dB up to 10.6 ns against 2.4 ns
(`doc/sndr_jitter.png`).

| Jitter | 0 | 1 ns | 2 ns | 4 ns | 8 ns | 12 ns |
|---|---|---|---|---|---|---|
| split loop | 84.2 dB | 82.8 dB | 80.0 dB | 75.8 dB | 69.9 dB | 66.3 dB |
| conventional loop | 85.1 dB | 74.9 dB | 69.9 dB | 63.7 dB | 56.8 dB | 54.1 dB |

The transistor runs below use the make targets named with them on the tree of commit 28b67aa
(2026-12-20, the same modulator circuits and benches as 588e2e9 and 4cf247c; bias_startup has
since been shortened and the bias_driver_loop bench added), with the main DAC array extracted
and everything else as schematic. The power-up runs used the
`signoff sim` command of `make powerup` with their own output folder.

Transistor spectrum (`make tone-spectrum`): the whole modulator on transistors at ss_cold, the
corner with the largest switching difference, with a coherent -3 dBFS tone at 5625 Hz (9 cycles
in 4096 codes, so that the second and third harmonics at 11.25 and 16.875 kHz fall in the band)
after 64 settling codes, and the model on the same stimulus with neither jitter nor noise
(`model/tone_compare.py`, which prints SNDR, HD2, HD3 and the in-band noise of both). No record
is finished. The first attempt, on the previous driver, was ended by signoff's 30-minute bench
time-out, which the bench now sets to 300 minutes. The run on the present driver ran at about
4 to 5 s a clock on a loaded machine, near 5 CPU-hours for the 4164 clocks, and was stopped
after about 50 CPU-minutes; a second run of the previous driver, from a copy of the tree of
commit e7b7e4b, was still running when this tree was closed. The item stays on
`signoff/pending`.

Settled DC window (`make settled`, 2026-12-21, this tree): modulator_dc at ss_cold and +0.25 FS
run on for 412 clocks from integrators railed against the input. The CI window (codes 24 to
151) reads 21.0625, the 256 codes after it 21.0781, a difference of 0.056 % FS. A window that
starts at code 8 reads 0.73 % FS high, and every window starting between codes 12 and 200 lies
between 21.000 and 21.086, so the start transient is over by code 12, and what remains is the
loop's own idle pattern, whose period does not divide 128 (one code in 128 is already
0.028 % FS). The 0.02 % FS agreement between the window and the settled mean that was aimed at
is therefore below what a 128-code mean of integer codes resolves. The transistors' mean over
the CI window in the same run is 21.0648 (0.23 % FS), the recovery 13 clocks.

Recovery from railed integrators at ff_cold, zero input (`make recovery`). The loop leaves the
rails within 9 clocks from every sign combination of x1 and x2. The second integrator forgets
its start within a clock, because x1 drives it at four units a clock.

| x1 rail | x2 rail | Recovery | First codes | Mean error of codes 33 to 160 |
|---|---|---|---|---|
| + | + | 5 clocks | 14 18 25 28 28 26 17 5 2 8 16 20 18 14 | 0.002 % FS |
| + | - | 5 clocks | 14 18 25 28 28 26 17 5 2 8 16 20 17 13 | 0.009 % FS |
| - | + | 9 clocks | 14 11 4 0 0 1 9 22 28 22 10 7 12 15 | 0.003 % FS |
| - | - | 9 clocks | 14 11 4 0 0 1 9 22 28 22 10 6 12 17 | 0.022 % FS |

Power-up (`make powerup`): both supplies ramp from 0 V over 10 us, the integrators start
uncharged, and reset is released at 25.1 us. The pair current of ota1 is given as its lowest
value after the bias has settled and after reset release, in % of its final value, and the
common mode of ota1's virtual grounds as its highest value during the ramp and after release.

| Corner | Input | Mean error | Clocks at the rails after release | ota1 pair current, lowest | Virtual-ground common mode, highest |
|---|---|---|---|---|---|
| ss_cold | 0 | 0.056 % FS | 0 | 70.1 % / 99.8 % | 0.82 V / 0.60 V |
| ss_cold | +0.25 FS | 0.299 % FS | 13 | 70.6 % / 89.5 % | 0.82 V / 0.63 V |
| ff_cold | 0 | 0.014 % FS | 6 | 99.7 % / 99.7 % | 0.83 V / 0.60 V |
| ff_cold | +0.25 FS | 0.097 % FS | 8 | 90.1 % / 90.1 % | 0.80 V / 0.63 V |

ota1's input pair never turns off. At +0.25 FS the first integrator integrates the input while
reset holds the DACs at mid-scale and rails, and the loop leaves the rails within 13 clocks of
the release.

Solver tolerance (`make tolerance`): modulator_dc at +0.25 FS with reltol 1e-4 against the CI
decks' 2e-3 (the CI runs above). The mean moves by far less than the 0.1 % FS at which the
decks would be tightened, so they keep 2e-3.

| Corner | Mean code, reltol 2e-3 | Mean code, reltol 1e-4 | Difference |
|---|---|---|---|
| tt | 21.0079 | 21.0062 | 0.006 % FS |
| ff_cold | 20.9807 | 20.9712 | 0.034 % FS |

Mismatch (`make mismatch`): modulator_dc at tt and +0.25 FS with two fixed-seed mismatch
samples gave mean codes of 20.876 and 21.070 (errors of 0.44 and 0.25 % FS) against 21.008
without mismatch (0.028 % FS). The same target runs the comparator_offset and ota1_offset rows.

Crossed corners (`make crossed`): every block bench at eight crossings of process, supply,
temperature and R and C that the specification's ranges allow. Every row and block budget
holds at every crossing, the closest being ota1's common-mode gain of 67.5 dB at ff_hot and ota2's differential gain of 67.6 dB at
fs_hot. A first pass found both OTAs at 57 dB of gain at fs_hot (fs, 1.62 V, 70 C), which tying
their input pairs' wells to VDD mended (`doc/design_notes.rst`). The amplifier rows at fs_hot
and ff_hot stay in CI through `signoff/crossed.toml`. The table is in
`doc/notes/crossed_corners.rst`.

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
model's jitter input takes this definition.

## Sign-off

`signoff` is the project's sign-off tool and must be installed (it is on the machine image
at /usr/local/bin/signoff). It judges what the project builds against the locked limits:
`signoff/adc.toml` includes `signoff/adc.limits.toml` for the whole IP, and
`signoff/main_dac_array.toml` includes `signoff/main_dac_array.limits.toml` for the drawn
array, where DRC and LVS are judged too. `signoff/crossed.toml` is the project's own: it holds
the amplifier rows at the two crossed corners that once failed or came closest (fs_hot and
ff_hot), so CI guards the mend. Only a last line of `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failing item on `signoff/pending`, with its reason.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim, the model and the array layout, then runs the whole modulator at the typical corner at +0.25 FS from railed integrators and prints its codes; 28 minutes of wall time and 15 CPU-minutes in a fresh clone on 2026-12-21, with other simulations sharing the machine |
| `make test` | builds everything (logic, layout, generated cells), then `signoff run` on every configuration in `signoff/` (the CI command) |
| `make layout` | draws the main DAC array with Magic into `build/layout/main_dac_array.gds` |
| `make recovery` | the modulator at ff_cold from railed integrators, the four sign combinations of x1 and x2, zero input (CI reads the recovery in every modulator_dc run) |
| `make powerup` | the modulator from a 10 us supply ramp, reset released after the bias settles, at ss_cold and ff_cold, zero input and +0.25 FS |
| `make tolerance` | modulator_dc at tt and ff_cold, +0.25 FS, with reltol 1e-4 instead of 2e-3 |
| `make mismatch` | the comparator and ota1 offsets over 10 mismatch samples at tt, and modulator_dc at tt and +0.25 FS with two samples |
| `make crossed` | every block bench at the crossed corners of `benches/crossed_corners.toml`, outside CI, and the table of `doc/notes/crossed_corners.rst` |
| `make quantizer` | comparator offset over ten mismatch samples, quantizer thresholds and summing-node pole |
| `make noise` | the first integrator's noise run at the four corners |
| `make model-bin` | builds the real-number model and its testbench with Verilator into `build/model/obj/model_tb` |
| `make spectrum-test`, `make model-test`, `make measurement-test` | the spectral code's tests on synthetic tones, the model's and its scripts' tests, and the ngspice decks' shared measurements (`benches/measure/`) on decks with a known answer (all three in `make test`) |
| `make settled` | modulator_dc at ss_cold and +0.25 FS run on for 256 codes past its window, and the window's mean against the settled mean |
| `make tone-spectrum` | the whole modulator on transistors at ss_cold with a coherent -3 dBFS tone at 5625 Hz for 4096 codes, and the model on the same stimulus (several CPU-hours; outside CI) |
| `make curves` | the model at tt: SNDR against jitter for the split and the conventional loop, SNDR against level, the -3 dBFS record |
| `make plots` | `make curves`, a bias start-up run at the four corners, and the datasheet's PNGs (needs matplotlib from PyPI; outside CI) |
| `make logic-bench` | the logic's self-checking bench and reset test |
| `make flow` | the logic through the stock OpenROAD flow |

The tools come with the machine image: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Yosys, OpenROAD with its flow scripts, Magic, Netgen and the SKY130 kit in `$PDK_ROOT`.
`.ci/run` checks them, installs the Debian packages it needs, and calls `make test`.

## CI time by bench

From the clean-clone CI run of commit 97b10cc, on 8 cores that two other simulations and two
block searches shared for the whole run, where `signoff run` used 8 jobs. `make test` took
55.5 minutes of wall time and 199.5 CPU-minutes (user plus system time of `.ci/run`, as
`/usr/bin/time` reported it). The aim of at most 75 CPU-minutes on an idle machine is not met
and was not measured on an idle machine. The run times below come from the run folders' file
times, so on the shared machine they are wall times, longer than the CPU times.

| Bench | Runs | Longest run | Minutes of run time |
|---|---|---|---|
| modulator_dc from railed integrators, with the model agreement post script | 8 (4 corners x 2 inputs) | 27.0 min | 201.1 |
| model | 8 (4 corners x 2 samples) | 4.4 min | 26.1 |
| bias_startup | 4 | 4.8 min | 17.3 |
| int1_noise | 4 | 4.1 min | 15.2 |
| flow | 1 | 12.2 min | 12.2 |
| fault dac_driver_pullup_long (model bench again, 8 runs) | 1 | 11.4 min | 11.4 |
| bias_driver_loop | 4 | 2.7 min | 9.1 |
| comparator | 10 samples at tt | 0.9 min | 8.3 |
| bias_loop | 4 | 2.2 min | 7.8 |
| dac_ratio, dac_mismatch (both configurations), ota1_offset, ota1_loop, ota2_loop, crossed rows, logic, the other four faults | 75 | under 0.5 min | 6.2 |

The whole-modulator runs are the largest item, as before: they now take about 1.3 times the time
points of the earlier driver for the same clocks (2398 against 1880 over 31 clocks at tt), and
each averages 128 codes after 24 codes of recovery and settling. The eight separate railed runs
are gone, and the fast DAC fault now aims at a short bench. What remains to cut the total to
75 CPU-minutes is a cheaper whole-modulator run, which is open.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit a file (the two DAC cells are written by `scripts/gen_dac_cells.py`), among them the DAC unit driver and its retiming clock |
| `circuits/` | parents: integrators, summing node, quantizer, modulator top |
| `benches/` | ngspice decks, one a bench, their shared measurements (`benches/measure/`) and the crossed-corner configuration |
| `layout/` | the Magic script that draws the main DAC array, and the script of its PNG |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrapper |
| `model/` | the real-number model and its testbench, the block characterisation, the model bench, the DC agreement and tone-spectrum post scripts, the spectral code and the datasheet curves |
| `flow/` | the logic's OpenROAD flow set-up |
| `scripts/` | the logic and flow bench commands, the DAC cell generator, the crossed-corner table, the settled-mean reader |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | logic benches, planted faults (`tests/faults/`), the d_cosim smoke deck and the model's design-value parameters (`tests/cases/`), tests of the spectral code (`tests/spectrum/`), of the model (`tests/model/`) and of the decks' measurements and the settled-mean reader (`tests/measurements/`) |
| `doc/` | the datasheet with its plots and results table, design notes, design review, block notes, the layout PNG |
