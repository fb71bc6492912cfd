Bias generator
==============

``bias_gen`` makes every bias current of the modulator from ``vcm`` and one res_high_po
resistor of the same width and length as Rin, so the currents, and with them the DAC full
scale, follow 0.6 V / Rin over the corners. A low-Vt PMOS pair compares ``vcm`` with the top of
the 50 kOhm reference resistor and drives an NMOS common-source device into a low-Vt PMOS
diode (``pg``). Two 6 uA units of that diode feed the resistor, so Iref = ``vcm`` / 50 kOhm =
12 uA. A 3.2 pF MIM capacitor on the amplifier output sets the dominant pole, and a start-up
device lifts that output while the NMOS diode ``nd`` carries no current. One more 6 uA unit
feeds ``nd``, from which the amplifiers' and the fast DAC's currents are mirrored.

============ ============ ===========================================================
Output       Current      Load
============ ============ ===========================================================
``ib_ota1``  10 uA sink   ota1 bias diode (4 units of 8/2)
``ib_ota2``  5 uA sink    ota2 bias diode (2 units of 8/2)
``ib_fast``  3 uA sink    fast DAC reference, 7 integrator units wide
``ib_dac``   driven node  main DAC array: cascode gates, and 6 uA through its 25 kOhm
============ ============ ===========================================================

Main DAC gate driver
--------------------

The main DAC array's 42 unit stacks (28 units and the 14-unit reference) share one gate node,
``vbp``, with about 51,000 um2 of gate. ``vbp`` is reached only through the 25 kOhm resistor
between it and ``ib``. When ``ib`` was a plain 6 uA sink, the reference charged that gate alone,
with a small-signal time constant near 10 us, and the full scale came within 1 % only 66 to
77 us after the supply ramp (schematic array). In a hand run at tt even an ideal voltage source
on ``ib`` at the right value left the gate behind 25 kOhm and settled in about 22 us, so the
driver has to look through the resistor.

We therefore set the gate voltage from a replica. Seven DAC unit stacks in parallel, with the
same 8/19 devices and cascode, carry 3 uA into four 50 kOhm resistors matched to the reference
resistor. A small amplifier holds the top of those resistors at ``vcm`` by moving the replica
gate ``rv``, so the replica carries ``vcm`` / 200 kOhm and ``rv`` is the gate voltage at which a
DAC unit gives 3/7 uA. The driver amplifier then compares ``rv`` with an estimate of the array
gate and pulls ``ib`` with a 4 x 8/4 NMOS sink:

    ``ibs`` = V(``ib``) + 50 kOhm x (0.75 uA + I(sink) / 4)

With 6 uA in the array's reference the sink carries 9 uA, and ``ibs`` is exactly ``vbp``. Away
from it the estimate cancels two thirds of the 25 kOhm, so the array gate sees about 8 kOhm,
and the settling time constant drops to about 2 us. The copy of the sink is limited to 6 uA
(``xkc``): when the sink is pulled into triode at the start, its gate copy overstates its current,
and without the limit the estimate stayed above ``rv`` and the driver latched with ``ib`` at
ground. The driver's tails and sources hang on their own PMOS diode ``pb``, fed from ``nd``,
because on ``pg`` their gates cut the reference loop's phase margin from 69 to 53 deg at
ff_cold.

During the supply ramp, before the reference loop runs, the start-up node also drives a 1/1
NMOS on ``ib``, which pulls the DAC gate down while it would otherwise ride up with ``vdd``
through its own gate capacitance. The start-up node is weak at low ``vdd``, so this helps most at
the slow corners. Once the reference loop runs, near the end of the ramp, the replica gate slews
down within about 2 us and the driver pulls ``ib`` as far as 0.19 V below its final value (the
limit of the copy) until the estimate meets ``rv``.

The full scale now rests on the replica and on two amplifier offsets. An offset at the replica
amplifier moves the replica current by its ratio to 0.6 V (2 mV is 0.3 %). An offset at the
driver moves the array gate itself, and the DAC units turn it into 0.3 % to 0.7 % of full scale
per mV, so the driver pair is 16/8 (about 1.4 mV sigma for the pair, 0.4 % to 1 % of full
scale). No bench here draws these offsets yet. The replica stacks are copies with ``m`` and
share one mismatch draw.

Results
-------

``signoff sim signoff/adc.toml bias_startup`` and ``bias_loop`` at the four corners,
2026-12-20. ``bias_gen``, the amplifiers and the fast DAC are schematics. The main DAC array is
the extracted drawn array, which signoff/adc.toml puts into every run.

======== ========= ================ ============ ============ ======= =========
Corner   settle_us reference / main main FS (uA) error to     fast FS bias_pm
                   / fast (us)                   0.6 V / Rin  (uA)    (deg)
======== ========= ================ ============ ============ ======= =========
tt       14.8      3.1 / 14.8 / 5.5 11.94        -0.54 %      7.26    72.7
ss_cold  17.3      4.5 / 17.3 / 6.5 10.63        -1.22 %      6.20    74.2
ss_hot   17.8      4.6 / 17.8 / 7.0 10.29        -0.78 %      6.11    75.9
ff_cold  12.1      3.6 / 12.1 / 4.1 14.15        -0.02 %      8.81    69.3
======== ========= ================ ============ ============ ======= =========

The row limit is 20 us. With the plain 6 uA sink the same benches, with the schematic array,
read 65.8 us (tt), 67.9 us (ss_cold) and 76.7 us (ss_hot). The full scale was then 53 % to 73 %
low 20 us after the ramp, and its final errors were -0.46 % (tt), -1.85 % (ss_cold) and
-1.09 % (ss_hot).

``bias_gen`` draws 41.1 uA (tt), 34.8 uA (ss_cold), 34.3 uA (ss_hot) and 49.5 uA (ff_cold)
from its own supply pin (``bias_own_ua``), and its outputs sink 24 uA more at tt from the
amplifiers, the fast DAC and the array's reference. That is about 65 uA in all at tt and 78 uA
at ff_cold, against 46 uA and 55 uA before, so the block is now about 5 uA over its 60 uA
budget at tt. The supply row has room for it (0.344 mA against 0.7 mA). The replica (3 uA), its amplifier
(6 uA), the driver amplifier (3 uA), ``pb`` (3 uA) and the estimate (about 5 uA) are the
additions. The first integrator's noise is unchanged: ``int1_noise`` reads 12.16 uV rms at
ss_hot (limit 15), as before. Noise on the shared gate moves all 28 units together, which the
mid-scale bench sees as common mode.

Testbenches
-----------

``benches/bias_startup.sp`` and ``benches/bias_loop.sp`` load every output with its real
consumer. The main DAC array's 28 outputs go through their switch cells, 14 to each virtual
ground, and two sources hold the virtual grounds at 0.6 V. The fast DAC's summing-node and
second-integrator inputs are held at 0.6 V with three units selected to one side and four to
the other. ota1 and ota2 run at a gain of -4 about ``vcm`` (50 kOhm in, 200 kOhm with 2 pF back),
so their bias diodes and mirror gates are the real ones.

The start-up run ramps ``vdd`` in 10 us through 1 Ohm and runs to 70 us. It takes three
currents: the reference resistor's, the main DAC full scale (the sum of both virtual-ground
sources) and the fast DAC full scale (its four held inputs plus its own 320 kOhm sinks).
For each it finds the last time outside 1 % of the value at the end of the run, counted from
the end of the ramp, and ``settle_us`` is the largest of the three. ``main_fs_err_pct`` compares
the main full scale with 0.6 V over the reference resistor, which has Rin's geometry.
``bias_own_ua`` is the current ``bias_gen`` draws from its own supply pin. The currents it sinks
from its loads come on top (10, 5 and 3 uA at tt, and the array's 6 uA reference).

The loop run is unchanged: an AC source on ``vcm`` and x / ``vcm`` = T / (1 + T) give the loop gain
of the reference loop. The replica and driver loops have their own bench,
``benches/bias_driver_loop.sp``, described below.

Power-up of the whole modulator
-------------------------------

``benches/modulator_powerup.sp`` runs the whole modulator (``make powerup``) from a supply ramp.
It includes the modulator fixture and turns its DC supplies into 10 us ramps from 0 V with
``alter``, so the operating point is the unpowered one and both integrators start uncharged.
The input, ``vcm`` and the ladder references are present from the start. The
reset is held until 64.25 clocks (25.1 us) and released between clock edges. From there the
deck reads the codes as ``modulator_railed`` does, 64 clocks later, and prints:

- ``mean_error_pct``, the error of the mean of the 128 codes after the first 32, as in
  ``modulator_dc``,
- ``rail_clocks``, the clocks until the code leaves 0 and 28 for good, counted as in
  ``modulator_railed``,
- ``ota1_pair_min_bias_pct`` and ``ota1_pair_min_run_pct``, the smallest current of ota1's input
  pair from 5 us after the ramp and from the release, against its mean over the averaged codes,
- ``vg_cm_max_ramp`` and ``vg_cm_max_run``, the highest common mode of the first integrator's
  virtual grounds over the same spans (from the end of the ramp).

Runs of 2026-12-20, schematic with the extracted main DAC array:

======== ======= ============== =========== ================= ================== ========
Corner   dc_fs   mean error     rail_clocks pair minimum,     virtual-ground CM  pair
                 (% FS)                     after bias / run  max, ramp / run    (uA)
======== ======= ============== =========== ================= ================== ========
ss_cold  0       0.056          0           70 % / 100 %      0.82 / 0.60 V      8.9
ss_cold  +0.25   0.299          13          71 % / 89 %       0.82 / 0.63 V      8.9
ff_cold  0       0.014          6           100 % / 100 %     0.83 / 0.60 V      12.3
ff_cold  +0.25   0.097          8           90 % / 90 %       0.80 / 0.63 V      12.3
======== ======= ============== =========== ================= ================== ========

The codes settle as after a railed start. During the reset the DAC stays at code 14, so at
+0.25 FS the first integrator integrates the input for 15 us and rails, and the loop leaves
the rails 13 clocks (ss_cold) and 8 clocks (ff_cold) after the release. At zero input the code
swings once (14 11 4 3 11 19 23 23 20 16 13 at ss_cold) and then stays within 12 to 16.

ota1's input pair never turns off. The virtual grounds reach 0.82 V at ss_cold right at the end
of the ramp, while the bias is still starting, and from 5 us after the ramp the pair carries at
least 70 % of its running current. After the release the common mode stays within 0.63 V and
the pair carries at least 89 %.

Problems met on the way
-----------------------

- **Light bench loads.** The first benches loaded each output with one small diode, so the
  start-up run read 0.44 us at most while the real array took 66 to 77 us.
- **Ideal drive of ib is not enough.** In hand runs at tt an ideal source on ``ib`` at its final
  value, with the target known from the start, still settled 22 us after the ramp, because the
  gate sits behind 25 kOhm. A copy of the array with ``vbp`` driven directly settled in about
  1 us, so the units themselves are fast and the resistor is the limit.
- **Natural replica too slow.** A diode-connected replica has the units' own time constant
  (about 3.5 us) and starts from ``vdd`` like the array. The replica gate now has its own
  amplifier.
- **Replica loop ringing.** A replica that sensed its drain through the lev resistor and a
  capacitor rang at about 80 kHz. Sensing it across 200 kOhm to ground, with the 35 pF replica
  gate as the dominant pole, removed the ringing and made the replica current a resistor ratio.
- **Latch of the estimate.** See above: the sink's gate copy overstated its current in triode.
- **Mirror error in the estimate.** A limiter in series with the copy device only, and a fixed
  3 uA from a 2/2 device at a higher drain voltage, put ``vbp`` 5 mV off the replica (+2 % full
  scale). The limiter is now in both branches and the fixed current is smaller.
- **Phase margin of the reference loop.** See above: the driver moved to its own diode.
- **Driver offset.** The first driver pair (4/8) had about 2.7 mV of offset sigma, about 1 %
  of full scale on the DAC gate. It is now 16/8, which left the settling unchanged.
- **Supply ramp in the fixture.** An ``.if`` in the modulator fixture broke the kit's resistor
  parameters in ngspice 45. The power-up deck turns the fixture's DC supplies into ramps with
  ``alter`` instead, and the fixture only gained a ``reset_release`` parameter.

Replica and driver loop stability
---------------------------------

``benches/bias_driver_loop.sp`` measures the loop gain of the replica loop, of the driver loop
and, as a check, of the reference loop, with the loads of ``benches/bias_loads.spice``. All three
loops close inside the cell, and a series break would need a copy of the cell in the bench, so
we take each loop gain at its amplifier's output without breaking anything. One ``sp`` analysis
puts six ports, each behind 1 F, on ``x``, ``ng``, ``rd``, ``rv``, ``ibs`` and ``ao`` and returns
the closed-loop impedance matrix from a single operating point. A current into one of these
nodes drives the rest of the loop from that node alone, so ratios of the impedances give the
amplifier's gain from each input to its output and the transfer from the output back to that
input. The loop gain at the output (``ng``, ``rv`` or ``ao``, all gate nodes) is minus the sum of
their products over the inputs. Both driver inputs count, because ``rv`` follows ``ib_dac``
through the replica's cascode gate. At ``ao`` every path of the driver loop is therefore open,
while the replica loop stays closed. The method is exact when an amplifier's output depends
only on its input gates, so only the gate overlap capacitances are left out.

We compared the bench at the four corners with Middlebrook's double injection on a copy of the
cell whose gate was split (``xaip`` at ``x``, ``xr1`` at ``rd``, ``xmo`` and ``xmm`` at ``ao``),
with 1 GH in series and a port on each side. The phase margins agree within 0.06 deg and the DC
loop gains within 0.01 dB. A plain voltage break at the same gates reads high, because the
gate's capacitance leaves the driving node. It reads 0.7 to 1.9 deg high at ``x`` and ``rd``, and
12 to 15 deg high at ``ao``, where the sink gates sit beside ``xcao``.

Runs of 2026-12-20 through ``signoff sim`` (schematic, extracted main DAC array):

======== ====================== ====================== ===========================
Corner   replica loop gain,     driver loop gain,      reference margin, bench /
         crossover, margin      crossover, margin      split copy / ``bias_loop``
======== ====================== ====================== ===========================
tt       47.2 dB, 95 kHz, 63.3  58.9 dB, 591 kHz, 66.5 71.0 / 71.0 / 72.7 deg
ss_cold  48.6 dB, 82 kHz, 67.6  58.9 dB, 562 kHz, 66.9 73.1 / 73.0 / 74.2 deg
ss_hot   46.9 dB, 68 kHz, 68.0  58.3 dB, 431 kHz, 67.1 74.9 / 74.9 / 75.9 deg
ff_cold  45.1 dB, 115 kHz, 61.5 59.2 dB, 768 kHz, 65.5 67.3 / 67.2 / 69.3 deg
======== ====================== ====================== ===========================

Both loops keep at least 60 deg, and the replica loop at ff_cold comes closest with 61.5 deg.
Where the phase reaches -180 deg, every loop gain is -17.6 dB or lower. ``bias_loop`` reads the
reference margin 0.9 to 2.0 deg above this bench, as a voltage break at ``x`` does. The
operating point starts from node guesses for the reference loop and the amplifiers' first
stages, and Newton then converges directly at tt and ss_hot. At the cold corners gmin stepping
still runs. A run takes 10 to 21 s of CPU. The bench probes inner nets of ``bias_gen``, which a
drawn ``bias_gen`` must keep labelled.
