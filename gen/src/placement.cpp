#include <algorithm>

#include "model.hpp"

namespace udp {

namespace {

// least gate-to-gate gaps in grid units, for the x rules and their sum alike
struct Gaps {
    int gate, plain, contacted, broken;
    explicit Gaps(const Model& m)
        : gate(m.u(m.cell.rules.gate)), plain(m.u(m.cell.rules.poly_space)),
          contacted(m.u(2 * m.cell.rules.cont_gate + m.cell.rules.cont)),
          broken(m.u(2 * (m.cell.rules.cont_gate + m.cell.rules.cont + m.cell.rules.cont_act) + m.cell.rules.act_space))
    {
    }
};

}

z3::expr Terminal::on(int net) const
{
    for (size_t k = 0; k < nets.size(); k++)
        if (nets[k] == net)
            return present && is[k];
    return present.ctx().bool_val(false);
}

std::string name_of(const std::string& base, int a, int b, int c)
{
    std::string s = base + "." + std::to_string(a);
    if (b >= 0)
        s += "." + std::to_string(b);
    if (c >= 0)
        s += "." + std::to_string(c);
    return s;
}

int contacts_under(const Rules& rules, long run_nm)
{
    long room = run_nm - 2 * rules.m1_end - rules.cont;
    return room < 0 ? 0 : int(room / (rules.cont + rules.cont_space)) + 1;
}

Model::Model(const CellNetlist& cell_, z3::context& c_, int sites_, Implied implied_, bool routed_)
    : cell(cell_), c(c_), solver(c_), sites(sites_), implied(implied_), routed(routed_)
{
    width = u(long(sites) * cell.row.site);
    add_placement(*this);
    if (routed && cell.recipe.grid) {
        add_grid(*this, cell.recipe.labels ? LABELS : FLOW);
    } else if (routed) {
        add_routing(*this);
        add_spacing(*this);
    }
}

int Model::u(long nm) const
{
    if (nm % cell.rules.grid != 0)
        throw SolveError(cell.name + ": " + std::to_string(nm) + " nm is off the kit's grid");
    return int(nm / cell.rules.grid);
}

int Model::track_y(int track) const { return int(u(cell.tracks[track])); }

// a column's left diffusion is its own finger's, and its right one also its right neighbour's where
// they share it
z3::expr Model::in_driver(int row, int column, int side) const
{
    z3::expr driver = c.bool_val(cell.at(row, column).drives);
    for (int j = 0; j < cell.columns() && side == 1; j++)
        if (j != column && cell.at(row, j).drives)
            driver = driver || (adj[column][j] && share[row][j]);
    return driver.simplify();
}

// the drain lies left of the gate unless the finger is flipped
z3::expr Model::side_net(int row, int column, int side, int net) const
{
    const Finger& f = cell.at(row, column);
    int unflipped = side == 0 ? f.drain : f.source;
    int flipped = side == 0 ? f.source : f.drain;
    if (unflipped == net && flipped == net)
        return c.bool_val(true);
    if (unflipped == net)
        return !flip[row][column];
    if (flipped == net)
        return flip[row][column];
    return c.bool_val(false);
}

void Model::side_candidates(int row, int column, int side, std::vector<int>& nets, std::vector<z3::expr>& is) const
{
    const Finger& f = cell.at(row, column);
    nets.push_back(side == 0 ? f.drain : f.source);
    if (f.drain != f.source)
        nets.push_back(side == 0 ? f.source : f.drain);
    for (int net : nets)
        is.push_back(side_net(row, column, side, net));
}

z3::expr Model::neighbours(int i, int j) const { return adj[i][j] || adj[j][i]; }

std::vector<z3::expr> Model::placement_literals() const
{
    std::vector<z3::expr> literals;
    const int n = cell.columns();
    for (int i = 0; i < n; i++)
        for (int j = i + 1; j < n; j++)
            literals.push_back(before[i][j]);
    for (int r = 0; r < 2; r++)
        for (int i = 0; i < n; i++) {
            literals.push_back(flip[r][i]);
            literals.push_back(share[r][i]);
        }
    return literals;
}

std::vector<z3::expr> Model::assume(const Placement& p) const
{
    // neighbours fix the order, and a core over them blocks the same neighbours anywhere in the row
    const int n = cell.columns();
    std::vector<z3::expr> literals;
    for (int k = 0; k + 1 < n; k++)
        literals.push_back(adj[p.order[k]][p.order[k + 1]]);
    for (int r = 0; r < 2; r++)
        for (int i = 0; i < n; i++) {
            literals.push_back(p.flip[r][i] ? flip[r][i] : !flip[r][i]);
            literals.push_back(p.share[r][i] ? share[r][i] : !share[r][i]);
        }
    return literals;
}

Placement Model::placement_of(const z3::model& model) const
{
    const int n = cell.columns();
    Placement p;
    p.order.assign(n, -1);
    for (int i = 0; i < n; i++) {
        int64_t k = model.eval(pos[i], true).get_numeral_int64();
        if (k < 0 || k >= n || p.order[k] >= 0)
            throw SolveError(cell.name + ": placement model gave no permutation");
        p.order[k] = i;
    }
    for (int r = 0; r < 2; r++)
        for (int i = 0; i < n; i++) {
            p.flip[r].push_back(model.eval(flip[r][i], true).is_true());
            p.share[r].push_back(model.eval(share[r][i], true).is_true());
        }
    return p;
}

// order, flips and sharing, with every rule that depends on them and on gate x alone
void add_placement(Model& m)
{
    const CellNetlist& cell = m.cell;
    const int n = cell.columns();
    auto& s = m.solver;
    auto id = [](const std::string& base, int i) { return base + "." + std::to_string(i); };

    for (int i = 0; i < n; i++) {
        m.pos.push_back(m.var(id("pos", i)));
        m.x.push_back(m.var(id("x", i)));
        s.add(m.pos[i] >= 0 && m.pos[i] < n);
        m.first.push_back(m.pos[i] == 0);
        m.last.push_back(m.pos[i] == n - 1);
        for (int r = 0; r < 2; r++) {
            std::string row = r == PROW ? "p" : "n";
            m.flip[r].push_back(m.flag(id("flip." + row, i)));
            m.share[r].push_back(m.flag(id("share." + row, i)));
        }
    }

    // order literals, then adjacency
    m.before.assign(n, std::vector<z3::expr>(n, m.c.bool_val(false)));
    m.adj.assign(n, std::vector<z3::expr>(n, m.c.bool_val(false)));
    for (int i = 0; i < n; i++)
        for (int j = i + 1; j < n; j++) {
            z3::expr b = m.flag("before." + std::to_string(i) + "." + std::to_string(j));
            m.before[i][j] = b;
            m.before[j][i] = !b;
            s.add(b == (m.pos[i] < m.pos[j]));
            s.add(m.pos[i] != m.pos[j]);
        }
    for (int i = 0; i < n; i++)
        for (int j = 0; j < n; j++) {
            if (i == j)
                continue;
            z3::expr a = m.flag("adj." + std::to_string(i) + "." + std::to_string(j));
            m.adj[i][j] = a;
            s.add(a == (m.pos[j] == m.pos[i] + 1));
        }

    // contiguous stages, in the recipe order or mirrored
    const auto& stages = cell.recipe.stages;
    for (size_t st = 0; st < stages.size(); st++) {
        m.stage_start.push_back(m.var(id("stage", int(st))));
        int size = int(stages[st].columns.size());
        for (int i = 0; i < n; i++)
            if (cell.column_stage[i] == int(st))
                s.add(m.pos[i] >= m.stage_start[st] && m.pos[i] < m.stage_start[st] + size);
    }
    if (!cell.recipe.left_of.empty()) {
        z3::expr mirrored = m.flag("mirrored");
        auto stage = [&](const std::string& name) {
            for (size_t st = 0; st < stages.size(); st++)
                if (stages[st].name == name)
                    return int(st);
            throw SolveError(cell.name + ": recipe orders an unknown stage");
        };
        for (auto& [a, b] : cell.recipe.left_of) {
            z3::expr& sa = m.stage_start[stage(a)];
            z3::expr& sb = m.stage_start[stage(b)];
            s.add(z3::ite(mirrored, sb < sa, sa < sb));
        }
    }

    // diffusion shared only between equal nets of neighbours
    for (int r = 0; r < 2; r++) {
        for (int i = 0; i < n; i++) {
            s.add(z3::implies(m.share[r][i], !m.first[i]));
            for (int j = 0; j < n; j++) {
                if (i == j)
                    continue;
                z3::expr equal = m.c.bool_val(false);
                for (size_t net = 0; net < cell.nets.size(); net++)
                    equal = equal || (m.right_net(r, j, int(net)) && m.left_net(r, i, int(net)));
                s.add(z3::implies(m.adj[j][i] && m.share[r][i], equal.simplify()));
            }
        }
        for (int j = 0; j < n; j++) {
            z3::expr shared = m.c.bool_val(false);
            for (int i = 0; i < n; i++)
                if (i != j)
                    shared = shared || (m.adj[j][i] && m.share[r][i]);
            m.rshare[r].push_back(shared);
        }
    }
    // both rows shared, which only the grid reads; the track model's terms stay as they were, because
    // z3's search follows the order in which terms are made
    for (int i = 0; i < n && cell.recipe.grid; i++)
        m.both.push_back(m.share[PROW][i] && m.share[NROW][i]);
    for (int j = 0; j < n && cell.recipe.grid; j++) {
        z3::expr shared = m.c.bool_val(false);
        for (int i = 0; i < n; i++)
            if (i != j)
                shared = shared || (m.adj[j][i] && m.both[i]);
        m.rboth.push_back(shared);
    }

    add_x_rules(m);

    // implied constraints and symmetry rules
    if (m.implied.breaks && n > 1) {
        for (int r = 0; r < 2; r++) {
            z3::expr shared = m.num(0);
            for (int i = 0; i < n; i++)
                shared = shared + z3::ite(m.share[r][i], m.num(1), m.num(0));
            s.add(shared <= n - 1 - cell.break_bound[r]);
        }
    }
    if (m.implied.twins)
        for (int i = 0; i < n; i++)
            if (cell.twin_of[i] >= 0)
                s.add(m.pos[cell.twin_of[i]] < m.pos[i]);
    if (m.implied.mirror && n > 1) {
        for (int i = 0; i < n; i++) {
            bool lone = cell.twin_of[i] < 0 &&
                        std::find(cell.twin_of.begin(), cell.twin_of.end(), i) == cell.twin_of.end();
            if (lone) {
                s.add(2 * m.pos[i] <= n - 1);
                break;
            }
        }
    }
    if (m.implied.tracks)
        add_track_bound(m);
    if (m.implied.gaps)
        add_gap_sum(m);
    if (m.implied.neighbours && n > 1) {
        for (int i = 0; i < n; i++) {
            z3::expr_vector left(m.c), right(m.c);
            for (int j = 0; j < n; j++)
                if (j != i) {
                    left.push_back(m.adj[j][i]);
                    right.push_back(m.adj[i][j]);
                    s.add(z3::implies(m.adj[j][i], m.before[j][i]));
                }
            s.add(z3::atmost(left, 1));
            s.add(z3::atmost(right, 1));
            s.add(m.first[i] || z3::mk_or(left));
            s.add(m.last[i] || z3::mk_or(right));
        }
    }
}

// every rule on gate x; the placement and routing models both take it from here
void add_x_rules(Model& m)
{
    const CellNetlist& cell = m.cell;
    const int n = cell.columns();
    auto& s = m.solver;

    const Gaps g(m);
    const int gate = g.gate, contacted = g.contacted, plain = g.plain, broken = g.broken;
    const int edge = m.u(cell.edge);

    for (int i = 0; i < n; i++) {
        s.add(m.x[i] >= edge && m.x[i] + gate + edge <= m.width);
        for (int j = 0; j < n; j++) {
            if (i == j)
                continue;
            for (int r = 0; r < 2; r++) {
                z3::expr needs = m.c.bool_val(false);
                for (size_t net = 0; net < cell.nets.size(); net++)
                    if (cell.nets[net].needs_contact())
                        needs = needs || (m.right_net(r, j, int(net)) && m.left_net(r, i, int(net)));
                z3::expr gap = z3::ite(m.share[r][i], z3::ite(needs.simplify(), m.num(contacted), m.num(plain)),
                                       m.num(broken));
                s.add(z3::implies(m.adj[j][i], m.x[i] - m.x[j] - gate >= gap));
            }
            if (m.implied.order)
                s.add(z3::implies(m.before[j][i], m.x[i] - m.x[j] >= gate + plain));
        }
    }

    for (auto& rule : cell.apart) {
        int d = m.u(rule.nm);
        s.add(m.x[rule.a] - m.x[rule.b] >= d || m.x[rule.b] - m.x[rule.a] >= d);
    }
}

// on the grid, the nets that must cross a column's left or right contact line, besides the nets of
// its diffusions there and a net that a poly bar may carry past it, each take a Metal1 node of that
// line. a diffusion there takes one level in its row, and every level that fits it where its run is
// full. a left line exists where the left gap is broken in a row, and holds diffusions in those rows
template <typename Beyond, typename OnSide, typename Contacted>
void add_contact_line_bound(Model& m, Beyond beyond, OnSide on_side, Contacted contacted)
{
    const CellNetlist& cell = m.cell;
    const int n = cell.columns();
    const int K = int(cell.levels.size());
    auto fit = [&](int r, int width) {
        return int(std::count_if(cell.levels.begin(), cell.levels.end(), [&](int y) { return cell.holds_contact(r, y, width); }));
    };
    auto whole_gate = [&](int column) { return cell.gate_parts(column).size() == 1 ? cell.gate_parts(column)[0].second : -1; };

    for (int i = 0; i < n; i++) {
        for (int side = 0; side < 2; side++) {
            z3::expr free = m.num(K);
            for (int r = 0; r < 2; r++) {
                const Finger& f = cell.at(r, i);
                z3::expr levels = m.num(fit(r, f.width));
                for (int j = 0; j < n && side == 1; j++)
                    if (j != i)
                        levels = z3::ite(m.adj[i][j] && m.share[r][j], m.num(fit(r, std::min(f.width, cell.at(r, j).width))),
                                         levels);
                z3::expr driver = m.in_driver(r, i, side);
                for (size_t v = 0; v < cell.nets.size(); v++) {
                    const Net& net = cell.nets[v];
                    z3::expr present = side == 0 ? !m.share[r][i] : contacted(r, i, int(v));
                    z3::expr here = (m.side_net(r, i, side, int(v)) && present).simplify();
                    if (here.is_false())
                        continue;
                    z3::expr full = (m.c.bool_val(net.full) || (m.c.bool_val(net.supply) && driver)).simplify();
                    free = free - z3::ite(here, z3::ite(full, levels, m.num(1)), m.num(0));
                }
            }

            z3::expr crossing = m.num(0);
            for (size_t v = 0; v < cell.nets.size(); v++) {
                if (cell.nets[v].supply)
                    continue;
                z3::expr own = m.c.bool_val(false);
                for (int r = 0; r < 2; r++)
                    own = own || m.side_net(r, i, side, int(v));
                if (whole_gate(i) == int(v))
                    for (int j = 0; j < n; j++)
                        if (j != i && whole_gate(j) == int(v))
                            own = own || (side == 0 ? m.adj[j][i] : m.adj[i][j]);
                // the column's gate and its other side lie beyond the line
                z3::expr inner = on_side(i, 1 - side, int(v));
                for (auto& [part, gate_net] : cell.gate_parts(i))
                    if (gate_net == int(v))
                        inner = m.c.bool_val(true);
                z3::expr left = side == 1 ? inner : m.c.bool_val(false);
                z3::expr right = side == 0 ? inner : m.c.bool_val(false);
                beyond(i, int(v), left, right);
                z3::expr crosses = (left && right && !own).simplify();
                if (!crosses.is_false())
                    crossing = crossing + z3::ite(crosses, m.num(1), m.num(0));
            }
            // a column shared in both rows on its left has no left line
            m.solver.add(side == 0 ? z3::implies(!m.both[i], crossing <= free) : crossing <= free);
        }
    }
}

// the nets that must cross the line through a gate, besides the gate's own nets, each take a track
// there on Metal1, or on Metal2 where the recipe allows it. on the grid each holds a Metal1 node of
// the gate line, because grid edges join neighbouring lines only, or a strap's Metal2 node there
void add_track_bound(Model& m)
{
    const CellNetlist& cell = m.cell;
    const int n = cell.columns();
    const bool grid = cell.recipe.grid;
    const int tracks = int(grid ? cell.levels.size() : cell.tracks.size());
    bool any_metal2 = std::any_of(cell.nets.begin(), cell.nets.end(), [](const Net& x) { return x.metal2; });

    auto contacted = [&](int r, int j, int net) {
        return cell.nets[net].needs_contact() ? m.c.bool_val(true) : !m.rshare[r][j];
    };
    auto on_side = [&](int column, int side, int net) {
        z3::expr any = m.c.bool_val(false);
        for (int r = 0; r < 2; r++) {
            if (side == 0)
                any = any || (!m.share[r][column] && m.left_net(r, column, net));
            else
                any = any || (contacted(r, column, net) && m.right_net(r, column, net));
        }
        return any;
    };
    auto touches = [&](int column, int net) {
        z3::expr any = on_side(column, 0, net) || on_side(column, 1, net);
        for (auto& [part, gate_net] : cell.gate_parts(column))
            if (gate_net == net)
                any = m.c.bool_val(true);
        return any;
    };

    // the net touches a column left of column i, or right of it
    auto beyond = [&](int i, int net, z3::expr& left, z3::expr& right) {
        for (int k = 0; k < n; k++) {
            if (k == i)
                continue;
            z3::expr here = touches(k, net);
            left = left || (m.before[k][i] && here);
            right = right || (m.before[i][k] && here);
        }
    };

    for (int i = 0; i < n; i++) {
        z3::expr plain = m.num(0), all = m.num(0);
        for (size_t net = 0; net < cell.nets.size(); net++) {
            if (cell.nets[net].supply)
                continue;
            bool own = false;
            for (auto& [part, gate_net] : cell.gate_parts(i))
                own = own || gate_net == int(net);
            if (own)
                continue;
            z3::expr left = on_side(i, 0, int(net)), right = on_side(i, 1, int(net));
            beyond(i, int(net), left, right);
            z3::expr crossing = z3::ite((left && right).simplify(), m.num(1), m.num(0));
            all = all + crossing;
            if (grid || !cell.nets[net].metal2)
                plain = plain + crossing;
        }
        m.solver.add(plain <= tracks);
        m.solver.add(all <= (any_metal2 ? 2 * tracks : tracks));
    }
    if (grid && m.implied.lines)
        add_contact_line_bound(m, beyond, on_side, contacted);
}

// each column but the first keeps a gap from its left neighbour that its own flips and sharing fix,
// so the gates and these gaps, summed, fit between the edges. the x rules give the same sum along
// the row; here it is one pseudo-boolean constraint without x
void add_gap_sum(Model& m)
{
    const CellNetlist& cell = m.cell;
    const int n = cell.columns();
    if (n < 2)
        return;
    const Gaps g(m);
    const int room = m.width - 2 * m.u(cell.edge) - n * g.gate - (n - 1) * g.plain;

    // a shared boundary keeps a contact when the net on the column's left needs one
    auto left_needs = [&](int r, int i) {
        z3::expr any = m.c.bool_val(false);
        for (size_t net = 0; net < cell.nets.size(); net++)
            if (cell.nets[net].needs_contact())
                any = any || m.left_net(r, i, int(net));
        return any.simplify();
    };
    z3::expr_vector terms(m.c);
    std::vector<int> weights;
    for (int i = 0; i < n; i++) {
        z3::expr both = m.share[PROW][i] && m.share[NROW][i];
        terms.push_back(!m.first[i] && !both);
        weights.push_back(g.broken - g.plain);
        terms.push_back(both && (left_needs(PROW, i) || left_needs(NROW, i)));
        weights.push_back(std::min(g.contacted, g.broken) - g.plain);
    }
    m.solver.add(z3::pble(terms, weights.data(), room));
}

}
