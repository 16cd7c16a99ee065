Counter block
=============

The counter block is the per-pixel logic of a counting pixel, written as a
structural netlist of placed cells in ``block/counter/counter.v``. A hit sets
the hit latch while the pixel is unmasked, and each rising edge of the latch
output advances an 8-bit ripple counter. The column's periphery re-arms the
latch by pulsing ``CLEAR_B`` low after each hit. Two configuration bits shift
in on ``CFG_CLK`` from ``CFG_D`` through the mask bit and then the enable bit
to ``CFG_Q``, so pixels chain along the column. While ``READ_B`` is low and
the pixel is enabled, eight ``udpix_ebufn_2`` drive the count onto the column
bus.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``HIT``
     - input
     - discriminator output, sets the hit latch while the mask bit is 0
   * - ``CLEAR_B``
     - input
     - clears the hit latch while low
   * - ``RESET_B``
     - input
     - clears the counter and both configuration bits while low
   * - ``CFG_CLK``
     - input
     - shifts the configuration chain on its rising edge
   * - ``CFG_D``
     - input
     - configuration data into the mask bit
   * - ``CFG_Q``
     - output
     - the enable bit, which feeds the next pixel's ``CFG_D``
   * - ``READ_B``
     - input
     - column select, drives the bus while low and the enable bit is 1
   * - ``BUS[7:0]``
     - three-state output
     - the count, bit 0 first, high impedance when not selected

A masked pixel counts nothing, and a disabled pixel goes on counting but never
drives the bus.

Cells
-----

The read-out drivers and the hit latch are library cells. Until the
library's counter bit, DICE flip-flop and majority voter exist, kit cells of
the same function stand in for them. Each stand-in is a ``block:standin`` row
of ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Instances
     - Cell now
     - Library cell
   * - ``rdo0`` to ``rdo7``
     - ``udpix_ebufn_2``
     - ``udpix_ebufn_2``
   * - ``hitlatch``
     - ``udpix_hitlatch_1``
     - ``udpix_hitlatch_1``
   * - ``cnt0`` to ``cnt7``
     - ``sg13g2_dfrbp_1`` with D from Q_N
     - ``udpix_tffr_1``
   * - ``cfg_mask``, ``cfg_en``
     - ``sg13g2_dfrbp_1``
     - ``udpix_dicefr_1``
   * - ``gate_hit``, ``gate_read``
     - ``sg13g2_and2_1``, ``sg13g2_or2_1``
     - ``udpix_maj3_1`` with C tied low and high

Flow
----

``make block`` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform with
``block/counter/config.mk`` and writes everything under ``build/block/``
(``6_final.odb``, ``6_final.gds``, ``6_final.v``, ``flow.log``, ``logs/`` and
``reports/``). The library's LEF, GDS and Liberty files are the ones just
built under ``build/``. The netlist enters through ``SYNTH_NETLIST_FILES``, so
Yosys never maps it.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - die and core
     - 140 um by 140 um, core from 20 um to 120 um, because the platform's
       power ring needs a core of about 100 um
   * - placement density
     - 0.65
   * - fill cells
     - ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only, because decap cells break
       M1.b
   * - ``OR_SEED``
     - 1
   * - ``NUM_CORES``
     - ``JOBS``, which is ``nproc`` unless given
   * - clock
     - virtual, so CTS finds no clock net and inserts nothing

``block/counter/dont_touch.tcl`` runs as ``PRE_FLOORPLAN_TCL``, before the
first repair. It marks every signal net and every instance dont-touch, so no
repair can resize, remove or buffer the netlist. The supplies are connected
first, because ``global_connect`` skips a dont-touch instance and the PDN
stage can't make pins on a dont-touch net. After the flow,
``check/instances.py`` reads the source netlist and ``6_final.v`` with Yosys
(every master from the Liberty files) and fails ``make block`` when an
instance is missing, added or of another master. Fill cells are left out on
both sides.

The constraints are a virtual clock with port delays. The configuration clock
comes from the column as wired and the counter's clocks ripple from the hit
latch, so the block holds no clock tree and its timing is not judged.

Simulation
----------

``make block-sim`` runs ``block/counter/sim.py`` on ``build/block/6_final.v``
with the library's Verilog models (``udpix_ebufn_2`` and ``udpix_hitlatch_1``,
one ``--model`` each) and the kit's cell models in Icarus Verilog.
Icarus can't compile the kit's specify blocks, so ``sim.py`` writes a copy of
the kit's models into the run folder without them. The kit's flip-flops and
latches read their inputs through ``delayed_*`` nets that only the timing
checks drive, so the copy ties each to its port. The cells switch in zero
time. ``block/counter/tb_counter.v`` makes 14 checks.

.. list-table::
   :header-rows: 1

   * - Check
     - What is compared
   * - ``cfg_q_reset``, ``cfg_q_enabled``, ``cfg_q_shift``
     - ``CFG_Q`` after reset, after configuration and halfway through a shift
   * - ``read_0``, ``read_37``, ``read_255``, ``read_256``, ``read_300``
     - the count read over the bus after 0, 37, 255, 256 and 300 hits, the last
       two wrapping to 0 and 44
   * - ``bus_idle``
     - the bus at high impedance with ``READ_B`` high
   * - ``cfg_q_masked``, ``read_masked``
     - a masked pixel keeps its count through hits
   * - ``cfg_q_disabled``, ``read_disabled``, ``read_reenabled``
     - a disabled pixel leaves the bus at high impedance with ``READ_B`` low,
       and reads 47 once enabled again

The run is limited in simulated time by the testbench's watchdog (1 ms), and a
wall-time limit of 600 s only turns a zero-delay loop into a failure.
``tests/faults/swap_bus_bits.patch`` exchanges the drivers of ``BUS[0]`` and
``BUS[1]``. ``tests/python/test_block_sim.py`` applies it to a copy of the
source netlist, not of the routed one, and the simulation fails at
``read_37``.

Results
-------

The figures come from the clean-clone ``.ci/run`` of commit 7000446 on an
8-core machine. The 2-core time is from ``taskset -c 0,1 make block JOBS=2``
in a clean clone of 8b236d2, when ``sg13g2_dlhrq_1`` and a tie cell stood in
for the hit latch. In that run detailed routing took most of the time (69 s),
then global routing with its pin access (25 s).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - instances
     - 21, equal in the source and the final netlist
   * - ``signoff`` routed
     - the block uses ``udpix_ebufn_2`` and ``udpix_hitlatch_1`` as now drawn,
       KLayout's DRC finds no violation, and LVS matches 424 devices
   * - simulation of ``6_final.v``
     - 14 of 14 checks pass
   * - flow wall time
     - 65 s on 8 cores, 162 s on 2 cores (8b236d2)
