Quantizer, summing node and bias
================================

The quantizer is seven comparators on the summing node ``sp``/``sn``, a res_high_po ladder of
six 10 kOhm segments (0.69 um wide) between ``vrefp`` and ``vrefn``, and a two-inverter clock
buffer. The ladder draws 2.5 uA from the references. Comparator k compares y = V(sp) - V(sn)
with tap (k) minus tap (6 - k), so its threshold is -150 + 50 k mV. The circuit carries wire
estimates of 40 fF on ``sp`` and ``sn``, 10 fF on each tap and output and 50 fF on the
buffered clock.

The summing node is the plan's network in res_high_po 0.69 um: Ra1 = 102.9 kOhm, Ra2 =
93.5 kOhm, Rz = 100 kOhm to ``vcm`` and Rs = 343 kOhm to ``vss`` on each side, 30 kOhm in
parallel, for the weights c1 = 0.5 and c2 = 0.55. Rs returns the fast DAC's 1.75 uA of common-mode current.

Comparator
----------

Each comparator is a static preamplifier followed by a StrongARM latch and an SR latch. The
low-Vt PMOS signal pair and reference pair (3/4 um each, 12 um2) share one source node and one
3 uA tail, with their bodies on that node, and drive two 436 kOhm res_high_po loads to ``vss``.
Sharing the tail makes the ratio of the two pairs' gm depend only on the difference of their
common modes, and ``sp``/``sn`` and the taps all sit at ``vcm``. A 1 pF MIM capacitor holds the
source node. The tail is three 1 uA units mirrored from a low-Vt diode on a 1.15 MOhm
res_high_po (0.35 um), so the bias follows ``vdd`` and the resistor corner.

The latch is a PMOS StrongARM with a 2/1 low-Vt input pair on the preamplifier outputs.
It evaluates while ``clk`` is high, through one internal inverter. Two half-size PMOS dummies
on the preamplifier outputs, with source and drain on the inverted clock, take back most of
the channel charge that the latch pair pulls at each edge. The latch outputs go through
inverters to a NAND SR latch, so ``outp`` and ``outn`` hold full swing for the whole period.

======================================== ==========================================
Item                                     Value (tt, range over the four corners)
======================================== ==========================================
Preamplifier gain                        2.68 (2.41 to 2.79), 5 to 8 % lower at +-150 mV
Preamplifier time constant               8.1 ns (6.1 to 10.2 ns)
Preamplifier output common mode          0.65 V (0.48 to 0.77 V)
Input capacitance, each input, 1 MHz     43 fF (38 to 47 fF)
Supply current at 2.56 MHz               4.2 uA (2.9 to 5.7 uA)
Decision time, 5 mV overdrive            1.9 ns (1.2 to 3.2 ns)
Poly resistor per comparator             2.0 mm of 0.35 um res_high_po
======================================== ==========================================

Gain, time constant and input capacitance come from hand runs (``.op`` and ``.ac`` with the
clock low), the rest from the bench. The preamplifier pole adds to the summing-node pole in
the loop delay.

Bias generator
--------------

The bias generator, its main DAC gate driver, its benches with their real loads and the
power-up runs are described in ``bias.rst``.

Testbenches
-----------

- ``benches/comparator.sp`` drives all four inputs through 30 kOhm. ``offset_mv`` comes from a
  bisection over a DC input between -50 and +50 mV. Each of its ten steps is a transient of four
  clocks after ``alterparam`` and ``reset``, and takes the fourth decision, so the result lies
  within 0.05 mV of the threshold. A last run then alternates +-5 mV about that offset for 16
  cycles. A run takes about 15 s, against about 4 minutes for the 800-clock ramp it replaces,
  and on four mismatch samples the two agreed within 0.03 mV. ``decision_ns`` runs from the
  50 % point of ``clk`` to ``outp`` crossing mid-supply. ``kickback_mv`` is the largest
  deviation of any of the four inputs from its value just before the edge, over a whole cycle.
  ``supply_ua`` is the mean supply current over 14 cycles.
- ``benches/quantizer.sp`` drives x1 and x2 through 200 Ohm as by the amplifiers. It takes the
  summer's gain from x to y (0.6125 at tt) from an operating point and scales its input steps
  by it, so its thresholds follow a change of the summing resistors. The fast
  DAC's common-mode current comes from current sources that the control section sets from a
  replica of Rs at 0.6 V, as the real DAC current follows the bias resistor. A 40 mV step of y
  during reset and one back during evaluation give ``summing_pole_ns`` (time to 63 %, the
  larger of the two). Then y ramps over +-8 mV around each threshold at 0.5 mV a cycle, and
  ``threshold_error_mv`` is the largest difference between y at the first high decision, less
  half a step, and (k - 3) / 3 of the reference span at the pins.
- ``benches/bias_loop.sp`` and ``benches/bias_startup.sp`` as described above. The start-up
  run ramps ``vdd`` in 10 us through 1 Ohm and runs to 150 us. The current is that of the
  reference resistor.

Both transient benches use Gear integration. The comparator bench runs at reltol 1e-5 with
steps up to 0.5 ns, and the quantizer bench at reltol 1e-4 with steps up to 1 ns. A check
against reltol 1e-5 and 0.1 ns steps moved the offset by less than 0.05 mV at 1e-5 and by
0.1 to 0.4 mV at 1e-4.

Problems met on the way
-----------------------

- **Kickback of a plain StrongARM.** The first comparator had the lvt signal and reference
  pairs inside the StrongARM. Behind 30 kOhm it kicked its inputs by 170 mV common mode and
  25 mV differential. In the quantizer, the summing node (30 kOhm, seven gates) and the ladder
  taps recovered at different rates, so the two pairs' gm differed during the decision. The
  +-100 mV thresholds read +-154 mV and the +-150 mV ones lay beyond +-180 mV. The pairs moved
  into a static preamplifier.
- **Wrong decisions from the solver.** With trapezoidal integration and 2 ns steps, 5 mV
  decisions repeated the previous result, and ringing on the SR outputs made a one-point
  glitch to 1.5 V that a measure counted as a decision. Gear integration, a tighter reltol and
  shorter steps fixed both.
- **Source node bootstrapped by the latch.** Behind 30 kOhm the input gates follow the shared
  source node, which the latch kicked through the pair's drain capacitance (32 mV at the
  inputs). A MIM capacitor on that node brought it to 4 mV. With the final latch, 0.45 pF
  still let 4 mV through at ff_cold, and 1 pF gives 2.2 mV.
- **Latch channel charge.** At reset the latch pair dumped its channel charge onto the
  preamplifier outputs (0.28 V dip), which reached the inputs as 4.3 mV at tt and 7 mV at
  ff_cold. Full-size antiphase dummies moved the dip to the start of evaluation. Half-size
  dummies balance the two edges better.
- **Mirror ratios by width.** A 6 um tail device copied 2.46 uA from a 2 um, 1 uA diode,
  because the models bin by width. Every ratio in the comparator and in bias_gen is now built
  from equal units. In bias_gen a 4 um device against an 8 um one had been 2.3 % off.
- **Memory through the SR latch.** With a larger lvt latch pair, one mismatch sample with a
  10 mV offset kept its previous decision against 26 mV at the preamplifier output. The NOR
  latch loaded ``la`` and ``lb`` according to its state, and the latch pair's gate
  capacitance divided down the preamplifier's differential at the start of evaluation.
  Inverters now isolate the SR latch (NAND). A standard-Vt latch pair, which matches 1.9
  times better, was tried too, but its gate sits near 0.6 V, so the pair stays low-Vt.
- **Options lost on reset.** ngspice's ``reset`` drops the options set in the control section,
  so the comparator bench's second run fell back to trapezoidal integration at reltol 1e-3 and
  decided against the input at ff_cold. The bench sets them again after ``reset``.
- **Decision test with mismatch.** A fixed +-5 mV test fails whenever a sample's offset
  exceeds 5 mV, and signoff voided those runs. The test now runs about the sample's own
  offset. The mismatch draw is kept across ``alterparam`` and ``reset``.
- **Fixed common-mode current in the quantizer bench.** A constant 1.75 uA lifted ``sp``/``sn``
  by 7.5 mV above the taps at ss_cold, where Rs is 14 % higher. Through the shared tail this
  scaled the thresholds by 4 % (6.3 mV at +-150 mV). The real fast DAC current follows the
  bias resistor, so the bench now scales its current from a replica of Rs.
- **bias_gen amplifier headroom.** The first version had an NMOS-input amplifier driving an
  NMOS follower. The amplifier's tail sat at 0.13 V (triode) and the follower needed 1.24 V on
  its gate. The lvt PMOS-input amplifier and the NMOS common-source driver replaced them.
- **bias_gen start-up.** A start-up that pulled the PMOS diode low started a relaxation
  oscillation, because the amplifier charged its 3.2 pF slowly. The current settled 14.5 us
  after the ramp at ss_cold. Lifting the driver gate instead settles within 0.5 us.
- **Model check at ss.** A 0.42/20 pfet_01v8 fails the model's parameter check at ss (Pclm
  negative). The start-up stack uses 0.5 um devices.
- **Bench loads.** Standard PMOS diodes sat 1.17 V below ``vdd``. The bench loads are low-Vt
  diodes, as in the amplifiers.

Results
-------

Final runs through ``signoff sim`` at the four corners (schematic, no mismatch):

============ ======= ============================================================
Bench        Corner  Figures
============ ======= ============================================================
comparator   tt      offset_mv 0.05, decision_ns 1.85, kickback_mv 1.44, supply_ua 4.24
comparator   ss_cold offset_mv 0.05, decision_ns 3.25, kickback_mv 0.85, supply_ua 2.92
comparator   ss_hot  offset_mv 0.05, decision_ns 2.89, kickback_mv 0.99, supply_ua 3.21
comparator   ff_cold offset_mv -0.05, decision_ns 1.21, kickback_mv 2.16, supply_ua 5.69
quantizer    tt      threshold_error_mv 0.28, summing_pole_ns 14.36
quantizer    ss_cold threshold_error_mv 0.23, summing_pole_ns 14.43
quantizer    ss_hot  threshold_error_mv 0.24, summing_pole_ns 15.65
quantizer    ff_cold threshold_error_mv 0.30, summing_pole_ns 13.05
bias_loop    tt      pm_deg 72.66, iref_ua 11.98
bias_loop    ss_cold pm_deg 74.25, iref_ua 10.75
bias_loop    ss_hot  pm_deg 75.87, iref_ua 10.36
bias_loop    ff_cold pm_deg 69.29, iref_ua 14.13
bias_startup tt      settle_us 0, iref_ua 11.98
bias_startup ss_cold settle_us 0.44, iref_ua 10.75
bias_startup ss_hot  settle_us 0.10, iref_ua 10.36
bias_startup ff_cold settle_us 0, iref_ua 14.13
============ ======= ============================================================

A settling time of 0 means the reference current was already within 1 % of its final value
when the ramp ended. The threshold error includes the 0.25 mV resolution of the ramp. The
comparator and quantizer rows were run again on 2026-12-20 with the bisection and with the
summer of c1 = 0.5 and c2 = 0.55. A nominal offset of +-0.05 mV is the bisection's resolution.

Mismatch
--------

The row ``comparator_offset`` in ``signoff/adc.toml`` judges the sigma of ``offset_mv`` over
10 fixed-seed samples at tt against the 10 mV budget. One run through ``make mismatch``
(2026-12-20, schematic, about 15 s a sample):

================== =========================================================
Figure             10 samples (tt)
================== =========================================================
offset_mv          1.90, 10.40, -6.01, -4.83, -2.88, 4.25, -3.76, -10.30,
                   -12.06, -0.73 (samples 1 to 10)
Offset spread      sigma 6.72 mV about a mean of -2.40 mV
decision_ns        1.77 to 1.99 (at +-5 mV about each sample's offset)
kickback_mv        1.31 to 1.52
supply_ua          4.05 to 4.47
================== =========================================================

The nominal offset is 0.05 mV, and an estimate from the device areas gives a sigma of about
7 mV (6.3 mV from the four pair devices, 2 to 3 mV from the latch), which the run matches. The
sigma of 4.65 mV recorded earlier does not repeat on the present cell. The 800-clock ramp,
run on samples 1 to 4 of the present cell, gave the same offsets as the bisection within
0.03 mV, so the difference lies in the version measured then and not in the method. An
earlier version (lvt latch pair, NOR SR latch) gave 6.9 mV.

Open points
-----------

- The quantizer bench has no fast DAC output capacitance on ``sp``/``sn`` (seven switch pairs).
- The preamplifier adds a pole of 6 to 10 ns in series with the summing node.
- The seven comparators draw 30 uA at tt and 40 uA at ff_cold, most of it static.
- The benches print ngspice's own measure lines next to the figures.
