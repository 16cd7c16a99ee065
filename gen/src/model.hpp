#pragma once

#include <map>
#include <string>
#include <vector>

#include <z3++.h>

#include "cell.hpp"

namespace udp {

// implied constraints and symmetry rules, each of which a test switches off on its own
struct Implied {
    bool breaks = true;   // least diffusion breaks per row
    bool mirror = true;   // one column in the left half
    bool twins = true;    // identical columns keep their recipe order
    bool tracks = true;   // nets crossing a column against the tracks there
    bool order = true;    // gates keep their least pitch across columns
    bool gaps = true;     // the gaps that flips and sharing give, summed, fit the width
    bool neighbours = true; // one left and one right neighbour a column, as boolean constraints

    static Implied all(bool on) { return on ? Implied{} : Implied{false, false, false, false, false, false, false}; }
};

// one placement: the order, flips and sharing that the routing model assumes
struct Placement {
    std::vector<int> order;               // columns left to right
    std::vector<bool> flip[2], share[2];  // per column, sharing with the left neighbour
};

// a diffusion contact column or a gate contact, with the Metal1 bar that takes it to a track
struct Terminal {
    explicit Terminal(z3::context& c)
        : present(c.bool_val(false)), cx(c.int_val(0)), ylo(cx), yhi(cx), track(cx), zone_lo(cx), zone_hi(cx),
          run_lo(cx), run_hi(cx), full(present), grounded(present), py(cx), offset(cx)
    {
    }
    int column = 0, row = 0, side = 0;    // side 0 is left, and a gate has row -1
    GatePart part = WHOLE;
    std::vector<int> nets;                // candidate nets
    std::vector<z3::expr> is;             // is[k]: the terminal is on nets[k]
    z3::expr present, cx, ylo, yhi, track;
    z3::expr zone_lo, zone_hi;            // diffusion: Metal1 over every contact that fits
    z3::expr run_lo, run_hi;              // diffusion: Metal1 over the contacts drawn
    z3::expr full;                        // diffusion: the run holds every contact that the zone holds
    z3::expr grounded;                    // reaches a trunk of its net on its own track
    z3::expr py, offset;                  // gate: contact centre, offset from the gate centre
    bool gate() const { return row < 0; }
    z3::expr on(int net) const;           // the terminal is present on this net
};

struct Trunk {
    z3::expr used, lx, ux;
};

// a vertical Metal2 strap between two tracks, with a Via1 and its Metal1 landing at each end
struct Strap {
    int net = -1;
    z3::expr used, x, lo, hi;
};

// a stretch of a pin's root trunk kept free for a block via, and the Metal2 corridor above or below it
struct Corridor {
    int net = -1;
    z3::expr track, lx, up;
};

struct NetRoute {
    explicit NetRoute(z3::context& c) : root(c.int_val(0)), metal2(c.bool_val(false)) {}
    int net = -1;
    int height = 0;                       // trunk height in grid units
    std::vector<Trunk> m1, m2;            // per track
    z3::expr root, metal2;                // root track, and Metal2 in place of Metal1
};

struct PolyBar {
    int left = 0, right = 0;              // columns, left lies left of right
    GatePart left_part = WHOLE, right_part = WHOLE;
    int net = 0;
    z3::expr on, y;
};

// one width of the cell; coordinates are z3 integers in units of the kit's grid
struct Model {
    const CellNetlist& cell;
    z3::context& c;
    z3::solver solver;
    int sites = 0;
    int width = 0;
    Implied implied;
    bool routed = false;

    // placement
    std::vector<z3::expr> pos, x, first, last;
    std::vector<std::vector<z3::expr>> before, adj, near;
    std::vector<z3::expr> flip[2], share[2], rshare[2];
    std::vector<z3::expr> stage_start;

    // routing
    std::vector<Terminal> terminals;
    std::map<int, NetRoute> routes;
    std::vector<PolyBar> bars;
    std::vector<z3::expr> preach, nreach;  // cut lines: low end of the pmos part, high end of the nmos part
    std::vector<Strap> straps;
    std::vector<Corridor> corridors;
    struct Count {
        std::vector<z3::expr> flags;       // what is counted
        std::vector<z3::expr> limits;      // limits[k]: at most k flags hold
    };
    Count metal2_nets, straps_used, short_runs;
    std::vector<int> short_terminal;       // the terminal of each short-run flag
    int pairs = 0;

    Model(const CellNetlist& cell, z3::context& c, int sites, Implied implied, bool routed);

    int u(long nm) const;                  // nm to grid units, which must divide
    z3::expr num(int units) const { return c.int_val(int64_t(units)); }
    z3::expr var(const std::string& name) const { return c.int_const(name.c_str()); }
    z3::expr flag(const std::string& name) const { return c.bool_const(name.c_str()); }
    z3::expr side_net(int row, int column, int side, int net) const;  // side 0 is left
    z3::expr left_net(int row, int column, int net) const { return side_net(row, column, 0, net); }
    z3::expr right_net(int row, int column, int net) const { return side_net(row, column, 1, net); }
    z3::expr neighbours(int i, int j) const;
    std::vector<z3::expr> placement_literals() const;
    std::vector<z3::expr> assume(const Placement& placement) const;
    Placement placement_of(const z3::model& model) const;
    int track_y(int track) const;          // grid units
};

// contacts that a Metal1 run of this length holds over a diffusion, nm
int contacts_under(const Rules& rules, long run_nm);

void add_placement(Model& m);
void add_x_rules(Model& m);
void add_track_bound(Model& m);
void add_gap_sum(Model& m);
void add_routing(Model& m);
void add_spacing(Model& m);

}
