#include "onepiece.hpp"

#include <algorithm>
#include <functional>
#include <iostream>
#include <cmath>
#include <numeric>
#include <set>
#include <sstream>

#include "geom.hpp"
#include "router.hpp"

namespace udp::reference {

namespace {

enum RowSide { PROW = 0, NROW = 1 };

struct Rules {
    int gate = 0, cont = 0, cont_act = 0, cont_gate = 0, cont_poly = 0, cont_poly_act = 0;
    int act_space = 0, poly_space = 0, poly_act = 0, endcap = 0;
    int m1_width = 0, m1_space = 0, m1_wide_space = 0, m1_end = 0;
    long m1_area = 0;
    int m2_width = 0, m2_space = 0;
    int nwell_nact = 0, nwell_pact = 0;

    explicit Rules(const Kit& kit)
    {
        gate = kit.rule_nm("Gat_a");
        cont = kit.rule_nm("Cnt_a");
        cont_act = kit.rule_nm("Cnt_c");
        cont_gate = kit.rule_nm("Cnt_f");
        cont_poly = kit.rule_nm("Cnt_d");
        cont_poly_act = kit.rule_nm("Cnt_e");
        act_space = kit.rule_nm("Act_b");
        poly_space = kit.rule_nm("Gat_b");
        poly_act = kit.rule_nm("Gat_d");
        endcap = kit.rule_nm("Gat_c");
        m1_width = kit.rule_nm("M1_a");
        m1_space = kit.rule_nm("M1_b");
        m1_wide_space = kit.rule_nm("M1_e");
        m1_end = kit.rule_nm("M1_c1");
        m1_area = std::lround(kit.rule_um("M1_d") * 1e6);
        m2_width = kit.rule_nm("Mn_a");
        m2_space = kit.rule_nm("Mn_b");
        nwell_nact = kit.rule_nm("NW_d");
        nwell_pact = kit.rule_nm("NW_c");
    }
};

struct Finger {
    std::string name;
    bool pmos = false;
    int drain = 0, gate = 0, source = 0;
    int width = 0, length = 0;
};

struct Net {
    std::string name;
    bool pin = false, supply = false, metal2 = false;
    int gates = 0, diffusions = 0;
};

struct MShape {
    std::string layer;
    Rect rect;
    z3::expr net;
    z3::expr present;
    std::string role;
    int term = -1; // the diffusion terminal a stub belongs to
};

struct Term {
    int row = 0;
    z3::expr net, present, cx, clo, chi, height;
};

struct GateTerm {
    int column = 0;
    int part = 0; // 0 whole column, 1 pmos only, 2 nmos only
    int net = 0;
    z3::expr py, offset; // contact centre relative to the gate centre
    z3::expr pad;        // has a contact, else barred to a neighbour
};

struct Trunk {
    int net = 0;
    z3::expr ty, lx, ux, metal2, present;
    int height = 0;
};

long ceil_div(long a, long b) { return (a + b - 1) / b; }

}

struct CellModel::Impl {
    const Kit& kit;
    Recipe recipe;
    Rules rules;
    Row row;
    RoutingSpec spec;
    std::string cell;
    std::vector<Net> nets;
    std::map<std::string, int> net_index;
    std::vector<Finger> fingers;
    std::vector<std::pair<int, int>> columns; // pmos finger, nmos finger
    std::vector<int> column_stage;
    int vdd = -1, vss = -1;
    int nbase = 0, ptop = 0, band_low = 0, band_high = 0, pad_keep = 0, edge = 0;
    std::vector<int> break_bound{0, 0};

    SolveReport report;
    bool solved = false;

    struct Build;
    std::unique_ptr<z3::context> ctx;
    std::unique_ptr<Build> last;

    Impl(const Kit& kit_, const Subckt& schematic, const Recipe& recipe_);
    void read_schematic(const Subckt& schematic);
    void read_recipe();
    void break_bounds();

    std::unique_ptr<Build> build(z3::context& c, int sites, bool implied, int metal2_limit);
    Check run(int sites, uint64_t rlimit, bool implied, int metal2_limit, bool keep);
};

struct CellModel::Impl::Build {
    z3::context& c;
    z3::solver solver;
    int sites;
    std::vector<z3::expr> slot, col_at, flip[2], x, share[2], gx;
    std::vector<z3::expr> left[2], right[2], width[2];
    std::vector<Term> terms;
    std::vector<GateTerm> gates;
    std::map<int, Trunk> trunks;
    std::vector<MShape> shapes;
    z3::model model;
    int ints = 0, bools = 0, pairs = 0;

    Build(z3::context& c_, int sites_) : c(c_), solver(c_), sites(sites_), model(c_) {}

    z3::expr int_var(const std::string& name)
    {
        ints++;
        return c.int_const(name.c_str());
    }
    z3::expr bool_var(const std::string& name)
    {
        bools++;
        return c.bool_const(name.c_str());
    }
    z3::expr num(long v) { return c.int_val(int64_t(v)); }
    long value(const z3::expr& e) const { return model.eval(e, true).get_numeral_int64(); }
    bool truth(const z3::expr& e) const { return model.eval(e, true).is_true(); }
};

namespace {

z3::expr pick(const z3::expr& key, const std::vector<std::pair<int, z3::expr>>& table, const z3::expr& fallback)
{
    z3::expr result = fallback;
    for (auto it = table.rbegin(); it != table.rend(); ++it)
        result = z3::ite(key == it->first, it->second, result);
    return result;
}

z3::expr zmin(const z3::expr& a, const z3::expr& b) { return z3::ite(a < b, a, b); }
z3::expr zmax(const z3::expr& a, const z3::expr& b) { return z3::ite(a < b, b, a); }

}

CellModel::Impl::Impl(const Kit& kit_, const Subckt& schematic, const Recipe& recipe_)
    : kit(kit_), recipe(recipe_), rules(kit_), spec(RoutingSpec::from_kit(kit_)), cell(recipe_.cell)
{
    read_schematic(schematic);
    read_recipe();

    // gates keep clear of the ties and of the implant edges
    int tie_top = row.tie_half;
    nbase = std::max(tie_top + rules.poly_act + rules.endcap, row.psd_tie_half + kit.rule_nm("pSD_j"));
    ptop = std::min(row.height - row.tie_half - rules.poly_act - rules.endcap, row.psd_top - kit.rule_nm("pSD_i"));
    int ntop_limit = row.nwell_bottom - rules.nwell_nact;
    int pbottom_limit = row.nwell_bottom + rules.nwell_pact;

    int narrowest[2] = {ptop - pbottom_limit, ntop_limit - nbase};
    for (auto& f : fingers) {
        int r = f.pmos ? PROW : NROW;
        narrowest[r] = std::min(narrowest[r], f.width);
        if (f.pmos && ptop - f.width < pbottom_limit)
            throw SolveError(cell + ": " + f.name + " is " + std::to_string(f.width) + " nm wide, more than the " +
                             std::to_string(ptop - pbottom_limit) + " nm the pmos row holds");
        if (!f.pmos && nbase + f.width > ntop_limit)
            throw SolveError(cell + ": " + f.name + " is " + std::to_string(f.width) + " nm wide, more than the " +
                             std::to_string(ntop_limit - nbase) + " nm the nmos row holds");
        if (f.length != rules.gate)
            throw SolveError(cell + ": " + f.name + " has l=" + std::to_string(f.length) +
                             " nm, and only the least length Gat_a is placed");
    }

    // gate contacts lie between the rows; the diffusion beside each one bounds it further
    int pad_half = rules.cont / 2 + rules.cont_poly;
    pad_keep = std::max(rules.cont_poly_act + rules.cont / 2, rules.poly_act + pad_half) - pad_half;
    band_low = nbase + narrowest[NROW] + pad_keep + pad_half;
    band_high = ptop - narrowest[PROW] - pad_keep - pad_half;
    if (band_low > band_high)
        throw SolveError(cell + ": no room for gate contacts between the rows");

    edge = rules.act_space + rules.cont_act + rules.cont + rules.cont_gate;
    break_bounds();
}

void CellModel::Impl::read_schematic(const Subckt& schematic)
{
    auto add_net = [&](const std::string& name) {
        auto it = net_index.find(name);
        if (it != net_index.end())
            return it->second;
        int id = int(nets.size());
        nets.push_back({name});
        net_index[name] = id;
        return id;
    };

    for (auto& port : schematic.ports) {
        int id = add_net(port);
        if (port == "VDD") {
            vdd = id;
            nets[id].supply = true;
        } else if (port == "VSS") {
            vss = id;
            nets[id].supply = true;
        } else {
            nets[id].pin = true;
        }
    }
    if (vdd < 0 || vss < 0)
        throw SolveError(cell + ": schematic has no VDD or VSS port");

    for (auto& mos : schematic.devices) {
        if (mos.ng < 1 || mos.w_nm % mos.ng != 0)
            throw SolveError(cell + ": " + mos.name + " width does not split into its fingers");
        int bulk = add_net(mos.bulk);
        if (bulk != (mos.pmos() ? vdd : vss))
            throw SolveError(cell + ": " + mos.name + " bulk is not on " + (mos.pmos() ? "VDD" : "VSS"));
        for (int k = 0; k < mos.ng; k++) {
            Finger f;
            f.name = mos.ng == 1 ? mos.name : mos.name + "#" + std::to_string(k);
            f.pmos = mos.pmos();
            f.drain = add_net(mos.drain);
            f.gate = add_net(mos.gate);
            f.source = add_net(mos.source);
            f.width = mos.w_nm / mos.ng;
            f.length = mos.l_nm;
            int other_supply = f.pmos ? vss : vdd;
            if (f.drain == other_supply || f.source == other_supply)
                throw SolveError(cell + ": " + f.name + " connects to the supply of the other row");
            if (f.gate == vdd || f.gate == vss)
                throw SolveError(cell + ": " + f.name + " has its gate on a supply, and ties are not placed");
            nets[f.drain].diffusions++;
            nets[f.source].diffusions++;
            nets[f.gate].gates++;
            fingers.push_back(f);
        }
    }
}

void CellModel::Impl::read_recipe()
{
    std::map<std::string, int> finger_index;
    for (size_t i = 0; i < fingers.size(); i++)
        finger_index[fingers[i].name] = int(i);

    std::set<int> used;
    for (size_t s = 0; s < recipe.stages.size(); s++) {
        for (auto& column : recipe.stages[s].columns) {
            auto find = [&](const std::string& name, bool pmos) {
                auto it = finger_index.find(name);
                if (it == finger_index.end())
                    throw SolveError(cell + ": recipe names " + name + ", which the schematic does not have");
                if (fingers[it->second].pmos != pmos)
                    throw SolveError(cell + ": recipe puts " + name + " in the wrong row");
                if (!used.insert(it->second).second)
                    throw SolveError(cell + ": recipe places " + name + " twice");
                return it->second;
            };
            if (column.pmos.empty() || column.nmos.empty())
                throw SolveError(cell + ": a column without both a pmos and an nmos finger is not supported");
            columns.push_back({find(column.pmos, true), find(column.nmos, false)});
            column_stage.push_back(int(s));
        }
    }
    if (used.size() != fingers.size()) {
        for (size_t i = 0; i < fingers.size(); i++)
            if (!used.count(int(i)))
                throw SolveError(cell + ": recipe leaves out " + fingers[i].name);
    }
    for (auto& [a, b] : recipe.left_of) {
        auto has = [&](const std::string& name) {
            return std::any_of(recipe.stages.begin(), recipe.stages.end(), [&](auto& s) { return s.name == name; });
        };
        if (!has(a) || !has(b))
            throw SolveError(cell + ": recipe orders an unknown stage");
    }
    for (auto& name : recipe.metal2_nets) {
        auto it = net_index.find(name);
        if (it == net_index.end())
            throw SolveError(cell + ": recipe allows Metal2 on " + name + ", which is not a net");
        if (nets[it->second].pin || nets[it->second].supply)
            throw SolveError(cell + ": Metal2 is for internal nets, and " + name + " is a port");
        nets[it->second].metal2 = true;
    }
    if (recipe.max_sites <= 0)
        throw SolveError(cell + ": recipe gives no upper bound on the width");
}

// least breaks per row: the fingers of a row form a graph on nets, and it takes at
// least max(1, odd/2) trails per connected part to cover every edge once
void CellModel::Impl::break_bounds()
{
    for (int r = 0; r < 2; r++) {
        std::vector<int> parent(nets.size());
        std::iota(parent.begin(), parent.end(), 0);
        std::function<int(int)> root = [&](int a) { return parent[a] == a ? a : parent[a] = root(parent[a]); };
        std::vector<int> degree(nets.size(), 0);
        std::set<int> touched;
        for (auto& [p, n] : columns) {
            const Finger& f = fingers[r == PROW ? p : n];
            degree[f.drain]++;
            degree[f.source]++;
            parent[root(f.drain)] = root(f.source);
            touched.insert(f.drain);
            touched.insert(f.source);
        }
        std::map<int, int> odd;
        std::set<int> parts;
        for (int v : touched) {
            parts.insert(root(v));
            if (degree[v] % 2)
                odd[root(v)]++;
        }
        int trails = 0;
        for (int part : parts)
            trails += std::max(1, odd[part] / 2);
        break_bound[r] = std::max(0, trails - 1);
    }
}

std::unique_ptr<CellModel::Impl::Build> CellModel::Impl::build(z3::context& c, int sites, bool implied, int metal2_limit)
{
    auto b = std::make_unique<Build>(c, sites);
    auto& s = b->solver;
    const int n = int(columns.size());
    const int width = sites * row.site;
    const Rules& R = rules;

    // column order
    for (int i = 0; i < n; i++) {
        b->slot.push_back(b->int_var("slot" + std::to_string(i)));
        b->col_at.push_back(b->int_var("col_at" + std::to_string(i)));
        for (int r = 0; r < 2; r++)
            b->flip[r].push_back(b->bool_var(std::string(r == PROW ? "flip_p" : "flip_n") + std::to_string(i)));
        b->x.push_back(b->int_var("x" + std::to_string(i)));
        b->gx.push_back(b->int_var("gx" + std::to_string(i)));
    }
    for (int i = 0; i < n; i++) {
        s.add(b->slot[i] >= 0 && b->slot[i] < n);
        s.add(b->col_at[i] >= 0 && b->col_at[i] < n);
        for (int k = 0; k < n; k++) {
            s.add((b->slot[i] == k) == (b->col_at[k] == i));
            s.add(z3::implies(b->slot[i] == k, b->gx[i] == b->x[k]));
        }
    }

    // stages hold contiguous slots
    std::vector<z3::expr> stage_start;
    for (size_t st = 0; st < recipe.stages.size(); st++) {
        stage_start.push_back(b->int_var("stage" + std::to_string(st)));
        int size = int(recipe.stages[st].columns.size());
        for (int i = 0; i < n; i++)
            if (column_stage[i] == int(st))
                s.add(b->slot[i] >= stage_start[st] && b->slot[i] < stage_start[st] + size);
    }
    for (auto& [first, second] : recipe.left_of) {
        int a = -1, d = -1;
        for (size_t st = 0; st < recipe.stages.size(); st++) {
            if (recipe.stages[st].name == first)
                a = int(st);
            if (recipe.stages[st].name == second)
                d = int(st);
        }
        s.add(stage_start[a] < stage_start[d]);
    }

    // nets at each slot
    for (int r = 0; r < 2; r++) {
        for (int k = 0; k < n; k++) {
            std::vector<std::pair<int, z3::expr>> lt, rt, wt;
            for (int i = 0; i < n; i++) {
                const Finger& f = fingers[r == PROW ? columns[i].first : columns[i].second];
                lt.push_back({i, z3::ite(b->flip[r][i], b->num(f.source), b->num(f.drain))});
                rt.push_back({i, z3::ite(b->flip[r][i], b->num(f.drain), b->num(f.source))});
                wt.push_back({i, b->num(f.width)});
            }
            b->left[r].push_back(pick(b->col_at[k], lt, b->num(-1)));
            b->right[r].push_back(pick(b->col_at[k], rt, b->num(-1)));
            b->width[r].push_back(pick(b->col_at[k], wt, b->num(0)));
        }
    }

    auto needs_contact = [&](const z3::expr& net) {
        std::vector<std::pair<int, z3::expr>> table;
        for (size_t i = 0; i < nets.size(); i++) {
            const Net& nt = nets[i];
            bool contact = nt.pin || nt.supply || nt.gates > 0 || nt.diffusions != 2;
            table.push_back({int(i), c.bool_val(contact)});
        }
        return pick(net, table, c.bool_val(true));
    };

    // gate positions and diffusion sharing
    const int shared_contacted = 2 * R.cont_gate + R.cont;
    const int shared_plain = R.poly_space;
    const int broken = 2 * (R.cont_gate + R.cont + R.cont_act) + R.act_space;
    s.add(b->x[0] >= edge);
    for (int k = 0; k < n; k++)
        s.add(b->x[k] % kit.grid_nm() == 0);
    s.add(b->x[n - 1] + R.gate + edge <= width);
    for (int r = 0; r < 2; r++) {
        b->share[r].push_back(c.bool_val(false));
        for (int k = 1; k < n; k++) {
            z3::expr sh = b->bool_var(std::string(r == PROW ? "share_p" : "share_n") + std::to_string(k));
            b->share[r].push_back(sh);
            s.add(z3::implies(sh, b->right[r][k - 1] == b->left[r][k]));
            z3::expr gap = z3::ite(sh, z3::ite(needs_contact(b->right[r][k - 1]), b->num(shared_contacted),
                                               b->num(shared_plain)),
                                   b->num(broken));
            s.add(b->x[k] - b->x[k - 1] - R.gate >= gap);
        }
        if (implied && n > 1 && recipe.left_of.empty() && r == PROW) {
            // a mirrored layout is as good, so the first column lies left of the last
            s.add(b->slot[0] < b->slot[n - 1]);
        }
        if (implied && n > 1) {
            z3::expr breaks = b->num(0);
            for (int k = 1; k < n; k++)
                breaks = breaks + z3::ite(b->share[r][k], b->num(0), b->num(1));
            s.add(breaks >= break_bound[r]);
        }
    }

    // least length of a bare Metal1 run that meets M1_d alone
    const long island = ceil_div(ceil_div(R.m1_area, R.m1_width), kit.grid_nm()) * kit.grid_nm();

    // trunks
    const int pin_height = spec.via_between("Metal1", "Metal2").lower_y;
    const int rail_keep = row.rail / 2 + R.m1_wide_space;
    for (size_t i = 0; i < nets.size(); i++) {
        const Net& nt = nets[i];
        if (nt.supply || (nt.gates == 0 && nt.diffusions == 0))
            continue;
        std::string id = "trunk_" + nt.name;
        Trunk t{int(i), b->int_var(id + ".y"), b->int_var(id + ".lx"), b->int_var(id + ".ux"),
                nt.metal2 ? b->bool_var(id + ".m2") : c.bool_val(false), b->bool_var(id + ".present"),
                nt.pin ? pin_height : R.m1_width};
        z3::expr step = b->int_var(id + ".step");
        s.add(t.ty == step * kit.grid_nm());
        int half = std::max(t.height / 2, spec.via_between("Metal1", "Metal2").lower_y / 2);
        s.add(t.ty - half >= rail_keep && t.ty + half <= row.height - rail_keep);
        s.add(t.lx >= R.m1_space && t.ux <= width - R.m1_space);
        s.add(t.lx % kit.grid_nm() == 0 && t.ux % kit.grid_nm() == 0);
        long least = nt.pin ? long(row.site) : island;
        s.add(t.ux - t.lx >= b->num(least));
        b->trunks.emplace(int(i), t);
    }
    auto trunk_y = [&](const z3::expr& net) {
        std::vector<std::pair<int, z3::expr>> table;
        for (auto& [id, t] : b->trunks)
            table.push_back({id, t.ty});
        return pick(net, table, b->num(0));
    };
    auto trunk_m2 = [&](const z3::expr& net) {
        std::vector<std::pair<int, z3::expr>> table;
        for (auto& [id, t] : b->trunks)
            if (nets[id].metal2)
                table.push_back({id, t.metal2});
        return pick(net, table, c.bool_val(false));
    };

    // diffusion terminals
    auto add_term = [&](int r, const z3::expr& net, const z3::expr& present, const z3::expr& contact_lx,
                        const z3::expr& height, const std::string& id) {
        Term t{r, net, present, contact_lx + R.cont / 2, b->int_var(id + ".clo"), b->int_var(id + ".chi"), height};
        z3::expr low = r == NROW ? b->num(nbase + R.cont_act) : b->num(ptop + R.cont_act) - height;
        z3::expr high = r == NROW ? b->num(nbase - R.cont_act) + height : b->num(ptop - R.cont_act);
        s.add(z3::implies(present, t.clo >= low && t.chi <= high && t.chi - t.clo >= R.cont));

        // a port's diffusion (pin or supply) carries as many contacts as fit
        {
            std::set<int> heights;
            for (auto& f : fingers)
                if (f.pmos == (r == PROW))
                    heights.insert(f.width);
            int pitch = R.cont + kit.rule_nm("Cnt_b");
            z3::expr most = b->num(R.cont);
            for (int w : heights) {
                int fit = std::max(0, (w - 2 * R.cont_act - R.cont) / pitch);
                most = z3::ite(height == w, b->num(fit * pitch + R.cont), most);
            }
            std::vector<std::pair<int, z3::expr>> port;
            for (size_t i = 0; i < nets.size(); i++)
                port.push_back({int(i), c.bool_val(nets[i].pin || nets[i].supply)});
            s.add(z3::implies(present && pick(net, port, c.bool_val(false)), t.chi - t.clo >= most));
        }
        s.add(t.clo % kit.grid_nm() == 0 && t.chi % kit.grid_nm() == 0);

        int supply = r == NROW ? vss : vdd;
        z3::expr ty = trunk_y(net);
        z3::expr reach_low = zmin(t.clo - R.m1_end, ty - R.m1_width / 2);
        z3::expr reach_high = zmax(t.chi + R.m1_end, ty + R.m1_width / 2);
        z3::expr stub_low = z3::ite(net == supply, r == NROW ? b->num(0) : t.clo - R.m1_end, reach_low);
        z3::expr stub_high = z3::ite(net == supply, r == NROW ? t.chi + R.m1_end : b->num(row.height), reach_high);
        Rect stub{contact_lx, stub_low, contact_lx + R.cont, stub_high};
        b->shapes.push_back({"Metal1", stub, net, present, "stub", int(b->terms.size())});

        // landing where the net rises to Metal2
        bool any_m2 = std::any_of(nets.begin(), nets.end(), [](const Net& x) { return x.metal2; });
        if (any_m2) {
            std::vector<Shape> via;
            Router router(c, spec, via);
            router.move("Metal1", t.cx, ty);
            router.layer("Metal2");
            z3::expr on_m2 = present && trunk_m2(net);
            for (auto& v : via)
                b->shapes.push_back({v.layer, v.rect, net, on_m2, "landing"});

            // a stub under a via stands alone on Metal1, so it carries the least area itself
            s.add(z3::implies(on_m2, stub.height() >= b->num(island)));
        }

        // every terminal reaches its trunk
        for (auto& [id2, tr] : b->trunks) {
            int land = spec.via_between("Metal1", "Metal2").lower_x / 2;
            z3::expr half = z3::ite(tr.metal2, b->num(land), b->num(R.cont / 2));
            s.add(z3::implies(present && net == id2, tr.present && tr.lx <= t.cx - half && tr.ux >= t.cx + half));
        }
        s.add(z3::implies(present, net != (r == NROW ? vdd : vss)));
        b->terms.push_back(t);
    };

    for (int r = 0; r < 2; r++) {
        std::string rn = r == PROW ? "p" : "n";
        add_term(r, b->left[r][0], c.bool_val(true), b->x[0] - R.cont_gate - R.cont, b->width[r][0], rn + "edge0");
        for (int k = 1; k < n; k++) {
            z3::expr sh = b->share[r][k];
            // contacts stay within the narrower side of a shared diffusion
            z3::expr h = z3::ite(sh, zmin(b->width[r][k - 1], b->width[r][k]), b->width[r][k - 1]);
            // a shared contact may sit anywhere between its gates
            z3::expr slide = b->int_var(rn + "slide" + std::to_string(k));
            z3::expr fixed = b->x[k - 1] + R.gate + R.cont_gate;
            s.add(slide >= fixed && slide + R.cont + R.cont_gate <= b->x[k] && slide % kit.grid_nm() == 0);
            add_term(r, b->right[r][k - 1], !sh || needs_contact(b->right[r][k - 1]),
                     z3::ite(sh, slide, fixed), h, rn + "left" + std::to_string(k));
            add_term(r, b->left[r][k], !sh, b->x[k] - R.cont_gate - R.cont, b->width[r][k],
                     rn + "right" + std::to_string(k));
        }
        add_term(r, b->right[r][n - 1], c.bool_val(true), b->x[n - 1] + R.gate + R.cont_gate, b->width[r][n - 1],
                 rn + "edge" + std::to_string(n));
    }

    // trunk presence
    for (auto& [id, tr] : b->trunks) {
        z3::expr any = c.bool_val(nets[id].gates > 0);
        for (auto& t : b->terms)
            any = any || (t.present && t.net == id);
        s.add(tr.present == any);
    }

    // diffusion around each gate, reaching to its neighbours' gates, at its own width
    std::vector<Rect> diffusion;
    const int end = R.cont_gate + R.cont + R.cont_act;
    for (int k = 0; k < n; k++) {
        z3::expr lx = k > 0 ? b->x[k - 1] + R.gate : b->x[0] - end;
        z3::expr ux = k < n - 1 ? b->x[k + 1] : b->x[n - 1] + R.gate + end;
        diffusion.push_back({lx, b->num(nbase), ux, b->num(nbase) + b->width[NROW][k]});
        diffusion.push_back({lx, b->num(ptop) - b->width[PROW][k], ux, b->num(ptop)});
    }

    // gate nets at each slot, seen from the pmos and the nmos side
    std::vector<z3::expr> gate_net[2];
    for (int r = 0; r < 2; r++) {
        for (int k = 0; k < n; k++) {
            std::vector<std::pair<int, z3::expr>> table;
            for (int i = 0; i < n; i++)
                table.push_back({i, b->num(fingers[r == PROW ? columns[i].first : columns[i].second].gate)});
            gate_net[r].push_back(pick(b->col_at[k], table, b->num(-1)));
        }
    }

    // poly bars between neighbouring gates of one net, at either side
    const int half_gate = R.gate / 2;
    std::vector<MShape> bars;
    std::vector<z3::expr> bar, bar_pmos, bar_y;
    for (int k = 1; k < n; k++) {
        std::string id = "bar" + std::to_string(k);
        bar.push_back(b->bool_var(id));
        bar_pmos.push_back(b->bool_var(id + ".pmos"));
        bar_y.push_back(b->int_var(id + ".y"));
        const z3::expr& on = bar.back();
        const z3::expr& top = bar_pmos.back();
        const z3::expr& y = bar_y.back();
        z3::expr net = z3::ite(top, gate_net[PROW][k - 1], gate_net[NROW][k - 1]);
        s.add(z3::implies(on, net == z3::ite(top, gate_net[PROW][k], gate_net[NROW][k])));
        s.add(y % kit.grid_nm() == 0 && y - half_gate >= nbase && y + half_gate <= ptop);
        Rect rect{b->x[k - 1], y - half_gate, b->x[k] + R.gate, y - half_gate + R.gate};
        for (auto& area : diffusion)
            s.add(z3::implies(on, spaced(rect, area, R.poly_act)));
        bars.push_back({"GatPoly", rect, net, on, "bar"});
    }

    // a poly line per column, cut between the rows where its fingers' gates differ
    const int line_low = nbase - R.endcap, line_high = ptop + R.endcap;
    std::vector<std::vector<MShape>> poly(n);
    std::vector<z3::expr> has_pad;
    for (int i = 0; i < n; i++) {
        const Finger& p = fingers[columns[i].first];
        const Finger& q = fingers[columns[i].second];
        std::vector<std::pair<int, int>> parts;
        if (p.gate == q.gate)
            parts = {{0, p.gate}};
        else
            parts = {{1, p.gate}, {2, q.gate}};

        for (auto& [part, net] : parts) {
            std::string id = "gate" + std::to_string(i) + "_" + std::to_string(part);
            GateTerm g{i, part, net, b->int_var(id + ".py"), b->int_var(id + ".offset"), b->bool_var(id + ".pad")};
            z3::expr pad = g.pad;
            s.add(g.py >= band_low && g.py <= band_high && g.py % kit.grid_nm() == 0);

            // the pad may sit beside the gate, as long as it still overlaps the line
            int reach = R.cont / 2 + R.cont_poly + half_gate;
            s.add(g.offset >= -reach && g.offset <= reach && g.offset % kit.grid_nm() == 0);
            z3::expr gcx = b->gx[i] + half_gate + g.offset;
            const Trunk& tr = b->trunks.at(net);
            z3::expr nid = b->num(net);

            std::vector<Shape> stack;
            Router router(c, spec, stack);
            router.move("GatPoly", gcx, g.py);
            router.layer("Metal1");
            router.wire_y(tr.ty);
            for (auto& v : stack) {
                if (v.layer == "GatPoly") {
                    poly[i].push_back({v.layer, v.rect, nid, pad, "pad"});
                    for (auto& area : diffusion)
                        s.add(z3::implies(pad, spaced(v.rect, area, pad_keep)));
                } else {
                    b->shapes.push_back({v.layer, v.rect, nid, pad, "gate"});
                }
            }
            if (nets[net].metal2) {
                s.add(z3::implies(pad && tr.metal2, stack.back().rect.height() >= b->num(island)));
                std::vector<Shape> via;
                Router up(c, spec, via);
                up.move("Metal1", gcx, tr.ty);
                up.layer("Metal2");
                for (auto& v : via)
                    b->shapes.push_back({v.layer, v.rect, nid, pad && tr.metal2, "landing"});
            }
            int land = spec.via_between("Metal1", "Metal2").lower_x / 2;
            z3::expr half = z3::ite(tr.metal2, b->num(land), b->num(R.m1_width / 2));
            s.add(z3::implies(pad, tr.lx <= gcx - half && tr.ux >= gcx + half));

            // a cut line reaches into the channel as far as its pad and bars need
            z3::expr pad_half = b->num(R.cont / 2 + R.cont_poly);
            Rect line{b->gx[i], b->num(line_low), b->gx[i] + R.gate, b->num(line_high)};
            if (part == 1) {
                line.ly = b->int_var(id + ".reach");
                s.add(line.ly <= ptop - p.width - R.endcap && line.ly % kit.grid_nm() == 0);
                s.add(z3::implies(pad, line.ly <= g.py - pad_half));
            }
            if (part == 2) {
                line.uy = b->int_var(id + ".reach");
                s.add(line.uy >= nbase + q.width + R.endcap && line.uy % kit.grid_nm() == 0);
                s.add(z3::implies(pad, line.uy >= g.py + pad_half));
            }
            for (int k = 1; k < n; k++) {
                z3::expr here = b->slot[i] == k - 1 || b->slot[i] == k;
                z3::expr side = part == 1 ? bar_pmos[k - 1] : part == 2 ? !bar_pmos[k - 1] : c.bool_val(true);
                z3::expr touches = bar[k - 1] && side && here;
                if (part == 1)
                    s.add(z3::implies(touches, line.ly <= bar_y[k - 1] - half_gate));
                if (part == 2)
                    s.add(z3::implies(touches, line.uy >= bar_y[k - 1] + half_gate));
            }
            poly[i].push_back({"GatPoly", line, nid, c.bool_val(true), "line"});
            b->gates.push_back(g);
            has_pad.push_back(pad);
        }
    }

    // a gate without a contact is barred to a neighbour that has one
    for (size_t t = 0; t < b->gates.size(); t++) {
        const GateTerm& g = b->gates[t];
        z3::expr served = c.bool_val(false);
        for (size_t u = 0; u < b->gates.size(); u++) {
            const GateTerm& h = b->gates[u];
            if (h.column == g.column || h.net != g.net)
                continue;
            for (int k = 1; k < n; k++) {
                z3::expr adjacent = (b->slot[g.column] == k - 1 && b->slot[h.column] == k) ||
                                    (b->slot[g.column] == k && b->slot[h.column] == k - 1);
                z3::expr pmos_side = bar_pmos[k - 1] && g.part != 2 && h.part != 2;
                z3::expr nmos_side = !bar_pmos[k - 1] && g.part != 1 && h.part != 1;
                served = served || (adjacent && bar[k - 1] && (pmos_side || nmos_side) && has_pad[u]);
            }
        }
        s.add(has_pad[t] || served);
    }

    // trunk shapes
    for (auto& [id, tr] : b->trunks) {
        z3::expr nid = b->num(id);
        int half = tr.height / 2;
        Rect m1{tr.lx, tr.ty - half, tr.ux, tr.ty - half + tr.height};
        b->shapes.push_back({"Metal1", m1, nid, tr.present && !tr.metal2, "trunk"});
        if (nets[id].metal2) {
            int h2 = spec.via_between("Metal1", "Metal2").upper_y;
            Rect m2{tr.lx, tr.ty - h2 / 2, tr.ux, tr.ty - h2 / 2 + h2};
            b->shapes.push_back({"Metal2", m2, nid, tr.present && tr.metal2, "trunk"});
        }
    }
    if (metal2_limit >= 0) {
        z3::expr count = b->num(0);
        for (auto& [id, tr] : b->trunks)
            count = count + z3::ite(tr.metal2, b->num(1), b->num(0));
        s.add(count <= metal2_limit);
    }

    // rails
    b->shapes.push_back({"Metal1", Rect::of(c, 0, -row.rail / 2, width, row.rail / 2), b->num(vss), c.bool_val(true), "rail"});
    b->shapes.push_back({"Metal1", Rect::of(c, 0, row.height - row.rail / 2, width, row.height + row.rail / 2),
                         b->num(vdd), c.bool_val(true), "rail"});

    // spacing on each metal
    auto space_of = [&](const MShape& a, const MShape& d) {
        if (a.layer == "Metal2")
            return R.m2_space;
        if (a.layer == "Via1")
            return kit.rule_nm("V1_b");
        bool rail = a.role == "rail" || d.role == "rail";
        bool trunk = a.role == "trunk" || d.role == "trunk";
        return rail && trunk ? R.m1_wide_space : R.m1_space;
    };
    for (size_t i = 0; i < b->shapes.size(); i++) {
        for (size_t j = i + 1; j < b->shapes.size(); j++) {
            const MShape& a = b->shapes[i];
            const MShape& d = b->shapes[j];
            if (a.layer != d.layer || a.layer == "Cont")
                continue;
            if (a.role == "rail" && d.role == "rail")
                continue;
            int space = space_of(a, d);
            z3::expr apart = spaced(a.rect, d.rect, space);
            z3::expr same = a.net == d.net;
            s.add(z3::implies(a.present && d.present, z3::ite(same, apart || joined(a.rect, d.rect), apart)));
            b->pairs++;
        }
    }
    // poly: lines of different columns are apart by their gaps already
    std::vector<std::pair<int, MShape>> all_poly;
    for (int i = 0; i < n; i++)
        for (auto& p : poly[i])
            all_poly.push_back({i, p});
    for (auto& p : bars)
        all_poly.push_back({-1, p});
    for (size_t u = 0; u < all_poly.size(); u++) {
        for (size_t v = u + 1; v < all_poly.size(); v++) {
            const auto& [i, a] = all_poly[u];
            const auto& [j, d] = all_poly[v];
            if (i != j && i >= 0 && j >= 0 && a.role == "line" && d.role == "line")
                continue;
            z3::expr apart = spaced(a.rect, d.rect, R.poly_space);
            s.add(z3::implies(a.present && d.present, z3::ite(a.net == d.net, apart || joined(a.rect, d.rect), apart)));
            b->pairs++;
        }
    }
    for (auto& [i, p] : all_poly)
        b->shapes.push_back(p);

    return b;
}

Check CellModel::Impl::run(int sites, uint64_t rlimit, bool implied, int metal2_limit, bool keep)
{
    auto c = std::make_unique<z3::context>();
    z3::set_param("smt.random_seed", 0);
    z3::set_param("sat.random_seed", 0);
    auto b = build(*c, sites, implied, metal2_limit);
    z3::params p(*c);
    p.set("rlimit", unsigned(std::min<uint64_t>(rlimit, 0xffffffffu)));
    p.set("random_seed", 0u);
    b->solver.set(p);

    Check check;
    check.sites = sites;
    z3::check_result result = b->solver.check();
    check.result = result == z3::sat ? "sat" : result == z3::unsat ? "unsat" : "unknown";
    auto stats = b->solver.statistics();
    for (unsigned i = 0; i < stats.size(); i++)
        if (stats.key(i) == "rlimit count")
            check.rlimit_count = stats.is_uint(i) ? stats.uint_value(i) : uint64_t(stats.double_value(i));

    std::cerr << cell << ": " << sites << " sites" << (metal2_limit >= 0 ? ", Metal2 nets at most " + std::to_string(metal2_limit) : std::string())
              << ": " << check.result << ", rlimit count " << check.rlimit_count << "\n";
    report.size["columns"] = int(columns.size());
    report.size["integer variables"] = b->ints;
    report.size["boolean variables"] = b->bools;
    report.size["assertions"] = int(b->solver.assertions().size());
    report.size["spacing pairs"] = b->pairs;

    if (result == z3::sat && keep) {
        b->model = b->solver.get_model();
        last = std::move(b);
        ctx = std::move(c);
    } else {
        b.reset();
    }
    return check;
}

CellModel::CellModel(const Kit& kit, const Subckt& schematic, const Recipe& recipe)
    : impl_(std::make_unique<Impl>(kit, schematic, recipe))
{
}

CellModel::~CellModel() = default;

Check CellModel::check_width(int sites, uint64_t rlimit, bool implied)
{
    return impl_->run(sites, rlimit, implied, -1, false);
}

SolveReport CellModel::solve()
{
    Impl& m = *impl_;
    SolveReport& rep = m.report;
    rep = SolveReport{};
    rep.cell = m.cell;
    rep.max_sites = m.recipe.max_sites;

    const int n = int(m.columns.size());
    long least = 2L * m.edge + long(n) * m.rules.gate + long(n - 1) * m.rules.poly_space;
    rep.lower_bound = int(ceil_div(least, m.row.site));
    if (rep.lower_bound > rep.max_sites)
        throw SolveError(m.cell + ": the least width " + std::to_string(rep.lower_bound) +
                         " sites is above the recipe's bound of " + std::to_string(rep.max_sites));

    auto need = [&](const Check& c) {
        rep.checks.push_back(c);
        if (c.result == "unknown")
            throw SolveError(m.cell + ": solver gave unknown at " + std::to_string(c.sites) +
                             " sites after " + std::to_string(c.rlimit_count) + " resource units");
    };

    int found = 0;
    Check previous;
    for (int w = rep.lower_bound; w <= rep.max_sites; w++) {
        Check c = m.run(w, m.recipe.rlimit, m.recipe.implied, -1, true);
        need(c);
        if (c.result == "sat") {
            found = w;
            rep.at_width = c;
            break;
        }
        previous = c;
    }
    if (!found)
        throw SolveError(m.cell + ": no feasible width up to " + std::to_string(rep.max_sites) + " sites");
    rep.sites = found;

    Check below = previous;
    if (found == rep.lower_bound) {
        below = m.run(found - 1, m.recipe.rlimit, m.recipe.implied, -1, false);
        need(below);
    }
    if (below.result != "unsat")
        throw SolveError(m.cell + ": expected unsat at " + std::to_string(found - 1) + " sites");
    rep.below_width = below;

    // fewest Metal2 nets at that width, keeping the last sat model
    int allowed = int(std::count_if(m.nets.begin(), m.nets.end(), [](const Net& x) { return x.metal2; }));
    int best = allowed;
    for (int limit = allowed - 1; limit >= 0; limit--) {
        Check c = m.run(found, m.recipe.rlimit, m.recipe.implied, limit, true);
        c.sites = limit;
        rep.metal2_checks.push_back(c);
        if (c.result == "unknown")
            throw SolveError(m.cell + ": solver gave unknown with at most " + std::to_string(limit) + " Metal2 nets");
        if (c.result == "unsat")
            break;
        best = limit;
    }
    rep.metal2_used = best;

    auto& b = *m.last;
    for (auto& [id, tr] : b.trunks)
        if (b.truth(tr.metal2) && b.truth(tr.present))
            rep.metal2_nets.push_back(m.nets[id].name);
    rep.metal2_used = int(rep.metal2_nets.size());
    std::vector<std::string> order(n);
    for (int i = 0; i < n; i++) {
        long k = b.value(b.slot[i]);
        order[k] = m.fingers[m.columns[i].first].name + "/" + m.fingers[m.columns[i].second].name;
    }
    rep.order = order;
    rep.freedoms = {"column order within each stage", "stage order, " + std::to_string(m.recipe.left_of.size()) + " fixed pairs",
                    "pmos and nmos flip of each column", "diffusion shared or broken at each boundary",
                    "x of every gate", "y of each net's trunk and each gate contact",
                    "contact span of each diffusion", "Metal2 on " + std::to_string(allowed) + " internal nets"};
    m.solved = true;
    return rep;
}

}
