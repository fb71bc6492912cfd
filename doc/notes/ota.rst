Integrator amplifiers
=====================

Both integrators use the same fully differential two-stage Miller amplifier. A low-Vt PMOS
pair at the 0.6 V common mode drives long NMOS loads, and each side has an NMOS common-source
second stage with a low-Vt PMOS current source. Miller capacitors with a res_high_po nulling
resistor compensate both stages. The output common mode is sensed by two 430 kOhm resistors
(with 53 fF across each) and compared with ``vcm`` by a small error pair, which steers one unit
of current into the tail of the input pair. We put the correction into the tail so that the
noise of the CMFB path stays common mode.

All PMOS current sources are built from one 8/2 low-Vt unit of 2.5 uA, mirrored from the
diode on ``ibias``. The diode sits 0.60 V (ff_cold) to 0.73 V (ss_cold) below ``vdd``.

=============================== ======================== ========================
Item                            ota1                     ota2
=============================== ======================== ========================
``ibias``                       10 uA, 4 units           5 uA, 2 units
Tail (fixed + CMFB)             7.5 + 2.5 uA             2.5 + 2.5 uA
Input pair                      160/3 a side             40/2 a side
First-stage loads               4 x 13/20 in series      4 x 6.5/20 in series
Second stage                    62 uA a side, 30/0.5     31 uA a side, 15/0.5
Rz, Cc                          3 kOhm, 0.70 pF          4 kOhm, 0.35 pF
Supply current (tt)             157 uA                   82 uA
Input capacitance, each input   1.24 pF (tt)             0.21 pF (tt)
Open-loop output resistance     60 kOhm a side           106 kOhm a side
=============================== ======================== ========================

The input capacitance is the gate capacitance of one pair device at the operating point. The
output resistance is the second stage and the sense resistor alone, without the integrator
load. For ota1 the load of about 80 kOhm a side (R2 and Ra1) sets most of the second-stage gain.

Integrators
-----------

``circuits/integrators.spice`` holds ``int1`` and ``int2`` with the ports of the plan. Their
resistors and capacitors sit in ``int1_rc`` and ``int2_rc``, so a testbench can reach the
amplifier pins through a probe and still use the same sizes. C1 is nine 29.3 um MIM units per
side (the kit's MIM generator stops at 30 um a side) and C2 two 21.93 um units. Rin is
res_high_po 1.41 um wide and R2 0.69 um wide. Each side carries wire estimates at the virtual
ground (40 fF and 30 fF) and at the output (120 fF and 50 fF, including the metal3 plate of the
MIM capacitors). In DM both stages are non-inverting integrators. A hand run at tt gave
x1/in = 20.0 at 10 kHz (-89.2 deg) and x2/x1 = 39.4 (-89.0 deg).

Loop benches
------------

``benches/ota1_loop.sp`` places ota1 in ``int1_rc`` and loads it with a complete ``int2`` and
the summing-node resistors (Ra1, Ra2 and 124 kOhm to VCM). ``benches/ota2_loop.sp`` places ota2
in ``int2_rc``, with x1 held at VCM by a stiff source and the same summing node. Both feed the
main DAC and fast DAC common-mode currents and their resistor sinks, and scale the bias and DAC
currents with a 50 kOhm reference resistor, as bias_gen will.

The differential loop gain comes from Middlebrook's double injection (a voltage and a current
test source, each run alone) at the amplifier input pins. The formula was checked on a
small circuit against the return ratio of its controlled source. ``dm_gain_db`` is the
amplifier gain from its pins to its outputs at 1 Hz with the real load, and ``gbw_mhz`` is the
frequency where that gain crosses 0 dB.

The common-mode loop is closed inside the cell, so it cannot be opened from the bench. We take
its return ratio at the gate of the sense device from two AC runs, one exciting the ``vcm``
pin and one injecting a common-mode current into the outputs, and probe the sense node and the
error-amplifier diode. This is exact at DC. At the crossover it was compared with an exact
double injection on a copy of the cell whose sense gate was split, at every corner:

========= ============================= =============================
Corner    ota1 CM margin, exact / bench ota2 CM margin, exact / bench
========= ============================= =============================
tt        72.4 / 72.8 deg               71.3 / 72.2 deg
ss_cold   74.0 / 74.3 deg               73.8 / 74.4 deg
ss_hot    73.7 / 74.1 deg               73.2 / 73.9 deg
ff_cold   70.0 / 70.6 deg               68.3 / 69.5 deg
========= ============================= =============================

So the bench reads the common-mode margin up to 1.2 deg high.

The integrators have no DC path, so the benches hold their operating points. ota1 gets 100 MOhm
across each C1. In the ota1 bench int2 has 1 mH from each virtual ground to VCM, which keeps x2
quiet below about 1 MHz. ota2 gets 1 GOhm across each C2. Each bench checks the operating point
and prints -999 for every figure when it is off, and -999 for any figure whose measure fails.

Results
-------

Final runs of both benches through ``signoff sim`` at the four corners (schematic):

========== ======= ========== ========= ========== ========= ======= =========
Bench      Corner  dm_gain_db dm_pm_deg cm_gain_db cm_pm_deg gbw_mhz supply_ua
========== ======= ========== ========= ========== ========= ======= =========
ota1_loop  tt      74.18      72.93     77.23      72.78     15.68   157.5
ota1_loop  ss_cold 75.35      79.58     79.44      74.25     13.54   138.8
ota1_loop  ss_hot  73.57      74.87     75.17      74.04     11.56   134.6
ota1_loop  ff_cold 74.13      68.36     77.64      70.61     21.33   187.6
ota2_loop  tt      69.75      85.06     81.33      72.17     16.22   82.5
ota2_loop  ss_cold 70.68      87.38     82.73      74.42     13.92   72.6
ota2_loop  ss_hot  69.11      85.56     79.09      73.90     11.92   70.5
ota2_loop  ff_cold 69.84      83.61     81.95      69.53     22.04   98.3
========== ======= ========== ========= ========== ========= ======= =========

The benches also log the loop gain where the phase reaches -180 deg. For the differential
loop it is -9.9 dB (ota1, ff_cold) or lower, and for the common-mode loop -21 dB or lower.
The output common mode sits between 0.589 V and 0.618 V.

Hand runs outside signoff, at the same corners:

- Gain with the outputs pushed to about +-0.6 V differential by a DC imbalance of the DAC
  currents: ota1 72.0 dB to 73.9 dB, ota2 68.1 dB to 69.5 dB.
- Input-referred noise of ota1, open loop with 80 kOhm loads (``.noise``, default solver):

  ========= ======== ========= ========== ============= ==================
  Corner    1 kHz    10 kHz    100 kHz    1/f corner    20 Hz to 20 kHz
  ========= ======== ========= ========== ============= ==================
  tt        30.9 nV  21.3 nV   19.6 nV    1.6 kHz       3.4 uV rms
  ss_cold   30.7 nV  20.6 nV   18.8 nV    1.8 kHz       3.3 uV rms
  ss_hot    33.8 nV  24.5 nV   22.9 nV    1.2 kHz       3.8 uV rms
  ff_cold   28.5 nV  19.0 nV   17.3 nV    1.8 kHz       3.0 uV rms
  ========= ======== ========= ========== ============= ==================

  Densities are per root hertz, differential. The corner is where the density reaches twice
  its 100 kHz value in power. The poly resistors inside the cell show thermal noise in the
  same run. ota2 at tt gives 61 nV at 1 kHz and 30 nV at 100 kHz.
- A 10 us supply and bias ramp brings both integrators to their common mode within about
  12 us (tt, ss_cold, ff_cold).

Open points
-----------

- The benches do not include the output capacitance of the DAC switches or the comparator
  load on the summing node.
- Rin is 1.41 um wide. The DAC full scale tracks Rin best if bias_gen's 50 kOhm resistor has
  the same width.
- The CMFB tail source has only 0.25 V of Vsd at ss_cold.
- No mismatch run was made on the amplifiers.
