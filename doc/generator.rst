Layout generator
================

``udpixgen`` turns a cell's schematic (``cells/NAME.spice``) and its recipe
(``gen/cells/NAME.cpp``) into ``build/gds/NAME.gds``, ``build/lef/NAME.lef``
and the solve report ``build/solve/NAME.txt``. Rule values are read by name
from the kit's rule table (``sg13g2_tech_default.json``), layer numbers from
the kit's KLayout layer table (``sg13g2.lyp``) and the Metal1 routing pitch
from the kit's technology LEF (``sg13g2_tech.lef``), so a rule, layer or pitch
that the kit lacks stops the build with its name. The schematic reader refuses
two net names that differ only in case, because SPICE reads them as one net.
Inside the solver every
coordinate is an integer in units of the kit's 5 nm grid, so no shape can fall
off the grid.

Cell model
----------

Each finger of a device sits in a gate column, a PMOS finger above an NMOS
finger. A finger's flip swaps its source and drain sides. A column whose
fingers share a gate net has one poly line, and a column whose fingers have
different gate nets has the line cut between the rows. The recipe groups
columns into stages and may order stages, and an order that the recipe allows
is also allowed mirrored.

Horizontal Metal1 and Metal2 run on tracks at the kit's Metal1 pitch of
0.42 um, centred in the row. Seven tracks fit, from 0.63 um to 3.15 um, each
clear of both rails by M1.e for a trunk as high as a Via1 landing. A net holds
at most one trunk on each track. Every other shape is off the grid: the
vertical Metal1 bar of each diffusion contact column and of each gate contact,
the gate contact pads and the poly bars.

.. list-table::
   :header-rows: 1

   * - Element
     - Freedom
     - Bounds
   * - column position
     - an integer per column, with an order literal per pair
     - contiguous within its stage, stage order as given or mirrored
   * - flip of each PMOS and each NMOS finger
     - free
     -
   * - diffusion shared with the left neighbour
     - per row and column
     - only between equal nets
   * - x of each gate
     - free
     - gap of Gat.b (shared, no contact), 2 Cnt.f + Cnt.a (shared, contacted)
       or 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b (broken)
   * - shared contact column
     - x between its gates
     - Cnt.f from both
   * - trunks of a net
     - which tracks, and the x extent on each
     - the root trunk carries M1.d, a pin's root is one site long and as high
       as a Via1 landing, every other trunk is joined to the root by a bar
       that crosses both
   * - bar of a terminal
     - its track and y extent
     - over its contacts, reaching its track, clear of the rails by M1.e
   * - gate contact
     - present, y, and x offset up to the pad's overhang
     - pad clear of every diffusion it overhangs, at the PMOS or NMOS half of
       a cut line
   * - poly bar between neighbouring gates of one net
     - present, y
     - clear of both columns' diffusions by Gat.d
   * - Metal2 for a net
     - all of its terminals land on one Metal2 trunk
     - internal nets that the recipe names only

A diffusion whose net only joins two diffusions (a stack node) carries no
contact when it is shared. Every other diffusion has a contact column with as
many contacts as its height holds, and its bar runs to its net's track, or to
the rail for a supply. A gate without a contact must be joined by a poly bar
to a neighbouring gate that has one. A terminal on a Metal2 net drops a Via1 at
its track, and its Metal1 bar with the landing carries M1.d on its own.

Spacing between different nets follows from track ownership on the grid. Off
the grid, each pair of bars and landings at one column or at neighbouring
columns is either spaced by M1.b or, for one net, merged along a whole edge,
because a corner contact or a sliver between shapes of one net breaks M1.a or
M1.b. Each trunk is spaced from every bar of another net that crosses its
track, and merges with a bar of its own net only by covering the bar's whole
width. Poly pads keep Gat.b from neighbouring lines and pads of other nets, and
merge with those of their own net by at least a gate length.

Two-level solve
---------------

The placement model holds the column order, the flips, the sharing and the x
of every gate, with every rule that depends on those alone. Rules on gate x
are written once in ``add_x_rules`` (``gen/src/placement.cpp``), which both
models call. The routing model is the full model: the placement model's
constraints with the routing and spacing constraints added. It is built once
per width and checked under assumptions that fix one placement: the adjacency
literal of each pair of neighbouring columns, which fixes the order, and the
flip and sharing literals. Gate x stays free in it.

At each width W the placement model proposes a placement and the routing
model routes it. When routing is unsat, the unsat core of that check over the
assumed placement literals is negated and added to the placement model, which
blocks every placement that repeats the core. W is infeasible when the
placement model with its blocking clauses is unsat, so the proof is exact for
the model. The one-piece solve, the same full model without assumptions, is
kept for tests, and so is the earlier one-piece model that first solved
``udpix_ebufn_2`` (``gen/tests/reference/``), as the reference for least widths
on toy cells.

The width is searched upwards from the bound that the columns and least gaps
give, up to the recipe's ``max_sites``, and the first routed W is reported with
the placement model's unsat result at W - 1. The number of Metal2 nets is then
lowered on the kept routing model, with the placement's literals and a count
literal as assumptions.

Before a core is blocked it is shrunk. Each literal is dropped in turn, and
the drop is kept while the routing model stays unsat without it. These checks
each have a hundredth of the recipe's resource limit, and one that runs out
keeps its literal. A shrinking check that is sat has routed a placement of its
own, which ends the search at that width. In
``reports/solve/udpix_ebufn_2.txt`` the core at 8 sites shrinks from 22
literals to none, which blocks every placement at that width at once. z3's
built-in core minimisation is not used, because it runs outside the resource
count.

Every check has the recipe's resource limit (``rlimit``, z3's resource count)
and fixed seeds, and each width may block at most ``max_blocked`` placements.
A result of unknown, the blocked limit, or no routed width up to the bound
stops the build with an error. A net draws metal only when one of its
terminals is drawn, so a stack node inside shared diffusion has no trunk.

Implied constraints
-------------------

Each implied constraint and symmetry rule can be switched off on its own, and
the test ``each implied constraint and symmetry rule keeps the least width``
in ``gen/tests/test_twolevel.cpp`` solves five toy cells with each one off,
with all off and with all on.

.. list-table::
   :header-rows: 1

   * - Rule
     - Statement
   * - breaks
     - each row has at least as many diffusion breaks as its finger graph
       needs trails, less one
   * - mirror
     - the first column that has no identical twin lies in the left half
   * - twins
     - identical columns keep their recipe order
   * - tracks
     - at each gate, the nets other than its own gate nets that have terminals
       on both sides are no more than the tracks (Metal1, and Metal2 for nets
       that may use it)
   * - order
     - a gate lies at least one gate and Gat.b right of every gate before it

Limits of the model
-------------------

The model is narrower than the rules, so a layout that the kit allows may be
missed, and never the other way round.

* Contact columns span their whole diffusion, so no net runs over a contacted
  diffusion of another net.
* A gate contact pad keeps clear of the widest diffusion that it can overhang
  on either side.
* Poly bars join neighbouring gates only, and a gate without a contact must sit
  next to one with a contact.
* A net lies on Metal1 or on one Metal2 trunk, never both. A via landing sits
  on its terminal's bar, so a gate contact, which moves at most 85 nm off its
  gate, seldom finds room for one beside the column's own contact columns.
* The only vertical connection is a Metal1 bar. A net with contact columns in
  both rows at one boundary is joined through the channel there, and so walls
  it off, unless another of its terminals joins trunks on both sides of the
  channel (``toy_dogleg``). A clocked-inverter latch whose storage node sits
  between the two cut columns of its clocked inverters is such a case.
* Two cells that a hand layout routes have no layout yet, and each is a
  ``[!mayfail]`` test in ``gen/tests/test_twolevel.cpp`` with a row in
  ``signoff/pending``: a transmission gate whose pins wall off its select
  nets (``toy_tgate``), and a 12-device transmission-gate latch
  (``toy_latch``).
* Notches inside one net's merged polygon are not modelled beyond the merge
  rules above. The kit's DRC deck judges every cell in ``signoff run``.

Solve report
------------

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``width_sites``, ``width_um``
     - least width found
   * - ``proof``
     - the routed width, and the width below with its placement model unsat
       and the placements blocked there
   * - ``widths tried``
     - every width with its result and blocked placements
   * - ``checks``
     - every placement, routing and Metal2 check with its resource count, the
       core of each unroutable placement before and after shrinking with the
       shrinking checks' count and resource count, and a shrinking check that
       routed
   * - ``metal2``
     - the checks that lowered the Metal2 nets, and the nets used
   * - ``model``
     - size of the routing model at the last width
   * - ``freedoms``, ``order``
     - what the recipe left free, and the column order found

The report holds only what the same sources reproduce exactly. Wall times of
every check and the solve time go to ``build/log/NAME.gen.log``, whose last
line ``make gds`` prints.
