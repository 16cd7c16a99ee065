Radiation benches
=================

Critical charge
---------------

``benches/qcrit.py`` finds the least charge that upsets a cell's held value
when one storage node is struck. ``signoff run`` runs it as the ``qcrit``
bench at the typical and slow corners on the extracted netlist, and the spec
rows read its ``*_min_fc`` figures. ``make qcrit`` runs the same searches on
``build/extracted/`` at both corners and writes ``build/qcrit/qcrit.md``, which
is copied to ``reports/qcrit.md``.

The strike is a current source between the node and ground,

   I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)),  tr = 10 ps, tf = 100 ps,

which carries Q in all. Current leaves a node that is high and enters a node
that is low.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - the write steps of the stored value, each with its input levels
     - 1 ns each, 50 ps edges
   * - hold levels, then the stored value is read at the read pin
     - 1 ns after the last write step
   * - the pulse starts
     - 50 ps later
   * - the held value is read again, and a wrong value is an upset
     - 2 ns after the pulse starts

Each node and stored value is first struck with 1000 fC. If the cell holds
there, the figure is 1000 fC, and the struck node must have crossed VDD/2, or
the bench fails, because ngspice makes a new node of a misspelt or flattened
net name and such a node never moves the cell. Otherwise the charge is
bisected on a log scale between 0.1 fC and 1000 fC until the charge that upset
is at most 5% above the charge that held, which takes 8 more runs. The figure
is the largest charge that held. Every run checks the stored value at the read
pin and the struck node's level before the pulse, and a wrong one fails the
bench.

``benches/qcrit.toml`` describes each cell.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``figure``
     - prefix of the printed figures
   * - ``hold``
     - input levels while the cell holds, 1 for VDD
   * - ``read``
     - pin that shows the stored value
   * - ``write``
     - input steps that store 1 and 0
   * - ``initial``
     - node levels that store 1 and 0 through ``.ic``, for a cell with no
       inputs
   * - ``nodes``
     - each storage node, holding the stored ``value`` or its ``complement``

The bench prints one figure per node and stored value
(``hitlatch_qb_0_fc``), the least of them (``hitlatch_min_fc``) and the
number of ngspice runs (``hitlatch_runs``). Each run has its own folder and
one single-threaded ngspice, and a pool of at most ``--jobs`` workers runs
the searches.

.. list-table::
   :header-rows: 1

   * - Check
     - Test in ``tests/python/test_qcrit.py``
   * - a 10 fF capacitor alone upsets at C VDD / 2 (6.0 fC), within 5% below
     - ``test_capacitor_node_takes_c_vdd_over_2``
   * - the pulse's integral is Q within 1%, and its peak the hand value within 2%
     - ``test_pulse_integral_is_its_charge``
   * - a misspelt node fails at the ceiling
     - ``test_misspelt_net_fails``
   * - the least over nodes, with unequal values in both orders
     - ``test_least_over_nodes_in_either_order``
   * - the bisection ends within 5%, the ceiling costs one run, an upset below
       the floor gives the floor
     - ``test_bisection_ends_within_five_percent`` and the two tests after it

Results of ``udpix_hitlatch_1``, from ``make qcrit`` (``reports/qcrit.md``
names the commit), 36 runs per corner. Its storage nodes are ``qb`` and
``qf``. Q is driven from ``qb`` outside the loop: in a run of the bench
outside CI with Q added to the struck nodes, on the same extracted netlist,
1000 fC at Q upset neither stored value at either corner.

.. list-table::
   :header-rows: 1

   * - Node
     - Stored value
     - Typical (fC)
     - Slow (fC)
   * - qf
     - 1
     - 15.96
     - 11.97
   * - qf
     - 0
     - 28.39
     - 18.43
   * - qb
     - 1
     - 27.38
     - 18.43
   * - qb
     - 0
     - 20.54
     - 15.40

The least, 11.97 fC at ``qf`` holding 1 at the slow corner, meets the spec
row of at least 5 fC.

Constraints under load
----------------------

``benches/latch_load.py`` applies each recovery, removal and least pulse of a
latch's Liberty cell at its own slews and value, with a lumped capacitor on Q
at each load of Q's delay tables above the least and at ``max_capacitance``,
and checks that Q ends in the state that the check promises. The Liberty
gives these constraints no load axis, so OpenSTA applies them at any load up
to ``max_capacitance``. ``signoff run`` runs it as the ``hitlatch_load`` bench
at both corners on the extracted netlist against
``build/lib/udpixel_CORNER.lib``, and the spec row
``hitlatch_constraints_loaded`` of ``signoff/udpixel.toml`` allows no miss.
``make latch-load`` runs it on ``build/extracted/`` and ``build/lib/`` and
writes ``build/latch_load/latch_load.md``.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Start
     - Edges
     - Promised Q
   * - recovery
     - HIT high, RESET_B low, Q at 0
     - RESET_B rises, HIT falls the table value later
     - 1
   * - removal
     - HIT high, RESET_B low, Q at 0
     - HIT falls, RESET_B rises the table value later
     - 0
   * - HIT pulse
     - HIT low, RESET_B high, Q at 0
     - a high pulse of the table width
     - 1
   * - RESET_B pulse
     - HIT low, RESET_B high, Q at 1
     - a low pulse of the table width
     - 0

Each run is the characteriser's constraint run (doc/characterisation.rst,
Latches) with the bench's load on Q: the write and settle steps last 300 ps
plus 10 ps per fF, and the run ends 600 ps plus 30 ps per fF after the last
edge, when Q must lie within 2% of the promised rail. A run that fails, or a
start state that is wrong before the edges, fails the bench. It prints the
number of points and of misses.

.. list-table::
   :header-rows: 1

   * - Check
     - Test in ``tests/python/test_latch_load.py``
   * - a HIT pulse of 5 ps misses and one of 1 ns holds with 0.3 pF on Q, on
       the schematic
     - ``test_short_pulse_misses_and_ample_pulse_holds_on_the_schematic``
   * - every point and load read from the Liberty file, rows as the
       constrained and columns as the related slew
     - ``test_every_constraint_point_and_load_of_the_liberty`` and the test
       after it
   * - a missing, repeated, short or garbled table, a missing
       ``max_capacitance``, file or cell fails
     - ``test_missing_constraint_group_fails`` and the five tests after it
   * - the loads, with ``max_capacitance`` just above the least load and at it
     - ``test_loads_above_the_least_up_to_max_capacitance`` and the two tests
       after it
   * - the start and promised state of each check, the miss count, the report
     - ``test_each_check_starts_from_the_other_state_and_promises_its_own``
       and the three tests after it

Results of ``udpix_hitlatch_1``, from ``make latch-load``
(``reports/latch_load.md`` names the commit and gives Q's end level at each
point and load): no miss in 128 points, 64 at each corner.

The clear after each input history
----------------------------------

``benches/clear_history.py`` runs a latch's clear arc from each start state
in which the clear moves Q, reached through each input history of the cell's
use, at every slew and load of the Liberty's clear tables, and sets the delay
and the Q fall transition beside the table values. The characteriser reaches
each start through one history only (doc/characterisation.rst, Latches).
``signoff run`` runs it as the ``hitlatch_history`` bench at both corners on
the extracted netlist against ``build/lib/udpixel_CORNER.lib``, and the spec
row ``hitlatch_clear_history`` of ``signoff/udpixel.toml`` allows no miss.
``make clear-history`` runs it on ``build/extracted/`` and ``build/lib/`` and
writes ``build/clear_history/clear_history.md``.

.. list-table::
   :header-rows: 1

   * - History
     - Steps from the hold levels, each 300 ps plus 10 ps per fF
   * - written
     - the characteriser's own: a HIT pulse stores 1, then the start levels
   * - set, enable held
     - a RESET_B pulse stores 0, HIT rises and stays high (held two steps),
       then HIT falls for the start with HIT low
   * - release, enable high
     - a RESET_B pulse stores 0, RESET_B falls, HIT rises, RESET_B rises
       with HIT high (held two steps), then HIT falls for the start with HIT
       low

The starts are HIT low and HIT high, both with RESET_B high and Q at 1. Each
edge is measured as the characteriser measures it (``char.latch.edge_run``).
A point misses when its delay or transition exceeds the table value by more
than 5% or 2 ps, the accuracy that the statement of work asks of the Liberty.
The bench prints the number of points and of misses.

.. list-table::
   :header-rows: 1

   * - Check
     - Test in ``tests/python/test_clear_history.py``
   * - each history reaches Q at 1 before the edge on the schematic, and
       clears within 5% of the written start at 18.6 ps and 1 fF
     - ``test_each_history_reaches_the_start_and_clears_on_the_schematic``
   * - the starts, each history's end, a history that ends at other levels or
       holding 0 fails
     - ``test_starts_of_the_clear_are_both_enable_levels`` and the three tests
       after it
   * - every point of both tables; a missing table, a missing or repeated
       arc, a short row or a missing file fails
     - ``test_clear_tables_give_every_point_of_both_tables`` and the four
       tests after it
   * - the allowed error just inside and just past 5% and 2 ps
     - ``test_table_short_of_the_run_by_more_than_5_percent_or_2_ps``
   * - the worst ratio in either order, the miss count, the report
     - ``test_worst_takes_the_greatest_ratio_in_either_order`` and the tests
       after it

Results of ``udpix_hitlatch_1``, from ``make clear-history``
(``reports/clear_history.md`` names the commit and gives the greatest ratio
of each figure to its table for each corner, start and way in): no miss in
300 points, 150 at each corner.
