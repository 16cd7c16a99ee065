#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "cellmodel.hpp"
#include "kit.hpp"
#include "kit_fixture.hpp"
#include "model.hpp"
#include "recipe.hpp"
#include "spice.hpp"

using namespace udp;

namespace {

const Kit& kit() { return test_kit(); }

Subckt toy(const std::string& cell) { return toy_cell(cell); }

void limit(Model& m, unsigned rlimit)
{
    z3::params p(m.c);
    p.set("rlimit", rlimit);
    p.set("random_seed", 0u);
    m.solver.set(p);
}

z3::check_result check_with(Model& m, const z3::expr& extra)
{
    m.solver.push();
    m.solver.add(extra);
    z3::check_result result = m.solver.check();
    m.solver.pop();
    return result;
}

// contacts that fit in a diffusion of this height, each enclosed by Cnt_c
long contacts_fit(long height)
{
    long cont = kit().rule_nm("Cnt_a"), space = kit().rule_nm("Cnt_b"), enclosure = kit().rule_nm("Cnt_c");
    long room = height - 2 * enclosure - cont;
    return room < 0 ? 0 : room / (cont + space) + 1;
}

// Cont boxes per device diffusion and contact column, with the diffusion's height
std::map<std::pair<long, long>, std::pair<long, int>> contact_columns(const CellView& view)
{
    const LayerKey activ = kit().layer("Activ"), cont = kit().layer("Cont");
    std::vector<Box> diffusions;
    for (auto& b : view.drawing.boxes)
        if (b.layer == activ && b.ly > 0 && b.uy < view.height_nm)
            diffusions.push_back(b);
    std::map<std::pair<long, long>, std::pair<long, int>> columns;
    for (auto& c : view.drawing.boxes) {
        if (!(c.layer == cont))
            continue;
        for (auto& d : diffusions) {
            if (c.lx >= d.lx && c.ux <= d.ux && c.ly >= d.ly && c.uy <= d.uy) {
                auto& column = columns[{(c.lx + c.ux) / 2, d.ly}];
                column.first = d.uy - d.ly;
                column.second++;
                break;
            }
        }
    }
    return columns;
}

struct CorridorRule {
    long stretch = 0, margin = 0, reach = 0;
};

CorridorRule corridor_rule()
{
    const Kit& k = kit();
    CorridorRule rule;
    rule.stretch = std::max(Row().site, k.pitch_nm("Metal2")) + k.rule_nm("V1_a") + 2 * k.rule_nm("V1_c1");
    rule.margin = k.rule_nm("Mn_b") + k.rule_nm("Mn_a") / 2;
    rule.reach = k.rule_nm("V1_a") / 2 + k.deck_rule_nm("M2.c1") + k.rule_nm("Mn_b");
    return rule;
}

// a stretch of the wire with no Metal2 box in the corridor from it up or down to the cell edge
bool corridor_free(const Box& wire, const std::vector<Box>& metal2, const CorridorRule& rule)
{
    if (wire.ux - wire.lx < rule.stretch)
        return false;
    long y = (wire.ly + wire.uy) / 2;
    for (bool up : {true, false}) {
        std::vector<Box> blocking;
        for (auto& b : metal2)
            if (up ? b.uy > y - rule.reach : b.ly < y + rule.reach)
                blocking.push_back(b);
        std::vector<long> starts = {wire.lx};
        for (auto& b : blocking)
            starts.push_back(b.ux + rule.margin);
        for (long start : starts) {
            if (start < wire.lx || start + rule.stretch > wire.ux)
                continue;
            bool clear = std::all_of(blocking.begin(), blocking.end(), [&](const Box& b) {
                return b.ux <= start - rule.margin || b.lx >= start + rule.stretch + rule.margin;
            });
            if (clear)
                return true;
        }
    }
    return false;
}

std::vector<std::string> pins_without_corridor(const CellView& view)
{
    const CorridorRule rule = corridor_rule();
    std::vector<Box> metal2;
    for (auto& b : view.drawing.boxes)
        if (b.layer == kit().layer("Metal2"))
            metal2.push_back(b);
    std::vector<std::string> blocked;
    for (auto& pin : view.pins) {
        if (pin.direction == "INOUT")
            continue;
        bool free = std::any_of(pin.boxes.begin(), pin.boxes.end(),
                                [&](const Box& b) { return corridor_free(b, metal2, rule); });
        if (!free)
            blocked.push_back(pin.net);
    }
    return blocked;
}

}

TEST_CASE("a strap keeps Mn.b from a Metal2 trunk that its span crosses")
{
    Recipe r = one_stage("toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}});
    r.metal2_nets = {"m"};
    r.straps = {{"Y", 1}};
    const int sites = 6;
    CellModel placer(kit(), toy("toy_inv2"), r);
    auto placements = placer.placements(sites, 1);
    REQUIRE(placements.size() == 1);

    CellNetlist cell(kit(), toy("toy_inv2"), r);
    z3::context c;
    Model model(cell, c, sites, Implied{}, true);
    limit(model, 50000000);
    for (auto& literal : model.assume(placements[0]))
        model.solver.add(literal);
    REQUIRE(model.straps.size() == 1);
    const Strap& strap = model.straps[0];
    const NetRoute& route = model.routes.at(cell.net_index.at("m"));
    model.solver.add(strap.used && route.metal2);

    // the strap's span crosses the trunk's track, with its centre at x
    auto across = [&](auto at) {
        z3::expr any = c.bool_val(false);
        for (size_t t = 0; t < route.m2.size(); t++)
            any = any || (route.m2[t].used && strap.lo < int(t) && strap.hi > int(t) && at(route.m2[t]));
        return any;
    };
    const int margin = model.u(kit().rule_nm("Mn_b") + kit().rule_nm("Mn_a") / 2);
    CHECK(check_with(model, across([&](const Trunk& w) { return strap.x >= w.lx && strap.x <= w.ux; })) == z3::unsat);
    CHECK(check_with(model, across([&](const Trunk& w) { return strap.x == w.ux + margin - 1; })) == z3::unsat);
    CHECK(check_with(model, across([&](const Trunk& w) { return strap.x == w.ux + margin; })) == z3::sat);
}

TEST_CASE("a stack node shared without a contact keeps only the plain gap when routed")
{
    Recipe r = one_stage("toy_stack", {{"XP0", "XN0"}, {"XP1", "XN1"}});
    const int sites = 6;
    CellModel placer(kit(), toy("toy_stack"), r);
    std::optional<Placement> stacked;
    for (auto& p : placer.placements(sites, 16)) {
        int right = p.order[1];
        if (p.share[PROW][right] && p.share[NROW][right])
            stacked = p;
    }
    REQUIRE(stacked);

    CellNetlist cell(kit(), toy("toy_stack"), r);
    z3::context c;
    Model model(cell, c, sites, Implied{}, true);
    limit(model, 50000000);
    for (auto& literal : model.assume(*stacked))
        model.solver.add(literal);
    const int pitch = model.u(kit().rule_nm("Gat_a") + kit().rule_nm("Gat_b"));
    z3::expr gap = model.x[stacked->order[1]] - model.x[stacked->order[0]];
    CHECK(check_with(model, gap == pitch) == z3::sat);
    CHECK(check_with(model, gap == pitch - 1) == z3::unsat);
}

TEST_CASE("a diffusion with room for every contact gets them all")
{
    REQUIRE(contacts_fit(840) == 2);
    REQUIRE(contacts_fit(550) == 1);

    std::vector<std::pair<std::string, std::vector<Column>>> cells = {
        {"toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}}},
        {"toy_nand2", {{"XP0", "XN0"}, {"XP1", "XN1"}}},
    };
    for (auto& [name, columns] : cells) {
        INFO(name);
        CellModel model(kit(), toy(name), one_stage(name, columns));
        SolveReport report = model.solve();
        CHECK(report.short_runs.empty());
        auto found = contact_columns(model.view());
        CHECK(found.size() >= 5);
        for (auto& [at, column] : found) {
            INFO("contact column at x " << at.first << " over a diffusion " << column.first << " nm high");
            CHECK(column.second == contacts_fit(column.first));
        }
    }
}

TEST_CASE("a short contact run draws fewer contacts than its diffusion holds")
{
    // the or-and-invert in the order H, R, Q, whose node ps crosses the R column
    Recipe r;
    r.cell = "toy_oai21";
    r.stages = {{"h", {{"XP0", "XN0"}}}, {"r", {{"XP2", "XN2"}}}, {"q", {{"XP1", "XN1"}}}};
    r.left_of = {{"h", "r"}, {"r", "q"}};
    r.max_sites = 8;
    r.rlimit = 100000000;
    CellModel model(kit(), toy("toy_oai21"), r);
    SolveReport report = model.solve();
    REQUIRE(!report.short_runs.empty());

    size_t short_columns = 0;
    for (auto& [at, column] : contact_columns(model.view())) {
        CHECK(column.second >= 1);
        if (column.second < contacts_fit(column.first))
            short_columns++;
    }
    CHECK(short_columns == report.short_runs.size());
}

TEST_CASE("the pin corridor check finds Metal2 past its margin")
{
    const CorridorRule rule = corridor_rule();
    REQUIRE(rule.stretch == 770);
    REQUIRE(rule.margin == 310);
    REQUIRE(rule.reach == 355);

    const LayerKey metal1 = kit().layer("Metal1", "pin"), metal2 = kit().layer("Metal2");
    const long y = 1890;
    auto pin = [&](const std::string& net, long lx) {
        PinShape p;
        p.net = net;
        p.direction = "INPUT";
        p.boxes.push_back({metal1, lx, y - 105, lx + rule.stretch, y + 105});
        return p;
    };
    auto view_with = [&](std::vector<PinShape> pins, std::vector<Box> boxes) {
        CellView v;
        v.width_nm = 4800;
        v.height_nm = 3780;
        v.pins = std::move(pins);
        v.drawing.boxes = std::move(boxes);
        return v;
    };

    // a strap through both corridors, right of the stretch
    const long right = 1000 + rule.stretch + rule.margin;
    auto strap = [&](long lx) { return Box{metal2, lx, 0, lx + 200, 3780}; };
    CHECK(pins_without_corridor(view_with({pin("P", 1000)}, {strap(right - 5)})) == std::vector<std::string>{"P"});
    CHECK(pins_without_corridor(view_with({pin("P", 1000)}, {strap(right)})).empty());

    // a trunk above closes the up corridor, and the down corridor while it reaches too low
    auto above = [&](long ly) { return Box{metal2, 0, ly, 4800, ly + 200}; };
    CHECK(pins_without_corridor(view_with({pin("P", 1000)}, {above(y + rule.reach - 5)})) == std::vector<std::string>{"P"});
    CHECK(pins_without_corridor(view_with({pin("P", 1000)}, {above(y + rule.reach)})).empty());

    // the blocked pin is found whichever pin comes first
    std::vector<Box> one_strap = {strap(right - 5)};
    CHECK(pins_without_corridor(view_with({pin("P", 1000), pin("Q", 3000)}, one_strap)) == std::vector<std::string>{"P"});
    CHECK(pins_without_corridor(view_with({pin("Q", 3000), pin("P", 1000)}, one_strap)) == std::vector<std::string>{"P"});
}

TEST_CASE("a pin between two Metal2 trunks keeps its corridor free")
{
    Recipe r = one_stage("toy_chain", {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}, {"XP3", "XN3"}});
    r.metal2_nets = {"u", "v"};
    CellNetlist cell(kit(), toy("toy_chain"), r);
    z3::context c;
    Model m(cell, c, 10, Implied{}, true);
    limit(m, 100000000);

    // both trunks on Metal2, and each pin's stretch on a track between them and under u in x
    const NetRoute& u = m.routes.at(cell.net_index.at("u"));
    const NetRoute& v = m.routes.at(cell.net_index.at("v"));
    m.solver.add(u.metal2 && v.metal2);
    const int stretch = m.u(cell.pin_stretch);
    REQUIRE(m.corridors.size() == 2);
    for (auto& corridor : m.corridors) {
        m.solver.add((u.root < corridor.track && corridor.track < v.root) ||
                     (v.root < corridor.track && corridor.track < u.root));
        for (size_t t = 0; t < u.m2.size(); t++)
            m.solver.add(z3::implies(u.m2[t].used, u.m2[t].lx < corridor.lx + stretch && u.m2[t].ux > corridor.lx));
    }
    REQUIRE(m.solver.check() == z3::sat);

    CellView view = draw(m, m.solver.get_model());
    long metal2 = std::count_if(view.drawing.boxes.begin(), view.drawing.boxes.end(),
                                [](const Box& b) { return b.layer == kit().layer("Metal2"); });
    CHECK(metal2 >= 2);
    CHECK(pins_without_corridor(view).empty());

    // Metal2 keeps half of Mn.b from the side edges, and Metal2 and Via1 are obstructions in the LEF
    const long edge = kit().rule_nm("Mn_b") / 2;
    for (std::string layer : {"Metal2", "Via1"}) {
        for (auto& b : view.drawing.boxes) {
            if (!(b.layer == kit().layer(layer)))
                continue;
            if (layer == "Metal2") {
                CHECK(b.lx >= edge);
                CHECK(b.ux <= view.width_nm - edge);
            }
            bool listed = std::any_of(view.obstructions.begin(), view.obstructions.end(), [&](auto& o) {
                return o.first == layer && o.second.lx == b.lx && o.second.ly == b.ly && o.second.ux == b.ux &&
                       o.second.uy == b.uy;
            });
            CHECK(listed);
        }
    }
}

namespace {

// area of the union of boxes, by a grid of their own edges
double union_area_um2(const std::vector<Box>& boxes)
{
    std::vector<long> xs, ys;
    for (auto& b : boxes) {
        xs.insert(xs.end(), {b.lx, b.ux});
        ys.insert(ys.end(), {b.ly, b.uy});
    }
    std::sort(xs.begin(), xs.end());
    std::sort(ys.begin(), ys.end());
    double area = 0;
    for (size_t i = 0; i + 1 < xs.size(); i++)
        for (size_t j = 0; j + 1 < ys.size(); j++) {
            long cx = (xs[i] + xs[i + 1]) / 2, cy = (ys[j] + ys[j + 1]) / 2;
            bool in = std::any_of(boxes.begin(), boxes.end(),
                                  [&](const Box& b) { return b.lx <= cx && cx < b.ux && b.ly <= cy && cy < b.uy; });
            if (in && xs[i + 1] > xs[i] && ys[j + 1] > ys[j])
                area += double(xs[i + 1] - xs[i]) * double(ys[j + 1] - ys[j]) * 1e-6;
        }
    return area;
}

// Metal1 shapes that overlap or touch, grouped into islands, each with its union area
std::vector<double> metal1_islands_um2(const CellView& view)
{
    std::vector<Box> metal1;
    for (auto& b : view.drawing.boxes)
        if (b.layer == kit().layer("Metal1"))
            metal1.push_back(b);
    std::vector<int> group(metal1.size());
    for (size_t i = 0; i < group.size(); i++)
        group[i] = int(i);
    std::function<int(int)> root = [&](int a) { return group[a] == a ? a : group[a] = root(group[a]); };
    for (size_t i = 0; i < metal1.size(); i++)
        for (size_t j = i + 1; j < metal1.size(); j++) {
            const Box& a = metal1[i];
            const Box& b = metal1[j];
            if (a.lx <= b.ux && b.lx <= a.ux && a.ly <= b.uy && b.ly <= a.uy)
                group[root(int(i))] = root(int(j));
        }
    std::map<int, std::vector<Box>> islands;
    for (size_t i = 0; i < metal1.size(); i++)
        islands[root(int(i))].push_back(metal1[i]);
    std::vector<double> areas;
    for (auto& [id, boxes] : islands)
        areas.push_back(union_area_um2(boxes));
    return areas;
}

}

TEST_CASE("the island area counts overlaps once and a lone landing is below M1.d")
{
    LayerKey m1 = kit().layer("Metal1");
    CellView view;
    view.drawing.boxes = {{m1, 0, 0, 1000, 160}, {m1, 500, 0, 660, 1000}, {m1, 3000, 0, 3290, 210}};
    auto areas = metal1_islands_um2(view);
    REQUIRE(areas.size() == 2);
    std::sort(areas.begin(), areas.end());
    CHECK(std::abs(areas[0] - 0.0609) < 1e-9);
    CHECK(std::abs(areas[1] - (0.16 + 0.16 * 0.84)) < 1e-9);
    CHECK(areas[0] < kit().rule_um("M1_d"));
}

// a trunk joined to its root only by a strap is an island of its own, which once came out
// 0.079 um2 in the hit latch's layout
TEST_CASE("every Metal1 island of the hit latch carries M1.d")
{
    Recipe r = recipes().at("udpix_hitlatch_1")();
    Subckt schematic = read_subckt(std::string(UDP_CELLS_DIR) + "/udpix_hitlatch_1.spice", "udpix_hitlatch_1");
    CellModel model(kit(), schematic, r);
    model.solve();
    for (double area : metal1_islands_um2(model.view()))
        CHECK(area >= kit().rule_um("M1_d") - 1e-9);
}
