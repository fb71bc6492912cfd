Logic notes
===========

Problems met
------------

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

Results
-------

All figures are from the RTL or from the routed netlist of the stock flow. The benches have no
analog corner. The flow times its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries with 5% derates.

============================ ========== ==========================================
Figure                       Value      Source
============================ ========== ==========================================
``logic.failures``           0          Verilator bench and Icarus reset test
``logic.checked_cycles``     20000      Verilator bench
``logic.unknown_outputs``    0          Icarus reset test
``smoke_pass``               1          d_cosim smoke deck, 14 samples
``flow.route_violations``    0          routed, DRC and antenna
``flow.setup_slack_slow_ns`` 8.305      output budget 20 ns, 10 ns uncertainty
``flow.hold_slack_slow_ns``  0.5834
``flow.setup_slack_fast_ns`` 9.4624
``flow.hold_slack_fast_ns``  0.1147     hold margin 0.1 ns in the flow
DVDD current, typical        19.0 uA    1.8 V, 25 C library, simulated activity
DVDD current, fast           20.0 uA    1.95 V, -40 C library, simulated activity
============================ ========== ==========================================

The flow has 553 cells on 5,391 um^2 (45% utilization). It took 5 to 6.5 minutes on two
threads here, most of it in pin access during global and detailed routing.
