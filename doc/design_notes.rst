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

**Integrators lost their start values in 300 ns.** With the input at -0.25 FS the codes at
ss_cold fell to 0 for seven clocks before the averaging window, although x1 and x2 started at
their mean values. Verilator starts every flop at zero, so until the first falling clock edge
all 28 main units and all fast units pointed at one side, a full-scale DAC step that moved
x1 by a whole unit. The bench clock now falls at 2 ns, which loads the reset values at once,
and the integrators start at the mean states of the DC input (x1 = kf2 u, x2 = 0.57 u).

**Common-mode kick at the start, still open.** The operating point holds the integrator
outputs and virtual grounds with ``.ic``, so the amplifiers start out of balance. In the first
100 ns the first integrator's virtual grounds rise together to about 1.2 V, its low-Vt input
pair starves, and x1 loses its start value before the Rin and sink path pulls the common mode
back within about 0.7 us. At the ss corners the loop then needs up to about 20 clocks, so the
first codes of the averaging window at ss_cold still carry the transient (the DC rows are met
with the window 15 clocks after the first code). A start in which the amplifiers' inner nodes
are initialised as well is not built yet. The episode also shows that a common-mode step on
the virtual grounds can cut off ota1's input pair for a few hundred nanoseconds. No run has
shown it outside the start.

**Railed limit cycle at ff_cold.** From both integrators railed negative with zero input, one
run at ff_cold settled into a cycle of codes 0 0 0 7 21 28 28 28 21 7 and never left it, while
another run of the same netlist escaped after 20 clocks. The first coefficients (c1 0.6, c2 0.7,
k0 0.6, kf2 2.0) came from a study with ideal blocks. A railed loop has a low effective quantizer
gain, and there the damping term (c1 + c2 kf2) - c2 D / RC, with D about two clocks of main-path
delay, fell to zero at RC 0.70 with ideal blocks. The comparator preamplifier, the summing-node
pole and the OTAs' finite bandwidth moved that boundary above the 0.73 of ff_cold. The summing
network and the fast DAC's second-integrator branch were scaled to c1 0.5, c2 0.55, k0 0.6 and
kf2 2.5 (Ra1 102.9k, Ra2 93.5k, Rz 100k, so the node stays at 30k, and 0.536 uA second-branch
units with 4 x 80k sinks). On transistors the loop now leaves the rails after 5 clocks at ff_cold from all four sign
combinations of x1 and x2, and after 6 to 8 clocks at tt, ss_cold and ss_hot from both rails
(``make recovery`` and ``signoff sim`` of ``modulator_railed``, 2026-12-20, before the OTA
well and bias changes). With those changes and the extracted array it takes 5 to 9 clocks
(README). The second integrator forgets its railed state within one clock, because x1 drives
it at four units a clock, so the sign of x2 hardly changes the first codes.

**Noise referred to half the input.** The first ``int1_noise`` drove INP from one source and
INN from its negative, and referred the noise to the first source, which is half the
differential input. It read 35 nV/rtHz, below the 41 nV/rtHz of Rin alone. The input is now
one differential source split by two controlled sources of gain 0.5, and the bench reads
69 nV/rtHz at 10 kHz, as the budget expects. The first version also took the square root of
ngspice's integrated noise, which is already in V rms.

**DC means read in the start transient.** The DC runs started near the steady integrator
states and averaged codes 18 to 145, while at ss_cold the virtual grounds' common mode was
still settling; the model, whose reset held the DACs at mid-scale for three clocks, overshot the
other way, and the two disagreed by 0.81 % FS. Both now start with the integrators railed
against the input and average from falling edge 27 on. In a 412-clock run at ss_cold and
+0.25 FS (``make settled``), a window from code 8 reads 0.73 % FS high, and every window from
code 12 to code 200 lies within 0.28 % FS of the settled mean, so the transient is over by
code 12.

**A 128-code mean has an idle pattern of its own.** In the same run the 128-code windows that
start between codes 12 and 200 read from 21.000 to 21.086, against 21.078 for the 256 codes
after the CI window. A DC input leaves the loop in a pattern whose period does not divide 128,
and one code in 128 is already 0.028 % FS, so no window start makes the 128-code mean equal the
settled mean within 0.02 % FS. The CI window (codes 24 to 151) reads 21.0625, 0.056 % FS from
the settled mean.

**ota1_offset latched at ss.** The bench's 50 kOhm feedback resistors pulled the pins' common
mode up with x1, so x1 sat near vdd with the tail out of saturation and the offset read 999 at
ss_cold and ss_hot (CI runs the row at tt only), and at tt four of ten samples converged only
through the transient fallback. Differential-only feedback (two 10 uS controlled sources) lets
Rin and the DAC current set the pins' common mode, and no run needs the fallback now. At the
default reltol the pins' difference moved by up to 0.11 mV with the solver's starting point, so
the bench runs at reltol 1e-5.

Integrator amplifiers
---------------------

- **Standard PMOS bias diode.** A pfet_01v8 needs 1.17 V to 1.22 V of Vsg at 10 uA, well
  beyond the 0.6 V to 0.9 V that bias_gen expects on ``ibias``. The diode and every mirror
  became low-Vt devices.
- **DC gain of 48 dB.** With 10 MOhm across C2, int2 had a DC gain of 50, so x2 drove the
  summing node against x1 and Ra1 loaded ota1 heavily. Inductors across C2 then made int2 a
  DC follower, and the solver found only the state with its outputs and inputs near VDD and
  the input pair off, even with node sets (a transient from 0.6 V showed that the right state
  is stable). Inductors from int2's virtual grounds to VCM avoid both. At 1 kH they
  still left a few percent of x1 on vg2 at 1 Hz, which ota2 amplified. At 1 mH they keep x2
  quiet below about 1 MHz, and the gain now reads 74 dB at tt.
- **Low first-stage gain.** The pair sees only 0.28 V of Vds, where a 2 um channel gives a
  gm/gds of 74. A 3 um channel raised it to about 100.
- **Flicker of the loads.** NMOS flicker in this kit is several times that of low-Vt PMOS, and
  three 10/20 devices gave about a third of the noise at 1 kHz. The loads became four 13/20
  devices at gm/Id of about 8, which also let the pair shrink to 480 um2 and lighten C1's load.
- **Poor gain margin.** Raising Rz to 9 kOhm bought phase margin, but the loop gain flattens at
  about gm1 Rz above the output pole and the gain margin at ff_cold fell to 4 dB. We returned
  to 3 kOhm and raised gm2 instead with a short 30/0.5 second-stage device (gm/Id 17).
- **GBW below 10 MHz at ss_hot.** The bias falls by 10% to 14% at the high-resistance corners
  and gm/Id falls with temperature. The ota1 tail went from 8 to 10 uA and Cc from 1.0 to 0.7 pF.
- **Optimistic CM margin.** With a 20/2 sense pair whose body sat on its source, the two-run
  estimate read the CM margin 6 deg high, because the reference reached the sense node through
  the pair's gate capacitance. A 4/1 pair with its body on ``vdd`` brought the error under
  1.2 deg.
- **Mirror ratios off by width.** ota2's output common mode sat 106 mV high at ss_cold. Its
  5 um load-bias device mirrored 12% more current than the 10 um diode, because the models
  bin by width. Every PMOS current source now uses the same 8/2 unit, and the offset is under
  20 mV at every corner.
- **Positive DC path in the ota2 bench.** x2 reaches vg2 again through the summing node, x1
  and R2. With int1 in the bench and a weak hold across C2, 1 pA of imbalance railed x2.
  A strong hold instead coupled the output common mode into the input pair and left the open
  CM loop with a right-half-plane pole (phase -180 deg at DC). We drive x1 from a stiff source
  and keep 1 GOhm across C2.

- **Gain of 57 dB at the fs_hot crossing.** With the input pairs' wells on the tail, the
  low-Vt PMOS threshold falls to 0.22 V at fs_hot (fs, 1.62 V, 70 C), so the pair's source sat
  only 0.26 V above the 0.6 V input while its drains sat at the second stage's gate (0.69 V).
  The pair ran near triode with 0.16 V of Vds, its output conductance rose to 3.4 uS against
  0.2 uS for the load, and the DC gain fell to 57.2 dB (ota1) and 57.4 dB (ota2). A low-Vt
  second stage fixed the gain but cost common-mode gain at ff_hot (47.6 dB), and a longer
  80/6 pair cost differential margin (42 to 49 deg). The wells went to ``vdd`` instead. The
  body effect lifts the tail by 0.14 V where it sits lowest, and the gain at fs_hot is now
  71.0 dB (ota1) and 67.6 dB (ota2), with margins 0.5 to 7 deg higher everywhere.
- **ota2 loop bench railed by the fast DAC's reset code.** Seven fast DAC units cannot be
  balanced, so half a unit of current ran through the bench's 1 GOhm hold and railed x2. A DC
  servo on x1, open in every AC run, now returns that current through R2, as the loop does.

Quantizer, summing node and bias
--------------------------------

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
  inputs). The MIM capacitor on that node brought it to 4 mV.
- **Latch channel charge.** At reset the latch pair dumped its channel charge onto the
  preamplifier outputs (0.28 V dip), which reached the inputs as 4.3 mV at tt and 7 mV at
  ff_cold. Full-size antiphase dummies moved the dip to the start of evaluation. Half-size
  dummies balance the two edges, and the kick is now 0.5 mV to 1.4 mV.
- **Mirror ratios by width.** A 6 um tail device copied 2.46 uA from a 2 um, 1 uA diode,
  because the models bin by width. Every ratio in the comparator and in bias_gen is now built
  from equal units. In bias_gen a 4 um device against an 8 um one had been 2.3 % off.
- **Memory through the SR latch.** With a larger lvt latch pair, one mismatch sample with a
  10 mV offset kept its previous decision against 26 mV at the preamplifier output. The NOR
  latch loaded ``la`` and ``lb`` according to its state, and the latch pair's gate
  capacitance divided down the preamplifier's differential at the start of evaluation.
  Inverters now isolate the SR latch (NAND), and the latch pair became standard-Vt, whose
  mismatch is 1.9 times lower.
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

- **Quantizer bench broken by the new coefficients.** The bench had the old summing gain
  (0.7577) written in, so after the summer changed no threshold was found at any corner and
  the error read 1000 mV. The bench now measures the gain (0.6125) from an operating point.

- **Bias benches with light loads.** One small diode on ``ib_dac`` hid the main DAC's 0.4 nF
  of gate, so ``bias_startup`` read 0.44 us while the real full scale took 66 to 77 us to come
  within 1 %. The bias benches now carry the main DAC array through its switches, the fast
  DAC and both OTAs, and judge the slowest of the reference and the two full-scale currents.
- **25 kOhm in front of the DAC gate.** Even an ideal source on ``ib_dac`` at the right value
  settled in 22 us, because the array's gate is reached only through its own level-shift
  resistor. The gate voltage is now set from a replica of seven DAC units, and a driver pulls
  ``ib_dac`` until an estimate of the array gate, which looks through that resistor, matches
  the replica. The full scale settles within 12.1 to 17.8 us.
- **Slow diode replica.** A plain diode replica settles with the units' own time constant,
  about 3.5 us. Its gate now has an amplifier that senses the replica current across 200 kOhm.
- **Replica loop ringing.** Sensing through the level-shift resistor and a capacitor rang at
  about 80 kHz. Sensing across 200 kOhm, with the 35 pF gate as the dominant pole, fixed it.
- **Driver latch.** In triode the sink's gate copy overstates its current, the estimate stuck
  above the replica and the driver latched with ``ib_dac`` at ground. The copied current is
  limited to 6 uA.
- **Mirror error in the estimate.** A limiter in one branch only and a fixed 3 uA source put
  the gate 5 mV off, 2 % of full scale. Both branches have limiters and the fixed current is
  0.75 uA.
- **Margin lost to the driver.** The driver's tail gates on ``pg`` cut ``bias_pm`` to 53 deg
  at ff_cold. They hang on their own diode ``pb`` now, and the margin is 69 deg.
- **Driver offset.** A 4/8 input pair gave about 1 % of full scale sigma. It is 16/8 now.
- **``.if`` in the fixture.** An ``.if`` block in the modulator fixture broke the kit's
  resistor parameters ("Cannot compute substitute"). The power-up deck alters the fixture's
  sources instead, including their DC value, which the operating point takes.

Logic
-----

**Outputs above bit 31 were wrong through d_cosim.** The first smoke run read ``code`` as 31
and ``fast_sel[6:4]`` as ones during reset. The Verilator shim that ``vlnggen`` compiles tests
each port bit with ``(1 << i)``, an ``int`` shift that wraps for ``i >= 32``, so ``out[39:32]``
returned ``main_sel[7:0]``. ``make logic-so`` now builds with a copy of the shim in which every
such shift is ``(1ULL << i)``, found first on ngspice's ``sourcepath`` through a ``.spiceinit``
in ``build/logic``. The smoke test then passed on all 14 samples.

**Reset from time zero does nothing under Verilator.** Verilator starts every register at zero,
so a reset that is low from the start gives the synchronizer no falling edge and the outputs
read zero until the first falling clock edge in reset. The C++ bench therefore starts with one
clock edge in reset, and the decks must keep ``rst_n`` low for at least one clock. Icarus sees
the edge from x to 0 at time zero, and its reset test checks the outputs with no clock at all.

**The first deliberate bug was not a bug.** To show that the bench fails on wrong RTL we first
changed the pointer wrap from ``>= 28`` to ``> 28`` in a copy. The bench reported no failure,
and rightly so: a pointer of 28 selects the same units as 0 and returns to range on the next
step. A copy with the FIR taps swapped (``q1 + 2 q2`` in place of ``2 q1 + q2``) gave 19,685
failing cycles of 20,000 in the reference bench and 7 failing checks in the reset test
(``failures = 19692``). A copy without the reset value of ``code`` gave ``failures = 319`` and
``unknown_outputs = 30``.

**The antenna report is empty when it is clean.** The flow's ``drt_antennas.log`` holds nothing
when there are no violations, so the flow bench reads the router's DRC and antenna counts from
``5_2_route.json`` instead.

**A transistor-level run of the netlist is out of reach in ngspice.** An earlier routed netlist
had 495 kit cells (553 now). ngspice took 13 s to expand 63 of them and 57 s for 126, and the
whole netlist did not reach its first time step in 25 minutes with either the signoff models or
the kit's binned library. The current estimate uses OpenSTA with simulated activity instead.

**Set flops on the falling edge.** The library has no falling-edge flop with an asynchronous
set, so synthesis used ``dfstp_1`` with a clock inverter for each of the 26 bits that reset to
one. The tree has 32 clock nets and the flow is clean, so this was left as it is.

Main DAC array layout
---------------------

- **Magic run that never ended.** Interactive DRC ran over about 500 placed instances, and the
  batch run was killed after 15 minutes. The script turns DRC off, and signoff runs the full
  rules on the result.
- **Magic hung on ``port make``.** In batch mode the port command stalled. The ports are plain
  labels on metal, which the GDS carries as text and LVS matches.
- **Top cell named after its path.** ``save`` with a path renamed the cell to
  ``build/layout/main_dac_array``. The script now writes only the GDS.
- **Contact rules at the cascode.** The cascode first shared the last source's contact. It is
  narrower and lifted by 2 um, so its cut array was out of step with the source's and its poly
  end faced the wider diffusion (licon.2, ct.1_b, ct.2, poly.4). The cascode now has its own
  diffusion 0.3 um away, joined by a metal1 bridge.
- **li.5 at the tap strips.** The local interconnect ended flush with the contacts. It now
  extends 0.1 um past the contact at each end and 0.08 um on each side.

DAC switching
-------------

**One direction a fifth of a nanosecond late.** The first driver made the steering pair's
gates with two inverters in a chain, each with a strong pull-down and a weak pull-up, so the
pair crossed low. Turning a unit on went through one fast edge and turning it off through a slow
one, and the select buffer's own rise and fall delays came on top: at ss_cold the
characterisation read the unit's step 1.318 ns after the clock edge one way and 1.106 ns the
other. The model had averaged the two. Given both, it reads 71.7 dB instead of 79.6 at
ss_cold, with the second harmonic at -72.9 dBc. The driver is now retimed at the unit by a latch
on the two gates, written from a delayed clock edge, so both directions are one event with the
sides swapped.

**A latch that doubled the run time.** The first retimed driver had two clocked inverters with
keepers and two gate drivers, 20 devices a unit. The directions then matched within 3 ps
without mismatch, but a whole-modulator run took 1.6 times as long as before. A cross-coupled
pair with clocked pull-downs does the same with 9 devices, and a run now takes about 1.3 times
as long, from 1880 to 2398 time points over the same 31 clocks at tt.

**A delay line that never switched.** The retiming clock's first delay line was three inverters
of 4 um length. At ss_cold its first node took over 15 ns to swing and never settled within a
10 ns phase of the probe clock. An RC of the kit's 50 kOhm res_high_po and a 50 fF MIM capacitor
gives about 5 ns at ss_cold and holds the latches shut until the logic's outputs have settled
(3.3 ns of margin at ss_cold).

**Latches without an operating point.** With the clock high at time zero the latches are shut
and the operating point may pick either state, or both switches off. The characterisation deck
starts its clock low, so they are transparent, and gives node sets for the 35 latches and the
delay line. Without them the operating point needed gmin stepping and took 40 s.

**Every step of one event moved together.** Stepping all 28 units in two events gave the two
groups of units opposite on-to-off differences of 70 ps at tt without mismatch: the time points
fell differently about the two events. Each event has 14 units turning each way, so every
step is now read against its own event's mean, and the units differ by under 1 ps at ss_cold
without mismatch.

**The fast DAC's summing branch does not step cleanly.** Its outputs hang on the summing node,
which moves with the step, so the steered current missed its expected size by 2.3 %. The fast
DAC's step is read on its second-integrator branch, whose outputs are held.

**Mismatch skew at ss_cold.** With mismatch the units' on-to-off differences spread by 6 to
30 ps (one sigma over the 28 units) at tt and 75 to 145 ps at ss_cold, and their mean over the
array, which is what makes the second harmonic, reaches 39 ps in ss_cold sample 2 (-86.4 dBc on
the model against the -90 dBc budget). Three drivers were tried at ss_cold with both samples:
the clocked inverters with keepers (unit 0 alone, -21 and +37 ps), the cross-coupled latch
(array mean 10 and 39 ps) and the same latch with write devices twice as wide and pull-ups of
four times the area (4 and 34 ps). The spread hardly follows the latch's sizes, so its source is
still open, and the budget stays on ``signoff/pending``. The model carries each unit's two
times, and sndr holds 77.2 dB at that sample.


**A shorter retiming delay lets the logic in late.** With the DAC's step at 2.4 ns after the
edge at ff_cold, the model's recovery after the +2 dBFS burst rings between the rails for 18
clocks at ff_cold sample 1 (12 with the previous driver's times), two more than the
model_recovery row allows. Halving the retiming RC (25 kOhm) brought the step to 1.8 ns but let
the selections reach some latches after the clock at ff_cold, which put 48 and 85 ps of
direction skew back, so the RC stayed at 50 kOhm and the row stands on ``signoff/pending``.

**A planted fault that ran out of time.** The driver fault reruns the model bench at the four
corners with both samples, and each run now characterises all 28 units' switching. In the first
clean-clone run the fault's own signoff run was ended by a signal (exit 143) after about five
minutes with half its runs done, which counts as an error, not a catch. We take that for a
time-out, and ``signoff/adc.toml`` sets ``patience = 3``, which multiplies every time-out.

**A pull-up fault too small to see.** The first driver fault drew one latch pull-up 0.6 um long:
the units then differed by 60 ps at tt and 220 ps at ss_cold, and sndr stayed at 77.8 dB at tt,
so the row would not have caught it. The planted fault draws it 2 um long, which gives 1.65 ns at
ss_cold and 54.7 dB there.

Model
-----

**Eight minutes of Verilator.** The first build of the model took 8 minutes, 441 s of it in
Verilator itself, which unrolled the matrix loops into 14 MB of C++. ``--unroll-count 1
--unroll-stmts 1`` keeps the loops and builds in about 8 s.

**Jitter that changed nothing.** The first model lost 0.07 dB from 0 to 2 ns of jitter and
only 1.4 dB at 20 ns, where a hand estimate of the main DAC's jitter error gave about 62 dB.
The random generators passed their state to a function as an ``inout`` argument, and Verilator
never wrote it back from a function called inside an expression, so every edge got the same
deviation and the noise was a constant. The generators are now tasks that update the state in
the module. With them the split loop lost 3 dB at 2 ns and the conventional loop 13 dB.

**Time rounded to a nanosecond.** With the model at a 1 ns time unit, ``$realtime`` came back
whole nanoseconds, so the steps between events alternated between 200 and 201 ns without any
jitter, and no cached exponential was ever reused. The model runs at a 1 fs unit.

**Clipping only at the events.** The integrators were first clipped to their swing at each event
and left linear in between. A railed amplifier then drove its output towards A vg within the
step, and the summing node read 1.56 V from two integrators at 1.2 V. A saturated amplifier now
holds its output for the step while its virtual ground follows the capacitor's charge, which is
what the transistors do, and an amplifier that runs past its swing during a linear step is held
at the next event.

**A slip that the characterisation refused.** The planted fault that halves the fast DAC's
second-integrator branch was first reported as "no value" at ss_cold and ss_hot instead of a
failed sndr row: the branch's 0.236 uA fell below the characterisation's sanity bound of
0.25 uA, so the bench stopped before the model ran. Those bounds are meant to catch a failed
measurement, not a design slip, so the DAC current bounds are now 0.02 to 2 uA, and the slip
reaches the model, which reads 53 dB at ss_cold.

**A recovery row at one corner.** The model_recovery row first had ``samples = 2`` and no
corners, and signoff then judged it at tt alone, although the bench ran at every corner for
the locked rows. It now names the four corners. Its worst figure is at ff_cold.

**The post script's missing header.** signoff names ``$SIGNOFF_HEADER`` for a deck's post
script but writes no file there, so the first DC agreement runs failed, and with them the
whole modulator_dc run's figures. ``model/model_dc.py`` takes the corner's lines from the run's
own ``run.sp`` instead.

**Noise drawn for a picosecond step.** The first model with per-direction switching times
advanced the loop to each of four switching events a clock, a few picoseconds apart. The white
noise is drawn as a sample of variance proportional to one over the step, so each tiny step
drew a huge sample that the next long step then integrated, and sndr fell to 51.7 dB. The model
now switches once at the mean delay and puts each unit's early or late charge on its integrator
there, so the noise is drawn once a half clock as before.

**An include with two slashes.** ``model/model_dc.py`` run by hand with a folder name that
ended in a slash wrote ``.include .../tt_dc_fs_0.25//cells.spice``, and ngspice took the rest of
the line as a comment and found no cells. The post scripts are given folder names without the
trailing slash.

**A long run stopped at 30 minutes.** signoff ends a bench run after 30 minutes unless the bench
gives ``minutes``. The first transistor spectrum and the first 412-clock DC run were lost that
way; ``modulator_tone`` and ``modulator_dc_long`` now give 300 and 120 minutes.
