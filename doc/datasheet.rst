oursplitloopadc datasheet
=========================

oursplitloopadc is a second-order continuous-time delta-sigma ADC for the acoustic channel of
a wearable body-sound monitor, on SKY130. It converts a 20 kHz band at 2.56 MS/s (oversampling
ratio 64) from a 1.8 V supply, with a full scale of 1.2 V peak-to-peak differential. The loop
filter is split between the analog integrators and a digital FIR with taps 1, 2, 1 in front of
the main feedback DAC. The main DAC therefore takes few and small steps, and the converter
keeps its SNDR with 2 ns rms of clock jitter, which lets the patch run it from its own
low-power oscillator.

The output is the FIR's exact 0-to-28 code at the clock rate. A DC input maps to a mean code
of 14 + 28 Vin / 1.2 V, so +0.3 V differential (+0.25 FS) gives 21. Decimation is left to the
chip.

Block diagram
-------------

::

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

The comparators decide on the rising clock edge. On the falling edge the logic counts the
ones of the thermometer code (q, 0 to 7), registers the FIR code and its unit selections, and a
latch at every DAC unit takes its selection 2.4 to 5.4 ns later (ff_cold to ss_cold) from a delayed copy of the
same edge, so the loop has half a clock of excess delay. Because each unit's two switch gates
are written by one clocked event with the sides swapped, a unit moves the same charge when it
turns on and when it turns off, whatever the logic's output delays. The main DAC feeds the FIR code into the first
integrator and selects its units by data-weighted averaging, which shapes their mismatch.
The fast DAC takes q directly. Its summing-node branch compensates the excess delay, and its
second branch into the second integrator restores the loop around the FIR's clock of delay.
The loop coefficients are c1 = 0.5 and c2 = 0.55 (summing weights of x1 and x2), k0 = 0.6
(fast DAC at the summing node) and kf2 = 2.5 (fast DAC into the second integrator), with both
integrator rates at one per clock. Every current is made from VCM across a res_high_po
resistor matched to Rin, so the DAC full scale follows 0.6 V / Rin over the corners.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - Differential input, 1.2 Vpp differential full scale (0 dBFS is a sine of 0.6 V
       differential peak), common mode VCM. Each side enters a 50 kOhm resistor to a virtual
       ground.
   * - VCM
     - input
     - 0.6 V reference from the chip: input and integrator common mode, and the bias reference
   * - VREFP, VREFN
     - input
     - Quantizer ladder reference, VCM + 75 mV and VCM - 75 mV
   * - CLK
     - input
     - 2.56 MHz, 1.8 V CMOS, 50 % duty, jitter as defined below
   * - RST_N
     - input
     - Logic reset, active low. It is asserted asynchronously and released on the falling
       clock edge. The code holds 14 for two falling edges after the release.
   * - CODE[4:0]
     - output
     - 0 to 28 at the clock rate, changes on the falling edge
   * - VDD, DVDD, VSS
     - supply
     - Analog and logic supplies, 1.62 to 1.98 V, and ground

The clock jitter is the rms deviation of each CLK edge from an ideal 2.56 MHz clock, with the
deviations independent from edge to edge (white time-interval error). The design holds its
SNDR row at 2 ns rms. Note that a free-running oscillator whose period jitter is white
accumulates it, and 2 ns of white period jitter already gives about -67 dBc of noise within
100 Hz of a 1 kHz tone. The clock source must therefore keep its accumulated edge deviation
within 2 ns rms over the longest period of the band (50 us).

A source resistance in front of INP and INN adds to Rin and lowers the gain, by 1 % for
500 Ohm a side. The benches drive the input, VCM and the references through 100 Ohm.

Operating conditions
--------------------

The limits hold from 1.62 to 1.98 V and from 0 to 70 C with no trim. Signoff judges the rows
at the four corners of ``signoff/adc.limits.toml``, except the few that the specification
states at the typical corner alone:

======== ======= ============= =========== =====================
Corner   Process VDD and DVDD  Temperature Resistors, capacitors
======== ======= ============= =========== =====================
tt       tt      1.80 V        27 C        typical
ss_cold  ss      1.62 V        0 C         high
ss_hot   ss      1.62 V        70 C        high
ff_cold  ff      1.98 V        0 C         low
======== ======= ============= =========== =====================

The bias needs up to 20 us after the supplies reach their range before the DAC full scale is
within 1 % (the bias_startup row). RST_N should be held low until then. Reset holds both DACs
at mid-scale without a clock, and the first codes after the release are those of a loop that
starts from whatever the integrators hold. From railed integrators or after an overload the
code leaves 0 and 28 within the clocks of the railed_recovery and model_recovery rows.

The amplifier rows are also held at two crossings of process, supply and temperature
(``signoff/crossed.toml``): fs_hot (fs, 1.62 V, 70 C) and ff_hot (ff, 1.62 V, 70 C, low R and
C). The full crossed set, run outside CI, is in ``doc/notes/crossed_corners.rst``.

Results
-------

The table is written by ``doc/results_table.py`` from the spec results of whole
``signoff run`` runs (``spec/values.csv`` and ``report.json`` of each configuration), and the
script fails if any row has no figure. Each row gives its worst figure over the corners,
conditions and mismatch samples, where that figure occurred, and what was simulated:

- model: the real-number SystemVerilog model with its parameters from the block runs at the
  same corner and mismatch sample,
- schematic: hand-written transistor netlists with estimated wire loads,
- extracted array: the drawn main DAC array, extracted (capacitance only),
- transistors, array extracted: every analog block as a schematic except the main DAC array,
  which enters as its extraction, with the logic inside ngspice through d_cosim,
- RTL and routed netlist: the logic's bench and the stock OpenROAD flow.

.. include:: results_table.rst

Definitions
-----------

SNDR is taken from a record of 2^15 codes after 512 settling clocks, with a coherent tone of
13 bins (1015.625 Hz, 78.125 Hz a bin) at -3 dBFS. The mean is removed from the codes, which
are then weighted by a periodic 4-term Blackman-Harris window. The signal is the nine bins around the tone, and
the noise and distortion are every other bin from bin 5 to bin 256 (390.6 Hz to 20 kHz). The
first four bins hold the window's spread of DC and are left out. The sndr row takes the record
with 2 ns rms clock jitter, the sample's DAC mismatch and the input-referred noise of the
first integrator from ``.noise``.

Dynamic range is the power of a full-scale sine over the in-band noise and distortion of a
record with a -60 dBFS tone at the same frequency, with 2 ns rms jitter, measured in the same
way. Peak SNDR is the larger SNDR of tones at -3 and -1 dBFS. Jitter loss is the
SNDR at -3 dBFS with no jitter less that with 2 ns rms. That stretch row is not met: the
split loop loses 1.1 to 9.2 dB over the corners and samples of the CI run, because with this
noise transfer function the main DAC's jitter still sets the floor near -81 dBFS. It is
printed and gates nothing.

The DC rows come from one transistor run per corner and input (+0.25 and -0.25 FS). Both
integrators start railed at 1.2 V differential against the input, the recovery is the clocks
until the code leaves 0 and 28 for good, and the mean is that of the codes registered at
falling edges 27 to 154 (codes 24 to 151 after reset), read as the time average of the code
over those 128 whole periods. The model runs the same input from the same railed state, with
neither jitter nor noise, and averages the same codes. A 128-code mean of a DC input moves by
up to about 0.3 % FS with the window's start, because the loop's idle pattern does not repeat
in 128 codes (Records, settled).

Supply current
--------------

The supply_current row is the mean current of VDD and DVDD while the modulator converts a DC
input at tt, with every analog block on transistors. The logic runs inside ngspice through
d_cosim and draws nothing there. Its share of DVDD is an OpenSTA estimate from the routed
netlist with simulated activity, because an ngspice run of the netlist of kit cells did not
reach its first time step in 25 minutes (``signoff/pending``, logic_current). The estimate and
the total at tt are listed under Records. The logic is a small share, so the total stays well
within the specification's 0.7 mA.

Plots
-----

.. figure:: spectrum.png

   Output spectrum of the model at tt with a -3 dBFS tone and 2 ns rms jitter (curves run).
   The level is that of a sine in each bin, so the tone reads -3 dBFS. Above the band the
   shaped quantization noise rises, and it falls again near fs/2, where the FIR has its
   zero. The main DAC takes this same code, so its steps carry little of the noise near
   fs/2, which clock jitter would otherwise fold into the band.

.. figure:: sndr_level.png

   SNDR against input level at tt, with no jitter and with 2 ns rms (curves run). At 0 dBFS
   the loop overloads.

.. figure:: sndr_jitter.png

   SNDR at -3 dBFS against clock jitter at tt for the split loop and for the conventional loop
   (curves run). The conventional loop is the same model with the FIR bypassed, so the main
   DAC takes four times the ones count straight from the quantizer.

.. figure:: powerup.png

   Error of the reference current and of the two DAC full-scale currents against their final
   values, from a 10 us supply ramp, at the four corners (bias run). The dotted line is the
   end of the ramp and the dashed line the 20 us limit of the bias_startup row. The main DAC
   is the slowest, because its 51,000 um2 of gate settles through the replica driver of
   ``doc/notes/bias.rst``.

``doc/plots.py`` makes the four PNGs from the run folders of the curves and bias runs::

    make plots

which runs ``make curves`` (the model_curves bench at tt into ``build/curves``), bias_startup
at the four corners into ``build/plots/bias``, and
``python3 doc/plots.py build/curves build/plots/bias``.

It also prints the jitter comparison that Records lists.

Model
-----

``model/oursplitloopadc_model.sv`` is a real-number model of the modulator for the chip's
top-level simulations. Between clock events the loop filter is linear, so the model carries
its state exactly from event to event with the matrix exponential of its state equations. It
holds:

- both integrators with single-pole amplifiers of finite DC gain and unity-gain frequency,
  each clipped at its measured output swing,
- the summing network with its pole, and the seven comparator thresholds with their offsets,
  sampled an aperture time ahead of the rising edge,
- the project's own ``adc_logic`` RTL (ones count, FIR, data-weighted averaging),
- the 28 main DAC unit currents and the fast DAC's seven summing and seven integrator branch
  currents, switching a DAC delay after the falling edge, with each main unit's own step times
  for turning on and for turning off and the fast DAC's two (the charge that a unit moves early
  or late against the mean delay lands on its integrator at the switching event),
- the first integrator's input-referred white and flicker noise and its input offset,
- clock jitter on every sampling and every DAC edge, with the definition given under Ports.

It leaves out amplifier slewing and distortion other than clipping, the DAC's output
impedance and switching glitches, the common-mode loops, supply noise and power-up, so its
SNDR does not include distortion from those sources. The model_agreement row compares its mean
code with that of the transistors in the same modulator_dc run at every corner.

``model/characterise.py`` makes the parameters at a corner and mismatch sample from the
project's block subcircuits: the resistors and capacitors, each OTA's gain, unity-gain
frequency and swing in its own loop, the DAC unit currents through the real bias, the
thresholds of the quantizer with its ladder, the comparator aperture, the step time of every
main DAC unit turning on and turning off and of one fast DAC unit, the noise
densities from ``.noise`` and the first integrator's offset. It writes one ``name value`` line
a parameter, in SI units, and a name that the file leaves out keeps the model's nominal value.
The model bench leaves the file of each corner and sample in its run folder. For example,
the nominal blocks at ss_hot, without mismatch, are characterised by::

    signoff sim signoff/adc.toml model --corner ss_hot --samples 0 --out build/model_ss_hot

which writes ``build/model_ss_hot/spec/model/ss_hot/params.txt``.

.. list-table:: Ports of oursplitloopadc_model
   :header-rows: 1
   :widths: 16 22 62

   * - Port
     - Type
     - Description
   * - ``vin``
     - input real
     - Differential input, V (INP minus INN)
   * - ``clk``
     - input logic
     - Ideal 2.56 MHz clock. Jitter is added inside from ``jitter_rms``, so the clock
       driven here must not carry it.
   * - ``rst_n``
     - input logic
     - Reset, active low, as RST_N
   * - ``jitter_rms``
     - input real
     - rms deviation of each edge, s (2e-9 for the specification's case, 0 for none)
   * - ``jitter_seed``
     - input int unsigned
     - Seed of the jitter sequence
   * - ``code``
     - output logic [4:0]
     - 0 to 28, changes on the falling edge

.. list-table:: Plusargs of the model
   :header-rows: 1
   :widths: 26 74

   * - Plusarg
     - Meaning
   * - ``+model_params=FILE``
     - parameters from ``characterise.py``, one ``name value`` a line
   * - ``+noise_seed=N``
     - seed of the input-referred noise
   * - ``+noise_on=0``
     - leaves the noise out, as in a transistor transient
   * - ``+x1_init=V``, ``+x2_init=V``
     - integrator outputs at the first clock edge, differential V
   * - ``+fir_bypass=1``
     - conventional loop for comparison, main DAC from four times the ones count
   * - ``+model_trace=FILE``
     - writes the loop states at every event

The model keeps its own ```timescale 1fs / 1fs`` and runs one clock edge behind the simulator's
time internally, which the code output does not show. It sees ``vin`` only at the clock edges
and takes it as linear in between, so the input must be band-limited well below the clock, as
the acoustic channel is. The project builds it with Verilator and ``rtl/adc_logic.sv``
(``make model-bin``, which keeps Verilator from unrolling the matrix loops). The testbench
``model/model_tb.sv`` shows its use: it drives a sine, a DC level or an overload burst
(``+clocks``, ``+amplitude_dbfs``, ``+frequency``, ``+dc_fs``, ``+burst_clocks``,
``+burst_dbfs``, ``+jitter_rms``, ``+jitter_seed``) and writes one code a line to ``+out``.

Changes from the dissertation
-----------------------------

The split loop filter comes from "Low Noise, Jitter Tolerant Continuous-Time Sigma-Delta
Modulator" (doctoral dissertation, Texas A&M University, 2016), chapter 4, a third-order
modulator in 40 nm at 500 MS/s for a 10 MHz LTE band. We carried the idea to an audio band on
SKY130 and changed the following.

.. list-table::
   :header-rows: 1
   :widths: 18 26 26 30

   * - Item
     - Dissertation
     - This design
     - Why
   * - Loop order
     - third order: an analog biquad and a first-order digital low-pass (section 4.2.2)
     - second order: two active-RC integrators with feedforward
     - At an oversampling ratio of 64 two integrators and 3 bits leave the quantization noise
       no higher than the jitter and thermal noise. A third amplifier would add noise and power, and
       the loop must stay stable over the kit's RC spread without the dissertation's
       capacitor trim.
   * - Digital filter
     - first-order recursive low-pass, output rounded to 6 bits (section 4.3.2)
     - FIR with taps 1, 2, 1, exact 0-to-28 output
     - No truncation error enters the feedback, where the main DAC would add it to the input
       unshaped. The FIR's zero at fs/2 removes the quantization noise there from the main
       DAC's steps.
   * - Quantizer
     - 4-bit flash
     - 3-bit flash, 7 StrongARM comparators
     - The FIR already gives the main DAC 29 levels. A 4-bit quantizer would need 15
       comparators on the summing node and a main DAC of 60 units.
   * - Feedback DACs
     - one main DAC split between two integrators by a current divider (section 4.3.4), and
       a fast DAC at the quantizer
     - a main DAC into the first integrator, and a fast DAC with a second branch into the
       second integrator
     - The FIR delays the main feedback by a clock, which a path around the quantizer alone
       cannot restore. In a behavioural study with the fast DAC at the summing node alone,
       the dynamic range fell short of 78 dB at the high-RC corner. The second branch takes
       the unfiltered code, so it restores a full second-order noise transfer function, and
       its jitter enters after the first integrator and is shaped.
   * - Main DAC unit selection
     - segmented, 3 binary and 3 unary bits, matched by sizing (section 4.3.3)
     - 28 unary units selected by data-weighted averaging
     - With fixed assignment a 0.2 % unit sigma leaves a quarter of mismatch draws below
       68 dB, because the main DAC's errors enter at the input unshaped.
   * - Band and rate
     - 10 MHz at 500 MS/s, 1.1 V
     - 20 kHz at 2.56 MS/s, 1.8 V
     - The acoustic channel of a body-sound monitor.

The dissertation reports about 10 dB more jitter tolerance than a conventional loop with a
similar loop filter, compared at an rms jitter of 1 % of the clock period (sections 4.2.2 and
4.4). Here 2 ns is 0.5 % of the 390.6 ns period and 4 ns is
1 %. The curves run compares the split loop with the same model and the FIR bypassed, from 0 to
12 ns. The SNDR difference at
2 ns and at 4 ns and the jitter at which each loop falls to 68 dB are listed under Records.
This design gains 10.1 dB at 2 ns and 12.1 dB at 4 ns (1 % of the period), close to the
dissertation's figure, and at the 68 dB of the sndr row the split loop tolerates about four
times the jitter of the conventional one (10.6 ns against 2.4 ns).

Records
-------

Every figure quoted above outside the results table comes from one of these runs. The curves,
bias and logic runs were made with ``make plots`` on the tree of commit 4cf247c (2026-12-20),
before the DAC units were retimed and before the model took each unit's switching times, so
the curves are those of the earlier driver and model; they were not run again on this tree.
The switching, settled and spectrum runs are of 2026-12-21, on the trees named with them.

.. list-table::
   :header-rows: 1
   :widths: 12 40 12 36

   * - Run
     - Command
     - Date
     - Figures
   * - curves
     - ``make curves`` (``signoff sim signoff/adc.toml model_curves --corner tt --out
       build/curves``), then ``python3 doc/plots.py build/curves build/plots/bias``
     - 2026-12-20
     - SNDR at -3 dBFS with 2 ns rms jitter: split loop 80.0 dB, conventional loop 69.9 dB,
       10.1 dB apart. At 4 ns: 75.8 dB and 63.7 dB, 12.1 dB apart. The conventional loop falls
       to 68 dB at 2.4 ns and the split loop at 10.6 ns (linear interpolation between the
       sweep's points, one record of one seed each). The spectrum, sndr_level and sndr_jitter
       plots.
   * - bias
     - ``signoff sim signoff/adc.toml bias_startup --corner tt,ss_cold,ss_hot,ff_cold -j 2
       --out build/plots/bias`` (part of ``make plots``)
     - 2026-12-20
     - Main DAC full scale within 1 % after 14.75 us (tt), 17.29 us (ss_cold), 17.79 us
       (ss_hot) and 12.10 us (ff_cold). The powerup plot.
   * - logic
     - ``make flow``, then OpenSTA on the routed netlist with simulated activity
       (``doc/notes/logic.rst``)
     - first cut
     - DVDD current of the logic 19.0 uA at 1.8 V (typical library) and 20.0 uA at 1.95 V
       (fast library). With the supply_current row of the results table, about 0.37 mA at tt.
   * - switching
     - ``signoff sim signoff/adc.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 2`` on this
       tree and on the tree of commit e7b7e4b (the earlier driver, its unit 0's two times
       given to every unit)
     - 2026-12-21
     - The before-and-after table of the README's DAC switching section: sndr 71.7 to 79.1 dB
       before and 77.2 to 81.2 dB after, second harmonic -72.9 to -85.0 dBc before and -86.4 to
       -98.5 dBc after.
   * - settled
     - ``make settled`` (``signoff sim signoff/adc.toml modulator_dc_long --corner ss_cold --at
       dc_fs=0.25 --at extra=256``), then ``scripts/settled_mean.py``
     - 2026-12-21
     - The CI window (codes 24 to 151) reads 21.0625 and the 256 codes after it 21.0781
       (0.056 % FS apart); windows starting between codes 12 and 200 read 21.000 to 21.086.
