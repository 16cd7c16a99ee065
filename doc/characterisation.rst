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

A delay is that of the slowest side state that the arc allows, and its
transition is taken from the same state. Energies are the mean over side
states. The cell-rise table of a disable arc is the 0 to Z transition and the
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
