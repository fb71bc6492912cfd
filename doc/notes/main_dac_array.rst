Main DAC array
==============

The array holds the 28 unit current sources of the main DAC and their reference. A unit is a
series stack of eight pfet_01v8_lvt devices of 8/19 with a 4/1 cascode on ``ib``. The
reference is 14 of the same units in parallel, with their drains on ``vbp``, and a 25 kOhm
res_high_po from ``vbp`` to ``ib`` sets the cascode gate 0.15 V below the source gate. The bias
generator sinks 6 uA from ``ib``, so each unit gives 6/14 = 0.4286 uA. The schematic
(``cells/main_dac_array.spice``, written by ``scripts/gen_dac_cells.py``) draws the reference
as 14 unit instances too, so layout and schematic have the same devices.

The layout is drawn by ``layout/main_dac_array.tcl``, a Magic script that places the kit's
generated devices in loops and joins them with straight metal. ``make layout`` writes
``build/layout/main_dac_array.gds``, and ``klayout -zz -r layout/main_dac_array_png.py`` makes
``doc/main_dac_array.png`` from it.

.. image:: ../main_dac_array.png

Floorplan
---------

Each of the 42 stacks takes one row, 196 um long. From the left a row holds a dummy,
the eight sources with shared contacts (``vdd`` end first), the cascode on its own diffusion
and a second dummy. Rows come in mirrored pairs that share one band of poly contacts: the
eight source gates of both rows on one metal1 line (``vbp``) and the two cascode gates on one
contact (``ib``). An n-tap strip runs between pairs and carries ``vdd`` across to the two side
busses. A full dummy row sits above and below the array. Every dummy has gate, source and drain
on ``vdd``, so LVS drops it.

The ``vbp`` bus is metal2, over the last source, and the ``ib`` bus is metal3, over the
cascodes. Each unit drain leaves on metal2 to its pin on the right edge, and each reference
drain goes left on metal2 to the ``vbp`` bus. The resistor lies below the bottom dummy row,
and a p-tap ring on ``vss`` surrounds everything. Pairs are numbered from the bottom.

================ =============== =============== ================ =============== ===============
Pair             Lower row       Upper row       Pair             Lower row       Upper row
================ =============== =============== ================ =============== ===============
0                d0              reference       11               reference       d25
1                d2              d4              12               d23             reference
2                reference       d6              13               d21             d19
3                d8              reference       14               reference       d17
4                d10             d12             15               d15             reference
5                reference       d14             16               d13             d11
6                d16             reference       17               reference       d9
7                d18             d20             18               d7              reference
8                reference       d22             19               d5              d3
9                d24             reference       20               reference       d1
10               d26             d27
================ =============== =============== ================ =============== ===============

The cell is 203.5 um by 400.3 um (81,455 um2). The active gates take 51,240 um2 of it.

Matching
--------

The reference takes every third row from the second, so its centroid is the array's centre.
The units fill the other rows, the even ones upward from the bottom and the odd ones downward
from the top, so d0 and d1, d2 and d3, and so on sit symmetrically about the centre. A linear
gradient across the rows therefore leaves the reference current unchanged, and it cancels
within each pair of neighbouring units. Data-weighted averaging selects runs of neighbouring
units, so what is left of a gradient is shaped as well. Current flows the same way in every
row, and the mirrored rows differ only in the side that carries their gate contacts. The
dummies give the first and last device of every row, and the first and last row, the same
neighbours as the inner ones.

Random mismatch is set by the gate area. Each source device draws its own mismatch, and a
stack of eight has 1216 um2 of gate.

Results
-------

The figures below come from ``signoff run signoff/main_dac_array.toml`` on 2026-12-20, which
ended SIGNOFF PASS, on the netlist that Magic extracts from the GDS with wiring capacitance.
The last three rows are ``signoff sim`` runs of ``dac_mismatch`` on the same day.

=================================== =======================================================
Check                               Result
=================================== =======================================================
DRC (KLayout deck, Magic full)      no violation
LVS                                 379 devices and 31 ports match, dummies dropped
dac_unit_sigma, tt, 10 samples      0.1075 % (mean)
Planted fault                       the ``ib`` via2 of every gate band left out, caught by LVS
Wiring capacitance                  10.9 pF in all, mostly between ``vdd`` and ``vss``
Wiring on ``vbp``, ``ib``, a drain  1.8 pF, 86 fF, 3.5 fF
Same sigma on the schematic         0.1024 % (mean)
Unit current, no mismatch           0.4286 uA at tt, ss_cold, ss_hot and ff_cold
``dac_mismatch`` wall time, tt      13 s extracted, 4 s on the schematic
=================================== =======================================================

The extracted array is also what ``signoff/adc.toml`` simulates (``parasitics = "c"``).
