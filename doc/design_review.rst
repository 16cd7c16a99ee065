Design review
=============

Before design work, three reviewers who had only the requirements and the plan
worked failing cases against it, and a second set of cases was later found by
reading the plan and the specification. When the solve was changed to two
levels, one reviewer with only the requirements and the plan worked cases
against the change (rows S1 to S5). When the routing model gained contact
runs, Metal2 straps and pin corridors, one reviewer with only the requirements
and the plan worked cases against that change (rows C1 to C5). When the plan
replaced the track model with a routing grid, one reviewer worked cases against
the grid, a probe tried it on the scratch toggle flip-flop, and a second
reviewer worked cases against the additions (rows G1 to G11). Rows L1 and L2
came from issues filed against the hit latch. Each row gives the failing case, the fix
that the plan took and the test or run that now covers it. "Not built yet" names the
part that will carry the cover, and every such part has a row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - high
     - A hit latch written as a Liberty latch with only ``preset`` and ``clear``
       stops ORFS synthesis in ``read_liberty -wb``, so no routed block exists.
     - Latch group with ``enable : "HIT"``, ``data_in : "1"`` and
       ``clear : "!RESET_B"``. The block netlist enters through
       ``SYNTH_NETLIST_FILES``.
     - Not built yet: the Liberty of ``udpix_hitlatch_1``. The block netlist
       enters through ``SYNTH_NETLIST_FILES`` (``block/counter/config.mk``),
       with a kit latch standing in for the hit latch.
   * - O2
     - medium
     - The resizer can remove a filter as a buffer or swap ``udpix_dicefr_1``
       for ``sg13g2_dfrbp_1``.
     - Every block instance is dont-touch before the first repair, and the flow
       fails when the final instance list differs from the source netlist.
     - ``block/counter/dont_touch.tcl`` (``PRE_FLOORPLAN_TCL``) and
       ``check/instances.py``, which ``make block`` runs on ``6_final.v``
       (22 instances equal in the run of doc/block.rst), with
       ``tests/python/test_instances.py``. No filter or DICE flip-flop is in
       the block yet.
   * - O3
     - high
     - An N-well from mid-height lets NMOS diffusion reach 0.17 um from the
       N-well of an abutted kit cell, against NW.d of 0.31 um.
     - The kit's row outlines: N-well from 1.75 to 4.17 um and 0.24 um past each
       side, NMOS diffusion top at most 1.44 um.
     - ``the drawn row follows the kit's outlines`` in
       ``gen/tests/test_model.cpp``, and the ``abutment`` check of
       ``signoff run`` on ``udpix_ebufn_2`` with kit cells.
   * - O4
     - medium
     - A LEF written in place was overwritten in CI, so ``rebuilt`` compared a
       file with itself.
     - Build steps write only under ``build/``, ``make views`` copies on purpose,
       and ``[[rebuilt]]`` pairs each committed view with its built twin.
     - The ``rebuilt`` check on ``lef/``, ``reports/solve/``, ``lib/`` and
       ``verilog/``.
   * - O5
     - high
     - The characterisation count of B1, found from the block's side.
     - As B1.
     - As B1.
   * - L1
     - high
     - A strike at a misspelt or flattened net creates a new ngspice node, the
       latch never flips, and the ceiling is printed as hardness.
     - Each run checks the stored value before the pulse, and a run that holds
       at the ceiling must show the struck net crossing VDD/2.
     - ``test_misspelt_net_fails`` in ``tests/python/test_qcrit.py`` on the
       hit latch schematic, and the ``qcrit`` bench of ``signoff run`` on
       ``udpix_hitlatch_1``. The cells still to come are not built yet.
   * - L2
     - high
     - A strike on the inverted clock of a plain flip-flop upsets it at 35 to
       40 fC, while only storage nodes were struck.
     - Every internal net of ``udpix_dicefr_1`` is struck in both clock phases
       with D unequal to Q, and no internal net feeds both write branches.
     - Not built yet: the critical-charge bench over every internal net.
   * - L3
     - medium
     - A setup found on a purely functional criterion hides a 1.5 ns capture.
     - A constraint point passes only with the right value and clock-to-output
       within 10% of its value at ample margin.
     - Not built yet: the characteriser's bisection test.
   * - L4
     - medium
     - The tap's leakage bench reads 0 A on a netlist with no well junction, and
       HR-2 over a cell with no MOS is a maximum over an empty set.
     - The tap's bench is geometric, HR-2 covers cells with MOS only, and a
       device-free cell that is not named as one fails.
     - Not built yet: ``check/hardening.py`` and its tests.
   * - L5
     - medium
     - HR-1 over all drains cannot be met in a shared gate column, and the width
       search had no upper bound.
     - HR-1 compares same-type junctions only, and the width search stops with
       an error at the recipe's bound.
     - The bound: ``no feasible width up to the recipe's bound is an error`` in
       ``gen/tests/test_model.cpp``. HR-1 is not built yet.
   * - B1
     - high
     - 7x7 delay and 4x4 constraint tables at three corners take about 74
       minutes on 2 cores against 15.
     - 5x5 delay tables, at least 2x2 constraint tables, log-scale bisection
       from the neighbour, event windows, typical and slow corners in release 1.
     - The run count and wall time that ``make char`` prints in every CI log
       (153 runs for each cell and corner of ``udpix_ebufn_2``, the same again
       for its kit cell). Constraint tables and the bisection are not built
       yet.
   * - B2
     - high
     - Critical-charge bisection from 1000 fC to 0.1 fC takes 950 to 1,600 runs.
     - Log-scale bisection to 5%, every net tried at the ceiling first, typical
       and slow corners.
     - The ``hitlatch_runs`` figure of the ``qcrit`` bench, 36 runs per
       corner for ``udpix_hitlatch_1`` (nine per node and stored value). The
       cells still to come are not built yet.
   * - B3
     - medium
     - The unsat proof of a naive model grows about threefold per column.
     - The two-level solve of S1 to S5, whose stage bounds proven with routing
       were withdrawn by S4, the large cells' solves timed before their layout
       work, per-cell resource limits, and the fault's rebuild inside the
       10-minute solver budget.
     - Resource counts and blocked placements in ``reports/solve/``, solve
       times in every CI log, and ``each implied constraint and symmetry rule
       keeps the least width`` in ``gen/tests/test_twolevel.cpp``. The timed
       solves of ``udpix_tffr_1`` and ``udpix_dicefr_1`` and the fault's
       rebuild are not built yet.
   * - R2-1
     - high
     - The two write branches of a DICE latch have their own clock inverters,
       which may sit side by side, so one particle opens both branches and the
       master takes D. HR-1 and both charge rows miss it.
     - Corresponding clock and reset nets of the two write branches count as
       sensitive pairs in HR-1, in its measurement and in the pair strike.
     - Not built yet: ``udpix_dicefr_1``. The rule is in ``doc/cells.rst``.
   * - R2-2
     - high
     - One particle that pulls an n+ drain of Xi low and a p+ drain of X(i-1)
       high flips the DICE latch (1,0,1,0 to 0,1,0,1), and these junctions may
       lie 0.62 um apart across the well edge.
     - The n+ drains of each Xi and the p+ drains of X(i-1) are sensitive pairs
       in HR-1, its measurement and the pair strike.
     - Not built yet: ``udpix_dicefr_1``. The rule is in ``doc/cells.rst``.
   * - R2-3
     - high
     - A one-sided filter (X = A and delayed A) passes a high-pulse bench, yet a
       100 ps low glitch on a reset line that idles high reaches X. Two short
       pulses spaced by the filter delay pass a two-sided filter.
     - Both filter figures are the worst over both idle levels, and rejection
       also over pulse pairs with their spacing swept across the filter delay.
     - Not built yet: ``udpix_setfilt_1`` and its bench. The rule is in
       ``doc/cells.rst``.
   * - R2-4
     - medium
     - The counter bit feeds its own output back to its master, so pulse widths
       alone accept a clock period at which it fails to toggle.
     - The least CLK period over successive toggles, with both phases short and
       the largest loads, is written as ``min_period`` at each corner.
     - Not built yet: the Liberty of ``udpix_tffr_1``. The rule is in
       ``doc/cells.rst``.
   * - S1
     - high
     - A routing model with gate x free and only the kit's rules pulls two
       drains of a sensitive pair back from 2.00 um to 1.66 um, and a copy of
       HR-1 in each model lets a fault patch remove one copy unseen.
     - The routing model is the placement model with routing added, checked
       under assumptions on order, flips and sharing, and every rule on gate x
       is written once in ``add_x_rules``, which both call.
     - ``an x rule that routing could shrink holds in the routed layout`` in
       ``gen/tests/test_twolevel.cpp``, with the recipe's ``apart`` rule. HR-1
       itself and the fault run come with ``udpix_dicefr_1``.
   * - S2
     - high
     - A routing run quoted as sat on a fixed placement had dropped metal
       spacing pairs, so it was no fixed-placement run.
     - On one fixed placement the one-piece and routing models must agree.
     - ``on one fixed placement the one-piece and routing models agree``, over
       routable and unroutable placements of two toy cells.
   * - S3
     - high
     - Blocking one placement at a time needs 256 routing calls for the flips
       of one unroutable order of eight inverters.
     - An unroutable placement is blocked by the unsat core of its routing
       check over the placement literals, with a track bound at each gate in
       the placement model, and a blocked-placement limit per width.
     - ``a blocked-core limit reached on a toy cell is an error``, and the
       blocked counts in ``reports/solve/udpix_ebufn_2.txt``. The counts of
       ``udpix_tffr_1`` and ``udpix_dicefr_1`` are not built yet.
   * - S4
     - high
     - A stage bound proven by routing the stage alone makes the true width
       unsat, and mirror breaking is unsound when the allowed stage orders are
       not closed under reversal.
     - Implied constraints come from placement rules only, every allowed stage
       order is allowed mirrored, and mirroring is broken only on a column
       with no identical twin.
     - ``each implied constraint and symmetry rule keeps the least width`` and
       ``a recipe's stage order is allowed mirrored too`` in
       ``gen/tests/test_twolevel.cpp``.
   * - S5
     - medium
     - If the DICE recipe kept each pair apart by stage order alone, dropping
       HR-1 would change nothing and the fault would pass.
     - The DICE recipe leaves pair separation to HR-1, its solve report gives
       the least width without HR-1, and the fault's blocked count is in the
       solver budget.
     - Not built yet: ``udpix_dicefr_1`` and its ``[[fault]]`` run.
   * - C1
     - high
     - A strap of Z in ``udpix_ebufn_2`` from the NMOS to the PMOS drain
       crosses the horizontal Metal2 trunk of a stack node, because straps
       were bounded only against other straps and Metal2 spacing came from
       track ownership, which a strap lacks.
     - Each strap and its landings keep Mn.b from every Metal2 shape of
       another net, horizontal trunks included, and V1.b from every other
       Via1.
     - ``a strap keeps Mn.b from a Metal2 trunk that its span crosses`` in
       ``gen/tests/test_resources.cpp``, and the ``drc`` check of
       ``signoff run`` on ``udpix_ebufn_2``, which has straps of Z and
       ``an`` beside the Metal2 trunk of ``pn``.
   * - C2
     - medium
     - The earlier one-piece model has no straps or short runs, so an
       equal-width test against it either fails or leaves the new resources
       untested.
     - The reference is the one-piece solve of the current full model on toy
       cells of three and four columns. The earlier model is an upper bound.
     - ``on toy cells the two-level search gives the one-piece model's least
       width``, ``on one fixed placement the one-piece and routing models
       agree`` and ``a strap or a short contact run reaches a width that
       routing without it misses`` in ``gen/tests/test_twolevel.cpp``.
   * - C3
     - medium
     - Nothing sets how many contacts a run keeps, so a run may hold one
       contact where three fit, and which runs are short changes with
       unrelated edits.
     - After the proof the count of short runs is lowered on the kept routing
       model under assumptions, and the solve report lists every short run.
     - ``a diffusion with room for every contact gets them all`` in
       ``gen/tests/test_resources.cpp``, and the ``short runs`` lines of
       ``reports/solve/``.
   * - C4
     - low
     - A pin between two internal Metal2 trunks has every Metal2 track over it
       cut above and below, so the block's router must stack a Via2 or jog.
     - Each pin keeps a stretch of its Metal1 with a corridor free of cell
       Metal2 from the stretch to the top or bottom cell edge.
     - ``a pin between two Metal2 trunks keeps its corridor free`` and ``the
       pin corridor check finds Metal2 past its margin`` in
       ``gen/tests/test_resources.cpp``, and the ``routed`` check of the
       counter block.
   * - C5
     - low
     - The plan named M2.b, which the kit's rule table lacks, and M2.c1 is in
       no table entry, so the first build with a strap stops on a missing rule.
     - Metal2 reads the Mn entries, and M2.c1 is read by name from the kit's
       KLayout rule deck.
     - ``a kit deck without M2.c1 names the rule`` and ``the kit's Metal2
       endcap rule comes from the KLayout rule deck`` in
       ``gen/tests/test_kit.cpp``.
   * - G1
     - high
     - With grid lines only at gates and one a gap, an inverter has no contact
       line, and a broken gap's one centred line lies outside both diffusions.
     - A contact line at each outer diffusion end, one in each shared gap and
       two in a broken gap.
     - ``an inverter routes on the grid with its proof at W - 1`` and ``the
       grid routes a gap shared in both rows, broken in both and broken in one
       row only`` in ``gen/tests/test_grid.cpp``.
   * - G2
     - high
     - An inverter's gate contact fits only on its gate line, 0.095 um from the
       output's bar on the next line, and fixed conflicts make every width
       unsat.
     - Gate pads also on the neighbouring lines through a poly jog, and a
       conflict between lines is a bound on their x distance.
     - ``an inverter routes on the grid with its proof at W - 1``, ``two
       shapes on neighbouring lines clear M1.b exactly one grid unit wider``
       and ``a placement and its mirror image route alike on the grid`` in
       ``gen/tests/test_grid.cpp``.
   * - G3
     - high
     - A same-net U-turn leaves a 0.095 um notch, a wire on the lowest level
       breaks M1.e beside the rail, and a one-pitch Metal2 strap breaks Mn.d.
     - Conflicts hold within one net unless an edge joins the shapes, the
       outer levels keep M1.e, and every Metal2 island carries Mn.d.
     - ``two nodes of one net on neighbouring lines that no edge joins keep
       M1.b``, ``the grid's levels sit on the contact pitch over the diffusions
       and keep M1.e from the rails`` and ``a strap shorter than Mn.d needs is
       refused`` in ``gen/tests/test_grid.cpp``.
   * - G4
     - high
     - A block's 0.21 um Via1 landing on a pin comes 0.155 um from another
       net's wire on the next level, so the cell passes and the block finds no
       access.
     - Each pin's stretch keeps every level whose Metal1 a landing anywhere
       along it would come within M1.b of (a level less than 0.365 um away)
       clear of other nets along its whole length, and the channel levels are
       placed with most gaps at 0.365 um or more.
     - ``a pin's stretch keeps a level nearer than a block landing needs
       clear, and leaves a farther one free``, ``a pin's stretch reaches past
       its end node and keeps M1.b from the next shape on its level`` and
       ``the channel levels clear a block landing from each other where the
       channel leaves room`` in
       ``gen/tests/test_grid.cpp``. The block's ``routed`` check judges no grid
       cell yet (``library:grid:kit_drc``).
   * - G5
     - high
     - A track bound counting every level never binds at a flip-flop's cuts,
       so each placement at W - 1 needs its own core, and limits set without
       measurement stop the fault's rebuild.
     - The bound subtracts levels taken by full runs at both strip sides, and
       resource limits come from measured counts of the scratch cells.
     - ``the implied rules keep the least width on the grid`` and ``the bound
       at contact lines refuses an output stage between four crossing nets,
       and keeps the least width`` in ``gen/tests/test_grid.cpp``: the
       placement model counts, at each contact line, the levels that the
       diffusions there take, all that fit where the run is full. On the
       scratch toggle flip-flop it leaves 250 of 1118 placements at 18 sites.
       The scratch cells' routing checks on the grid are measured in the
       README; the resource limits stay at 200,000,000 units, since no check
       of the scratch latch or DICE latch was decided within it
       (``library:grid:scratch_cells``).
   * - G6
     - high
     - A probe with fixed line positions found the scratch toggle flip-flop
       unsat from 18 to 23 sites, its output stage's gate line walled by two
       full contact lines.
     - Poly across lines, strips at the channel edge or rail side, full runs
       only where needed, conflicts as x bounds, spans where a check cannot be
       decided.
     - Conflicts as x bounds and short runs are built and tested in
       ``gen/tests/test_grid.cpp``, and supplies keep full runs only in driver
       stages (``on the grid a supply run of a driver stage is full, and of
       another stage may be short``). The output-stage toy ``toy_tff_out``
       routes at 6 sites, and 5 sites has no placement (``the counter bit's
       output stage routes on the grid``).
       In 4978fe8, with the channel levels 0.375 um apart, the stretch rule by
       distance and full supply runs in driver stages only, it routed at 7
       sites after 32 blocked at 6; the stretches' reach and the pad
       conflicts in the order of their near pair took it to 6. Which change
       it needs was not isolated. Not built yet: channel-edge
       strips and spans (``library:grid:strips``, ``library:grid:spans``).
   * - G7
     - high
     - A bound that subtracts levels for a channel-edge supply run leaves a
       driver's supply line no free level where a routing has two.
     - The bound subtracts only levels taken at both strip sides.
     - Strips sit at their rail side only, so the levels that a full run
       takes are certain and the contact-line bound subtracts them all. With
       channel-edge strips the bound must subtract only what both sides take
       (``library:grid:strips``).
   * - G8
     - high
     - Gates 0.36 um from the rail break pSD.i and pSD.j, and a channel poly
       run through a split column's cut has 0.26 um where it needs 0.85 um.
     - Outline rows for NMOS and PMOS gates, and a cut crossing only where
       both strips leave room.
     - The outline rows hold in the grid as in the track model (the kit's deck
       passed the grid's toy layouts, ``library:grid:kit_drc``). Not built
       yet: poly across a cut (``library:grid:strips``).
   * - G9
     - high
     - A span routed alone breaks diffusion at its boundary, and neighbouring
       spans can short on a shared boundary line.
     - A span result is a width not proven least, with a pending row, and each
       boundary is a diffusion break fixed in both spans.
     - Not built yet (``library:grid:spans``).
   * - G10
     - high
     - A span boundary between the nodes of a DICE pair puts their drains
       0.21 um apart in no single model.
     - No boundary between the nodes of a sensitive pair, and the fault's
       rebuild uses the same spans.
     - Not built yet (``library:grid:spans``).
   * - G11
     - high
     - A width search in 5 nm units visits up to 96 widths a site, leaving
       0.42 s an exhaustion.
     - Each span's width by bisection, with cores carried to narrower widths.
     - Not built yet (``library:grid:spans``).
   * - L1
     - high
     - The hit latch's Q fed its loop, so Liberty pulse widths and
       recoveries found at 1 fF failed under larger Q loads.
     - Feedback from an internal inverter, Q driven from ``qb`` outside the
       loop.
     - Spec row ``hitlatch_constraints_loaded`` (``benches/latch_load.py``).
   * - L2
     - medium
     - A floating ``ps`` made the clear with HIT high depend on the way in,
       which the characteriser took one way only.
     - The clear is run after three ways in and takes the slowest.
     - Spec row ``hitlatch_clear_history`` (``benches/clear_history.py``).
