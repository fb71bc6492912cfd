Logic notes
===========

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
