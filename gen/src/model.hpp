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
    bool tracks = true;   // nets crossing a column against the tracks or grid levels there
    bool order = true;    // gates keep their least pitch across columns
    bool gaps = true;     // the gaps that flips and sharing give, summed, fit the width
    bool neighbours = true; // one left and one right neighbour a column, as boolean constraints
    bool lines = true;    // on the grid, nets crossing each contact line against the levels its diffusions leave

    static Implied all(bool on) { return on ? Implied{} : Implied{false, false, false, false, false, false, false, false}; }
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


// routing grid: Metal1 nodes on every grid line at every level, contacts, gate pads, poly bars
// and, for the nets a recipe names, vertical Metal2 straps

enum LineKind { LEFT_LINE = 0, GATE_LINE = 1, RIGHT_LINE = 2 };

// a column's left contact line, gate line or right contact line
struct GridLine {
    int column = 0;
    LineKind kind = GATE_LINE;
    z3::expr x, exists;  // centre in grid units
};

enum NodeKind { METAL, METAL2, RAIL, DIFFUSION, GATE };

struct Node {
    explicit Node(z3::context& c) : used(c.bool_val(false)), root(c.bool_val(false)) {}
    NodeKind kind = METAL;
    int line = -1, level = -1;    // metal: grid line and level
    int item = -1;                // diffusion or gate part
    int net = -1;                 // rail and gate part
    std::vector<z3::expr> on;     // metal: on[v], the node carries net v
    z3::expr used, root;
    std::vector<int> edges;
};

enum EdgeKind { VERTICAL, HORIZONTAL, CONTACT, PAD, BAR, VIA, STRAP };

// flow runs from a to b when positive; contact and pad edges have the diffusion or gate at a
struct Edge {
    Edge(EdgeKind k, int from, int to, z3::expr u, z3::expr f) : kind(k), a(from), b(to), used(u), flow(f) {}
    EdgeKind kind;
    int a, b;
    z3::expr used, flow;
    int level = -1;
    int least = 0;                // least length of a Metal1 edge, grid units
};

// the diffusion at one side of a finger, present unless a neighbour's serves it
struct Diffusion {
    explicit Diffusion(z3::context& c) : present(c.bool_val(false)), height(c.int_val(0)), full(present) {}
    int column = 0, row = 0, side = 0;    // side 0 is left
    int line = 0, node = -1;
    std::vector<int> nets;
    std::vector<z3::expr> is;
    z3::expr present, height, full;
    std::vector<int> levels, contacts;    // levels that fit the widest diffusion here, a contact edge each
    z3::expr on(int net) const;
};

struct GateNode {
    int column = 0;
    GatePart part = WHOLE;
    int net = 0, node = -1;
    std::vector<int> pads;
};

// a pin's stretch of Metal1 on one level, kept for a block via
struct Stretch {
    explicit Stretch(z3::context& c)
        : left(c.int_val(0)), right(left), reach_left(left), reach_right(left), level(left), up(c.bool_val(true))
    {
    }
    int net = -1;
    z3::expr left, right;                 // x of its end lines
    z3::expr reach_left, reach_right;     // Metal1 past the end lines' nodes
    z3::expr level, up;                   // its level, and whether its Metal2 corridor runs up
    std::vector<std::pair<int, z3::expr>> left_end, right_end;  // metal node at each end, flag
};

// two lines that can lie closer than the widest spacing the grid needs; a lies left of b
struct NearPair {
    int a, b, between;                    // between: a line between them, or -1
    z3::expr when;
};

// connectivity of the grid: single-commodity flow, or a parent a node at a lower label
enum Connectivity { FLOW, LABELS };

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
    std::vector<z3::expr> flip[2], share[2], rshare[2], both, rboth;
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
    std::vector<int> short_terminal;       // the terminal or diffusion of each short-run flag
    int pairs = 0;

    // routing grid
    std::vector<int> levels;               // y of each Metal1 level, grid units
    std::vector<GridLine> lines;
    std::vector<std::vector<int>> node_at, strap_at;  // Metal1 and Metal2 node of a line and level
    std::vector<Node> nodes;
    std::vector<Edge> edges;
    std::vector<Diffusion> diffusions;
    std::vector<GateNode> gates;
    std::vector<NearPair> near_lines;
    std::vector<z3::expr> cap_left, cap_right;  // per Metal1 node: a cap beside a bare contact
    std::vector<z3::expr> via_at;          // per Metal1 node: a Via1 lands there
    std::vector<Stretch> stretches;
    int rail[2] = {-1, -1};
    int conflicts = 0;

    Model(const CellNetlist& cell, z3::context& c, int sites, Implied implied, bool routed);

    int u(long nm) const;                  // nm to grid units, which must divide
    z3::expr num(int units) const { return c.int_val(int64_t(units)); }
    z3::expr var(const std::string& name) const { return c.int_const(name.c_str()); }
    z3::expr flag(const std::string& name) const { return c.bool_const(name.c_str()); }
    z3::expr side_net(int row, int column, int side, int net) const;  // side 0 is left
    z3::expr left_net(int row, int column, int net) const { return side_net(row, column, 0, net); }
    z3::expr right_net(int row, int column, int net) const { return side_net(row, column, 1, net); }
    z3::expr in_driver(int row, int column, int side) const;  // the diffusion there belongs to a driver stage
    z3::expr neighbours(int i, int j) const;
    // the nets that one side of a finger can carry, and when it carries each
    void side_candidates(int row, int column, int side, std::vector<int>& nets, std::vector<z3::expr>& is) const;
    std::vector<z3::expr> placement_literals() const;
    std::vector<z3::expr> assume(const Placement& placement) const;
    Placement placement_of(const z3::model& model) const;
    int track_y(int track) const;          // grid units
    int line_of(int column, LineKind kind) const { return 3 * column + int(kind); }
};

// the name of a solver variable: base, then its indices
std::string name_of(const std::string& base, int a, int b = -1, int c = -1);

// contacts that a Metal1 run of this length holds over a diffusion, nm
int contacts_under(const Rules& rules, long run_nm);

void add_placement(Model& m);
void add_x_rules(Model& m);
void add_track_bound(Model& m);
void add_gap_sum(Model& m);
void add_routing(Model& m);
void add_spacing(Model& m);
void add_grid(Model& m, Connectivity connectivity);

}
