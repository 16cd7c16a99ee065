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

The output is two fingers, each its own series stack, so the stack nodes stay
inside uncontacted shared diffusion. TE_B drives one inverter only (``en``),
and a second inverter makes ``enb`` for the PMOS stack, which keeps the TE_B
pin on a single gate.

.. list-table::
   :header-rows: 1

   * - Devices
     - Gate
     - W per finger (um)
     - Fingers
   * - XP2A, XP2B / XN3A, XN3B
     - enb / en
     - 1.10 / 0.74
     - 2
   * - XP3A, XP3B / XN2A, XN2B
     - an
     - 1.10 / 0.74
     - 2
   * - XP0 / XN0, XP1 / XN1, XP4 / XN4
     - A, TE_B, en
     - 0.84 / 0.55
     - 1

The layout is 11 sites (5.28 um by 3.78 um, 19.958 um2), with unsat at 10
sites, as ``reports/solve/udpix_ebufn_2.txt`` records from ``make cells``.
``en`` and ``enb`` take Metal2 between the enable inverters and the stack, and
that Metal2 is an obstruction in the LEF. Every diffusion of Z, VDD and VSS
carries as many contacts as its width holds. sg13g2_ebufn_2 is 10 sites.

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
