Layout generator
================

``udpixgen`` turns a cell's schematic (``cells/NAME.spice``) and its recipe
(``gen/cells/NAME.cpp``) into ``build/gds/NAME.gds``, ``build/lef/NAME.lef``
and the solve report ``build/solve/NAME.txt``. Coordinates are integers in nm.
Rule values are read by name from the kit's rule table
(``sg13g2_tech_default.json``) and layer numbers from the kit's KLayout layer
table (``sg13g2.lyp``), so a rule or layer that the kit lacks stops the build
with its name.

Model
-----

Each finger of a device sits in a gate column, a PMOS finger above an NMOS
finger. A finger's flip swaps its source and drain sides, which for a single
finger is the MY orientation; the eight D4 transforms in ``geom.hpp`` are there
for placed templates and are tested on their own. A column whose fingers share a gate net has one poly line, and a column
whose fingers have different gate nets has the line cut between the rows. The
recipe groups columns into stages, and z3 chooses:

.. list-table::
   :header-rows: 1

   * - Freedom
     - Bounds
   * - slot of each column
     - contiguous within its stage, stage order as the recipe allows
   * - flip of each PMOS and each NMOS finger
     - free
   * - diffusion shared or broken at each boundary
     - shared only between equal nets
   * - x of each gate
     - gap of Gat_b (shared, no contact), 2 Cnt_f + Cnt_a (shared, contacted)
       or 2 (Cnt_f + Cnt_a + Cnt_c) + Act_b (broken)
   * - contact span of each diffusion
     - at least one contact, within the narrower side of a shared diffusion
   * - y of each net's trunk
     - clear of the rails by M1_e
   * - y and x offset of each gate contact
     - pad clear of every diffusion, and still overlapping its line
   * - poly bar between neighbouring gates of one net
     - at the PMOS or the NMOS side of a cut line, clear of every diffusion
   * - contact on each gate
     - may be left out where a bar joins the gate to a neighbour with one
   * - Metal2 for a net
     - only internal nets that the recipe names

A shared diffusion whose net has no other terminal (a stack node) carries no
contact. The diffusion of a pin or a supply takes as many contacts as its width
holds (``full_contacts`` in the recipe), so that the drive is not lost to
contact resistance. Every other terminal has a vertical Metal1 stub from its contacts to
its net's trunk, or to the rail for a supply. A net on Metal2 drops a Via1
stack at each terminal, and a Metal1 island under a via is made long enough for
M1_d on its own. Every pair of shapes on GatPoly, Metal1, Via1 and Metal2 is
either joined (same net) or spaced by the kit's rule. Pin trunks are 0.21 um
high and at least one site long, so that a router can land a Via1 on them.

Device diffusion keeps pSD_j from the substrate tie's implant and pSD_i inside
the PMOS implant, which puts the NMOS diffusion from 0.48 um and the PMOS
diffusion up to 3.30 um. Device diffusion keeps Act_b from the cell's sides,
because several kit cells run diffusion to their own side.

Width and proof
---------------

The width W in sites is searched upwards from the bound that the columns and
least gaps give, up to the recipe's ``max_sites``. The first satisfiable W is
reported with the unsat result at W - 1, both with their z3 resource counts.
Each check has the recipe's resource limit (``rlimit``) and fixed seeds, so the
same sources give the same layout. A result of unknown, or no feasible width
up to the bound, stops the build. At W, the number of Metal2 nets is then
lowered while the model stays satisfiable.

Implied constraints speed the unsat proofs. Each row needs at least as many
diffusion breaks as its finger graph needs trails less one, and, where the
recipe orders no stages, the first column lies left of the last because a
mirrored layout is as good. The test
``implied constraints do not change the least width`` solves small cells with
and without them.

After the solve, each other diffusion's contact span grows over its diffusion
as far as the Metal1 around its stub allows, which the solver itself does not
seek.

Solve report
------------

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``width_sites``, ``width_um``
     - least width found
   * - ``check W sat``, ``check W-1 unsat``
     - the two results that prove it, with resource counts
   * - ``widths tried``
     - every check of the search
   * - ``metal2``
     - the checks that lowered the Metal2 nets, and the nets used
   * - ``model``
     - variables, assertions and spacing pairs of the last check
   * - ``freedoms``, ``order``
     - what the recipe left free, and the column order found

The report holds only what the same sources reproduce exactly. Wall times go to
``build/log/NAME.gen.log``.
