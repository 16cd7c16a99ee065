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
``make cells``. ``pn`` and ``nn`` take Metal2 across the output and the
enable fingers, and that Metal2 is an obstruction in the LEF. Every diffusion
contact column carries as many contacts as its width holds.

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
the release of a high Z at the slow corner, at 1.098 times the kit's (32.3 ps
against 29.4 ps). The current into Z falls only as ``pn`` discharges through
the output fingers, so that arc moves with the wiring capacitance of ``pn``
from one layout to the next.

Timing
~~~~~~

``make char`` characterises the cell and sg13g2_ebufn_2 on the same benches
(``doc/characterisation.rst``), and ``reports/kit_comparison.md`` holds every
arc's ratio at every grid point. At the middle grid point (slew 329.4 ps, load
134.1 fF) the characterisation of commit ecfbb6b gave these delays.

.. list-table::
   :header-rows: 1

   * - Arc
     - Typical (ps)
     - Kit, typical (ps)
     - Slow (ps)
     - Kit, slow (ps)
   * - A to Z, rise
     - 549.7
     - 541.8
     - 829.9
     - 819.2
   * - A to Z, fall
     - 442.8
     - 432.6
     - 682.2
     - 669.6
   * - TE_B enable, Z rises
     - 514.7
     - 512.6
     - 760.6
     - 757.4
   * - TE_B enable, Z falls
     - 410.4
     - 407.7
     - 646.3
     - 642.2
   * - TE_B disable, 0 to Z
     - 106.7
     - 105.8
     - 149.1
     - 148.0
   * - TE_B disable, 1 to Z
     - 28.8
     - 27.6
     - 28.8
     - 26.8

Over every grid point the greatest delay ratio is 1.100, the 1 to Z disable at
the slow corner and a slew of 96.6 ps, which is the release of a high Z that
the enable bench also finds closest to the limit. A, TE_B and Z (driver off)
load 2.64, 5.31 and 5.53 fF at the typical corner, against 2.90, 5.39 and
5.16 fF for the kit cell, and the mean leakage over the four input states is
208.7 pW against 216.6 pW.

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
