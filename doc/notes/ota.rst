Integrator amplifiers
=====================

Both integrators use the same fully differential two-stage Miller amplifier. A low-Vt PMOS
pair at the 0.6 V common mode drives long NMOS loads, and each side has an NMOS common-source
second stage with a low-Vt PMOS current source. Miller capacitors with a res_high_po nulling
resistor compensate both stages. The output common mode is sensed by two 430 kOhm resistors
(with 53 fF across each) and compared with ``vcm`` by a small error pair, which steers one unit
of current into the tail of the input pair. We put the correction into the tail so that the
noise of the CMFB path stays common mode.

The wells of both input pairs are tied to ``vdd`` rather than to the tail. The pair's drains sit
at the second stage's gate voltage, so the pair's Vds is its own Vsg plus 0.6 V less the Vgs of
the second-stage NMOS. At fs_hot the low-Vt PMOS threshold falls to 0.22 V while the NMOS one
stays near 0.61 V. With the wells on the tail that left the pair 0.16 V of Vds, and ota1 only
57.2 dB of gain. With the wells on ``vdd`` the body effect raises the pair's threshold, most
where the tail sits lowest, so the tail rises by 0.14 V at fs_hot, 0.13 V at tt and 0.08 V at
ss_cold. The pair then keeps at least 0.30 V of Vds at every corner and crossing (ota1,
fs_hot), and its output conductance there falls from 3.4 uS to 0.72 uS. The tail sources keep
at least 0.31 V of Vsd (ss_lowrc), against a Vdsat of 0.14 V. Noise and offset hardly move,
and the input capacitance falls by about a fifth. The crossover rose a little, and the margins
rose by 0.5 to 7 deg. Supply noise on the wells reaches the pair as a common-mode signal, like
that of the tail sources.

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
Input capacitance, each input   1.02 pF (tt)             0.17 pF (tt)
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

``benches/ota1_loop.sp`` places ota1 in ``int1_rc`` and loads it with a complete ``int2``, the
``summer`` of ``circuits/summer.spice`` and the ``fast_dac`` cell. ``benches/ota2_loop.sp``
places ota2 in ``int2_rc``, with x1 held near VCM by a stiff source, and the same summer and
fast DAC. The benches take every size from the circuits and cells, so a change of the loop
coefficients reaches them without an edit. The main DAC's common-mode current comes from two
bench sources into the ``main_dac_sink`` cell. The bias currents, including the 3 uA into the
fast DAC's ``ib`` pin, scale with a 50 kOhm reference resistor, as bias_gen's do.

The fast DAC's selects are tied to the reset code (``fast_sel`` = 0001111, four of seven units
on), so half a unit (0.27 uA at tt) of differential current enters vg2 and about 0.25 uA the
summing node. In the ota1 bench the inductors at vg2 take it. In the ota2 bench it would rail
x2 through the 1 GOhm hold, so a servo sets the DC difference of x1 that returns the current
through R2, as the first integrator does in the modulator. It holds x1 at about 108 mV
differential and x2 within 1.1 mV of balance, and with a time constant of 1e9 s it is open in
every AC run.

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
That comparison was made with the pair's wells on the tail and has not been repeated since.

The integrators have no DC path, so the benches hold their operating points. ota1 gets 100 MOhm
across each C1. In the ota1 bench int2 has 1 mH from each virtual ground to VCM, which keeps x2
quiet below about 1 MHz. ota2 gets 1 GOhm across each C2. Each bench checks the operating point
and prints -999 for every figure when it is off, and -999 for any figure whose measure fails.

Results
-------

Runs of both benches through ``signoff sim`` at the four corners on 2026-12-20, with the summer
of c1 = 0.5 and c2 = 0.55 and the fast DAC cell of 0.5357 uA units (schematic):

========== ======= ========== ========= ========== ========= ======= =========
Bench      Corner  dm_gain_db dm_pm_deg cm_gain_db cm_pm_deg gbw_mhz supply_ua
========== ======= ========== ========= ========== ========= ======= =========
ota1_loop  tt      75.07      77.25     77.45      78.51     16.77   157.5
ota1_loop  ss_cold 75.45      81.83     79.76      78.18     14.11   138.8
ota1_loop  ss_hot  74.36      77.88     75.41      78.70     12.08   134.7
ota1_loop  ff_cold 75.55      74.67     77.89      77.38     23.47   187.7
ota2_loop  tt      70.79      86.20     81.78      75.55     17.23   82.5
ota2_loop  ss_cold 71.13      88.13     82.93      76.77     14.43   72.7
ota2_loop  ss_hot  70.06      86.40     79.50      76.59     12.36   70.5
ota2_loop  ff_cold 71.31      85.15     82.43      73.60     24.20   98.3
========== ======= ========== ========= ========== ========= ======= =========

The rows ask for 60 dB and 60 deg, and the budget is 66 dB and 65 deg. With the wells on the
tail the same benches gave 73.6 dB to 75.4 dB (ota1) and 69.5 dB to 71.1 dB (ota2), and margins
2 to 6 deg lower. At the crossings of ``crossed_corners.rst`` both amplifiers now meet every
row and budget. The lowest figures there are 71.0 dB (ota1, fs_hot) and 67.6 dB (ota2, fs_hot)
of gain, 67.9 deg of differential margin and 67.5 dB of common-mode gain (ota1, ff_hot).

The benches also log the loop gain where the phase reaches -180 deg. For the differential
loop it is -11.4 dB (ota1, ff_cold) or lower, and for the common-mode loop -25 dB or lower.
The output common mode sits between 0.595 V and 0.625 V (ss_cold, ota1), about 7 mV higher
than with the wells on the tail, because the fixed tail units now deliver slightly less
current and the CMFB unit makes up the rest.

Hand runs outside signoff, at the same corners:

- Gain with the outputs pushed to about +-0.6 V differential by a DC test current into the
  amplifier pins (ota1, 5 nA, 5.6 nA at fs_hot and ff_hot) or by a servo target of +-0.6 V on
  x2 (ota2): ota1 73.0 dB to 74.4 dB, ota2 69.2 dB to 70.4 dB at the four corners, and at worst
  69.6 dB (ota1) and 66.5 dB (ota2), both at fs_hot, at the crossings.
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
  same run. ota2 at tt gives 61 nV at 1 kHz and 30 nV at 100 kHz. The noise table was made
  with the wells on the tail. The int1_noise row at ss_hot reads 12.16 uV rms with the wells
  on ``vdd`` against 12.22 uV rms before (2026-12-20, schematic).
- A 10 us supply and bias ramp brings both integrators to their common mode within about
  12 us (tt, ss_cold, ff_cold).

Offset
------

The first integrator's input-referred offset enters the converter's DC error one to one,
because the loop holds ota1's pins at its offset and the input sees it in series with Rin.
The dc_mean row allows 2 % FS, which is 24 mV at the input (FS is 1.2 V differential, so
1 % FS is 12 mV). The worst schematic error without mismatch is 0.62 % FS (ss_hot, -0.25 FS),
which leaves 1.38 % FS for mismatch: ota1's offset, the mismatch of Rin and of the main DAC
sinks, and the main DAC's gain. We give ota1 0.5 % FS, 6 mV, and leave 0.88 % FS to the rest.
The offsets of ota2 and of the comparators are divided by ota1's gain at DC.

``benches/ota1_offset.sp`` runs one operating point of ota1 in ``int1_rc`` with 50 kOhm across
each C1, the main DAC common-mode current into ``main_dac_sink`` and, as its load, ``int2_rc``
and the summer with vg2 and x2 held at VCM and the fast DAC at its reset code. The feedback
keeps x1 within a few times the offset, and ``offset_mv`` is the difference of the amplifier
pins, which is the offset less x1 over the DC gain (about 5000). The row ``ota1_offset`` judges
the mean plus and minus three sigma of 10 fixed-seed samples at tt against +-6 mV. Ten samples
bound the largest offset of a population poorly, while three sigma about the mean is a yield
figure, and the two-sided limit also catches a shifted mean.

One run of the row (``signoff sim signoff/adc.toml ota1_offset --corner tt``, 2026-12-20,
schematic, about 1 s a sample):

================ ======================================================================
Figure           10 samples (tt)
================ ======================================================================
offset_mv        -0.33, -0.43, -0.18, 0.39, -0.23, 0.14, 0.94, 0.27, 0.52, -0.34
                 (samples 1 to 10)
Spread           mean 0.07 mV, sigma 0.45 mV, mean +- 3 sigma from -1.28 to 1.43 mV
cm_error_mv      -43.9 to 29.1, sigma 22 mV
================ ======================================================================

The offset is about a quarter of the budget. A whole-modulator check (``make mismatch``, the
modulator_dc bench at tt and +0.25 FS with two fixed-seed samples, 2026-12-20, schematic) gave
mean codes of 20.838 and 21.126 against 21.029 without mismatch, which are errors of 0.58 and
0.45 % FS against 0.10 % FS. ota1's offset accounts for less than 0.1 % FS of that, so most of
it comes from the other mismatch (Rin, the sinks, the DACs). In these two samples it stays
within the remaining 0.88 % FS, but two samples say little about its spread.

The output common mode moves much more than the offset does, because the CMFB error pair is
small. At -44 mV (sample 1) it comes close to the +-50 mV window of the loop benches, so the
offset deck allows +-150 mV. It costs x1 swing on one
side, and the railed runs are the place to show whether that matters.

Open points
-----------

- The benches do not include the main DAC switches' output capacitance or the comparator
  load on the summing node. The fast DAC's switches are in, as part of its cell.
- Rin is 1.41 um wide. The DAC full scale tracks Rin best if bias_gen's 50 kOhm resistor has
  the same width.
- The CMFB tail source has only 0.25 V of Vsd at ss_cold.
- Mismatch was run on ota1's offset only (see Offset). ota2's offset is divided by ota1's gain
  at DC and needs no row.
