# udpixel

udpixel is a radiation-hardened standard-cell library for the per-pixel logic
of hybrid pixel detector read-out chips in IHP SG13G2. Every layout is
generated from its hand-written schematic by the project's own C++17 generator,
which places devices with one z3 model and routes each placement with another,
on Metal1 tracks, short contact runs and vertical Metal2 straps, blocking
unroutable placements by their unsat cores, and proves the width least by
showing the placement model unsat one site less. A second routing model, a
grid of Metal1 nodes at every contact level of every grid line with gate pads,
poly bars and optional Metal2 straps, is built beside the tracks and tested on
toy cells (doc/generator.rst, Routing grid); the library cells stay on the
tracks until they route on the grid at no greater width. The library has the
three-state read-out driver `udpix_ebufn_2` and the hit latch
`udpix_hitlatch_1`, each with its layout, Liberty at the typical and slow
corners and Verilog model, and both placed in the routed counter block, and
the schematic of the counter bit `udpix_tffr_1`, which the generator does not
route yet.

## Commands

On a fresh machine, with `PDK_ROOT` naming the folder that holds the kit `ihp-sg13g2`:

| Command | What it does |
|---|---|
| `make signoff` | installs what the build needs, builds the generator, generates every cell, extracts and characterises it, places and routes the counter block and simulates its routed netlist, and runs `signoff run signoff/udpixel.toml` |
| `make test` | installs what the tests need, builds the generator and runs its Catch2 tests (ctest) and the Python tests (pytest) |

`.ci/run` calls `make test` and then builds and signs off the library as
`make signoff` does, with `make enable` after the characterisation, printing the
wall time of each stage and of the block's flow. Each cell's solve time and blocked placements per width
are the last line of its generator log, which `make gds` prints.

Other targets: `make gds CELLS="udpix_ebufn_2"` generates the named cells,
`make extract` runs `signoff extract`, `make char` characterises every cell and
its nearest kit cell on their extracted netlists into `build/lib/`,
`build/verilog/` and `build/char/kit_comparison.md` (doc/characterisation.rst),
`make block` places and routes the counter block with
OpenROAD-flow-scripts into `build/block/` and compares its final instances with
the source netlist, `make block-sim` simulates the routed netlist in Icarus
Verilog (doc/block.rst), `make enable` simulates the TE_B enable
and release arcs of `udpix_ebufn_2` beside sg13g2_ebufn_2 on their extracted
netlists (`benches/ebufn_enable.py`), `make qcrit` finds the critical charge
of every storage node at both corners into `build/qcrit/qcrit.md`
(`benches/qcrit.py`, doc/benches.rst), `make latch-load` applies each
Liberty constraint of the hit latch with the larger loads on Q at both corners
into `build/latch_load/latch_load.md` (`benches/latch_load.py`,
doc/benches.rst), `make clear-history` sets the hit latch's clear after each
input history beside its Liberty tables into
`build/clear_history/clear_history.md` (`benches/clear_history.py`,
doc/benches.rst), `make pictures` draws each built layout into `doc/pictures/` with
`scripts/cell_picture.py` for doc/cells.rst, and `make views` copies the built LEF,
solve reports, Liberty files and Verilog models to `lef/`, `reports/solve/`,
`lib/` and `verilog/`. Build steps write only under
`build/`, so a committed view that is stale fails the `rebuilt` check.

## Sign-off

The project needs the machine's sign-off command `signoff`, besides KLayout,
Magic, Netgen, ngspice, Yosys, OpenROAD, Icarus Verilog and
OpenROAD-flow-scripts, whose flow folder `FLOW_HOME` names. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending` with its reason, and no release is cut while
that list holds a row. A row whose reason starts with `tool:` is a fault of
the sign-off command itself, with the project's own check that stands in for it.
The `qcrit` bench of `signoff/udpixel.toml` runs `benches/qcrit.py` on each
corner's extracted netlist, and prints its ngspice run count beside the
figures (36 a corner for `udpix_hitlatch_1`). Its `hitlatch_load` bench runs
`benches/latch_load.py` and its `hitlatch_history` bench
`benches/clear_history.py` against each corner's built Liberty file, for the
project's own spec rows `hitlatch_constraints_loaded` and
`hitlatch_clear_history`.

## Layout

| Folder | Contents |
|---|---|
| `gen/` | generator: geometry and orientations, kit rules and layers, cell description, placement, routing and spacing models, two-level solve, drawing, GDS and LEF writers, one recipe per cell, tests |
| `cells/` | schematics (`NAME.spice`) and Verilog functions (`NAME.v`) |
| `char/` | characteriser: cell descriptions, ngspice runs, measurements, Liberty and Verilog writers, kit comparison |
| `lef/`, `lib/`, `verilog/`, `reports/solve/` | committed LEF, Liberty, Verilog models and solve reports, copied by `make views` |
| `reports/` | short reports, each naming the command that made it |
| `check/` | the project's own checks |
| `benches/` | the project's own testbenches |
| `block/counter/` | counter block: netlist, flow configuration, testbench and its runner |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | cell, generator, characterisation, radiation bench and block reference, and the design review table |
| `tests/` | test cases, fixtures and deliberate faults |

In the clean-clone `.ci/run` of commit 3c7ff4f on this 8-core machine, the
stages took 679 s (test), 123 s (cells), 2 s (extract), 571 s (char), 10 s
(enable), 160 s (block), 0 s (block-sim) and 107 s (signoff), 1652 s in all.
The machine ran slower that day than on the days of the earlier figures
below: `make char` of the tree of 69c712e, before this stop's two changes to
the hit latch, took 477.5 s on 8 workers that day, against 259 s for the
char stage of the clean clone of 121e987 on an earlier day, and the block's
flow took 159 s against 65 s. The test stage is over its budget of 3 minutes
because of the scratch cells' solves on the track model, whose terms the
commits since 7000446 leave as they were (the commits after 69c712e change no
generator code but the hit latch's recipe): in the run of 3c7ff4f ctest took
558 s and pytest 85 s, the scratch latch's least width without the gap sum
549 s and without the neighbour rule 344 s, the two scratch cells that do
not route 286 s and 246 s until their limit of one blocked placement, the
placement widths of all three 258 s, and `toy_tff_out` on the routing grid
170 s.

| Cell | Sites | Placement alone | Unsat at | Blocked (width: count) | Solve, median of 3 (s) |
|---|---|---|---|---|---|
| udpix_ebufn_2 | 9 | 8 | 8 | 8: 1, 9: 14 | 48.7 |
| udpix_hitlatch_1 | 8 | 8 | 7 | 8: 1 | 17.4 |

Each solve time is the median of 3 runs of
`build/gen/udpixgen --cell NAME --out DIR`, pinned to one core after one
warm-up run. udpix_ebufn_2's runs were built from the working tree of the
hit latch's Liberty change (issue 5) before its commit, with the two cells
measured at once and nothing else running. udpix_hitlatch_1's were built from
the working tree of the change that takes its feedback off Q, before its
commit, with nothing else running; its placement model alone gives 8 sites.
The cells' checks and their resource counts are in
`reports/solve/`, and each check may use at most 200,000,000 resource units.

Three scratch sequential cells in `tests/cases/gen/` measure the solve at
flip-flop size (`gen/tests/scratch.hpp` holds their recipes). Each ran as
`build/gen/gen_tests "NAME"` for the test cases tagged `[scratch]`, built
from 715d8c3, each on its own core, with the resource limit of udpix_ebufn_2
(200,000,000 units a check) and at most 20 blocked placements a width.

| Cell | Devices | Columns | Least width (sites) | Placement alone (sites) | Blocked at W - 1 | Seconds |
|---|---|---|---|---|---|---|
| scratch_latch | 16 | 8 | 11 | 11 | 0 (placement model unsat at 10) | 49.5 |
| scratch_dice | 20 | 10 | not found: 20 placements blocked at 17 | 17 | | 1123 |
| scratch_tff | 26 | 13 | not found: 20 placements blocked at 18 | 18 | | 887 |

The same three cells on the routing grid ran as `build/gen/gen_tests "NAME"`
for the test cases tagged `[scratch-grid]`, each strapped net of the recipe
taking straps on the grid, built from the working tree of the routing grid's
levels and contact-line bound before its commit as 4978fe8, each on its own
core beside other solves, at 200,000,000 units a check and at most 20 blocked
placements a width.

| Cell | Placement alone (sites) | First routing check | Seconds |
|---|---|---|---|
| scratch_latch | 11 | undecided at 11 sites | 139.4 |
| scratch_dice | 17 | undecided at 17 sites | 171.2 |
| scratch_tff | 18 | undecided at 18 sites | 223.3 |

With the stretches' reach of the commit after 0374e1b, built from its working
tree before the commit, the same three first checks were again undecided at
200,000,000 units (235, 288 and 357 s, with other runs sharing the machine).
The first placement of the toggle flip-flop's placement model at 18 sites,
checked alone at 18, 19, 20, 21 and 22 sites, was undecided at each (161.9,
157.4, 156.0, 124.8 and 136.6 s). No check finished, so these runs give no
core and no count to set resource limits from. At 18 sites the placement
model of the flip-flop has 250 placements with the contact-line bound and
1118 without it (`placements of the scratch toggle flip-flop on the grid
with and without the contact-line bound`, 8.0 s and 20.4 s).

In the track model's runs the placement model proved each width below its own in under a
second (0.12 s at 16 sites for the DICE latch, 0.73 s at 17 for the toggle
flip-flop). The placement model of 60a50cf, run on the DICE latch from a
probe program outside the repository, returned unknown at 12 sites after
200,000,000 resource units (43 s). The routing checks of the two larger cells
take seconds to a minute each, so neither routes within 2 minutes, and both
are rows of `signoff/pending` (doc/generator.rst, Limits of the model).

In the clean-clone run of 3c7ff4f the characterisation counted 2177 ngspice
runs on 8 workers in 568.6 s. 612 of them were for udpix_ebufn_2 and
sg13g2_ebufn_2 (153 for each cell and corner), and the rest for
udpix_hitlatch_1 and sg13g2_dlhrq_1, of which the constraint searches took
565 (139 to 144 for each cell and corner) and the clears after the two
further ways into their starts 400 (100 for each cell and corner). On 2
cores (`taskset -c 0,1 make char JOBS=2` in a clean clone of the tree of
ddbbda5, the same day) it took 1731 s, against the budget's 15 minutes and
about 1,000 transients for all four cells of release 1; on an earlier day a
clean clone of 7000446 took 719 s for 1759 runs. The block's flow took 65 s on 8 cores in the clean
clone of 121e987, and 162 s on 2 cores in a clean clone of 8b236d2
(`taskset -c 0,1 make block JOBS=2`), when the kit's latch stood in for the
hit latch.
