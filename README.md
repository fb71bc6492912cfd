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
             │            └── Ra1 85.7k ─┐ │            └── Ra2 73.5k ─┐
   main DAC: 28 x 0.43 uA │              │ └── fast DAC, integrator    │
   cascoded PMOS units,   │              │     branch (3.0 uA FS)      │
   DWA-selected, NRZ      │              └────────── sp/sn ────────────┘
   + 100k sinks           │                     │  ▲  Rz 194k to VCM, 343k sinks
             ▲                                  │  └── fast DAC, summing branch (3.5 uA FS)
             │                                  ▼
             │                   quantizer: 7 StrongARM comparators, ladder 6 x 25 mV
             │                                  │ therm[6:0], CLK rise
             │                                  ▼
   code = q + 2 q[n-1] + q[n-2]  ◄──  adc_logic (SystemVerilog): ones count, FIR,
   main_sel[27:0], fast_sel[6:0]      data-weighted averaging, retiming on CLK fall
```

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

## Results

Every figure below comes from `signoff` through the named run. "Schematic" means every
analog block as hand-written transistor netlists with estimated wire loads; no block is drawn
yet.

RESULTS_TABLE

## Sign-off

`signoff` is the project's sign-off tool and must be installed (it is on the machine image
at /usr/local/bin/signoff). It judges what the project builds against the locked limits in
`signoff/adc.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failing item on `signoff/pending`, with its reason.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim and runs the whole modulator at the typical corner at +0.25 FS, printing its codes |
| `make test` | builds everything, then `signoff run` on every configuration in `signoff/` (the CI command) |
| `make recovery` | the modulator at ff_cold from railed integrators, both signs, zero input |
| `make logic-bench` | the logic's self-checking bench and reset test |

The tools come with the machine image: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Yosys, OpenROAD with its flow scripts, Magic, Netgen and the SKY130 kit in `$PDK_ROOT`.
`.ci/run` checks them, installs the Debian packages it needs, and calls `make test`.

## CI time by bench

CI_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit a file |
| `circuits/` | parents: integrators, summing node, quantizer, modulator top |
| `benches/` | ngspice decks, one a bench |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrapper |
| `flow/` | the logic's OpenROAD flow set-up |
| `scripts/` | the logic bench and flow bench commands |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design notes, design review, block notes |
