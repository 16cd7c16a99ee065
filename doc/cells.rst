Cells
=====

Every cell sits in a CoreSite row of 3.78 um with a 0.48 um site, carries its
own substrate tie under VSS and well tie under VDD, and abuts sg13g2_stdcell on
either side in any flip. Only ``sg13_lv_nmos`` and ``sg13_lv_pmos`` are used,
at the 1.2 V core supply.

udpix_ebufn_2
-------------

Three-state read-out driver with an active-low enable. Z follows A while TE_B
is low and floats while TE_B is high.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - data
   * - TE_B
     - input
     - enable, active low
   * - Z
     - output, three-state
     - ``bufif0(Z, A, TE_B)``
   * - VDD, VSS
     - supply
     - rails on Metal1

TE_B drives the PMOS enable devices directly and the NMOS enable devices
through one inverter (``en``), as sg13g2_ebufn_2 does, so enabling a rising Z
and releasing a high Z take no inverter delay. The output and enable devices
have two fingers each, and the stack nodes ``pn`` and ``nn`` are contacted
between the fingers.

.. list-table::
   :header-rows: 1

   * - Devices
     - Gate
     - W per finger (um)
     - Fingers
   * - XP2 / XN3
     - TE_B / en
     - 1.12 / 0.74
     - 2
   * - XP3 / XN2
     - an
     - 1.12 / 0.74
     - 2
   * - XP1 / XN1
     - TE_B
     - 1.00 / 0.64
     - 1
   * - XP0 / XN0
     - A
     - 0.84 / 0.55
     - 1

The enable columns cut their poly between the rows, with TE_B on the PMOS half
and ``en`` on the NMOS half. The layout is 9 sites (4.32 um by 3.78 um,
16.330 um2), one site narrower than sg13g2_ebufn_2, with the placement model
unsat at 8 sites, as ``reports/solve/udpix_ebufn_2.txt`` records from
``make cells``. ``pn`` takes a Metal2 trunk across the output and the enable
fingers, and vertical Metal2 straps join the two rows of Z and of ``an``. All
of that Metal2 and its Via1 are obstructions in the LEF. Four contact runs of
the stack nodes are short (two of ``pn`` with two contacts of three, and two
of ``nn`` with one of two), because with every run of ``pn`` and ``nn`` full
and the pin corridors kept the cell has no layout at 9 sites. On the routing
grid the cell has no layout, because its split enable columns of 1.12 um and
0.74 um fingers leave one channel level for their two pads (doc/generator.rst,
Limits of the grid).

.. figure:: pictures/udpix_ebufn_2.png

   ``udpix_ebufn_2``: Activ, GatPoly, Cont, Metal1, Via1 and Metal2 of the
   built layout, from ``make pictures``.

Enable and release
~~~~~~~~~~~~~~~~~~

``benches/ebufn_enable.py`` simulates the TE_B arcs of ``udpix_ebufn_2`` and
sg13g2_ebufn_2 in one testbench on their ``signoff extract`` netlists, at the
typical and slow corners, and ``reports/ebufn_enable.md`` holds the table with
the command that made it. An enable delay runs from TE_B at half VDD to Z at
half VDD, with Z starting at the other rail. A release delay runs from TE_B at
half VDD until the current into a Z held at the other rail has fallen to 10% of
its value before the edge. Each arc should be within 1.10 times the kit's.
In the run that made the committed report every arc is, and the closest is
the enable of a falling Z with 5 fF at the slow corner, at 1.052 times the
kit's (138.6 ps against 131.8 ps).

Timing
~~~~~~

``make char`` characterises the cell and sg13g2_ebufn_2 on the same benches
(``doc/characterisation.rst``), and ``reports/kit_comparison.md`` holds every
arc's ratio at every grid point. At the middle grid point (slew 329.4 ps, load
134.1 fF) the characterisation of the committed Liberty files gave these
delays.

.. list-table::
   :header-rows: 1

   * - Arc
     - Typical (ps)
     - Kit, typical (ps)
     - Slow (ps)
     - Kit, slow (ps)
   * - A to Z, rise
     - 554.7
     - 541.8
     - 836.9
     - 819.2
   * - A to Z, fall
     - 447.6
     - 432.6
     - 688.7
     - 669.6
   * - TE_B enable, Z rises
     - 515.3
     - 512.6
     - 761.7
     - 757.4
   * - TE_B enable, Z falls
     - 414.2
     - 407.7
     - 651.6
     - 642.2
   * - TE_B disable, 0 to Z
     - 108.7
     - 105.8
     - 152.1
     - 148.0
   * - TE_B disable, 1 to Z
     - 28.2
     - 27.6
     - 27.8
     - 26.8

Six delays at the smallest load of 5.5 fF reach or exceed 1.10 times the
kit's, the greatest the enable of a rising Z at a 2507.4 ps slew at the slow
corner (1.124), and each is listed in ``reports/kit_comparison.md`` and in
``signoff/pending``. Z loads 5.80 fF with the driver off against 5.16 fF for
the kit cell, from the strap of Z and the longer Metal1 that its pin stretch
needs, so the light-load arcs are slower. A and TE_B load 2.96 and 5.52 fF at
the typical corner, against 2.90 and 5.39 fF for the kit cell, and the mean
leakage over the four input states is 208.7 pW against 216.6 pW.

udpix_hitlatch_1
----------------

Hit latch of the pixel. Q is set while HIT is high and cleared while RESET_B
is low, and clear wins when both are asserted. In Liberty it is a latch group
with ``enable : "HIT"``, ``data_in : "1"`` and ``clear : "!RESET_B"``, a form
that Yosys ``read_liberty -wb`` and OpenSTA both read.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - HIT
     - input
     - sets Q while high (the latch enable, ``clock : true``)
   * - RESET_B
     - input
     - clears Q while low, over HIT
   * - Q
     - output
     - stored hit (``IQ``)
   * - VDD, VSS
     - supply
     - rails on Metal1

An OAI21 drives ``qb = !(RESET_B & (HIT | qf))``, a small inverter drives
``qf`` from ``qb`` and closes the loop, and the output inverter drives Q from
``qb``. The load on Q is outside the loop, so a set or a clear holds once
``qf`` has moved, at any load up to ``max_capacitance`` (doc/benches.rst,
Constraints under load). RESET_B low pulls ``qb`` high through its own PMOS,
whatever HIT is. The RESET_B NMOS sits at ``qb`` and the HIT and ``qf`` NMOS
in parallel below it at ``ns``, so while RESET_B is low the open HIT device
holds ``ns`` at VSS and releasing RESET_B with HIT high has only ``qb`` to
discharge.

.. list-table::
   :header-rows: 1

   * - Devices
     - Gate
     - W (um)
   * - XP0 / XN0
     - HIT
     - 0.84 / 0.84
   * - XP1 / XN1
     - qf
     - 0.84 / 0.55
   * - XP2 / XN2
     - RESET_B
     - 1.06 / 0.84
   * - XP4 / XN4
     - qb
     - 0.42 / 0.42
   * - XP3 / XN3
     - qb
     - 1.12 / 0.74

The sizing was set against sg13g2_dlhrq_1 on the characterisation benches.
The feedback inverter adds its gates to ``qb``, and the RESET_B PMOS at
1.06 um with the RESET_B and HIT NMOS at 0.84 um keeps every delay within
1.062 times the kit cell's.

With HIT and Q high the node ``ps`` between the HIT PMOS and the ``qf`` PMOS
floats, and the clear shares its charge with ``qb``, so the clear depends on
the way into that state. The Liberty's clear is the slowest over the ways in
(doc/characterisation.rst, Latches), and ``make clear-history`` finds no
point of the clear tables exceeded after any of them
(``reports/clear_history.md``).

The layout is 8 sites (3.84 um by 3.78 um, 14.515 um2), with the placement
model unsat at 7 sites, as ``reports/solve/udpix_hitlatch_1.txt`` records.
For comparison, sg13g2_dlhq_1 is 17 sites and sg13g2_dlhrq_1 is 15. Vertical
Metal2 straps join the two rows of ``qb`` and of ``qf``, and every contact run
is full. The routing grid has not been run on this schematic
(doc/generator.rst, Limits of the grid).

.. figure:: pictures/udpix_hitlatch_1.png

   ``udpix_hitlatch_1``: Activ, GatPoly, Cont, Metal1, Via1 and Metal2 of the
   built layout, from ``make pictures``.

Timing
~~~~~~

sg13g2_dlhrq_1 with D tied high is the kit cell of the same function, and it
runs on the same benches with GATE as HIT (doc/characterisation.rst,
Latches). sg13g2_dlhq_1, the specification's area twin, has no clear, so only
its area is compared. ``reports/kit_comparison.md`` holds every ratio, from
the ``make char`` run whose Liberty files are committed with this schematic.
The delays at the middle grid point (slew 329.4 ps, load 64.8 fF) are:

.. list-table::
   :header-rows: 1

   * - Arc
     - Typical (ps)
     - Kit, typical (ps)
     - Slow (ps)
     - Kit, slow (ps)
   * - HIT to Q, rise
     - 352.0
     - 440.1
     - 521.9
     - 663.6
   * - RESET_B clear, Q falls
     - 313.5
     - 315.6
     - 466.3
     - 470.0
   * - RESET_B release with HIT high, Q rises
     - 352.7
     - 345.9
     - 517.1
     - 514.1

The greatest delay ratio over all grid points is 1.062, the clear at the
typical corner with 2507.4 ps and 64.8 fF. The Q transitions are the
findings. After a HIT edge of 2507.4 ps into 1 fF the Q rise takes 68.5 ps,
2.91 times the kit cell's 23.5 ps (typical), because ``qb`` follows the slow
HIT down until the feedback through ``qf`` takes over, and the output
inverter passes that slope on. After a RESET_B edge of 2507.4 ps into
23.4 fF the Q fall of the clear takes 1.34 times the kit cell's. Neither
transition has a limit in the specification. HIT loads 2.75 fF and RESET_B
2.86 fF at the typical corner, against 2.98 and 2.73 fF for the kit cell, and
the mean leakage over the five stable states is 184.5 pW against 381.3 pW.

The constraints come from the searches of doc/characterisation.rst, Latches,
in which a point passes only when its delay is within 1.10 times the delay at
ample margin. The kit cell's figures below are from the same benches, and
they differ from its own Liberty values, which follow another criterion.

.. list-table::
   :header-rows: 1

   * - Constraint, both slews 18.6 ps
     - Typical (ps)
     - Kit, typical (ps)
     - Slow (ps)
     - Kit, slow (ps)
   * - RESET_B recovery against HIT falling
     - 65.5
     - -18.0
     - 100.2
     - -28.0
   * - RESET_B removal against HIT falling
     - -40.0
     - 34.1
     - -58.0
     - 55.9
   * - least HIT high pulse
     - 69.2
     - 77.8
     - 106.7
     - 123.9
   * - least RESET_B low pulse
     - 57.4
     - 76.0
     - 84.0
     - 116.0

With a slow HIT the recovery grows to 1657 ps (RESET_B at 18.6 ps, HIT at
2507.4 ps, typical), because a slowly falling HIT weakens the pull-down of
``qb`` over the whole release, and the 1.10 criterion counts that as a late
capture. Each constraint holds, as a final state, with every table load up
to 0.3 pF on Q: ``make latch-load`` found no miss in 128 points
(``reports/latch_load.md``).

Struck by the critical-charge bench on its extracted netlist, the latch is
upset by no less than 11.97 fC (``qf`` holding 1 at the slow corner) and
15.96 fC at the typical corner, against the spec row of 5 fC. doc/benches.rst
gives each node's figure.

udpix_tffr_1
------------

Counter bit. Q toggles on every rising CLK edge, and RESET_B low clears Q and
sets Q_N in either clock phase. Only the schematic and the Verilog function
exist, and ``tests/python/test_tffr_schematic.py`` simulates the schematic at
both corners. The generator routes no placement of it yet (doc/generator.rst,
Limits of the model), so it has no recipe, layout, Liberty or place in the
block.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Q toggles on its rising edge
   * - RESET_B
     - input
     - clears Q while low, over CLK
   * - Q, Q_N
     - output
     - count bit and its complement
   * - VDD, VSS
     - supply
     - rails on Metal1

The master takes Q through a transmission gate while CLK is low. While CLK is
high it holds ``a`` with a clocked NAND of ``b = !a`` and RESET_B, so reset
drives ``a`` high and ``b`` low in that phase. The slave takes ``b`` while CLK
is high, and a NAND of ``s1`` and RESET_B drives ``s2``, which reset holds
high, with a clocked inverter back to ``s1`` while CLK is low. Q is ``!s2``
and Q_N is ``!Q``, each from an inverter of 1.12 / 0.74 um, so the storage
nodes carry no pin load. Every other device is 0.42 um wide, besides the clock
inverter (0.64 / 0.42 um), like the latch devices of sg13g2_dfrbp_1. An
earlier form took Q_N from ``s1``, which reset does not force while CLK is
low, so Q_N dipped to 0.67 V (typical) and 0.62 V (slow) when CLK rose during
a reset, and the test failed on it at both corners.

Rules for cells not built yet
-----------------------------

These rules come from the second review of the plan (rows R2-1 to R2-4 of
``doc/design_review.rst``). Each cell keeps a row in ``signoff/pending`` until
it is built and meets them.

``udpix_dicefr_1``
  HR-1 counts as sensitive pairs, besides the two equal-valued nodes of each
  latch, the corresponding clock and reset nets of the two write branches, and
  the n+ drains of each node Xi with the p+ drains of X(i-1). The generator's
  constraint, ``check/hardening.py`` and the pair strike of the critical-charge
  bench use the same list of pairs.

``udpix_setfilt_1``
  The longest rejected and the shortest passed pulse are each the worst over
  both idle levels of A. The rejected figure is also the worst over pairs of
  pulses whose spacing is swept across the filter delay.

``udpix_tffr_1``
  Liberty carries ``min_period`` on CLK at each corner, the least period at
  which the bit toggles on every edge of a run of successive toggles with both
  clock phases short and the largest table loads on Q and Q_N.
