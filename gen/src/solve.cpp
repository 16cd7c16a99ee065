#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>

#include "cellmodel.hpp"

namespace udp {

namespace {

// the checks that shrink one core share the resource count of the routing check that gave it, or the
// floor when that is less. the routing model with part of a placement left free searches placements
// too, so shrinking could otherwise cost far more than the routing it saves
const uint64_t SHRINK_FLOOR = 1000000;
const uint64_t SHRINK_LEAST = 10000;

double since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

uint64_t rlimit_of(const z3::solver& solver)
{
    auto stats = solver.statistics();
    for (unsigned i = 0; i < stats.size(); i++)
        if (stats.key(i) == "rlimit count")
            return stats.is_uint(i) ? stats.uint_value(i) : uint64_t(stats.double_value(i));
    return 0;
}

std::string verdict(z3::check_result r) { return r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown"; }

}

struct CellModel::Impl {
    CellNetlist cell;
    Implied implied;
    int max_blocked;
    std::unique_ptr<z3::context> ctx;
    std::unique_ptr<Model> kept;
    std::optional<z3::model> solution;
    Placement placement;
    SolveReport report;
    uint64_t routed_count = 0;

    Impl(const Kit& kit, const Subckt& schematic, const Recipe& recipe)
        : cell(kit, schematic, recipe), implied(Implied::all(recipe.implied)), max_blocked(recipe.max_blocked)
    {
    }

    void fresh_context()
    {
        kept.reset();
        solution.reset();
        ctx = std::make_unique<z3::context>();
        z3::set_param("smt.random_seed", 0);
        z3::set_param("sat.random_seed", 0);
    }

    void limit(Model& m) const
    {
        z3::params p(*ctx);
        p.set("rlimit", unsigned(std::min<uint64_t>(cell.recipe.rlimit, 0xffffffffu)));
        p.set("random_seed", 0u);
        m.solver.set(p);
    }

    // the placement model picks each literal's phase at random, from its fixed seed, so that the
    // placement after a blocked one seldom repeats its neighbours; with saved phases it tried
    // placements next to each other that failed for the same reason
    void diversify(Model& m) const
    {
        z3::params p(*ctx);
        p.set("phase_selection", 5u);
        m.solver.set(p);
    }

    Check run(Model& m, int sites, const std::string& kind, const std::vector<z3::expr>& assumptions)
    {
        uint64_t before = rlimit_of(m.solver);
        auto start = std::chrono::steady_clock::now();
        z3::check_result r;
        if (assumptions.empty()) {
            r = m.solver.check();
        } else {
            z3::expr_vector v(*ctx);
            for (auto& a : assumptions)
                v.push_back(a);
            r = m.solver.check(v);
        }
        Check check{sites, kind, verdict(r), rlimit_of(m.solver) - before, 0};
        check.seconds = since(start);
        std::cerr << cell.name << ": " << sites << " sites, " << kind << " " << check.result << ", rlimit count "
                  << check.rlimit_count << ", " << check.seconds << " s\n";
        if (r == z3::unknown)
            throw SolveError(cell.name + ": solver gave unknown in the " + kind + " check at " + std::to_string(sites) +
                             " sites after " + std::to_string(check.rlimit_count) + " resource units");
        return check;
    }

    void record_size(const Model& m)
    {
        if (cell.recipe.grid) {
            record_grid_size(m);
            return;
        }
        report.size["columns"] = cell.columns();
        report.size["tracks"] = int(cell.tracks.size());
        report.size["terminals"] = int(m.terminals.size());
        report.size["poly bar candidates"] = int(m.bars.size());
        report.size["routing assertions"] = int(m.solver.assertions().size());
        report.size["spacing pairs"] = m.pairs;
        report.size["strap candidates"] = int(m.straps.size());
    }

    void grid_details(SolveReport& rep) const;

    void record_grid_size(const Model& m)
    {
        int metal = 0, pads = 0, bars = 0, contacts = 0, vias = 0;
        for (auto& node : m.nodes)
            metal += node.kind == METAL;
        for (auto& e : m.edges) {
            pads += e.kind == PAD;
            bars += e.kind == BAR;
            contacts += e.kind == CONTACT;
            vias += e.kind == VIA;
        }
        report.size["columns"] = cell.columns();
        report.size["levels"] = int(cell.levels.size());
        report.size["grid lines"] = int(m.lines.size());
        report.size["metal1 nodes"] = metal;
        report.size["edges"] = int(m.edges.size());
        report.size["contact candidates"] = contacts;
        report.size["pad candidates"] = pads;
        report.size["poly bar candidates"] = bars;
        report.size["via candidates"] = vias;
        report.size["routing assertions"] = int(m.solver.assertions().size());
        report.size["conflicts"] = m.conflicts;
    }

    // placements from the placement model, each routed on the kept routing model;
    // an unroutable one is blocked by its unsat core over the placement literals
    WidthResult two_level(int sites, bool keep)
    {
        WidthResult w;
        w.sites = sites;
        auto start = std::chrono::steady_clock::now();
        Model place(cell, *ctx, sites, implied, false);
        auto full = std::make_unique<Model>(cell, *ctx, sites, implied, true);
        std::cerr << cell.name << ": " << sites << " sites, models built in "
                  << std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count() << " s\n";
        limit(place);
        diversify(place);
        limit(*full);
        record_size(*full);

        while (true) {
            Check c = run(place, sites, "placement", {});
            w.checks.push_back(c);
            w.placement.add(1, c.rlimit_count, c.seconds);
            if (c.result == "unsat") {
                w.result = "unsat";
                return w;
            }
            Placement p = place.placement_of(place.solver.get_model());
            Check r = run(*full, sites, "routing", full->assume(p));
            w.checks.push_back(r);
            w.routing.add(1, r.rlimit_count, r.seconds);
            if (r.result == "sat") {
                w.result = "sat";
                if (keep) {
                    solution = full->solver.get_model();
                    placement = p;
                    kept = std::move(full);
                }
                return w;
            }
            auto core_start = std::chrono::steady_clock::now();
            std::optional<z3::model> routed;
            std::vector<z3::expr> core = shrink(*full, w.checks.back(), routed);
            w.checks.back().shrink_seconds = since(core_start);
            w.shrink.add(w.checks.back().shrink_checks, w.checks.back().shrink_rlimit_count, w.checks.back().shrink_seconds);
            if (routed) {
                std::cerr << cell.name << ": " << sites << " sites, routed while shrinking a core\n";
                w.checks.push_back(Check{sites, "shrink", "sat", routed_count, 0});
                w.result = "sat";
                if (keep) {
                    solution = *routed;
                    placement = full->placement_of(*routed);
                    kept = std::move(full);
                }
                return w;
            }
            std::cerr << cell.name << ": blocked core of " << core.size() << " literals, from "
                      << w.checks.back().core_raw << " in " << w.checks.back().shrink_checks << " checks, "
                      << w.checks.back().shrink_seconds << " s\n";
            z3::expr clause = ctx->bool_val(false);
            for (auto& literal : core)
                clause = clause || !literal;
            place.solver.add(clause);
            w.blocked++;
            if (w.blocked >= max_blocked)
                throw SolveError(cell.name + ": " + std::to_string(w.blocked) + " placements blocked at " +
                                 std::to_string(sites) + " sites, the recipe's limit");
        }
    }

    // drop core literals in chunks of half the core, then of halves of that, down to one literal,
    // and keep a drop while the rest stays unsat. each check may take half of the budget left, a check
    // that runs out keeps its chunk, and shrinking stops when the budget is spent. a sat check has
    // routed a placement of its own, which ends the search at this width
    std::vector<z3::expr> shrink(Model& full, Check& check, std::optional<z3::model>& routed)
    {
        std::vector<z3::expr> core;
        for (auto literal : full.solver.unsat_core())
            core.push_back(literal);
        check.core_raw = int(core.size());

        auto set_limit = [&](uint64_t value) {
            z3::params p(*ctx);
            p.set("rlimit", unsigned(std::min<uint64_t>(value, 0xffffffffu)));
            full.solver.set(p);
        };
        uint64_t budget = std::min<uint64_t>(cell.recipe.rlimit, std::max(SHRINK_FLOOR, check.rlimit_count));
        size_t chunk = std::max<size_t>(1, core.size() / 2);
        bool spent = false;
        while (!routed && !spent) {
            size_t k = 0;
            while (k < core.size()) {
                uint64_t share = (budget - std::min(budget, check.shrink_rlimit_count)) / 2;
                if (share < SHRINK_LEAST) {
                    spent = true;
                    break;
                }
                set_limit(share);
                z3::expr_vector rest(*ctx);
                for (size_t j = 0; j < core.size(); j++)
                    if (j < k || j >= k + chunk)
                        rest.push_back(core[j]);
                uint64_t before = rlimit_of(full.solver);
                z3::check_result r = full.solver.check(rest);
                uint64_t used = rlimit_of(full.solver) - before;
                check.shrink_checks++;
                check.shrink_rlimit_count += used;
                if (r == z3::sat) {
                    routed = full.solver.get_model();
                    routed_count = used;
                    break;
                }
                if (r != z3::unsat) {
                    k += chunk;
                    continue;
                }
                z3::expr_vector smaller = full.solver.unsat_core();
                std::vector<z3::expr> kept;
                for (auto& literal : core)
                    for (unsigned j = 0; j < smaller.size(); j++)
                        if (z3::eq(literal, smaller[j])) {
                            kept.push_back(literal);
                            break;
                        }
                core = kept;
            }
            if (chunk == 1)
                break;
            chunk = std::max<size_t>(1, chunk / 2);
        }
        set_limit(cell.recipe.rlimit);
        check.core = int(core.size());
        return core;
    }

    int lower_bound() const
    {
        const int n = cell.columns();
        const Rules& R = cell.rules;
        long least = 2L * cell.edge + long(n) * R.gate + long(n - 1) * R.poly_space;
        return int((least + cell.row.site - 1) / cell.row.site);
    }
};

CellModel::CellModel(const Kit& kit, const Subckt& schematic, const Recipe& recipe)
    : impl_(std::make_unique<Impl>(kit, schematic, recipe))
{
}

CellModel::~CellModel() = default;

void CellModel::set_implied(Implied implied) { impl_->implied = implied; }
void CellModel::set_max_blocked(int count) { impl_->max_blocked = count; }
int CellModel::lower_bound() const { return impl_->lower_bound(); }

Check CellModel::check_width(int sites, uint64_t rlimit, bool implied)
{
    Impl& m = *impl_;
    m.fresh_context();
    Model one(m.cell, *m.ctx, sites, Implied::all(implied), true);
    z3::params p(*m.ctx);
    p.set("rlimit", unsigned(std::min<uint64_t>(rlimit, 0xffffffffu)));
    p.set("random_seed", 0u);
    one.solver.set(p);
    uint64_t before = rlimit_of(one.solver);
    z3::check_result r = one.solver.check();
    return Check{sites, "one-piece", verdict(r), rlimit_of(one.solver) - before, 0};
}

WidthResult CellModel::check_two_level(int sites)
{
    impl_->fresh_context();
    return impl_->two_level(sites, false);
}

int CellModel::least_width_one_piece()
{
    Impl& m = *impl_;
    for (int w = m.lower_bound(); w <= m.cell.recipe.max_sites; w++) {
        Check c = check_width(w, m.cell.recipe.rlimit, true);
        if (c.result == "unknown")
            throw SolveError(m.cell.name + ": one-piece model gave unknown at " + std::to_string(w) + " sites");
        if (c.result == "sat")
            return w;
    }
    throw SolveError(m.cell.name + ": no feasible width up to " + std::to_string(m.cell.recipe.max_sites) + " sites");
}

int CellModel::least_width_two_level()
{
    Impl& m = *impl_;
    for (int w = m.lower_bound(); w <= m.cell.recipe.max_sites; w++)
        if (check_two_level(w).result == "sat")
            return w;
    throw SolveError(m.cell.name + ": no feasible width up to " + std::to_string(m.cell.recipe.max_sites) + " sites");
}

std::vector<Placement> CellModel::placements(int sites, int count)
{
    Impl& m = *impl_;
    m.fresh_context();
    Model place(m.cell, *m.ctx, sites, m.implied, false);
    m.limit(place);
    m.diversify(place);
    std::vector<Placement> found;
    while (int(found.size()) < count) {
        z3::check_result r = place.solver.check();
        if (r == z3::unknown)
            throw SolveError(m.cell.name + ": placement model gave unknown at " + std::to_string(sites) + " sites");
        if (r == z3::unsat)
            break;
        found.push_back(place.placement_of(place.solver.get_model()));
        z3::expr clause = m.ctx->bool_val(false);
        for (auto& literal : place.assume(found.back()))
            clause = clause || !literal;
        place.solver.add(clause);
    }
    return found;
}

Check CellModel::check_placement(int sites, const Placement& placement, bool one_piece)
{
    Impl& m = *impl_;
    m.fresh_context();
    Model full(m.cell, *m.ctx, sites, m.implied, true);
    m.limit(full);
    if (one_piece) {
        for (auto& literal : full.assume(placement))
            full.solver.add(literal);
        return m.run(full, sites, "one-piece", {});
    }
    return m.run(full, sites, "routing", full.assume(placement));
}

SolveReport CellModel::solve()
{
    Impl& m = *impl_;
    SolveReport& rep = m.report;
    rep = SolveReport{};
    rep.cell = m.cell.name;
    rep.max_sites = m.cell.recipe.max_sites;
    rep.max_blocked = m.max_blocked;
    rep.lower_bound = m.lower_bound();
    if (rep.lower_bound > rep.max_sites)
        throw SolveError(m.cell.name + ": the least width " + std::to_string(rep.lower_bound) +
                         " sites is above the recipe's bound of " + std::to_string(rep.max_sites));
    m.fresh_context();

    int found = 0;
    for (int w = rep.lower_bound; w <= rep.max_sites; w++) {
        WidthResult r = m.two_level(w, true);
        std::cerr << m.cell.name << ": " << w << " sites, " << r.spent(true) << "\n";
        rep.widths.push_back(r);
        if (r.result == "sat") {
            found = w;
            rep.at_width = r;
            break;
        }
    }
    if (!found)
        throw SolveError(m.cell.name + ": no feasible width up to " + std::to_string(rep.max_sites) + " sites");
    rep.sites = found;

    if (found == rep.lower_bound) {
        WidthResult below = m.two_level(found - 1, false);
        std::cerr << m.cell.name << ": " << found - 1 << " sites, " << below.spent(true) << "\n";
        rep.widths.insert(rep.widths.begin(), below);
        rep.below_width = below;
    } else {
        rep.below_width = rep.widths[rep.widths.size() - 2];
    }
    if (rep.below_width.result != "unsat")
        throw SolveError(m.cell.name + ": expected unsat at " + std::to_string(found - 1) + " sites");
    for (auto& w : rep.widths)
        if (!rep.placement_sites && w.checks.front().result == "sat")
            rep.placement_sites = w.sites;

    // fewer straps, then fewer Metal2 nets, then fewer short runs, each on the kept routing model
    // with the same placement and the counts already reached held as assumptions
    Model& full = *m.kept;
    std::vector<z3::expr> held = full.assume(m.placement);
    auto count_true = [&](const std::vector<z3::expr>& flags) {
        int used = 0;
        for (auto& f : flags)
            used += m.solution->eval(f, true).is_true();
        return used;
    };
    auto lower = [&](const std::string& kind, const Model::Count& count) {
        int best = count_true(count.flags);
        for (int k = best - 1; k >= 0; k--) {
            std::vector<z3::expr> assumptions = held;
            assumptions.push_back(count.limits[k]);
            Check c = m.run(full, found, kind, assumptions);
            c.sites = k;
            rep.lowering.push_back(c);
            if (c.result == "unsat")
                break;
            m.solution = full.solver.get_model();
            best = count_true(count.flags);
        }
        if (best < int(count.limits.size()))
            held.push_back(count.limits[best]);
    };
    if (!m.cell.recipe.grid) {
        lower("straps", full.straps_used);
        lower("metal2", full.metal2_nets);
    }
    lower("contacts", full.short_runs);

    const z3::model& sol = *m.solution;
    auto nm = [&](const z3::expr& e) { return sol.eval(e, true).get_numeral_int64() * m.cell.rules.grid; };
    for (auto& [net, route] : full.routes)
        if (sol.eval(route.metal2, true).is_true())
            rep.metal2_nets.push_back(m.cell.nets[net].name);
    for (auto& strap : full.straps) {
        if (!sol.eval(strap.used, true).is_true())
            continue;
        std::ostringstream line;
        line << m.cell.nets[strap.net].name << " at x " << nm(strap.x) / 1000.0 << " um, tracks "
             << sol.eval(strap.lo, true).get_numeral_int64() << " to " << sol.eval(strap.hi, true).get_numeral_int64();
        rep.straps.push_back(line.str());
    }
    if (m.cell.recipe.grid) {
        m.grid_details(rep);
        return rep;
    }
    for (size_t k = 0; k < full.short_runs.flags.size(); k++) {
        const Terminal& t = full.terminals[full.short_terminal[k]];
        if (!sol.eval(full.short_runs.flags[k], true).is_true())
            continue;
        const Finger& f = m.cell.at(t.row, t.column);
        bool flipped = sol.eval(full.flip[t.row][t.column], true).is_true();
        int net = (t.side == 0) != flipped ? f.drain : f.source;
        std::ostringstream line;
        line << m.cell.nets[net].name << " at " << f.name << " " << (t.side == 0 ? "left" : "right") << ", "
             << contacts_under(m.cell.rules, nm(t.run_hi) - nm(t.run_lo)) << " of "
             << contacts_under(m.cell.rules, nm(t.zone_hi) - nm(t.zone_lo)) << " contacts";
        rep.short_runs.push_back(line.str());
    }

    for (int column : m.placement.order)
        rep.order.push_back(m.cell.at(PROW, column).name + "/" + m.cell.at(NROW, column).name);
    int metal2_allowed = int(std::count_if(m.cell.nets.begin(), m.cell.nets.end(), [](const Net& x) { return x.metal2; }));
    rep.freedoms = {"column order within each stage",
                    "stage order, " + std::to_string(m.cell.recipe.left_of.size()) + " fixed pairs, as given or mirrored",
                    "pmos and nmos flip of each column",
                    "diffusion shared or broken at each boundary",
                    "x of every gate",
                    "tracks of each net's trunks, " + std::to_string(m.cell.tracks.size()) + " at a time",
                    "track and bar of each terminal, y of each gate contact",
                    "poly bar between neighbouring gates of one net",
                    "Metal2 trunks on " + std::to_string(metal2_allowed) + " internal nets",
                    std::to_string(full.straps.size()) + " vertical Metal2 straps",
                    "contact run of each diffusion, full on outputs, supplies and the recipe's nets",
                    "stretch of each pin kept for a block via, with its corridor up or down"};
    return rep;
}

CellView CellModel::view() const
{
    const Impl& m = *impl_;
    if (!m.kept || !m.solution)
        throw SolveError(m.cell.name + ": no solved model to draw");
    return m.cell.recipe.grid ? draw_grid(*m.kept, *m.solution) : draw(*m.kept, *m.solution);
}

// straps, short runs, order and freedoms of a cell routed on the grid
void CellModel::Impl::grid_details(SolveReport& rep) const
{
    const Impl& m = *this;
    const Model& full = *m.kept;
    const z3::model& sol = *m.solution;
    auto nm = [&](const z3::expr& e) { return sol.eval(e, true).get_numeral_int64() * cell.rules.grid; };
    auto truth = [&](const z3::expr& e) { return sol.eval(e, true).is_true(); };

    std::set<std::string> strapped;
    for (auto& e : full.edges) {
        if (e.kind != STRAP || !truth(e.used))
            continue;
        const Node& a = full.nodes[e.a];
        for (size_t v = 0; v < a.on.size(); v++)
            if (truth(a.on[v]))
                strapped.insert(cell.nets[v].name);
    }
    rep.metal2_nets.assign(strapped.begin(), strapped.end());
    for (auto& node : full.nodes) {
        if (node.kind != METAL2 || !truth(node.used))
            continue;
        bool bottom = true;
        for (int e : node.edges)
            if (full.edges[e].kind == STRAP && full.edges[e].b == int(&node - &full.nodes[0]) && truth(full.edges[e].used))
                bottom = false;
        if (!bottom)
            continue;
        int top = node.level;
        for (bool more = true; more;) {
            more = false;
            for (auto& e : full.edges)
                if (e.kind == STRAP && full.nodes[e.a].line == node.line && e.level == top && truth(e.used)) {
                    top++;
                    more = true;
                }
        }
        std::string net;
        for (size_t v = 0; v < node.on.size(); v++)
            if (truth(node.on[v]))
                net = cell.nets[v].name;
        std::ostringstream line;
        line << net << " at x " << nm(full.lines[node.line].x) / 1000.0 << " um, levels " << node.level << " to " << top;
        rep.straps.push_back(line.str());
    }

    for (size_t k = 0; k < full.short_runs.flags.size(); k++) {
        if (!truth(full.short_runs.flags[k]))
            continue;
        const Diffusion& t = full.diffusions[full.short_terminal[k]];
        const Finger& f = cell.at(t.row, t.column);
        bool flipped = truth(full.flip[t.row][t.column]);
        int net = (t.side == 0) != flipped ? f.drain : f.source;
        int drawn = 0, fit = 0;
        for (size_t q = 0; q < t.contacts.size(); q++) {
            const Edge& e = full.edges[t.contacts[q]];
            drawn += truth(e.used);
            int need = t.row == NROW ? cell.levels[e.level] + cell.rules.cont_act + cell.rules.cont / 2 - cell.nbase
                                     : cell.ptop - cell.levels[e.level] + cell.rules.cont_act + cell.rules.cont / 2;
            fit += nm(t.height) >= need;
        }
        std::ostringstream line;
        line << cell.nets[net].name << " at " << f.name << " " << (t.side == 0 ? "left" : "right") << ", " << drawn
             << " of " << fit << " contacts";
        rep.short_runs.push_back(line.str());
    }

    for (int column : m.placement.order)
        rep.order.push_back(cell.at(PROW, column).name + "/" + cell.at(NROW, column).name);
    auto level_list = [&]() {
        std::ostringstream out;
        for (size_t k = 0; k < cell.levels.size(); k++)
            out << (k ? " " : "") << cell.levels[k] / 1000.0;
        return out.str();
    };
    int metal2_allowed = int(std::count_if(cell.nets.begin(), cell.nets.end(), [](const Net& x) { return x.metal2; }));
    rep.freedoms = {"column order within each stage",
                    "stage order, " + std::to_string(cell.recipe.left_of.size()) + " fixed pairs, as given or mirrored",
                    "pmos and nmos flip of each column",
                    "diffusion shared or broken at each boundary",
                    "x of every gate and contact line",
                    "net of each Metal1 node on " + std::to_string(cell.levels.size()) +
                        " levels of every grid line (y " + level_list() + " um), and each edge between neighbours",
                    "contact run of each diffusion, full on outputs, the supplies of their stages and the recipe's nets",
                    "gate pad on the gate line or a neighbouring line, at a channel level",
                    "poly bar between neighbouring gates of one net, at a channel level",
                    "vertical Metal2 straps on " + std::to_string(metal2_allowed) + " nets",
                    "stretch of each pin kept for a block via, with its corridor up or down"};
}

std::string WidthResult::spent(bool seconds) const
{
    std::ostringstream out;
    bool first = true;
    for (auto& [name, cost] : {std::pair<const char*, const Spent&>{"placement", placement},
                               {"routing", routing}, {"shrink", shrink}}) {
        out << (first ? "" : ", ") << name << " " << cost.checks << " " << cost.rlimit_count;
        if (seconds)
            out << " " << cost.seconds << " s";
        first = false;
    }
    return out.str();
}

int SolveReport::blocked_total() const
{
    int total = 0;
    for (auto& w : widths)
        total += w.blocked;
    return total;
}

std::string SolveReport::text() const
{
    std::ostringstream out;
    auto line = [&](const Check& c) {
        out << "  " << c.sites << " " << c.kind << " " << c.result << " rlimit_count " << c.rlimit_count;
        if (c.kind == "routing" && c.result == "unsat")
            out << " core " << c.core << " of " << c.core_raw << ", shrink checks " << c.shrink_checks
                << " rlimit_count " << c.shrink_rlimit_count;
        out << "\n";
    };
    out << "cell " << cell << "\n";
    out << "width_sites " << sites << "\n";
    out << "width_um " << sites * 0.48 << "\n";
    out << "lower_bound_sites " << lower_bound << "\n";
    out << "upper_bound_sites " << max_sites << "\n";
    out << "blocked_limit " << max_blocked << "\n";
    out << "proof " << at_width.sites << " sat, " << below_width.sites << " placement unsat after "
        << below_width.blocked << " blocked\n";
    out << "placement_only_sites " << placement_sites << "\n";
    out << "\nwidths tried\n";
    for (auto& w : widths)
        out << "  " << w.sites << " " << w.result << " blocked " << w.blocked << "\n";
    out << "\nspent per width: checks and rlimit count\n";
    for (auto& w : widths)
        out << "  " << w.sites << " " << w.spent(false) << "\n";
    out << "\nchecks\n";
    for (auto& w : widths)
        for (auto& c : w.checks)
            line(c);
    out << "\nlowered\n";
    for (auto& c : lowering)
        out << "  " << c.kind << " at most " << c.sites << " " << c.result << " rlimit_count " << c.rlimit_count << "\n";
    out << "\nmetal2 nets " << metal2_nets.size();
    for (auto& name : metal2_nets)
        out << " " << name;
    out << "\n\nstraps " << straps.size() << "\n";
    for (auto& line : straps)
        out << "  " << line << "\n";
    out << "\nshort runs " << short_runs.size() << "\n";
    for (auto& line : short_runs)
        out << "  " << line << "\n";
    out << "\nmodel\n";
    for (auto& [key, value] : size)
        out << "  " << key << " " << value << "\n";
    out << "\nfreedoms\n";
    for (auto& f : freedoms)
        out << "  " << f << "\n";
    out << "\norder\n";
    for (auto& o : order)
        out << "  " << o << "\n";
    return out.str();
}

}
