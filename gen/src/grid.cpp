#include <algorithm>
#include <cstdlib>
#include <cmath>
#include <map>
#include <set>
#include <tuple>

#include "model.hpp"

namespace udp {

namespace {

z3::expr any_of(z3::context& c, const std::vector<z3::expr>& terms)
{
    z3::expr any = c.bool_val(false);
    for (auto& t : terms)
        any = any || t;
    return any.simplify();
}

// least integer d with d * d >= value
int root_up(long value)
{
    long d = std::lround(std::floor(std::sqrt(double(value))));
    while (d * d < value)
        d++;
    while (d > 0 && (d - 1) * (d - 1) >= value)
        d--;
    return int(d);
}

struct Grid {
    Model& m;
    const CellNetlist& cell;
    const Rules& R;
    z3::solver& s;
    z3::context& c;
    int n, K, nets;

    // distances in grid units, each from the rule table
    int gate_half, contact_reach, mid_reach, break_pitch, edge_line;
    int wire, cap;
    int pad_half, pad_pitch, pad_gate, pad_clear, pad_reach_y, bar_clear, poly_half;
    int stretch_span;
    int strap_pitch, strap_reach, strap_span, landing_half_x, landing_half_y, landing_beside;
    bool any_metal2 = false;
    int flow_max = 0;
    std::vector<int> y;

    std::map<std::tuple<int, int, int>, int> hedge;   // left line, right line, level
    std::vector<std::vector<int>> vertical;           // vertical[line][k]: edge from level k - 1 to k, k = 0..K
    std::vector<std::vector<int>> hleft, hright;      // per metal node: horizontal edges ending or starting there
    std::vector<std::vector<int>> landed;             // per metal node: contact and pad edges
    std::vector<int> pads;                            // every pad edge
    std::vector<int> pad_gate_of;                     // gate node of each pad edge, by edge
    std::vector<int> bars;

    explicit Grid(Model& model)
        : m(model), cell(model.cell), R(model.cell.rules), s(model.solver), c(model.c), n(model.cell.columns()),
          K(int(model.cell.levels.size())), nets(int(model.cell.nets.size()))
    {
        gate_half = m.u(R.gate / 2);
        contact_reach = m.u(R.gate / 2 + R.cont_gate + R.cont / 2);
        mid_reach = m.u(R.gate / 2 + R.poly_space / 2);
        break_pitch = m.u(2 * (R.cont / 2 + R.cont_act) + R.act_space);
        edge_line = m.u(R.act_space + R.cont_act + R.cont / 2);
        wire = m.u(R.m1_width + R.m1_space);
        cap = m.u(R.m1_end);
        pad_half = m.u(R.cont / 2 + R.cont_poly);
        pad_pitch = 2 * pad_half + m.u(R.poly_space);
        poly_half = m.u(R.gate / 2);
        pad_gate = pad_half + m.u(R.poly_space) + poly_half;
        pad_reach_y = pad_half + m.u(R.poly_space) + poly_half;
        pad_clear = pad_half + m.u(cell.pad_keep);
        bar_clear = m.u(R.poly_act) + poly_half;
        stretch_span = m.u(cell.pin_stretch - R.m1_width);

        // a strap is Metal2 at Mn.a on a line, capped by M2.c1 past the Via1 at each end; its Via1 lands
        // on Metal1 enclosed by V1.c at the sides and V1.c1 at the ends
        for (auto& net : cell.nets)
            any_metal2 = any_metal2 || net.metal2;
        strap_pitch = m.u(R.m2_width + R.m2_space);
        int strap_end = R.via1 / 2 + R.m2_end;
        strap_reach = m.u(2 * strap_end + R.m2_space);
        long strap_area = (R.m2_area + R.m2_width - 1) / R.m2_width;
        strap_span = m.u(std::max(0L, strap_area - 2 * strap_end + R.grid - 1) / R.grid * R.grid);
        landing_half_x = R.via1 / 2 + R.via1_side;
        landing_half_y = R.via1 / 2 + R.via1_end;
        {
            int pitch_y = cell.levels.size() > 1 ? cell.levels[1] - cell.levels[0] : 0;
            for (size_t k = 1; k < cell.levels.size(); k++)
                pitch_y = std::min(pitch_y, cell.levels[k] - cell.levels[k - 1]);
            int gap_y = pitch_y - landing_half_y - R.m1_width / 2;
            int dx = gap_y >= R.m1_space ? 0 : root_up(long(R.m1_space) * R.m1_space - long(gap_y) * gap_y);
            landing_beside = m.u((landing_half_x + R.m1_width / 2 + dx + R.grid - 1) / R.grid * R.grid);
        }
        for (int level : cell.levels)
            y.push_back(m.u(level));
        m.levels = y;

        // a block's via landing on a stretch of the outer levels against the rails
        int landing_half_y = cell.pin_height / 2;
        int rail_gap = cell.levels.front() - landing_half_y - cell.row.rail / 2;
        if (rail_gap < R.m1_wide_space || cell.row.height - cell.row.rail / 2 - cell.levels.back() - landing_half_y < R.m1_wide_space)
            throw SolveError(cell.name + ": a block via on the outer Metal1 level would come too near a rail");
    }

    // least x from a stretch's end line to a line that uses level kk, where a block's landing on
    // level k comes within M1.b of that level's Metal1; -1 where the two levels lie far enough apart
    int landing_end(int k, int kk) const
    {
        int gap = std::abs(cell.levels[k] - cell.levels[kk]) - cell.pin_height / 2 - R.m1_width / 2;
        if (gap >= R.m1_space)
            return -1;
        int beside = gap <= 0 ? R.m1_space : root_up(long(R.m1_space) * R.m1_space - long(gap) * gap);
        beside = (beside + R.grid - 1) / R.grid * R.grid;
        return m.u(R.m1_width + beside);
    }

    const GridLine& line(int l) const { return m.lines[l]; }
    z3::expr distance(int a, int b) const { return m.lines[b].x - m.lines[a].x; }
    int metal(int l, int k) const { return m.node_at[l][k]; }
    const Node& node(int k) const { return m.nodes[k]; }
    z3::expr used(int l, int k) const { return m.nodes[metal(l, k)].used; }

    int add_node(Node node)
    {
        m.nodes.push_back(std::move(node));
        return int(m.nodes.size()) - 1;
    }

    int add_edge(EdgeKind kind, int a, int b, const std::string& name, const z3::expr& allowed)
    {
        int e = int(m.edges.size());
        m.edges.emplace_back(kind, a, b, m.flag(name), m.var(name + ".f"));
        s.add(z3::implies(m.edges[e].used, allowed));
        m.nodes[a].edges.push_back(e);
        m.nodes[b].edges.push_back(e);
        return e;
    }

    void lines();
    void metal_nodes();
    void metal_edges();
    void diffusion();
    void gate_nodes();
    void near_pairs();
    void metal_conflicts();
    void poly_conflicts();
    void flow();
    void labels();
    void straps();
    void roots();
    void area();
    void stretches();
    void reach(const Stretch& st, int l, int k, const z3::expr& le, const z3::expr& re);
    void counts();

    z3::expr any_used(const std::vector<int>& list) const
    {
        std::vector<z3::expr> terms;
        for (int e : list)
            terms.push_back(m.edges[e].used);
        return any_of(c, terms);
    }
    // keeps lines a and b units apart in x under cond, wherever a pair of near lines holds them, in
    // the order that pair gives
    void apart(int a, int b, const z3::expr& cond, int units)
    {
        for (auto& p : m.near_lines) {
            if (p.a == a && p.b == b)
                s.add(z3::implies(p.when && cond, distance(a, b) >= units));
            else if (p.a == b && p.b == a)
                s.add(z3::implies(p.when && cond, distance(b, a) >= units));
            else
                continue;
            m.conflicts++;
        }
    }
};

// a left contact line, the gate line and a right contact line for each column
void Grid::lines()
{
    for (int i = 0; i < n; i++) {
        z3::expr gate_x = m.x[i] + gate_half;
        m.lines.push_back({i, LEFT_LINE, m.var(name_of("line.left", i)), !m.both[i]});
        m.lines.push_back({i, GATE_LINE, gate_x, c.bool_val(true)});
        m.lines.push_back({i, RIGHT_LINE, m.var(name_of("line.right", i)), c.bool_val(true)});
    }
    for (int i = 0; i < n; i++) {
        const z3::expr& left = line(m.line_of(i, LEFT_LINE)).x;
        const z3::expr& gate = line(m.line_of(i, GATE_LINE)).x;
        const z3::expr& right = line(m.line_of(i, RIGHT_LINE)).x;
        s.add(z3::implies(!m.both[i], left <= gate - contact_reach));
        s.add(z3::implies(m.both[i], left == gate - contact_reach));
        s.add(right >= gate + mid_reach);
        s.add(z3::implies(!m.rboth[i], right >= gate + contact_reach));
        s.add(z3::implies(m.first[i], left >= edge_line));
        s.add(z3::implies(m.last[i], right + edge_line <= m.width));
        for (int j = 0; j < n; j++) {
            if (j == i)
                continue;
            const z3::expr& next_gate = line(m.line_of(j, GATE_LINE)).x;
            const z3::expr& next_left = line(m.line_of(j, LEFT_LINE)).x;
            s.add(z3::implies(m.adj[i][j] && m.both[j], right <= next_gate - mid_reach));
            s.add(z3::implies(m.adj[i][j] && !m.both[j], next_left - right >= break_pitch));
        }
    }
}

void Grid::metal_nodes()
{
    // a node on every line and level, on the nets that the layer may carry
    auto layer_nodes = [&](NodeKind kind, const std::string& base, auto carries) {
        std::vector<std::vector<int>> at(m.lines.size(), std::vector<int>(K, -1));
        for (size_t l = 0; l < m.lines.size(); l++) {
            for (int k = 0; k < K; k++) {
                Node node(c);
                node.kind = kind;
                node.line = int(l);
                node.level = k;
                z3::expr_vector on(c);
                for (int v = 0; v < nets; v++) {
                    node.on.push_back(carries(v) ? m.flag(name_of(base, int(l), k, v)) : c.bool_val(false));
                    if (carries(v))
                        on.push_back(node.on.back());
                }
                node.used = z3::mk_or(on);
                s.add(z3::atmost(on, 1));
                s.add(z3::implies(!m.lines[l].exists, !node.used));
                at[l][k] = add_node(node);
            }
        }
        return at;
    };
    m.node_at = layer_nodes(METAL, "m", [](int) { return true; });
    m.strap_at.assign(m.lines.size(), std::vector<int>(K, -1));
    if (any_metal2)
        m.strap_at = layer_nodes(METAL2, "m2", [&](int v) { return cell.nets[v].metal2; });
    for (int r = 0; r < 2; r++) {
        Node rail(c);
        rail.kind = RAIL;
        rail.net = r == PROW ? cell.vdd : cell.vss;
        rail.level = r == PROW ? K : -1;
        rail.used = c.bool_val(true);
        rail.root = c.bool_val(true);
        m.rail[r] = add_node(rail);
    }
    hleft.assign(m.nodes.size(), {});
    hright.assign(m.nodes.size(), {});
    landed.assign(m.nodes.size(), {});
}

void Grid::metal_edges()
{
    auto join = [&](int e) {
        const Edge& edge = m.edges[e];
        const Node& a = m.nodes[edge.a];
        const Node& b = m.nodes[edge.b];
        if (a.kind == RAIL) {
            s.add(z3::implies(edge.used, b.on[a.net]));
            return;
        }
        s.add(z3::implies(edge.used, a.used));
        for (int v = 0; v < nets; v++)
            s.add(z3::implies(edge.used, a.on[v] == b.on[v]));
    };

    vertical.assign(m.lines.size(), std::vector<int>(K + 1, -1));
    for (size_t l = 0; l < m.lines.size(); l++) {
        for (int k = 0; k <= K; k++) {
            int e;
            if (k == 0)
                e = add_edge(VERTICAL, m.rail[NROW], metal(int(l), 0), name_of("stub.vss", int(l)), m.lines[l].exists);
            else if (k == K)
                e = add_edge(VERTICAL, m.rail[PROW], metal(int(l), K - 1), name_of("stub.vdd", int(l)), m.lines[l].exists);
            else
                e = add_edge(VERTICAL, metal(int(l), k - 1), metal(int(l), k), name_of("v", int(l), k), m.lines[l].exists);
            m.edges[e].least = wire;
            vertical[l][k] = e;
            join(e);
        }
    }

    m.via_at.assign(m.lines.size() * K, c.bool_val(false));
    if (any_metal2) {
        for (size_t l = 0; l < m.lines.size(); l++) {
            for (int k = 0; k < K; k++) {
                int e = add_edge(VIA, metal(int(l), k), m.strap_at[l][k], name_of("via", int(l), k), m.lines[l].exists);
                m.edges[e].level = k;
                m.via_at[metal(int(l), k)] = m.edges[e].used;
                join(e);
                if (k + 1 < K) {
                    int up = add_edge(STRAP, m.strap_at[l][k], m.strap_at[l][k + 1], name_of("strap", int(l), k), m.lines[l].exists);
                    m.edges[up].level = k;
                    join(up);
                }
            }
        }
    }

    auto horizontal = [&](int a, int b, int least, const z3::expr& allowed, const std::string& name) {
        for (int k = 0; k < K; k++) {
            int e = add_edge(HORIZONTAL, metal(a, k), metal(b, k), name_of(name, k), allowed);
            m.edges[e].least = least;
            m.edges[e].level = k;
            hedge[{a, b, k}] = e;
            hright[metal(a, k)].push_back(e);
            hleft[metal(b, k)].push_back(e);
            join(e);
        }
    };
    for (int i = 0; i < n; i++) {
        int left = m.line_of(i, LEFT_LINE), gate = m.line_of(i, GATE_LINE), right = m.line_of(i, RIGHT_LINE);
        horizontal(left, gate, contact_reach, !m.both[i], name_of("h.left", i));
        horizontal(gate, right, mid_reach, c.bool_val(true), name_of("h.right", i));
    }
    for (int i = 0; i < n; i++)
        for (int j = 0; j < n; j++) {
            if (i == j)
                continue;
            int right = m.line_of(i, RIGHT_LINE);
            horizontal(right, m.line_of(j, LEFT_LINE), break_pitch, m.adj[i][j] && !m.both[j], name_of("h.cross", i, j));
            horizontal(right, m.line_of(j, GATE_LINE), mid_reach, m.adj[i][j] && m.both[j], name_of("h.shared", i, j));
        }
}

// diffusion terminals with their contact runs, one contact a level, all on the terminal's line
void Grid::diffusion()
{
    const int nbase = m.u(cell.nbase), ptop = m.u(cell.ptop);
    const int enclose = m.u(R.cont_act + R.cont / 2);   // contact centre from the Activ edge

    for (int i = 0; i < n; i++) {
        for (int r = 0; r < 2; r++) {
            const Finger& f = cell.at(r, i);
            for (int side = 0; side < 2; side++) {
                Diffusion t(c);
                t.column = i;
                t.row = r;
                t.side = side;
                t.line = m.line_of(i, side == 0 ? LEFT_LINE : RIGHT_LINE);
                std::string base = name_of(r == PROW ? "pterm" : "nterm", i, side);
                m.side_candidates(r, i, side, t.nets, t.is);

                t.height = m.var(base + ".h");
                if (side == 0) {
                    t.present = !m.share[r][i];
                    s.add(t.height == m.u(f.width));
                } else {
                    z3::expr needs = c.bool_val(false);
                    for (size_t k = 0; k < t.nets.size(); k++)
                        if (cell.nets[t.nets[k]].needs_contact())
                            needs = needs || t.is[k];
                    t.present = !m.rshare[r][i] || needs.simplify();
                    s.add(z3::implies(!m.rshare[r][i], t.height == m.u(f.width)));
                    for (int j = 0; j < n; j++)
                        if (j != i)
                            s.add(z3::implies(m.adj[i][j] && m.share[r][j],
                                              t.height == m.u(std::min(f.width, cell.at(r, j).width))));
                }

                Node node(c);
                node.kind = DIFFUSION;
                node.item = int(m.diffusions.size());
                node.used = t.present;
                node.root = m.flag(base + ".root");
                t.node = add_node(node);
                hleft.emplace_back();
                hright.emplace_back();
                landed.emplace_back();

                // contacts on the levels that fit, each a contact edge to the line's metal node
                std::vector<z3::expr> fits;
                for (int k = 0; k < K; k++) {
                    if (!cell.holds_contact(r, cell.levels[k], f.width))
                        continue;
                    int need = r == NROW ? y[k] + enclose - nbase : ptop - (y[k] - enclose);
                    int e = add_edge(CONTACT, t.node, metal(t.line, k), name_of(base + ".c", k), t.present && t.height >= need);
                    m.edges[e].level = k;
                    t.levels.push_back(k);
                    t.contacts.push_back(e);
                    landed[metal(t.line, k)].push_back(e);
                    for (size_t q = 0; q < t.nets.size(); q++)
                        s.add(z3::implies(m.edges[e].used && t.is[q], m.nodes[metal(t.line, k)].on[t.nets[q]]));
                    fits.push_back(z3::implies(t.height >= need, m.edges[e].used));
                }
                if (t.levels.empty())
                    throw SolveError(cell.name + ": " + f.name + " has no Metal1 level for a contact");

                // one run: at least one contact, no gaps, Metal1 down the run
                z3::expr_vector all(c);
                for (int e : t.contacts)
                    all.push_back(m.edges[e].used);
                s.add(z3::implies(t.present, z3::mk_or(all)));
                for (size_t a = 0; a < t.contacts.size(); a++)
                    for (size_t b = a + 2; b < t.contacts.size(); b++)
                        for (size_t mid = a + 1; mid < b; mid++)
                            s.add(z3::implies(m.edges[t.contacts[a]].used && m.edges[t.contacts[b]].used,
                                              m.edges[t.contacts[mid]].used));
                for (size_t a = 0; a + 1 < t.contacts.size(); a++)
                    s.add(z3::implies(m.edges[t.contacts[a]].used && m.edges[t.contacts[a + 1]].used,
                                      m.edges[vertical[t.line][t.levels[a] + 1]].used));
                z3::expr full = c.bool_val(true);
                for (auto& term : fits)
                    full = full && term;
                t.full = full.simplify();
                for (size_t q = 0; q < t.nets.size(); q++)
                    if (cell.nets[t.nets[q]].full)
                        s.add(z3::implies(t.present && t.is[q], t.full));

                // a supply run of a driver stage is full, from either finger of a shared diffusion
                z3::expr driver = m.in_driver(r, i, side);
                for (size_t q = 0; q < t.nets.size(); q++)
                    if (cell.nets[t.nets[q]].supply)
                        s.add(z3::implies(t.present && t.is[q] && driver, t.full));

                // a contact keeps Cnt.f from the gates on both sides of its line
                z3::expr contacted = any_used(t.contacts);
                if (side == 1) {
                    const z3::expr& x = line(t.line).x;
                    s.add(z3::implies(contacted, x >= line(m.line_of(i, GATE_LINE)).x + contact_reach));
                    for (int j = 0; j < n; j++)
                        if (j != i)
                            s.add(z3::implies(contacted && m.adj[i][j] && m.both[j],
                                              line(m.line_of(j, GATE_LINE)).x - x >= contact_reach));
                }
                m.diffusions.push_back(t);
            }
        }
    }
}

// gate nodes, their pads on the gate line or a neighbouring line, and poly bars between neighbours
void Grid::gate_nodes()
{
    const int nbase = m.u(cell.nbase), ptop = m.u(cell.ptop);
    const int endcap = m.u(R.endcap), space = m.u(R.poly_space);

    auto nwidth = [&](int column) { return m.u(cell.width_of(NROW, column)); };
    auto pwidth = [&](int column) { return m.u(cell.width_of(PROW, column)); };

    for (int i = 0; i < n; i++) {
        m.preach.push_back(m.var(name_of("preach", i)));
        m.nreach.push_back(m.var(name_of("nreach", i)));
        auto parts = cell.gate_parts(i);
        if (parts.size() == 2) {
            s.add(m.preach[i] <= ptop - pwidth(i) - endcap);
            s.add(m.nreach[i] >= nbase + nwidth(i) + endcap);
            s.add(m.preach[i] - m.nreach[i] >= space);
        } else {
            s.add(m.preach[i] == ptop - pwidth(i) - endcap && m.nreach[i] == nbase + nwidth(i) + endcap);
        }

        for (auto& [part, net] : parts) {
            GateNode g;
            g.column = i;
            g.part = part;
            g.net = net;
            Node node(c);
            node.kind = GATE;
            node.item = int(m.gates.size());
            node.net = net;
            node.used = c.bool_val(true);
            node.root = m.flag(name_of("gate.root", i, int(part)));
            g.node = add_node(node);
            hleft.emplace_back();
            hright.emplace_back();
            landed.emplace_back();

            // pad lines: the gate line, the left contact line or the left neighbour's right line, the right line
            std::vector<std::pair<int, z3::expr>> candidates = {
                {m.line_of(i, GATE_LINE), c.bool_val(true)},
                {m.line_of(i, LEFT_LINE), !m.both[i]},
                {m.line_of(i, RIGHT_LINE), c.bool_val(true)}};
            for (int j = 0; j < n; j++)
                if (j != i)
                    candidates.push_back({m.line_of(j, RIGHT_LINE), m.adj[j][i] && m.both[i]});

            for (auto& [l, allowed] : candidates) {
                for (int k = 0; k < K; k++) {
                    if (y[k] < nbase + nwidth(i) + pad_clear || y[k] > ptop - pwidth(i) - pad_clear)
                        continue;
                    int e = add_edge(PAD, g.node, metal(l, k), name_of("pad", int(m.gates.size()), l, k), allowed);
                    m.edges[e].level = k;
                    g.pads.push_back(e);
                    pads.push_back(e);
                    landed[metal(l, k)].push_back(e);
                    const z3::expr& pad = m.edges[e].used;
                    s.add(z3::implies(pad, m.nodes[metal(l, k)].on[net]));

                    // clear of a sharing neighbour's diffusion
                    for (int j = 0; j < n; j++) {
                        if (j == i)
                            continue;
                        z3::expr nshared = (m.adj[j][i] && m.share[NROW][i]) || (m.adj[i][j] && m.share[NROW][j]);
                        z3::expr pshared = (m.adj[j][i] && m.share[PROW][i]) || (m.adj[i][j] && m.share[PROW][j]);
                        if (y[k] < nbase + nwidth(j) + pad_clear)
                            s.add(z3::implies(pad, !nshared));
                        if (y[k] > ptop - pwidth(j) - pad_clear)
                            s.add(z3::implies(pad, !pshared));
                    }
                    if (part == PPART)
                        s.add(z3::implies(pad, m.preach[i] <= y[k] - pad_half));
                    if (part == NPART)
                        s.add(z3::implies(pad, m.nreach[i] >= y[k] + pad_half));
                }
            }
            z3::expr_vector all(c);
            for (int e : g.pads)
                all.push_back(m.edges[e].used);
            s.add(z3::atmost(all, 1));
            m.gates.push_back(g);
        }
    }
    pad_gate_of.assign(m.edges.size(), -1);
    for (auto& g : m.gates)
        for (int e : g.pads)
            pad_gate_of[e] = int(&g - &m.gates[0]);

    // poly bars in the channel between neighbouring whole gates of one net
    for (size_t a = 0; a < m.gates.size(); a++) {
        for (size_t b = 0; b < m.gates.size(); b++) {
            const GateNode& g = m.gates[a];
            const GateNode& h = m.gates[b];
            if (a == b || g.column == h.column || g.part != WHOLE || h.part != WHOLE || g.net != h.net)
                continue;
            int low = nbase + std::max(nwidth(g.column), nwidth(h.column)) + bar_clear;
            int high = ptop - std::max(pwidth(g.column), pwidth(h.column)) - bar_clear;
            for (int k = 0; k < K; k++) {
                if (y[k] < low || y[k] > high)
                    continue;
                int e = add_edge(BAR, g.node, h.node, name_of("bar", int(a), int(b), k), m.adj[g.column][h.column]);
                m.edges[e].level = k;
                bars.push_back(e);
            }
        }
    }
    pad_gate_of.resize(m.edges.size(), -1);
}

// pairs of lines that can lie closer than the widest spacing the grid needs
void Grid::near_pairs()
{
    for (int i = 0; i < n; i++) {
        m.near_lines.push_back({m.line_of(i, LEFT_LINE), m.line_of(i, GATE_LINE), -1, !m.both[i]});
        m.near_lines.push_back({m.line_of(i, GATE_LINE), m.line_of(i, RIGHT_LINE), -1, c.bool_val(true)});
    }
    for (int i = 0; i < n; i++)
        for (int j = 0; j < n; j++) {
            if (i == j)
                continue;
            z3::expr shared = m.adj[i][j] && m.both[j];
            m.near_lines.push_back({m.line_of(i, RIGHT_LINE), m.line_of(j, GATE_LINE), -1, shared});
            m.near_lines.push_back({m.line_of(i, GATE_LINE), m.line_of(j, GATE_LINE), m.line_of(i, RIGHT_LINE), shared});
        }
}

// Metal1 of two lines on one level keeps M1.b unless an edge joins them, and a contact without
// Metal1 past both ends of one axis carries 50 nm caps on its bare sides, which the spacing counts
void Grid::metal_conflicts()
{
    const size_t metal_nodes = m.lines.size() * K;
    m.cap_left.assign(metal_nodes, c.bool_val(false));
    m.cap_right.assign(metal_nodes, c.bool_val(false));
    std::vector<z3::expr>& bare_left = m.cap_left;
    std::vector<z3::expr>& bare_right = m.cap_right;
    for (size_t l = 0; l < m.lines.size(); l++) {
        for (int k = 0; k < K; k++) {
            int v = metal(int(l), k);
            z3::expr contact = any_used(landed[v]);
            if (contact.is_false())
                continue;
            z3::expr up = m.edges[vertical[l][k + 1]].used, down = m.edges[vertical[l][k]].used;
            z3::expr left = any_used(hleft[v]), right = any_used(hright[v]);
            z3::expr open = contact && !((up && down) || (left && right));
            z3::expr flag_left = m.flag(name_of("cap.left", int(l), k)), flag_right = m.flag(name_of("cap.right", int(l), k));
            s.add(flag_left == (open && !left));
            s.add(flag_right == (open && !right));
            bare_left[v] = flag_left;
            bare_right[v] = flag_right;
        }
    }

    // a via landing is wider than a wire, by less than a cap
    std::vector<z3::expr> wide_left = bare_left, wide_right = bare_right;
    for (size_t l = 0; l < m.lines.size(); l++)
        for (int k = 0; k < K; k++) {
            int v = metal(int(l), k);
            if (m.via_at[v].is_false())
                continue;
            wide_left[v] = wide_left[v] || (m.via_at[v] && !any_used(hleft[v]));
            wide_right[v] = wide_right[v] || (m.via_at[v] && !any_used(hright[v]));
        }

    for (auto& p : m.near_lines) {
        z3::expr d = distance(p.a, p.b);
        for (int k = 0; k < K; k++) {
            int a = metal(p.a, k), b = metal(p.b, k);
            z3::expr open = p.between < 0 ? !m.edges[hedge.at({p.a, p.b, k})].used : !used(p.between, k);
            z3::expr both = p.when && node(a).used && node(b).used && open;
            s.add(z3::implies(both, d >= wire));
            s.add(z3::implies(both && (wide_right[a] || wide_left[b]), d >= wire + cap));
            s.add(z3::implies(both && wide_right[a] && wide_left[b], d >= wire + 2 * cap));
            m.conflicts += 3;
        }
        for (int k = 0; k <= K; k++) {
            s.add(z3::implies(p.when && m.edges[vertical[p.a][k]].used && m.edges[vertical[p.b][k]].used, d >= wire));
            m.conflicts++;
        }
    }
}

// pads keep Gat.b from each other and from other gates, and jogs and bars keep it from pads. a jog is
// as high as its pad, so that jog, pad and gate leave no notch
void Grid::poly_conflicts()
{
    auto line_of_pad = [&](int e) { return m.nodes[m.edges[e].b].line; };
    auto gate_line = [&](int e) { return m.line_of(m.gates[pad_gate_of[e]].column, GATE_LINE); };
    auto dy = [&](int p, int q) { return std::abs(y[m.edges[p].level] - y[m.edges[q].level]); };

    for (size_t a = 0; a < pads.size(); a++) {
        int p = pads[a];
        int lp = line_of_pad(p);
        const z3::expr& up = m.edges[p].used;

        // against other gates' poly
        for (auto& pair : m.near_lines) {
            int other = pair.a == lp ? pair.b : pair.b == lp ? pair.a : -1;
            if (other < 0 || line(other).kind != GATE_LINE || other == gate_line(p))
                continue;
            z3::expr d = pair.a == lp ? distance(lp, other) : distance(other, lp);
            s.add(z3::implies(pair.when && up, d >= pad_gate));
            m.conflicts++;
        }

        for (size_t b = a + 1; b < pads.size(); b++) {
            int q = pads[b];
            int lq = line_of_pad(q);
            const z3::expr& uq = m.edges[q].used;
            bool jog_p = lp != gate_line(p), jog_q = lq != gate_line(q);
            bool under_p = jog_p && (lq == lp || lq == gate_line(p));
            bool under_q = jog_q && (lp == lq || lp == gate_line(q));
            if ((under_p || under_q) && dy(p, q) < pad_pitch) {
                s.add(!(up && uq));
                m.conflicts++;
                continue;
            }
            if (dy(p, q) >= pad_pitch)
                continue;
            if (lp == lq) {
                s.add(!(up && uq));
                m.conflicts++;
                continue;
            }
            apart(lp, lq, up && uq, pad_pitch);
        }
    }

    for (int e : bars) {
        const Edge& bar = m.edges[e];
        const GateNode& g = m.gates[m.nodes[bar.a].item];
        const GateNode& h = m.gates[m.nodes[bar.b].item];
        int gl = m.line_of(g.column, GATE_LINE), hl = m.line_of(h.column, GATE_LINE);
        std::set<int> span = {gl, m.line_of(g.column, RIGHT_LINE), m.line_of(h.column, LEFT_LINE), hl};
        for (int p : pads) {
            int lp = line_of_pad(p);
            int d = std::abs(y[bar.level] - y[m.edges[p].level]);
            if (d >= pad_reach_y)
                continue;
            const GateNode& owner = m.gates[pad_gate_of[p]];
            if (span.count(lp)) {
                bool merged = d == 0 && (lp == gl || lp == hl) && owner.net == g.net && lp == gate_line(p);
                if (!merged)
                    s.add(!(bar.used && m.edges[p].used));
                m.conflicts++;
                continue;
            }
            for (int end : {gl, hl})
                apart(lp, end, bar.used && m.edges[p].used, pad_gate);
        }
    }
}

// each used node takes one unit of its net's flow, so every node and edge of a net hangs from its root
void Grid::flow()
{
    flow_max = int(m.nodes.size());
    for (auto& e : m.edges) {
        s.add(e.flow >= -flow_max && e.flow <= flow_max);
        s.add(z3::implies(!e.used, e.flow == 0));
        if (m.nodes[e.a].kind == RAIL)
            s.add(e.flow >= 0);
    }
    for (size_t k = 0; k < m.nodes.size(); k++) {
        const Node& node = m.nodes[k];
        if (node.kind == RAIL)
            continue;
        z3::expr inflow = m.num(0);
        for (int e : node.edges)
            inflow = m.edges[e].b == int(k) ? inflow + m.edges[e].flow : inflow - m.edges[e].flow;
        if (node.kind == METAL || node.kind == METAL2)
            s.add(inflow == z3::ite(node.used, m.num(1), m.num(0)));
        else {
            s.add(z3::implies(node.used && !node.root, inflow == 1));
            s.add(z3::implies(!node.used, inflow == 0));
            s.add(z3::implies(node.root, node.used && inflow <= 0));
        }
    }
}

// straps run up a line between two Via1, long enough for Mn.d, and keep Mn.b and V1.b apart;
// their Metal1 landings keep M1.b from the levels above and below
void Grid::straps()
{
    if (!any_metal2)
        return;
    auto strap_edge = [&](int l, int k) -> z3::expr {
        for (int e : m.nodes[m.strap_at[l][k]].edges)
            if (m.edges[e].kind == STRAP && m.edges[e].level == k)
                return m.edges[e].used;
        return c.bool_val(false);
    };
    for (size_t l = 0; l < m.lines.size(); l++) {
        for (int k = 0; k < K; k++) {
            const z3::expr& here = node(m.strap_at[l][k]).used;
            z3::expr below = k > 0 ? strap_edge(int(l), k - 1) : c.bool_val(false);
            z3::expr above = strap_edge(int(l), k);
            z3::expr bottom = here && !below, top = here && !above;
            s.add(z3::implies(bottom || top, m.via_at[metal(int(l), k)]));

            // long enough for Mn.d
            int reach = k;
            while (reach + 1 < K && y[reach] - y[k] < strap_span)
                reach++;
            if (y[reach] - y[k] < strap_span)
                s.add(!bottom);
            else
                for (int j = k; j < reach; j++)
                    s.add(z3::implies(bottom, strap_edge(int(l), j)));

            // a strap ending below another on the same line
            for (int j = k + 1; j < K; j++)
                if (y[j] - y[k] < strap_reach)
                    s.add(!(top && node(m.strap_at[l][j]).used && !strap_edge(int(l), j - 1)));

            // the landing against its own line's levels beside it
            for (int dk : {-1, 1}) {
                int kk = k + dk;
                if (kk < 0 || kk >= K)
                    continue;
                z3::expr run = m.edges[vertical[l][std::max(k, kk)]].used;
                s.add(z3::implies(m.via_at[metal(int(l), k)] && used(int(l), kk), run));
            }
        }
    }
    for (auto& p : m.near_lines) {
        z3::expr d = distance(p.a, p.b);
        for (int k = 0; k < K; k++) {
            for (int j = 0; j < K; j++) {
                if (std::abs(y[k] - y[j]) < strap_reach)
                    s.add(z3::implies(p.when && node(m.strap_at[p.a][k]).used && node(m.strap_at[p.b][j]).used,
                                      d >= strap_pitch));
                if (std::abs(k - j) == 1) {
                    s.add(z3::implies(p.when && m.via_at[metal(p.a, k)] && used(p.b, j), d >= landing_beside));
                    s.add(z3::implies(p.when && m.via_at[metal(p.b, k)] && used(p.a, j), d >= landing_beside));
                }
                m.conflicts += 3;
            }
        }
    }
}

// each used node but a root takes one parent over a used edge, at a lower label
void Grid::labels()
{
    const int most = int(m.nodes.size());
    std::vector<z3::expr> depth;
    for (size_t k = 0; k < m.nodes.size(); k++) {
        depth.push_back(m.var(name_of("depth", int(k))));
        s.add(depth.back() >= 0 && depth.back() <= most);
    }
    std::vector<std::vector<z3::expr>> parents(m.nodes.size());
    for (size_t k = 0; k < m.edges.size(); k++) {
        const Edge& e = m.edges[k];
        const Node& a = m.nodes[e.a];
        // a is b's parent, and b is a's parent
        z3::expr down = m.flag(name_of("parent", int(k), 0)), up = m.flag(name_of("parent", int(k), 1));
        s.add(z3::implies(down, e.used && depth[e.b] >= depth[e.a] + 1));
        s.add(z3::implies(up, e.used && depth[e.a] >= depth[e.b] + 1));
        if (a.kind == RAIL)
            s.add(!up);
        parents[e.b].push_back(down);
        parents[e.a].push_back(up);
    }
    for (size_t k = 0; k < m.nodes.size(); k++) {
        const Node& node = m.nodes[k];
        if (node.kind == RAIL)
            continue;
        z3::expr_vector any(c);
        for (auto& p : parents[k])
            any.push_back(p);
        s.add(z3::atmost(any, 1));
        if (node.kind == METAL)
            s.add(z3::implies(node.used, z3::mk_or(any)));
        else {
            s.add(z3::implies(node.used && !node.root, z3::mk_or(any)));
            s.add(z3::implies(node.root, node.used && !z3::mk_or(any)));
        }
    }
}

// one root a signal net: a gate where the net has one, else a diffusion terminal
void Grid::roots()
{
    std::vector<std::vector<z3::expr>> candidates(nets);
    std::vector<std::vector<z3::expr>> present(nets);
    for (auto& g : m.gates)
        candidates[g.net].push_back(m.nodes[g.node].root);
    for (auto& t : m.diffusions) {
        const z3::expr& root = m.nodes[t.node].root;
        z3::expr allowed = c.bool_val(false);
        for (size_t q = 0; q < t.nets.size(); q++) {
            int v = t.nets[q];
            present[v].push_back(t.on(v));
            if (cell.nets[v].supply || cell.nets[v].gates > 0)
                continue;
            candidates[v].push_back(root && t.is[q]);
            allowed = allowed || t.is[q];
        }
        s.add(z3::implies(root, t.present && allowed.simplify()));
    }
    for (int v = 0; v < nets; v++) {
        if (cell.nets[v].supply)
            continue;
        z3::expr_vector roots(c);
        for (auto& r : candidates[v])
            roots.push_back(r);
        if (roots.empty())
            throw SolveError(cell.name + ": net " + cell.nets[v].name + " has no gate or diffusion to root it");
        s.add(z3::atmost(roots, 1));
        z3::expr needed = cell.nets[v].gates > 0 ? c.bool_val(true) : any_of(c, present[v]);
        s.add(z3::implies(needed, z3::mk_or(roots)));
    }
}

// an island of three edges or more carries M1.d at its least edge lengths, and one of fewer is a
// path of at most three nodes, found from node degrees; such a path must reach M1.d on its own
void Grid::area()
{
    const long per_width = (R.m1_area + R.m1_width - 1) / R.m1_width - R.m1_width;
    const int need = int((per_width + R.grid - 1) / R.grid);
    const size_t metal_nodes = m.lines.size() * K;
    std::vector<std::vector<int>> incident(metal_nodes);
    std::vector<z3::expr> railed(metal_nodes, c.bool_val(false));
    for (size_t k = 0; k < m.edges.size(); k++) {
        const Edge& e = m.edges[k];
        if (e.kind != VERTICAL && e.kind != HORIZONTAL)
            continue;
        if (m.nodes[e.a].kind == RAIL) {
            railed[e.b] = railed[e.b] || e.used;
            continue;
        }
        incident[e.a].push_back(int(k));
        incident[e.b].push_back(int(k));
    }
    std::vector<z3::expr> one(metal_nodes, c.bool_val(false)), two(metal_nodes, c.bool_val(false));
    for (size_t v = 0; v < metal_nodes; v++) {
        z3::expr_vector used(c);
        for (int e : incident[v])
            used.push_back(m.edges[e].used);
        z3::expr node_used = m.nodes[v].used;
        s.add(z3::implies(node_used && !railed[v], z3::mk_or(used)));
        one[v] = (!railed[v] && z3::atmost(used, 1)).simplify();
        two[v] = (!railed[v] && z3::atmost(used, 2)).simplify();
    }
    for (size_t k = 0; k < m.edges.size(); k++) {
        const Edge& e = m.edges[k];
        if ((e.kind != VERTICAL && e.kind != HORIZONTAL) || m.nodes[e.a].kind == RAIL)
            continue;
        if (e.least < need)
            s.add(!(e.used && one[e.a] && one[e.b]));
    }
    for (size_t v = 0; v < metal_nodes; v++)
        for (size_t i = 0; i < incident[v].size(); i++)
            for (size_t j = i + 1; j < incident[v].size(); j++) {
                const Edge& p = m.edges[incident[v][i]];
                const Edge& q = m.edges[incident[v][j]];
                if (p.least + q.least >= need)
                    continue;
                int a = p.a == int(v) ? p.b : p.a, b = q.a == int(v) ? q.b : q.a;
                s.add(!(p.used && q.used && two[v] && one[a] && one[b]));
            }
}

// every pin holds a stretch of Metal1 on one level, long enough for a block's via anywhere along it,
// with the neighbouring levels clear over it
void Grid::stretches()
{
    for (int v = 0; v < nets; v++) {
        if (!cell.nets[v].pin)
            continue;
        Stretch st(c);
        st.net = v;
        st.left = m.var(name_of("stretch.left", v));
        st.right = m.var(name_of("stretch.right", v));
        st.level = m.var(name_of("stretch.level", v));
        st.up = m.flag(name_of("stretch.up", v));
        st.reach_left = m.var(name_of("stretch.reach_left", v));
        st.reach_right = m.var(name_of("stretch.reach_right", v));
        s.add(st.reach_left >= 0 && st.reach_left <= stretch_span);
        s.add(st.reach_right >= 0 && st.reach_right <= stretch_span);
        auto in = [&](int l, int k) { return m.flag(name_of("in", v, l, k)); };
        z3::expr_vector lefts(c), rights(c);
        for (size_t l = 0; l < m.lines.size(); l++) {
            for (int k = 0; k < K; k++) {
                int node_id = metal(int(l), k);
                z3::expr inside = in(int(l), k);
                z3::expr le = m.flag(name_of("in.left", v, int(l), k));
                z3::expr re = m.flag(name_of("in.right", v, int(l), k));
                s.add(z3::implies(inside, node(node_id).on[v]));
                std::vector<z3::expr> from_left, to_right;
                for (int e : hleft[node_id])
                    from_left.push_back(m.edges[e].used && in(m.nodes[m.edges[e].a].line, k));
                for (int e : hright[node_id])
                    to_right.push_back(m.edges[e].used && in(m.nodes[m.edges[e].b].line, k));
                s.add(le == (inside && !any_of(c, from_left)));
                s.add(re == (inside && !any_of(c, to_right)));
                s.add(z3::implies(le, st.left == line(int(l)).x && st.level == k));
                s.add(z3::implies(re, st.right == line(int(l)).x));
                lefts.push_back(le);
                rights.push_back(re);
                st.left_end.push_back({node_id, le});
                st.right_end.push_back({node_id, re});
                reach(st, int(l), k, le, re);

                // the landing over the stretch against neighbouring levels: only the pin's own run may
                // pass, straight through on the line
                for (int dk : {-1, 1}) {
                    int kk = k + dk;
                    if (kk < 0 || kk >= K)
                        continue;
                    int end_clear = landing_end(k, kk);
                    if (end_clear < 0)
                        continue;
                    int beside = metal(int(l), kk);
                    z3::expr run = m.edges[vertical[l][std::max(k, kk)]].used;
                    s.add(z3::implies(inside && node(beside).used, node(beside).on[v] && run && !any_used(hleft[beside]) &&
                                                                       !any_used(hright[beside]) && !m.cap_left[beside] &&
                                                                       !m.cap_right[beside]));
                }
            }
        }
        s.add(z3::atmost(lefts, 1) && z3::atleast(lefts, 1));
        s.add(z3::atmost(rights, 1) && z3::atleast(rights, 1));
        s.add(st.right + st.reach_right - (st.left - st.reach_left) >= stretch_span);

        // no strap in the corridor from the stretch up or down to the cell edge, so that a block's
        // Metal2 reaches the pin wherever the cell is placed
        if (any_metal2) {
            for (size_t l = 0; l < m.lines.size(); l++)
                for (int k = 0; k < K; k++) {
                    z3::expr side = (st.up && k >= st.level - 1) || (!st.up && k <= st.level + 1);
                    z3::expr x = line(int(l)).x;
                    s.add(z3::implies(node(m.strap_at[l][k]).used && side, x + strap_pitch <= st.left - st.reach_left ||
                                                                              x >= st.right + st.reach_right + strap_pitch));
                }
        }
        m.stretches.push_back(st);
    }
}

// a stretch's Metal1 may reach past the node at either end, where the wire stops, to make up its
// length; the reach keeps M1.b from every shape on its level beyond, the landing's clearance from the
// levels beside, and half of M1.b from the cell edge
void Grid::reach(const Stretch& st, int l, int k, const z3::expr& le, const z3::expr& re)
{
    const int v = metal(l, k);
    const int half = m.u(R.m1_width / 2), edge = m.u((R.m1_space / 2 + R.grid - 1) / R.grid * R.grid);
    // where the wire goes on past the end node, the reach is nil and the wire's own spacing holds
    const z3::expr on_right = any_used(hright[v]), on_left = any_used(hleft[v]);
    const z3::expr stops_right = re && !on_right, stops_left = le && !on_left;
    s.add(z3::implies(re && on_right, st.reach_right == 0));
    s.add(z3::implies(le && on_left, st.reach_left == 0));
    s.add(z3::implies(re, line(l).x + half + st.reach_right + edge <= m.width));
    s.add(z3::implies(le, line(l).x - half - st.reach_left >= edge));
    for (size_t o = 0; o < m.lines.size(); o++) {
        if (int(o) == l)
            continue;
        z3::expr right_of = distance(l, int(o)) > 0;
        z3::expr d_right = distance(l, int(o)), d_left = distance(int(o), l);
        int w = metal(int(o), k);
        z3::expr wide_left = m.cap_left[w] || m.via_at[w], wide_right = m.cap_right[w] || m.via_at[w];
        s.add(z3::implies(stops_right && right_of && node(w).used,
                          d_right >= wire + st.reach_right + z3::ite(wide_left, m.num(cap), m.num(0))));
        s.add(z3::implies(stops_left && !right_of && node(w).used,
                          d_left >= wire + st.reach_left + z3::ite(wide_right, m.num(cap), m.num(0))));
        for (int dk : {-1, 1}) {
            int kk = k + dk;
            if (kk < 0 || kk >= K)
                continue;
            int end_clear = landing_end(k, kk);
            if (end_clear >= 0) {
                s.add(z3::implies(re && right_of && used(int(o), kk), d_right >= end_clear + st.reach_right));
                s.add(z3::implies(le && !right_of && used(int(o), kk), d_left >= end_clear + st.reach_left));
            }
            if (any_metal2) {
                const z3::expr& via = m.via_at[metal(int(o), kk)];
                s.add(z3::implies(re && right_of && via && st.reach_right > 0, d_right >= landing_beside + st.reach_right));
                s.add(z3::implies(le && !right_of && via && st.reach_left > 0, d_left >= landing_beside + st.reach_left));
            }
        }
    }
}

void Grid::counts()
{
    for (size_t k = 0; k < m.diffusions.size(); k++) {
        const Diffusion& t = m.diffusions[k];
        m.short_runs.flags.push_back((t.present && !t.full).simplify());
        m.short_terminal.push_back(int(k));
    }
    z3::expr sum = m.num(0);
    for (auto& f : m.short_runs.flags)
        sum = sum + z3::ite(f, m.num(1), m.num(0));
    for (size_t k = 0; k < m.short_runs.flags.size(); k++) {
        z3::expr limit = m.flag("short.at_most." + std::to_string(k));
        s.add(z3::implies(limit, sum <= int(k)));
        m.short_runs.limits.push_back(limit);
    }
}

}

z3::expr Diffusion::on(int net) const
{
    for (size_t k = 0; k < nets.size(); k++)
        if (nets[k] == net)
            return present && is[k];
    return present.ctx().bool_val(false);
}

void add_grid(Model& m, Connectivity connectivity)
{
    Grid g(m);
    g.lines();
    g.metal_nodes();
    g.metal_edges();
    g.diffusion();
    g.gate_nodes();
    g.near_pairs();
    g.metal_conflicts();
    g.straps();
    g.poly_conflicts();
    if (connectivity == LABELS)
        g.labels();
    else
        g.flow();
    g.roots();
    g.area();
    g.stretches();
    g.counts();
}

}
