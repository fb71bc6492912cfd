Modulator logic
===============

The logic ``adc_logic`` (``rtl/adc_logic.sv``) closes the loop between the quantizer and the two
DACs. The comparators decide on the rising clock edge and their SR latches hold the result, and
every register of the logic updates on the falling edge, half a clock later. On that edge we

- count the ones of the thermometer code, ``q`` (0 to 7), so a bubble costs nothing,
- register the FIR code ``code = q + 2 q1 + q2`` (0 to 28), where ``q1`` and ``q2`` are the
  counts of the two previous periods,
- retime the comparator levels to the fast DAC (``fast_sel[k] = therm[k]``),
- switch on exactly ``code`` of the 28 main DAC units by data-weighted averaging.

The averaging keeps a pointer ``p``. Units ``p`` to ``p + code - 1`` (modulo 28) are on, and
then ``p`` moves on by ``code``. For example, with ``p = 24`` and ``code = 6`` units 24 to 27, 0
and 1 are on, and the next period starts at unit 2. Every unit is used equally often, so the
mismatch of the main DAC is shaped to high frequencies.

Ports
-----

=============== ========= =============================================================
Port            Direction Meaning
=============== ========= =============================================================
``clk``         input     2.56 MHz sampling clock; registers update on its falling edge
``rst_n``       input     reset, active low
``therm[6:0]``  input     comparator k (threshold -150 + 50 k mV) at bit k
``main_sel``    output    [27:0], main DAC unit k on when bit k is 1
``fast_sel``    output    [6:0], fast DAC unit k on when bit k is 1
``code[4:0]``   output    modulator output, 0 to 28
=============== ========= =============================================================

Reset
-----

Reset asserts asynchronously, so the DACs sit at mid-scale from power-up even while the clock
is absent. Its release passes a two-stage synchronizer on the falling edge, so after ``rst_n``
rises the outputs hold for two more falling edges and the third one loads the first new code.

============= ============================== ===========================================
Register      Reset value                    Reason
============= ============================== ===========================================
``code``      14                             mid-scale, zero main DAC current
``main_sel``  units 0 to 13 on               14 units from the pointer start
pointer       14                             as if 14 units had just been taken from 0
``fast_sel``  ``7'b0001111``                 four units, the level just above zero
``q1, q2``    4 and 3                        a zero input's 4, 3, 4 history, so 14 is an FIR output
============= ============================== ===========================================

Note that Verilator starts every register at zero. A reset that is low from time zero makes no
edge there, so under Verilator (and in d_cosim) the reset values appear at the first falling
clock edge while ``rst_n`` is low, and the outputs read zero before it. Decks should keep
``rst_n`` low for at least one clock. Icarus and the silicon reset at once.

Co-simulation wrapper
---------------------

ngspice's ``vlnggen`` reorders the ports of a Verilator model, so ``rtl/adc_logic_cosim.v``
gives d_cosim one input and one output vector.

=============== ================== ====================
Vector bits     Signal             Place in d_cosim list
=============== ================== ====================
``in[8]``       ``rst_n``          1
``in[7]``       ``clk``            2
``in[6:0]``     ``therm[6:0]``     3 to 9
``out[39:35]``  ``code[4:0]``      1 to 5
``out[34:28]``  ``fast_sel[6:0]``  6 to 12
``out[27:0]``   ``main_sel[27:0]`` 13 to 40
=============== ================== ====================

The first node of each d_cosim list is the most significant bit. ``make logic-so`` builds
``build/logic/adc_logic_cosim.so``. The stock Verilator shim of ngspice tests port bits with
``(1 << i)``, which wraps above bit 31 and returns ``main_sel[7:0]`` in place of ``out[39:32]``.
The target therefore builds with a copy of the shim that shifts a 64-bit one, placed first on
ngspice's ``sourcepath``. The d_cosim and bridge lines of ``tests/cases/cosim_smoke.sp`` can be
copied into the modulator decks. In short, with the lists abridged::

    .model logic_in adc_bridge(in_low={0.4*dvdd} in_high={0.6*dvdd})
    .model logic_out dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n)
    .model adc_logic_model d_cosim(simulation="$ROOT/build/logic/adc_logic_cosim.so")
    alogic_in [rst_n clk therm6 therm5 ... therm0] [d_rst_n d_clk d_therm6 ... d_therm0] logic_in
    alogic [d_rst_n d_clk d_therm6 ... d_therm0]
    + [d_code4 ... d_code0 d_fast6 ... d_fast0 d_main27 ... d_main0] adc_logic_model
    alogic_out [d_code4 ... d_main0] [code4 ... main0] logic_out

The model inside d_cosim draws no supply current. ``make logic-power`` estimates the DVDD
current of the routed netlist instead: a gate-level Icarus run (kit cell models with a unit
delay, so some glitches are counted) drives random comparator levels at 2.56 MHz for 2,000
clocks, and OpenSTA reads the switching activity from its VCD together with the extracted
parasitics. A transistor-level ngspice run of the same netlist was tried and set aside, because
ngspice needs minutes to expand a few hundred kit cells and would take hours for the whole
netlist.

Verification
------------

=========================== =================================== ====================================
Command                     What it runs                        Figures
=========================== =================================== ====================================
``make logic-bench``        Verilator against a C++ reference   ``failures``, ``checked_cycles``,
                            model (20,000 random cycles with    ``unknown_outputs``
                            bubbles and resets), and the
                            Icarus reset test
``make logic-smoke``        the wrapper in ngspice through      ``smoke_pass``
                            d_cosim and bridges
``make flow``               the stock sky130hd flow at the      ``route_violations``, setup and
                            slow and fast library corners       hold slack at each corner
``make logic-power``        gate-level activity and OpenSTA     ``logic_current_typical_ua``,
                            power of the routed netlist         ``logic_current_fast_ua``
=========================== =================================== ====================================

The reference model (``tests/logic/adc_logic_ref.cpp``) is written from the equations above and
places the units with a loop over the ring, where the RTL compares each unit's distance from the
pointer. Every output is compared after every edge, and once right after each asynchronous reset.
The reset test (``tests/logic/adc_logic_reset_tb.sv``) checks every output bit for x and z with
no clock, in reset with a clock, through the release and for eight running cycles.

The flow reads ``flow/config.mk`` and ``flow/constraint.sdc``. The SDC sets the 390.625 ns clock,
5% early and late derates on cells and nets, 50 ns of input delay after the rising edge and an
output budget of 20 ns after the falling edge, all counted from the clock tree's mean arrival.
The flow repairs timing after the tree has been built and the SDC read again
(``flow/post_cts.tcl``), and ``flow/corner_slack.tcl`` writes the worst slack at each corner.
