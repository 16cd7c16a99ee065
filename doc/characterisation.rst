Characterisation
================

The characteriser (``char/``) simulates each cell on the netlist that
``signoff extract signoff/udpixel.toml`` writes, with the kit's device models
loaded from its corner libraries as ``signoff`` loads them, and writes one
Liberty file per corner and each cell's Verilog model. ``make char`` runs it
on every cell of ``char/cells.toml`` and on each cell's nearest kit cell,
which goes through the same benches on its own extracted netlist, and writes
``build/char/kit_comparison.md``. ``make views`` copies the Liberty files to
``lib/`` and the Verilog models to ``verilog/``.

.. list-table::
   :header-rows: 1

   * - Output
     - Contents
   * - ``build/lib/udpixel_CORNER.lib``
     - every cell at one corner, with the kit's units, thresholds and
       operating conditions
   * - ``build/verilog/NAME.v``
     - ``cells/NAME.v`` with a specify block from the typical Liberty file
   * - ``build/char/CORNER/NAME.json``
     - every figure of one cell at one corner, kit cells included
   * - ``build/char/kit_comparison.md``
     - each cell beside its kit cell, committed as ``reports/kit_comparison.md``

Runs
----

Every ngspice run is one process with one thread, pinned to one core, in its
own folder under ``build/char/CORNER/CELL/``. A pool of at most ``nproc``
workers (``--jobs``) runs them. A run that fails, misses a vector or prints no
value fails the whole characterisation, and nothing is written after it.

An input edge is a straight ramp from rail to rail that starts 20 ps into the
transient and lasts the table slew over 0.6, so that its 20% to 80% time is the
table slew. The other inputs are held at their side state, and ngspice starts
from the operating point of that state. A transient runs only over the window
of its event. Its largest time step is 1 ps up to 10 fF of load and 0.1 ps per
fF above. A table run starts with a window of 300 ps plus 30 ps per fF after
the ramp and doubles it, up to four runs, until the output has reached 98% of
its swing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - delay
     - input at 50% of VDD to output at 50%
   * - transition
     - output from 20% to 80% of VDD
   * - three-state enable
     - Z starts at the other rail from an initial condition, with the driver
       off, and is measured as a delay
   * - three-state disable
     - Z is held at the other rail by an ideal source; the delay ends when the
       current into Z has fallen to 10% of its value before the edge, and the
       transition is the time in which it falls from 80% to 20%
   * - internal energy
     - charge from VDD over the window times VDD, less the charge left on a
       rising load times VDD, less leakage over the window
   * - input energy
     - as internal energy, for an edge that moves no output (A while Z is off,
       TE_B disabling, TE_B enabling onto a Z already at A's level)
   * - pin capacitance
     - charge drawn through the pin over one ramp at the smallest slew, over
       VDD, with the smallest load; mean and range over side states
   * - Z capacitance
     - as pin capacitance, with TE_B high and a ramp on Z
   * - leakage
     - power from every source at the operating point, Z open, one value per
       input state

A delay is that of the slowest side state that the arc allows (for a latch,
also over the ways into it), and its transition is taken from the same run.
Energies are the mean over side states, for a latch after the written way in.
The cell-rise table of a disable arc is the 0 to Z transition and the
cell-fall table the 1 to Z transition, as OpenSTA reads them.

Tables
------

Delay, transition and energy tables have five slews by five loads, chosen from
the index values of the nearest kit cell's own tables, from the smallest to
the largest. Disable tables and input energies have the five slews only.

.. list-table::
   :header-rows: 1

   * - Cell
     - Slews (ns)
     - Loads (pF)
   * - udpix_ebufn_2
     - 0.0186, 0.0966, 0.3294, 1.263, 2.5074
     - 0.0054993, 0.0512993, 0.134099, 0.364499, 0.604499
   * - udpix_hitlatch_1
     - 0.0186, 0.0966, 0.3294, 1.263, 2.5074
     - 0.001, 0.0234, 0.0648, 0.18, 0.3

The specify delay of each Verilog arc is its table value at the middle grid
point (third slew, third load). The line of a three-state pin gives
t01, t10, t0z, tz1, t1z and tz0, where t01 and t10 repeat the enable delays.

Figures that signoff does not simulate
--------------------------------------

``signoff run`` re-simulates delays, transitions, pin capacitances, leakage
and the energies of arcs that an input sequence can show. The tests compare
the rest with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Test
   * - three-state disable delay, both edges
     - release of ``benches/ebufn_enable.py`` on the same netlist
     - ``tests/python/test_char_sim.py``
   * - TE_B input energy, and the energy of a TE_B enable
     - ngspice's own ``.meas`` integral over the same window
     - ``tests/python/test_char_sim.py``
   * - Z capacitance with the driver off
     - the capacitors of a capacitor-only cell
     - ``tests/python/test_char_sim.py``
   * - a delay and a transition through the measurement code
     - R C ln 2 and R C ln 4 of a resistor driving a capacitor
     - ``tests/python/test_char_sim.py``
   * - specify delays
     - the middle value of each table, read back from the Liberty file
     - ``tests/python/test_char_units.py``

The time step is shown by a test to keep the fastest transition within 1 ps of
a run at a quarter of the step, and the largest within 1%.

Latches
-------

A cell whose ``char/cells.toml`` entry has a ``latch`` key is a latch with a
clear and ``data_in`` tied to 1, written as a Liberty latch group
(``udpix_hitlatch_1``: enable HIT, clear ``!RESET_B``). Its next state is 0
while the clear pin is low, 1 while the enable is high, and the stored value
otherwise. There are five stable states of the two inputs and Q, and every run
starts in one of them. It first stores the value with the entry's ``write``
steps, returns to the ``hold`` levels and moves to the start state, with the
clear pin moving first, each step 300 ps plus 10 ps per fF of load long.
Q must sit within 2% of its rail before the measured edge, or the run fails.

A node that floats in a start state keeps a charge that depends on the way
in: in ``udpix_hitlatch_1`` with HIT and Q high, the node ``ps`` between the
HIT PMOS and the ``qf`` PMOS, which the clear shares with ``qb``. An edge
that moves Q from a start holding 1 is therefore also run after two other
ways in, each from a 0 stored by the ``write`` steps, and the arc takes the
slowest of every start and way.

.. list-table::
   :header-rows: 1

   * - Way in
     - Steps from the hold levels
   * - written
     - the ``write`` steps of the value, the hold levels, the start levels
   * - set, enable held
     - the ``write`` steps of 0, the hold levels, the enable high for two
       steps, the start levels
   * - release, enable high
     - the ``write`` steps of 0, the hold levels, the clear low, the clear low
       and the enable high, the clear released with the enable high for two
       steps, the start levels

.. list-table::
   :header-rows: 1

   * - Liberty group
     - Edge and start state
     - Table
   * - ``rising_edge`` from HIT
     - HIT rises, RESET_B high, Q at 0
     - delay and transition, 5 by 5
   * - ``clear`` from RESET_B
     - RESET_B falls, Q at 1, HIT low or high, each after the three ways in
       (the slowest)
     - delay and transition, 5 by 5
   * - ``combinational`` from RESET_B, ``when : "HIT"``
     - RESET_B rises with HIT high, Q at 0, so the open latch sets Q
     - delay and transition, 5 by 5
   * - ``recovery_falling`` of RESET_B against HIT
     - RESET_B rises, then HIT falls
     - 2 by 2
   * - ``removal_falling`` of RESET_B against HIT
     - HIT falls, then RESET_B rises
     - 2 by 2
   * - ``min_pulse_width`` of HIT (rise) and RESET_B (fall)
     - a high HIT pulse from Q at 0, a low RESET_B pulse from Q at 1
     - 4 slews

The release of the clear while HIT is high sets Q through the open latch. No
Liberty timing type names that path, and sg13g2_dlhrq_1 leaves it to its D
to Q arc, which the hit latch does not have, so it is a combinational rise
under the enable. Edges that move no output give the input energies, and each
pin's capacitance is the mean over every stable state. Leakage is taken in
each stable state in two runs. A transient stores the state, and an operating
point then starts from the transient's last node voltages as ``.nodeset``.
Q is checked in both, because an operating point from the Q level alone
settles sg13g2_dlhrq_1 in the wrong state.

A constraint is the least margin at which the cell still works. Margins run
between the half-swing points of the two edges (or of a pulse), and a pulse
narrower than its ramp is a triangle whose top stops short of the far rail.

.. list-table::
   :header-rows: 1

   * - Constraint
     - A point passes when
   * - recovery
     - Q ends at 1, and RESET_B to Q is within 1.10 times its delay when HIT
       falls 3 ns plus two ramps later
   * - removal
     - Q ends at 0 and never rises above 10% of VDD
   * - HIT pulse
     - Q ends at 1, and HIT to Q is within 1.10 times its delay under a pulse
       3 ns plus two ramps wide
   * - RESET_B pulse
     - Q ends at 0, and RESET_B to Q is within 1.10 times its delay under a
       pulse 3 ns plus two ramps wide

Removal has no output edge to time, so its criterion is the disturbance of Q.
The search steps out from a guess, doubling its stride, until one margin
passes and one fails, and then halves the bracket until it is narrower than
2 ps or 2% of the value. Halving is on a log scale while both ends are
positive. Each row of a table (one constrained slew) is one job on one core,
and each point starts from the row's previous result. A pulse search starts
from its ample delay, and the first stride is at least 5% of the slowest ramp
of the run. A search that reaches 20 ns either way without a bracket fails.
The smallest load, 1 fF, is on Q throughout. The Liberty gives the
constraints no load axis, and ``benches/latch_load.py`` applies each of them
with the larger table loads on Q (doc/benches.rst, Constraints under load).

Recovery and removal use the kit's fastest and slowest constraint slews
(0.0186 and 2.5074 ns), which keeps the two rows of each table within the
characterisation budget. Pulse widths use all four of the kit's (0.0186,
0.51636, 1.263 and 2.5074 ns), because the least pulse is far from linear in
the slew and each point costs one search.

In the Verilog model the enable and clear are edge-sensitive paths, the
release is a path under ``if (HIT)``, the pulse widths are ``$width`` checks
and recovery and removal are one ``$recrem``, each with the table value at
the middle grid point, or the last where a table has two points.

.. list-table::
   :header-rows: 1

   * - Check
     - Compared with
     - Test
   * - a bisected HIT pulse width
     - a sweep of the same trial in 1 ps steps, whose least passing width is
       within the bisection's resolution
     - ``tests/python/test_latch_char.py``
   * - the search, the pass criteria, pulse shapes, stable states, job
       counts, the choice of the slowest clear over starts and ways in, and
       energies from the written starts alone
     - hand-made thresholds and results
     - ``tests/python/test_latch_char.py``
