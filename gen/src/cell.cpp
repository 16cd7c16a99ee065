#include "cell.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <numeric>
#include <set>
#include <tuple>

namespace udp {

Rules::Rules(const Kit& kit)
{
    grid = kit.grid_nm();
    gate = kit.rule_nm("Gat_a");
    cont = kit.rule_nm("Cnt_a");
    cont_space = kit.rule_nm("Cnt_b");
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
    m2_area = std::lround(kit.rule_um("Mn_d") * 1e6);
    m2_end = kit.deck_rule_nm("M2.c1");
    via1 = kit.rule_nm("V1_a");
    via1_space = kit.rule_nm("V1_b");
    via1_end = kit.rule_nm("V1_c1");
    via1_side = kit.rule_nm("V1_c");
    via1_m2 = kit.rule_nm("Mn_c");
    nwell_nact = kit.rule_nm("NW_d");
    nwell_pact = kit.rule_nm("NW_c");
    psd_inside = kit.rule_nm("pSD_i");
    psd_tie = kit.rule_nm("pSD_j");
    pitch = kit.pitch_nm("Metal1");
}

CellNetlist::CellNetlist(const Kit& kit_, const Subckt& schematic, const Recipe& recipe_)
    : kit(kit_), recipe(recipe_), rules(kit_), name(recipe_.cell)
{
    read_schematic(schematic);
    read_recipe();
    find_drivers();

    // gates keep clear of the ties and of the implant edges
    nbase = std::max(row.tie_half + rules.poly_act + rules.endcap, row.psd_tie_half + rules.psd_tie);
    ptop = std::min(row.height - row.tie_half - rules.poly_act - rules.endcap, row.psd_top - rules.psd_inside);
    int ntop_limit = row.nwell_bottom - rules.nwell_nact;
    int pbottom_limit = row.nwell_bottom + rules.nwell_pact;
    for (auto& f : fingers) {
        if (f.pmos && ptop - f.width < pbottom_limit)
            throw SolveError(name + ": " + f.name + " is " + std::to_string(f.width) + " nm wide, more than the " +
                             std::to_string(ptop - pbottom_limit) + " nm the pmos row holds");
        if (!f.pmos && nbase + f.width > ntop_limit)
            throw SolveError(name + ": " + f.name + " is " + std::to_string(f.width) + " nm wide, more than the " +
                             std::to_string(ntop_limit - nbase) + " nm the nmos row holds");
        if (f.length != rules.gate)
            throw SolveError(name + ": " + f.name + " has l=" + std::to_string(f.length) +
                             " nm, and only the least length Gat_a is placed");
        if (f.width % rules.grid != 0)
            throw SolveError(name + ": " + f.name + " finger width is off the " + std::to_string(rules.grid) + " nm grid");
    }

    int pad_half = rules.cont / 2 + rules.cont_poly;
    pad_keep = std::max(rules.cont_poly_act + rules.cont / 2, rules.poly_act + pad_half) - pad_half;
    edge = rules.act_space + rules.cont_act + rules.cont + rules.cont_gate;
    pin_height = rules.via1 + 2 * rules.via1_side;
    pin_stretch = std::max(row.site, kit.pitch_nm("Metal2")) + rules.via1 + 2 * rules.via1_end;

    find_break_bounds();
    find_twins();
    find_tracks();
    find_levels();
}

void CellNetlist::read_schematic(const Subckt& schematic)
{
    auto add_net = [&](const std::string& net) {
        auto it = net_index.find(net);
        if (it != net_index.end())
            return it->second;
        int id = int(nets.size());
        nets.push_back({net});
        net_index[net] = id;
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
        throw SolveError(name + ": schematic has no VDD or VSS port");

    for (auto& mos : schematic.devices) {
        if (mos.ng < 1 || mos.w_nm % mos.ng != 0)
            throw SolveError(name + ": " + mos.name + " width does not split into its fingers");
        int bulk = add_net(mos.bulk);
        if (bulk != (mos.pmos() ? vdd : vss))
            throw SolveError(name + ": " + mos.name + " bulk is not on " + (mos.pmos() ? "VDD" : "VSS"));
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
                throw SolveError(name + ": " + f.name + " connects to the supply of the other row");
            if (f.gate == vdd || f.gate == vss)
                throw SolveError(name + ": " + f.name + " has its gate on a supply, and ties are not placed");
            nets[f.drain].diffusions++;
            nets[f.source].diffusions++;
            nets[f.gate].gates++;
            fingers.push_back(f);
        }
    }
    for (auto& net : nets)
        if (net.pin && net.gates == 0 && net.diffusions == 0)
            throw SolveError(name + ": port " + net.name + " has no device");
}

// fingers joined through diffusion nets other than the supplies form a stage, and a stage with a
// pin among its diffusion nets drives that pin
void CellNetlist::find_drivers()
{
    std::vector<int> parent(fingers.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> root = [&](int f) { return parent[f] == f ? f : parent[f] = root(parent[f]); };
    for (size_t a = 0; a < fingers.size(); a++)
        for (size_t b = a + 1; b < fingers.size(); b++)
            for (int net : {fingers[a].drain, fingers[a].source})
                if (!nets[net].supply && (net == fingers[b].drain || net == fingers[b].source))
                    parent[root(int(a))] = root(int(b));
    std::set<int> driving;
    for (size_t f = 0; f < fingers.size(); f++)
        if (nets[fingers[f].drain].pin || nets[fingers[f].source].pin)
            driving.insert(root(int(f)));
    for (size_t f = 0; f < fingers.size(); f++)
        fingers[f].drives = driving.count(root(int(f))) > 0;
}

void CellNetlist::read_recipe()
{
    std::map<std::string, int> finger_index;
    for (size_t i = 0; i < fingers.size(); i++)
        finger_index[fingers[i].name] = int(i);

    std::set<int> used;
    for (size_t s = 0; s < recipe.stages.size(); s++) {
        for (auto& column : recipe.stages[s].columns) {
            auto find = [&](const std::string& finger_name, bool pmos) {
                auto it = finger_index.find(finger_name);
                if (it == finger_index.end())
                    throw SolveError(name + ": recipe names " + finger_name + ", which the schematic does not have");
                if (fingers[it->second].pmos != pmos)
                    throw SolveError(name + ": recipe puts " + finger_name + " in the wrong row");
                if (!used.insert(it->second).second)
                    throw SolveError(name + ": recipe places " + finger_name + " twice");
                return it->second;
            };
            if (column.pmos.empty() || column.nmos.empty())
                throw SolveError(name + ": a column without both a pmos and an nmos finger is not supported");
            finger[PROW].push_back(find(column.pmos, true));
            finger[NROW].push_back(find(column.nmos, false));
            column_stage.push_back(int(s));
        }
    }
    for (size_t i = 0; i < fingers.size(); i++)
        if (!used.count(int(i)))
            throw SolveError(name + ": recipe leaves out " + fingers[i].name);

    auto has = [&](const std::string& stage) {
        return std::any_of(recipe.stages.begin(), recipe.stages.end(), [&](auto& s) { return s.name == stage; });
    };
    for (auto& [a, b] : recipe.left_of)
        if (!has(a) || !has(b) || a == b)
            throw SolveError(name + ": recipe orders an unknown stage, or a stage against itself");

    for (auto& rule : recipe.apart) {
        auto column_of = [&](const std::string& finger_name) {
            auto it = finger_index.find(finger_name);
            if (it == finger_index.end())
                throw SolveError(name + ": recipe keeps " + finger_name + " apart, which the schematic does not have");
            for (int r = 0; r < 2; r++)
                for (size_t i = 0; i < finger[r].size(); i++)
                    if (finger[r][i] == it->second)
                        return int(i);
            throw SolveError(name + ": " + finger_name + " is in no column");
        };
        if (rule.nm <= 0 || rule.nm % rules.grid != 0)
            throw SolveError(name + ": a distance kept between gates must be positive and on the grid");
        apart.push_back({column_of(rule.a), column_of(rule.b), rule.nm});
    }

    if (recipe.grid && !recipe.straps.empty())
        throw SolveError(name + ": the routing grid takes Metal2 straps on the nets that metal2_nets names");
    for (auto& net_name : recipe.metal2_nets) {
        auto it = net_index.find(net_name);
        if (it == net_index.end())
            throw SolveError(name + ": recipe allows Metal2 on " + net_name + ", which is not a net");
        if (recipe.grid && nets[it->second].supply)
            throw SolveError(name + ": " + net_name + " is a supply, and supplies take no Metal2");
        if (recipe.grid) {
            nets[it->second].metal2 = true;
            continue;
        }
        if (nets[it->second].pin || nets[it->second].supply)
            throw SolveError(name + ": Metal2 is for internal nets, and " + net_name + " is a port");
        nets[it->second].metal2 = true;
    }
    for (auto& [net_name, count] : recipe.straps) {
        auto it = net_index.find(net_name);
        if (it == net_index.end())
            throw SolveError(name + ": recipe allows straps on " + net_name + ", which is not a net");
        if (nets[it->second].supply)
            throw SolveError(name + ": " + net_name + " is a supply, and supplies take no straps");
        if (nets[it->second].metal2)
            throw SolveError(name + ": " + net_name + " may take a Metal2 trunk, and such a net takes no straps");
        if (count < 0)
            throw SolveError(name + ": recipe allows a negative strap count on " + net_name);
        nets[it->second].straps = count;
    }
    for (auto& net_name : recipe.full_nets) {
        auto it = net_index.find(net_name);
        if (it == net_index.end())
            throw SolveError(name + ": recipe keeps full runs on " + net_name + ", which is not a net");
        nets[it->second].full = true;
    }
    // on the grid a supply keeps full runs in driver stages only, which the grid sets per finger
    for (auto& net : nets)
        if ((net.supply && !recipe.grid) || (net.pin && net.diffusions > 0) || !recipe.short_runs)
            net.full = true;
    if (recipe.max_sites <= 0)
        throw SolveError(name + ": recipe gives no upper bound on the width");
    if (recipe.max_blocked <= 0)
        throw SolveError(name + ": recipe gives no limit on blocked placements");
}

// least breaks per row: the fingers of a row form a graph on nets, and it takes at
// least max(1, odd/2) trails per connected part to cover every edge once
void CellNetlist::find_break_bounds()
{
    for (int r = 0; r < 2; r++) {
        std::vector<int> parent(nets.size());
        std::iota(parent.begin(), parent.end(), 0);
        std::function<int(int)> root = [&](int a) { return parent[a] == a ? a : parent[a] = root(parent[a]); };
        std::vector<int> degree(nets.size(), 0);
        std::set<int> touched;
        for (int f : finger[r]) {
            degree[fingers[f].drain]++;
            degree[fingers[f].source]++;
            parent[root(fingers[f].drain)] = root(fingers[f].source);
            touched.insert(fingers[f].drain);
            touched.insert(fingers[f].source);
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

// columns equal in stage, gate nets, diffusion nets (either way round) and widths
void CellNetlist::find_twins()
{
    auto same = [&](const Finger& a, const Finger& b) {
        return a.gate == b.gate && a.width == b.width &&
               std::minmax(a.drain, a.source) == std::minmax(b.drain, b.source);
    };
    twin_of.assign(columns(), -1);
    for (int i = 0; i < columns(); i++)
        for (int j = i - 1; j >= 0 && twin_of[i] < 0; j--)
            if (column_stage[i] == column_stage[j] && same(at(PROW, i), at(PROW, j)) && same(at(NROW, i), at(NROW, j)))
                twin_of[i] = j;
}

// horizontal tracks at the kit's Metal1 pitch, centred in the row, each clear of
// both rails for a trunk as high as a Via1 landing
void CellNetlist::find_tracks()
{
    int low = row.rail / 2 + rules.m1_wide_space + pin_height / 2;
    int high = row.height - low;
    if (rules.pitch <= 0 || rules.pitch % rules.grid != 0)
        throw SolveError(name + ": the kit's Metal1 pitch is off the grid");
    std::vector<int> best;
    for (int offset : {0, rules.pitch / 2}) {
        std::vector<int> ys;
        int centre = row.height / 2 + offset;
        int first = centre - ((centre - low) / rules.pitch) * rules.pitch;
        for (int y = first; y <= high; y += rules.pitch)
            ys.push_back(y);
        if (ys.size() > best.size())
            best = ys;
    }
    for (int y : best)
        if (y % rules.grid != 0)
            throw SolveError(name + ": a track lies off the grid");
    tracks = best;
}

// Metal1 levels: over each row's diffusions on the contact pitch, counted up from the lowest nmos
// contact and down from the highest pmos contact while the widest finger of the row holds a contact
// there, and in the channel between them as many levels as keep the pitch. The channel levels are
// placed so that every split column holds its two pads, then with the most gaps that clear a block's
// via landing on a pin, then with the most levels where a column can take a pad, then most evenly
void CellNetlist::find_levels()
{
    const int pitch = std::max(rules.m1_width + rules.m1_space, rules.cont + rules.cont_space);
    const int low = row.rail / 2 + rules.m1_wide_space + rules.m1_width / 2;
    const int high = row.height - low;
    const int nfirst = nbase + rules.cont_act + rules.cont / 2;
    const int pfirst = ptop - rules.cont_act - rules.cont / 2;
    if (nfirst < low || pfirst > high)
        throw SolveError(name + ": the lowest or highest contact lies too near a rail for a Metal1 level");

    std::vector<int> nlevels, plevels;
    for (int y = nfirst; holds_contact(NROW, y, widest(NROW)); y += pitch)
        nlevels.push_back(y);
    for (int y = pfirst; holds_contact(PROW, y, widest(PROW)); y -= pitch)
        plevels.push_back(y);
    if (nlevels.empty() || plevels.empty())
        throw SolveError(name + ": a row's widest finger holds no contact");
    const int lo = nlevels.back(), hi = plevels.back();
    if (hi - lo < pitch)
        throw SolveError(name + ": the widest fingers leave less than a Metal1 pitch between the rows");

    const int pad_half = rules.cont / 2 + rules.cont_poly;
    const int pad_clear = pad_half + pad_keep;
    const int pad_pitch = 2 * pad_half + rules.poly_space;
    const int landing_clear = pin_height / 2 + rules.m1_width / 2 + rules.m1_space;
    struct Range {
        int low, high;
        bool split;
    };
    std::vector<Range> pads;
    for (int i = 0; i < columns(); i++)
        pads.push_back({nbase + width_of(NROW, i) + pad_clear, ptop - width_of(PROW, i) - pad_clear,
                        gate_parts(i).size() == 2});

    // score of a channel placement, compared as a tuple
    auto score = [&](const std::vector<int>& ys) {
        int split_ok = 1, capable = 0, clear = 0, least = hi - lo;
        for (auto& r : pads) {
            int first = -1, last = -1;
            for (int y : ys)
                if (y >= r.low && y <= r.high) {
                    capable++;
                    if (first < 0)
                        first = y;
                    last = y;
                }
            if (r.split && (first < 0 || last - first < pad_pitch))
                split_ok = 0;
        }
        int below = lo;
        for (size_t k = 0; k <= ys.size(); k++) {
            int above = k < ys.size() ? ys[k] : hi;
            clear += above - below >= landing_clear;
            least = std::min(least, above - below);
            below = above;
        }
        return std::make_tuple(split_ok, clear, capable, least);
    };

    std::vector<int> best;
    auto best_score = std::make_tuple(-1, -1, -1, -1);
    for (int count = (hi - lo) / pitch - 1; count >= 0; count--) {
        // gaps of pitch plus a share of the slack, in steps that keep the search small
        int slack = hi - lo - (count + 1) * pitch;
        int step = rules.grid;
        auto compositions = [&](int units) {
            double n = 1;
            for (int k = 1; k <= count; k++)
                n = n * (units + k) / k;
            return n;
        };
        while (compositions(slack / step) > 1000000)
            step += rules.grid;
        int units = slack / step;
        std::vector<int> extra(count + 1, 0);
        std::vector<int> found;
        auto found_score = std::make_tuple(-1, -1, -1, -1);
        std::function<void(int, int)> place = [&](int k, int left) {
            if (k == count) {
                extra[k] = left;
                std::vector<int> ys;
                int y = lo;
                for (int j = 0; j < count; j++) {
                    y += pitch + extra[j] * step;
                    ys.push_back(y);
                }
                auto sc = score(ys);
                if (sc > found_score) {
                    found_score = sc;
                    found = ys;
                }
                return;
            }
            for (int e = 0; e <= left; e++) {
                extra[k] = e;
                place(k + 1, left - e);
            }
        };
        place(0, units);
        if (best.empty() && count == (hi - lo) / pitch - 1) {
            best = found;
            best_score = found_score;
        }
        if (std::get<0>(found_score) > std::get<0>(best_score)) {
            best = found;
            best_score = found_score;
        }
        if (std::get<0>(best_score) == 1)
            break;
    }

    levels = nlevels;
    levels.insert(levels.end(), best.begin(), best.end());
    levels.insert(levels.end(), plevels.rbegin(), plevels.rend());
    for (int y : levels)
        if (y % rules.grid != 0)
            throw SolveError(name + ": a Metal1 level lies off the grid");
    if (levels.front() < low || levels.back() > high)
        throw SolveError(name + ": a Metal1 level lies too near a rail");
}

bool CellNetlist::holds_contact(int row, int y, int width) const
{
    const int enclose = rules.cont_act + rules.cont / 2;
    return row == NROW ? y - enclose >= nbase && y + enclose <= nbase + width
                       : y + enclose <= ptop && y - enclose >= ptop - width;
}

std::vector<std::pair<GatePart, int>> CellNetlist::gate_parts(int column) const
{
    int p = at(PROW, column).gate, n = at(NROW, column).gate;
    if (p == n)
        return {{WHOLE, p}};
    return {{PPART, p}, {NPART, n}};
}

int CellNetlist::widest(int row_side) const
{
    int most = 0;
    for (int f : finger[row_side])
        most = std::max(most, fingers[f].width);
    return most;
}

}
