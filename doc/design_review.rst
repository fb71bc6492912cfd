Design review
=============

The plan was reviewed before circuit work by reviewers who had only the
specification and the plan. A second reading of the plan added two cases
(R1 and R2), the review of the first cut on transistors added R3 to R7
and the smaller findings S4 to S7, and the review of the complete design added R8 to R10 and S8
and S9. Each row gives the failing case, its severity, what was done and
the run that covers it. A finding whose part is not built yet says so, and its
part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Fixed thermometer assignment of the 28 main DAC units at 0.2 % unit
       sigma leaves a quarter of mismatch draws below 68 dB SNDR.
     - serious
     - Data-weighted averaging in ``rtl/adc_logic.sv``: a pointer that moves
       on by the code, modulo 28, after the FIR.
     - ``logic`` bench (RTL against an independent reference model of the
       pointer and selection, random cycles), and the ``sndr`` row on the
       model, which runs the real RTL with the 28 unit currents of each
       mismatch sample on the extracted array.
   * - 2
     - A standard PMOS needs about 1.1 V of gate drive at ss_cold and cannot
       bias at the 0.6 V common mode on 1.62 V.
     - serious
     - Every PMOS at the common mode is ``pfet_01v8_lvt``. The main DAC
       sources and cascodes are low-Vt as well, because a standard source
       at 0.43 uA left its bias pin at 0.12 V at ss_cold (see
       ``doc/design_notes.rst``).
     - ``ota1_loop``, ``ota2_loop`` and ``modulator_dc`` at ss_cold and
       ss_hot.
   * - 3
     - The noise budget left out the DAC sources and the sinks' flicker.
     - serious
     - Rin = 50 kOhm, res_high_po sinks of 100 kOhm, DAC sources in the
       budget.
     - Row ``int1_noise`` (at most 15 uV rms): ``.noise`` of the first
       integrator with its DAC, sinks and bias, input-referred over 20 Hz to
       20 kHz, every corner (9.4 to 12.2 uV rms). The model bench takes the
       noise density of its own ``.noise`` run at each corner and sample into
       the ``dynamic_range`` row.
   * - 4
     - Sixteen whole-modulator runs at 15 minutes each use the whole CI aim.
     - serious
     - Runs start near steady operation, settle 16 clocks, save five code
       nodes and two supply currents, and use KLU with the bridges'
       truncation tolerance restored.
     - CI time table in the README: 6.5 minutes a DC run at ss_cold, 7.9 at
       ff_cold, with six runs in parallel.
   * - 5
     - Comparator input capacitance with 40 kOhm at the summing node gives a
       32 ns pole.
     - serious
     - Summing network at 30 kOhm. The comparator puts its input pairs in a
       static preamplifier, so the summing node sees small static gates.
     - ``make quantizer``: the ``comparator`` bench (offset in each of ten
       mismatch samples, kickback, decision time) and the ``quantizer`` bench
       (``summing_pole_ns``, 13 to 16 ns). Results are in
       ``doc/notes/quantizer.rst``. No CI row holds them, because a
       comparator run takes about three minutes.
   * - 6
     - The first coefficients locked into a railed oscillation at the low-RC
       corner and never recovered.
     - serious
     - Coefficients with a largest noise transfer gain below 3
       (c1 = 0.6, c2 = 0.7, k0 = 0.6, kf2 = 2.0), built into the summing and
       fast DAC currents.
     - ``make recovery``: the modulator on transistors at ff_cold from railed
       integrators with zero input. These coefficients still locked at
       ff_cold on transistors, which R3 fixes.
   * - 7
     - The supply figure mixed the flow's power report with the DC bench.
     - moderate
     - ``modulator_dc`` prints the VDD and DVDD current of everything on
       transistors. The logic inside d_cosim draws none.
     - ``supply_current`` row.
   * - 8
     - The DAC unit sigma was designed at the limit, so 40 % of seed sets
       would fail.
     - serious
     - Units designed for about 0.1 %: eight stacked low-Vt devices of
       8/19 um each (1216 um2).
     - ``dac_unit_sigma`` row (ten mismatch samples, schematic until the array
       is drawn).
   * - S1
     - RC product reaches 1.31 at ss_hot.
     - minor
     - Coefficients checked at 1.31 in the behavioural study.
     - Model rows at ss_hot (``sndr``, ``dynamic_range``, ``model_recovery``).
   * - S2
     - pfet models stop at L = 20 um.
     - minor
     - DAC units are series stacks of separate instances.
     - ``dac_mismatch`` bench.
   * - S3
     - Fast DAC matching of 3 % costs 8 dB.
     - minor
     - Fast DAC units of 76 um2 (integrator branch), about 0.4 %.
     - The model, which takes the seven fast DAC unit currents of each
       mismatch sample.
   * - R1
     - No run shows that the real loop recovers from railed integrators at
       every corner.
     - serious
     - A transistor run from railed integrators, both signs, must reach the
       correct mean code.
     - Rows ``railed_recovery`` (at most 32 clocks) and ``railed_mean`` (at
       most 2 % FS) of ``signoff/adc.toml``, both rails at every corner. The
       case holds on transistors: at ff_cold from the negative rail one run
       locked into a 10-clock railed cycle. The row is missed and pending.
       The model repeats the railed starts and a +2 dBFS burst at every
       corner and sample in row ``model_recovery``.
   * - R2
     - The 2 ns jitter is not defined. White period jitter of 2 ns
       accumulates and gives -67 dBc near a 1 kHz tone at 100 Hz offset.
     - serious
     - The 2 ns is defined as the rms deviation of each clock edge from an
       ideal clock, independent from edge to edge (README, Ports). The
       clock source must keep its accumulated jitter within that figure over
       the band's longest period.
     - The model's jitter input, which draws each edge's deviation
       independently (``sndr``, ``jitter_loss``).
   * - R3
     - The loop locked into a railed cycle (codes 0 0 0 7 21 28 28 28 21 7)
       at ff_cold from railed integrators. At low effective quantizer gain
       the damping falls to zero near RC 0.70 with ideal blocks, and the real
       delays move that boundary above 0.73.
     - serious
     - Coefficients c1 0.5, c2 0.55, k0 0.6, kf2 2.5: Ra1 102.9k, Ra2 93.5k,
       Rz 100k (node still 30k), second fast DAC branch 0.536 uA a unit.
     - Rows ``railed_recovery`` and ``railed_mean`` at every corner and both
       rails, and ``make recovery`` from the four sign combinations at
       ff_cold (5 clocks each, README).
   * - R4
     - The main DAC's full scale settled 55 to 76 us after power-up, because
       its 0.4 nF gate hung on the 6 uA reference, and the bias benches
       loaded ``ib_dac`` with one small diode.
     - serious
     - The main DAC gate is set from a replica of seven DAC units held at
       vcm / 200 kOhm, and a driver pulls ``ib_dac`` until the array's gate
       matches it, looking through the array's 25 kOhm level shift. The bias
       benches carry the main DAC array, the fast DAC and both OTAs. The
       slowest of the reference, main and fast full-scale currents is within
       1 % after 12.1 to 17.8 us (was 66 to 77 us).
     - Rows ``bias_startup`` and ``bias_pm`` with the real arrays and OTA
       diodes as loads, every corner, and ``make powerup`` (README).
   * - R5
     - The first integrator's input common mode has no active control, and a
       common-mode step can starve ota1's low-Vt pair.
     - moderate
     - Shown rather than mended: from a 10 us supply ramp at ss_cold and
       ff_cold the pair's current never fell below 70 % of its final value
       once the bias had settled (ss_cold), and the virtual grounds'
       common mode stayed at or below 0.63 V after reset release.
     - ``make powerup`` at ss_cold and ff_cold (README), and the railed rows.
   * - R6
     - CI time on a 2-core machine.
     - moderate
     - The agreement is judged inside ``modulator_dc`` (later, by its post
       script), the planted faults aim at short benches, and the comparator
       offset is found by bisection in a short run.
     - README CI table (CPU-minutes by bench, total within 120).
   * - R7
     - reltol = 2e-3 could move the DC mean by a fifth of the 1 % agreement
       limit.
     - moderate
     - Measured, no change needed: with reltol 1e-4 the mean moved by
       0.006 % FS at tt and 0.034 % FS at ff_cold (+0.25 FS), below the
       0.1 % FS that would tighten the CI decks.
     - ``make tolerance`` (README).
   * - R8
     - The model averaged the main DAC unit's two switching directions into one delay. The
       old driver stepped a unit 0.21 ns later one way than the other at ss_cold, which cost
       7 dB of SNDR (second harmonic near -71 dBc) that no CI row could see.
     - serious
     - Each unit's gates are now written by a clocked latch at the unit (``cells/dac_driver.spice``)
       from a delayed copy of the falling edge (``cells/dac_clock.spice``), so both directions are
       one event with the sides swapped. The characterisation steps every main unit both ways
       and one fast unit, and the model applies each unit's two times as charge at the
       switching event. Without mismatch the directions differ by under 3 ps at every corner.
       With mismatch the array's mean difference reaches 39 ps at ss_cold (-86.4 dBc on the
       model against the -90 dBc budget, on ``signoff/pending``).
     - ``sndr`` at every corner and both samples with the per-unit times (77.2 dB worst), the
       planted fault ``dac_driver_pullup_long``, and the before-and-after table in the README.
   * - R9
     - The DC rows and the model agreement were read inside the start transient, so the
       0.81 % FS disagreement at ss_cold was start-up, not a missing mechanism.
     - serious
     - Both integrators now start railed against the input, and the 128 codes are averaged
       from the 27th falling edge, after the recovery and the virtual grounds' common-mode
       transient. The model starts from the same railed state and averages the same codes.
     - ``dc_mean``, ``model_agreement`` and ``railed_recovery`` in one ``modulator_dc`` run per
       corner and input, and the 412-clock run of ``make settled`` at ss_cold (README).
   * - R10
     - The replica gate amplifier's loop in bias_gen reads 57.8 to 59.2 deg at 1.98 V and 0 C
       with high R and C (tt, ff, sf, fs); the locked ff_cold corner pairs ff with low R and C.
       The replica's rd sits 1.8 to 3.9 mV above vcm.
     - moderate
     - Not done in this tree. A compensated replica amplifier was being designed and was not
       run through CI, so it is left out; the item stands on ``signoff/pending``.
     - ``replica_pm`` at the four locked corners (61.5 deg worst), and the pending row.
   * - S4
     - The logic's reset state (code 14 with q1 = q2 = 4) was not a state of
       the FIR, so the first code after reset stepped by 2.
     - minor
     - Reset history q1 = 4, q2 = 3, an FIR output of 14 for the alternating
       4, 3, 4 of a zero input.
     - ``logic`` bench (reference model and Icarus reset test, both with the
       new reset state).
   * - S5
     - The main DAC switch comment said triode; it drops 55 mV at ss_cold in
       moderate inversion.
     - minor
     - Comment corrected. The unit current stays flat up to a virtual ground
       of 1.0 V at ss_cold.
     - ``dac_mismatch`` and the DC rows.
   * - S6
     - ``ota1_loop`` copied the summing network's values.
     - minor
     - Both OTA loop benches include ``circuits/summer.spice`` and the real
       ``fast_dac`` cell.
     - ``ota1_loop`` and ``ota2_loop`` rows.
   * - S7
     - d_cosim reports a few time reversals of about 50 ps a run.
     - minor
     - None needed at 2.56 MHz.
     - Every modulator run's log.
   * - S8
     - ota1_offset's operating point converged only through ngspice's transient fallback
       at tt, and gave a false operating point (999) at ss_cold and ss_hot.
     - minor
     - The bench's 50 kOhm feedback resistors became differential-only feedback, so Rin and the
       DAC current set the pins' common mode, with reltol 1e-5. No run of 10 samples at the four
       corners needs the fallback (3 sigma 1.42 to 1.44 mV).
     - ``ota1_offset`` row.
   * - S9
     - The decks' own measurements had no test on a signal with a known answer, and the logic's
       supply current is an OpenSTA estimate.
     - minor
     - The measurements moved into ``benches/measure/``, shared by the decks and 57 tests in
       ``tests/measurements`` (known answers, planted wrong variants, missing and garbled
       inputs). The logic current stays an estimate on ``signoff/pending``.
     - ``make measurement-test`` in ``make test``.
