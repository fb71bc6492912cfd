Design notes
============

Each entry is a design failure met on the way, with its cause and the fix. Block descriptions
and result tables are in ``doc/notes/``.

Main DAC
--------

**Bias pin at 0.12 V.** The first unit was a standard pfet_01v8 stack at gm/Id of about 5
(7/76 um). Its source-gate voltage at 0.43 uA is 1.42 V at tt and 1.46 V at ss_cold (DC sweep),
so the diode of the reference left the bias_gen sink about 0.16 V at 1.62 V, with the cascode
bias below ground. The sources and cascodes became pfet_01v8_lvt. A low-Vt stack of
8 x 8/19 um needs 1.13 V at ss_cold and leaves the sink pin at 0.32 V.

**Matching against area.** A wider, shorter standard stack at the same area matched worse
than expected: 14/76 um gave 0.137 % and 7/114 um gave 0.101 % (three seeds at tt, 28 units).
Lower gm/Id helps more than area in this kit's mismatch model. The low-Vt 8/152 um unit gives
0.09 % at tt and 0.11 % at ss_cold, which leaves margin to the 0.2 % limit for the ten-sample
statistic.

Modulator benches
-----------------

**Fifteen seconds a clock.** The first DC run took 15 s of CPU per clock, about 37 minutes for
the 149 clocks. ngspice's default maximum step was 1 ns (tstep), and XSPICE cuts trtol to 1
when bridges are present. KLU, ``xtrtol=7``, a 10 ns step with a 40 ns maximum, buf_1 select
buffers and slightly looser abstol and vntol brought a run to under 7 minutes at ss_cold with
the same codes over the first ten clocks.

**Virtual grounds at 0.3 V and 0.9 V in the operating point.** The operating point is solved
before the logic has applied its reset, so every main DAC unit pointed at one side and the
first integrator's inputs sat 0.3 V apart, charging C1 by that much. The first codes then
overshot to 28. The DC bench now sets the virtual grounds to VCM with ``.ic`` as well.

**Noise referred to half the input.** The first ``int1_noise`` drove INP from one source and
INN from its negative, and referred the noise to the first source, which is half the
differential input. It read 35 nV/rtHz, below the 41 nV/rtHz of Rin alone. The input is now
one differential source split by two controlled sources of gain 0.5, and the bench reads
69 nV/rtHz at 10 kHz, as the budget expects. The first version also took the square root of
ngspice's integrated noise, which is already in V rms.
