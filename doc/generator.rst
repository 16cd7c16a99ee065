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
the gate contact pads, the poly bars and the vertical Metal2 straps.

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
   * - contact run
     - y extent of the Metal1 over a diffusion, which holds every contact
       that fits under it
     - at least one contact, every contact that the diffusion holds on a
       full net
   * - trunks of a net
     - which tracks, and the x extent on each
     - the root trunk carries M1.d and is at least a site long, every other
       trunk is joined to the root by a bar or a strap that reaches both
   * - bar of a terminal
     - its track and y extent
     - over its contact run, reaching its track, clear of the rails by M1.e
   * - gate contact
     - present, y, and x offset up to the pad's overhang
     - pad clear of every diffusion it overhangs, at the PMOS or NMOS half of
       a cut line
   * - poly bar between neighbouring gates of one net
     - present, y
     - clear of both columns' diffusions by Gat.d
   * - Metal2 trunk for a net
     - all of its terminals land on one Metal2 trunk
     - internal nets that the recipe names only
   * - Metal2 strap
     - used, x, and the tracks of its two ends
     - at most the recipe's count per net, ends at least two tracks apart
       (Mn.d), each end landing on a trunk or bar of its own net
   * - pin stretch
     - track, x, and whether its corridor runs up or down
     - on a Metal1 trunk of the pin, 0.77 um long

A diffusion whose net only joins two diffusions (a stack node) carries no
contact when it is shared. Every other diffusion has a contact column whose
bar runs to its net's track, or to the rail for a supply. A contact run covers
part of its diffusion, so a trunk of another net can pass over the rest at
M1.b. A run is full when it holds as many contacts as its diffusion, and the
runs of supplies, of pins with diffusions (driver outputs) and of the nets in
the recipe's ``full_nets`` are always full. A gate without a contact must be
joined by a poly bar to a neighbouring gate that has one. A terminal on a
Metal2 net drops a Via1 at its track, and its Metal1 bar with the landing
carries M1.d on its own.

A strap is a vertical Metal2 wire, 0.20 um wide, from one track to another at
least two tracks above, with a Via1 and a Metal1 landing (0.29 um by 0.21 um)
at each end. Each end lands on a trunk of its net on that track or on a bar of
its net that crosses the track at the strap's x, and where that bar is a
contact column the Via1 sits over the contacts. A terminal is joined to its net
when its bar reaches a trunk on its own track, or when a strap lands on its bar
and the strap's other end lands on a trunk or on a bar that reaches one. A
strapped bar has no trunk, so with its landing it carries M1.d alone, and a
trunk that a strap alone joins to the root carries M1.d as the root does. A strap
lets a net join its two rows without crossing the channel on Metal1.

Spacing between different nets follows from track ownership on the grid. Off
the grid, each pair of bars and landings at one column or at neighbouring
columns is either spaced by M1.b or, for one net, merged along a whole edge,
because a corner contact or a sliver between shapes of one net breaks M1.a or
M1.b. Each trunk is spaced from every bar of another net that crosses its
track, and merges with a bar of its own net only by covering the bar's whole
width. Poly pads keep Gat.b from neighbouring lines and pads of other nets, and
merge with those of their own net by at least a gate length. A strap's
landings keep M1.b from every bar, trunk and landing of another net, and two
landings on one track keep the Via1 spacing V1.b. The strap's Metal2 keeps
Mn.b from every Metal2 shape of another net, horizontal Metal2 trunks included
(design review C1). Metal2 rules come from the rule table's shared entries for
Metal2 to Metal5 (Mn.a, Mn.b, Mn.c, Mn.d), and the Metal2 endcap enclosure of
Via1, M2.c1 (0.05 um), which the rule table lacks, is read by its name from
the kit's KLayout rule deck (``sg13g2_maximal.drc``). A rule missing from
either stops the build with its name (C5).

Cell Metal2 and the pins
------------------------

Every Metal2 shape and Via1 of a cell is an obstruction in its LEF. Strap
Metal2 keeps half of Mn.b from each side edge and Via1 half of V1.b, and the
Metal1 landings keep M1.b, as trunks do, so abutted cells are clean in any
flip.

Each pin keeps a stretch of one of its Metal1 trunks 0.77 um long, the kit's
Metal2 pitch of 0.48 um plus one Via1 landing, and a corridor from that
stretch to the top or bottom cell edge that holds no cell Metal2 (C4). The
corridor is as wide as the stretch plus Mn.b and half a Metal2 width on each
side, and it begins 0.355 um beyond the pin's track on the far side, where the
Metal2 endcap of a block via (0.145 um) ends plus Mn.b. A vertical Metal2 wire
of the block can then reach the pin from outside the cell wherever the cell is
placed. Whether the router takes that access is judged by the block's
``routed`` check.

Two-level solve
---------------

The placement model holds the column order, the flips, the sharing and the x
of every gate, with every rule that depends on those alone. Rules on gate x
are written once in ``add_x_rules`` (``gen/src/placement.cpp``), which both
models call. The routing model is the full model: the placement model's
constraints with the routing and spacing constraints added, contact runs,
straps and pin corridors included. It is built once per width and checked
under assumptions that fix one placement: the adjacency literal of each pair
of neighbouring columns, which fixes the order, and the flip and sharing
literals. Gate x stays free in it.

The x rules tie each gate's x to its neighbour's through an integer
difference, and from them alone z3 proves a width infeasible only by trying
orders one by one, three to four times slower a site. The placement model
therefore also states the same facts without x, as implied constraints (see
below). Each column but the first keeps a gap from its left neighbour that its
own flips and sharing fix: broken when either row breaks, contacted when both
rows share and one of the shared nets needs a contact, plain otherwise. These
gaps and the gates, summed, must fit between the edges, which is one
pseudo-boolean constraint over the sharing and flip literals. Each column has
at most one left and one right neighbour, exactly one unless it is first or
last, which z3 otherwise learns only through the position integers. With
both, the placement model proves each width below its own in under a second
for cells of 8 to 13 columns (see the README's table).

At each width W the placement model proposes a placement and the routing
model routes it. When routing is unsat, the unsat core of that check over the
assumed placement literals is negated and added to the placement model, which
blocks every placement that repeats the core. W is infeasible when the
placement model with its blocking clauses is unsat, so the proof is exact for
the model. The one-piece solve, the same full model without assumptions, is
the reference for least widths on toy cells of three and four columns, and
the two-level search must agree with it there. The earlier one-piece model
that first solved ``udpix_ebufn_2`` (``gen/tests/reference/``) has no contact
runs or straps, so it is kept only as an upper bound on the least width. It
has no pin corridors either, and on an inverter the corridor of the input
costs a site, so there it is no bound (a listed miss).

The width is searched upwards from the bound that the columns and least gaps
give, up to the recipe's ``max_sites``, and the first routed W is reported with
the placement model's unsat result at W - 1. Three counts are then lowered in
turn on the kept routing model, with the placement's literals, a count
literal and the counts already reached as assumptions: the straps, the Metal2
nets and the contact runs left short. A run is therefore short only where
routing needs it (C3), and the solve report lists each one with its net, its
finger side and its contacts against those that its diffusion holds.

Before a core is blocked it is shrunk. Chunks of half the core are dropped
first, then chunks of a quarter, and so on down to single literals, and a drop
is kept while the routing model stays unsat without it. Each unsat check also
narrows the core to the one that z3 returns. With part of the placement free,
the routing model searches placements too, so a shrinking check often costs
far more than the routing check that gave the core. The checks that shrink one
core therefore share a budget of that routing check's resource count, or
1,000,000 units when that is less, and each may take half of what is left. A
check that runs out keeps its chunk, and shrinking stops when less than 10,000
units are left. Past the floor, shrinking thus costs at most as much as
routing, and the solve report shows both per width. In the runs of the
README's tables, shrinking took 33.9 M units against 37.4 M for routing at 9
sites of ``udpix_ebufn_2``, and 563 s against 555 s (DICE latch) and 444 s
against 435 s (toggle flip-flop) at the scratch cells' last widths. A
shrinking check that is sat has routed a placement of its own, which ends the
search at that width. z3's built-in core minimisation is not used, because it
runs outside the resource count.

The placement model picks the phase of each literal at random, from its fixed
seed (z3's ``phase_selection`` 5). With saved phases, the placement after a
blocked one was usually its neighbour, which failed for the same reason and
was blocked by a core of its own.

Every check has the recipe's resource limit (``rlimit``, z3's resource count)
and fixed seeds, and each width may block at most ``max_blocked`` placements.
A result of unknown, the blocked limit, or no routed width up to the bound
stops the build with an error. A net draws metal only when one of its
terminals is drawn, so a stack node inside shared diffusion has no trunk, and
its boundary keeps the plain gap of the x rules in the routing model too.

Implied constraints
-------------------

Each implied constraint and symmetry rule can be switched off on its own, and
the tests ``each implied constraint and symmetry rule keeps the least width``
and the three hit latch tests beside it in ``gen/tests/test_twolevel.cpp`` solve
the toy cells with each one off, with all off and with all on. Two of those
toys reach their least width only with a strap (an OAI21 and the hit latch of
``toy_hitlatch``), and the test ``a strap or a short contact run reaches a
width that routing without it misses`` shows it for them and for an OAI21
that needs a short run.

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
       that may use it). On the grid also at each contact line: the nets that
       have terminals on both sides, other than its diffusions' nets and a
       whole gate's net that a poly bar may carry past it, are no more than
       the levels less one for each diffusion on the line and, where its run
       is full, every level that fits the diffusion
   * - order
     - a gate lies at least one gate and Gat.b right of every gate before it
   * - gaps
     - the gates and each column's gap from its left neighbour, which its
       own flips and sharing fix, summed, fit between the edges
   * - neighbours
     - each column has at most one left and one right neighbour, exactly one
       unless it is first or last, and a left neighbour lies before it

The contact-line bound binds where an output stage would sit between nets
that cross it: ``toy_fence`` puts an inverter to a 1.12 um and 0.74 um output
between two pass columns that share four nets, and with that order forced the
placement model has no placement at 7 or 8 sites with the bound and has one
without it, while the least width of the free order is 6 sites either way
(``the bound at contact lines refuses an output stage between four crossing
nets, and keeps the least width`` in ``gen/tests/test_grid.cpp``). On the
scratch toggle flip-flop on the grid it leaves 250 of the placement model's
1118 placements at 18 sites, its least width with and without the bound.

The gap sum and the neighbour rule are also tested on the scratch cells of
``gen/tests/test_scratch.cpp``: the placement model's least width with and
without the neighbour rule on all three, without the gap sum on the latch, and
the routed least width of the latch with either left out, one test each.
Without the gap sum, the x rules alone took 106 s to prove the toggle flip-
flop unsat at 17 sites and 113 s for the DICE latch at 14 sites, so those two
are not in the test.

Routing grid
------------

A recipe with ``grid`` set is routed on a grid of Metal1, poly and contacts in
place of the tracks, and is judged by the same two-level solve. The library
cells keep the track model for now (see Limits of the grid below), and the grid
is built and tested on toy cells.

The grid lines of a column are its left contact line, its gate line and its
right contact line. A boundary shared in both rows has one contact line, which
is the left column's right line. Gate lines follow the gate x, and contact
lines are free integers: at least 0.255 um from their gate (Cnt.f from the
gate edge to a contact), at least 0.51 um apart across a diffusion break
(Cnt.c, Act.b and Cnt.c between two contacts), and in a shared gap at least
0.155 um from both gates, or 0.255 um where the line holds a contact. A broken
diffusion reaches 0.15 um past its contact line, so widening a gap moves the
diffusion end with it.

Over the diffusions, Metal1 levels lie at the contact pitch of 0.34 um, which
is also the Metal1 width plus M1.b. They are counted up from the lowest NMOS
contact (0.63 um, Cnt.c above the diffusion that starts at 0.48 um) while the
row's widest finger holds a contact there, and down from the highest PMOS
contact (3.15 um) likewise, so every contact sits on a level. Between the two
sets, in the channel, lie as many levels as keep 0.34 um apart. Their places
are chosen from the fingers, in this order of weight:

1. every split column holds its two pads, one 0.48 um (two pad halves and
   Gat.b) above the other, inside the column's pad range (0.22 um from both
   diffusions);
2. the most gaps that leave a block's Via1 landing (0.21 um high) M1.b from
   the Metal1 of the next level, which needs 0.365 um;
3. the most pairs of a column and a level at which the column can take a pad;
4. the largest least gap.

The search tries every split of the channel's spare height among the gaps in
5 nm steps, or in coarser steps where that would be more than 1,000,000
splits. A cell with split columns whose pairs fit no level count keeps the
most levels.

.. list-table::
   :header-rows: 1

   * - Cell
     - Levels (um)
     - Why
   * - ``udpix_hitlatch_1``
     - 0.63, 0.97, 1.345, 1.72, 2.095, 2.47, 2.81, 3.15
     - three channel levels, each gap 0.375 um
   * - ``udpix_ebufn_2``
     - 0.63, 0.97, 1.465, 1.96, 2.47, 2.81, 3.15
     - its split enable columns (1.12 um PMOS over 0.74 um NMOS) take pads
       only from 1.44 to 1.96 um, so the channel holds two levels 0.495 um
       apart, not three
   * - ``toy_inv``
     - 0.63, 0.985, 1.35, 1.715, 2.08, 2.445, 2.81, 3.15
     - five channel levels, five of six gaps 0.365 um

The tests ``the grid's levels sit on the contact pitch over the diffusions and
keep M1.e from the rails`` (``toy_inv``), ``the channel levels clear a block
landing from each other where the channel leaves room`` (the hit latch),
``the levels hold both pads of each split column`` (``udpix_ebufn_2``),
``a split column whose channel has no room for two pads leaves the most
levels`` and ``a row whose widest finger holds no contact is refused on the
grid`` in ``gen/tests/test_grid.cpp`` hold these choices.

Before, the levels lay on the contact pitch from rail to rail (0.63, 0.97,
1.31, 1.65, 2.13, 2.47, 2.81 and 3.15 um): a 1.12 um PMOS over a 0.74 um
NMOS then had one pad level, and every pin's stretch closed both levels
beside it.

.. list-table::
   :header-rows: 1

   * - Element
     - Nodes and edges
     - Rule
   * - Metal1
     - a node on every line at every level, an edge between neighbouring lines
       on a level and between neighbouring levels on a line, and a stub from
       each outer level to its rail
     - each node holds at most one net, and an edge joins two nodes of one net
   * - contact
     - an edge from a diffusion to the Metal1 node of its line at each level
       that fits the diffusion there
     - a diffusion's contacts form one run, joined by Metal1 on the line, with
       at least one contact, and every contact that fits on outputs, on the
       supplies of driver stages and on the recipe's ``full_nets``. A driver
       stage is the set of fingers joined through diffusion nets other than
       the supplies that holds a pin among those nets, and a shared supply
       diffusion is full when either finger is in one
   * - gate pad
     - an edge from a gate to a Metal1 node on its gate line or on a
       neighbouring line, at a level that keeps the pad 0.22 um (Cnt.e and
       Gat.d) from the diffusions of the column and of a sharing neighbour
     - at most one pad a gate; a pad off the gate line is joined to the gate
       by a poly jog as high as the pad
   * - poly bar
     - an edge between the gates of one net in neighbouring columns, at a
       channel level that keeps Gat.d from both columns' diffusions
     - both columns are whole (one gate net)
   * - strap
     - for the nets that ``metal2_nets`` names, a Metal2 node on every line
       and level, edges up the line and a Via1 edge to the Metal1 node there
     - a strap ends on a Via1 at each end and spans at least 0.43 um between
       them, so that with M2.c1 caps it carries Mn.d

The split column of a gate cut between the rows has a PMOS part and an NMOS
part, each a gate of its own. A pad of the PMOS part holds the part's poly
down to the pad's lower edge, a pad of the NMOS part holds its poly up to the
pad's upper edge, and the two ends keep Gat.b.

Spacing is a conflict between used shapes. A conflict between two lines
holds under each pair of near lines that may hold them, in the order that pair
gives; an earlier form took the order of the first pair it found, which kept
pads off a gate line beside a shared neighbour's gate on one side only, so a
placement could route where its mirror image did not. Two Metal1 nodes of neighbouring
lines on one level that no edge joins keep the centre distance that M1.b
needs, whether or not they are of one net, because the deck's M1.b is a rule
on notches too. A contact whose Metal1 does not run on past both ends of one
axis gets a 50 nm cap (M1.c1) on each bare side, and a Via1 landing (0.21 um
by 0.29 um) widens its node likewise, so those distances grow. Conflicts
between lines become bounds on their x distance, so the solve widens only the
gap that needs it.

.. list-table::
   :header-rows: 1

   * - Pair of shapes
     - Least centre distance (um)
   * - Metal1 nodes on one level, not joined
     - 0.34, 0.39 with one cap, 0.44 with two
   * - vertical Metal1 runs beside each other
     - 0.34
   * - Via1 landing and a Metal1 node one level up or down
     - 0.325
   * - two straps whose caps come within Mn.b
     - 0.41
   * - two pads within 0.48 um in y
     - 0.48
   * - a pad and another gate's poly
     - 0.395
   * - a jog or poly bar and a pad of another level within 0.48 um
     - not allowed on the lines it spans

Every pin holds a stretch of Metal1 on one level, at least 0.77 um long
(0.48 um and a block's Via1 landing of 0.29 um). A block's via may land
anywhere on it, and its 0.21 um landing comes within M1.b of a level above or
below that lies less than 0.365 um away. Such a level over the stretch holds
only the pin's own run, passing straight through on a line, and the lines just
past the stretch's ends keep from it, where they use that level, the x that
M1.b needs past the landing's corner (0.255 um for a level 0.34 um away,
0.22 um for one 0.355 um away). A level 0.365 um away or more stays free. The
channel levels are placed so that most of their gaps are that wide.

A stretch's Metal1 may reach past the node at either end, where its wire
stops, by a free length that makes up the 0.77 um. The reach keeps M1.b from
every used node on its level beyond it, counting that node's cap or Via1
landing, keeps the landing's clearance from used nodes of a level less than
0.365 um away and from Via1 landings of the levels beside, and keeps half of
M1.b from the cell edge. A stretch whose wire goes on past its end node
reaches no further there. Where the recipe names
Metal2 nets, no strap lies in a corridor from the stretch up or down to the
cell edge.

Each Metal1 island must carry M1.d. An island of three edges or more does at
its least edge lengths (0.155 um for a shared gap), so only a path of at most
three nodes is checked. Such a path is found from node degrees and is refused
unless its least edge lengths carry M1.d. A node with a stub belongs to its
rail.

Connectivity
~~~~~~~~~~~~

Each signal net has one root: a gate of the net, or a diffusion where the net
has no gate. Supplies hang from their rails. Two encodings are built, and the
recipe's ``labels`` selects one, labels by default.

* Flow: every edge carries an integer flow, and every used node and present
  terminal takes one unit, so each hangs from its net's root through used
  edges.
* Labels: every used node but a root takes exactly one parent across a used
  edge, at a lower label.

In both, gates and diffusions may pass the connection on, so a net may cross
another's Metal1 on a poly bar and come back to Metal1 at another pad.

Both give the same least widths on ``toy_inv2`` and ``toy_nand2`` (``flow and
labels give the same least widths on the grid``). Labels add a few percent of
assertions and solved each toy faster, by 2.9 to 6 times.

.. list-table::
   :header-rows: 1

   * - Toy
     - Encoding
     - Least width (sites)
     - Blocked
     - Assertions
     - Seconds
   * - ``toy_inv``
     - flow / labels
     - 4 / 4
     - 3 / 1
     - 1459 / 1514
     - 2.28 / 0.52
   * - ``toy_inv2``
     - flow / labels
     - 4 / 4
     - 0 / 0
     - 4470 / 4578
     - 2.72 / 0.45
   * - ``toy_nand2``
     - flow / labels
     - 4 / 4
     - 0 / 0
     - 5759 / 5867
     - 1.15 / 0.39
   * - ``toy_oai21``, straps on ``qb``
     - flow / labels
     - undecided at 5 sites after 50,000,000 units
     -
     -
     - 46 / 27

The figures come from ``build/gen/gen_tests "[grid-measure]"``, built from the
working tree after cbb69c3 with the reach's spacing fix (the commit that adds
``a pin's wire may go on past its stretch's end node at the least line
distance``), before its commit, on one core while other solver runs shared
the machine. At 545de37 the toys were 4, 5
and 5 sites. The sg13g2 cells of the same functions are 3 sites
(``sg13g2_inv_1``) and 4 sites (``sg13g2_nand2_1``).

Limits of the grid
~~~~~~~~~~~~~~~~~~

* Pads and wire ends sit on line x. The runs below are of the 8-device hit
  latch of 69c712e, whose output fed its own loop; the 10-device schematic
  that replaced it has not been run on the grid. Its layout on the track model
  (7 sites, Metal1 and poly alone) puts three of its four gate contacts 85 nm
  off their gate lines, and its ``HIT`` and ``RESET_B`` stretches, which share
  one height, end between lines, one of them at the edge of its contact. On
  the grid of 4978fe8, with Metal1 and poly alone, the cell routed at 8 sites
  after all 35 placements at 7 were blocked, in 1550 s on one core, and the
  kit's KLayout deck, run by hand, passed that layout. With stretches that
  reach past their end nodes, as the generator of 5d888ab draws them, the
  grid routes it at 7 sites after 2 blocked placements, and signoff's DRC,
  LVS, PEX, LEF and abutment checks passed that layout in a trial clone, but
  the solve takes 201.6 s on one core (``library:grid:udpix_hitlatch_1``).
  Probe runs on the track model's own placement at 7 sites, with relaxations
  that are not in the generator, showed what the grid of 4978fe8 lacked
  there:

  .. list-table::
     :header-rows: 1

     * - Grid of 4978fe8, and
       - Routing check (units, s)
     * - nothing else
       - unsat (66,019,002, 82)
     * - no pin stretches
       - sat (5,574,001, 2.3)
     * - each stretch's span between its end lines 0.42 um shorter
       - unsat (162,240,101, 482)
     * - spacing next to a pad on a gate line without a vertical run eased by
         85 nm and a cap, and a pad's clearance to other gates by 85 nm
       - unsat (69,285,608, 80)
     * - both, the span 0.34 um shorter
       - unsat (126,532,674, 397)
     * - both, the span 0.42 um shorter
       - sat (21,796,601, 8.1)
     * - stretches that reach past their end nodes, and pad conflicts in the
         order of their near pair (cbb69c3)
       - unsat (289,377,937, 369)

  The probes were run at 1,000,000,000 units a check. cbb69c3 kept a reach's
  end M1.b from the next node on its level even where the stretch's wire went
  on past its end node; without that, the search found another placement at
  7 sites that routes.
* ``udpix_ebufn_2``'s split enable columns now hold both pads, but its pn and
  nn nets must pass the Z column, and no placement routes at 9 sites. The track model's layout carries pn on a
  horizontal Metal2 trunk, and sg13g2_ebufn_2 links its enable gates with
  channel poly across the cuts of its split columns. The grid has vertical
  Metal2 straps only and poly bars between neighbouring whole gates only, and
  the cell has no layout on it at 9 sites (``library:grid:udpix_ebufn_2``).
* No library cell is routed on the grid, so signoff's DRC and LVS judge no
  grid layout in CI. The kit's KLayout deck (``run_drc.py``), run by hand,
  passed ``toy_inv``, ``toy_inv2`` and ``toy_nand2`` as the grid drew them
  before the channel levels of 4978fe8, ``toy_inv2`` with a strap on ``m``,
  and ``toy_inv2`` at 4 sites and ``toy_tff_out`` at 6 with stretches that
  reach past their end nodes (cbb69c3). Its
  first run found a Gat.b notch between a pad on a neighbouring line and its
  gate, which the jog as high as the pad now closes.
* Diffusion strips sit at their rail side only, poly runs in the channel only,
  no poly crosses the cut of a split column, and Metal2 runs only as vertical
  straps. The contact-line bound of the placement model holds for this grid
  only: with channel-edge strips, poly across cuts or horizontal Metal2 a net
  could pass a contact line without a Metal1 node of it.
* Proving a placement unroutable is often expensive, because the reason is
  topological, and shrinking seldom drops a literal (cores of 14 of 14 on
  ``toy_tff_out``, 19 of 19 on the hit latch), so each core blocks one
  placement. On the scratch cells no routing check was decided within
  200,000,000 units (the README's table on the grid). The labels encoding
  decided one unsat placement of the hit latch in 80,566,420 units (100 s) and
  the flow encoding in 119,222,643 (226 s), and on the scratch latch's first
  check at 11 sites both stopped undecided at 200,000,000 units, labels after
  128 s and flow after 375 s. With z3's ``smt.relevancy`` at 0, five
  placements of the hit latch at 7 sites took 3.8 to 114 s against 6.2 to
  83 s with the default (233 s against 182 s in all), and the scratch latch's
  and DICE latch's first checks stayed undecided at 1,000,000,000 units (693 s
  and 949 s), so the default stays. These runs used probe programs outside the
  repository, linked with this change's generator.
* ``toy_latch``, the 12-device transmission-gate latch, with Metal1 and poly
  alone: every placement at 9 sites blocked (33), and the first check at
  10 undecided after 100,000,000 units (39 s), in a probe program linked with
  this change's generator.

Limits of the model
-------------------

The model is narrower than the rules, so a layout that the kit allows may be
missed, and never the other way round.

* A contact run is one piece of Metal1 from its contacts to its track, so a
  trunk can pass over only one end of a contacted diffusion, never between two
  groups of its contacts.
* A gate contact pad keeps clear of the widest diffusion that it can overhang
  on either side.
* Poly bars join neighbouring gates only, and a gate without a contact must
  sit next to one with a contact.
* A net lies on Metal1 with its straps or on one Metal2 trunk, never both, and
  a net on a Metal2 trunk takes no straps.
* Straps end on tracks, and a strapped terminal hangs from a trunk or from a
  bar that reaches a trunk, so a chain of two straps is not modelled. A non-
  root trunk joins the root trunk directly, by one bar or one strap.
* A gate contact takes a Via1 landing only on its own bar, which moves at most
  85 nm off its gate, so a net whose only terminals are gates seldom takes a
  Metal2 trunk next to contact columns of other nets that run from row to row.
  A strap that lands on a trunk of the net serves instead.
* The straps, the Metal2 nets and the short runs are lowered on the placement
  that routed first, so another placement at the same width may need fewer.
* A transmission-gate latch of 12 devices (``toy_latch``) has no layout within
  its test's limits, and stays a ``[!mayfail]`` test in
  ``gen/tests/test_twolevel.cpp`` with a row in ``signoff/pending``.
* At flip-flop size the routing check, not the placement model, bounds the
  solve. A routing check of the scratch DICE latch or toggle flip-flop costs
  millions to tens of millions of resource units (seconds to a minute), and
  cores shrunk within their budget keep 24 to 58 of the placement's literals,
  so each blocks few placements. Neither cell routes within 20 blocked
  placements (the README's table), and both are ``[!mayfail]`` tests in
  ``gen/tests/test_scratch.cpp`` with rows in ``signoff/pending``. For the
  toggle flip-flop, the routing model without its spacing rules and pin
  corridors routes at 18 sites, the placement model's width, and the full
  model blocked every placement it tried there. One placement of the placement
  model at 18 sites routed at no width up to 24 sites either, so what the
  placement model misses is the spacing of the shapes among themselves. A
  check with the placement asserted as facts
  in a fresh solver, which z3 simplifies before its search, ran 2.2 to 6.3
  times faster on five placements of these cells, but gives no core, and on
  ``udpix_ebufn_2`` such checks took 1.5 to 4.5 s each where the checks under
  assumptions took 0.06 to 3.4 s.
* The counter bit ``cells/udpix_tffr_1.spice`` (26 devices, 13 columns) has no
  layout yet. With a recipe of master, middle and slave stages, Metal2 trunks
  allowed for ``cb`` and ``b`` and straps on eight nets, seven placements of
  the placement model at 28 sites were each unroutable (5.5 to 66.8 M
  resource units, 12 to 93 s a check on a shared machine). Its master latch
  with the clock inverter alone (12 devices, 6 columns, Metal2 allowed for
  ``a``, ``cb`` and ``b``) was unroutable at 10, 12 and 14 sites on the first
  placement of each. The check at 14 sites routes when the spacing of trunks
  to bars is left out, and stays unsat when it is left out for the trunks of
  any one net. A net with drains in both rows joins them with a Metal1 bar
  across the channel unless a strap or a Metal2 trunk joins them, and such a
  bar closes every track at its x to other nets, as each gate pad closes one
  in the channel. Which of these bars close the master's tracks was not
  isolated. These runs used probe programs outside the repository, linked
  with this generator.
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
   * - ``placement_only_sites``
     - least width of the placement model alone, the first width at which
       its first check is sat
   * - ``widths tried``
     - every width with its result and blocked placements
   * - ``spent per width``
     - checks and resource count of the placement, routing and shrinking
       checks at each width, whose seconds the log gives
   * - ``checks``
     - every placement and routing check with its resource count, the core of
       each unroutable placement before and after shrinking with the shrinking
       checks' count and resource count, and a shrinking check that routed
   * - ``lowered``
     - the checks that lowered the straps, the Metal2 nets and the short runs,
       each with the count assumed
   * - ``metal2 nets``, ``straps``, ``short runs``
     - the Metal2 trunks used, each strap with its net, x and tracks, and each
       short run with its net, finger side and contacts against those that its
       diffusion holds
   * - ``model``
     - size of the routing model at the last width
   * - ``freedoms``, ``order``
     - what the recipe left free, and the column order found

The report holds only what the same sources reproduce exactly, because the
``rebuilt`` check of ``signoff run`` compares it with the committed copy. Wall
times go to ``build/log/NAME.gen.log``: each check's, the checks, resource
count and seconds spent in placement, routing and shrinking at each width, and
the solve time on the last line, which ``make gds`` prints.
