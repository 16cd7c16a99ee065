#include <algorithm>
#include <chrono>
#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cellmodel.hpp"
#include "kit.hpp"
#include "kit_fixture.hpp"
#include "model.hpp"
#include "recipe.hpp"
#include "spice.hpp"

using namespace udp;
using Catch::Matchers::ContainsSubstring;

namespace {

Recipe on_grid(Recipe r, bool labels = true)
{
    r.grid = true;
    r.labels = labels;
    r.max_sites = 10;
    r.rlimit = 50000000;
    r.max_blocked = 20;
    return r;
}

const std::vector<Column> two = {{"XP0", "XN0"}, {"XP1", "XN1"}};

// one routed width of a toy, with a placement from its placement model fixed, for probing the grid
struct Probe {
    CellNetlist cell;
    z3::context c;
    std::unique_ptr<Model> m;

    // flipped: the first column's fingers have their drains on the right
    Probe(const std::string& name, const Recipe& recipe, int sites, bool flipped)
        : cell(test_kit(), toy_cell(name), recipe)
    {
        CellModel placer(test_kit(), toy_cell(name), recipe);
        auto placements = placer.placements(sites, 16);
        auto chosen = std::find_if(placements.begin(), placements.end(), [&](const Placement& p) {
            return p.flip[PROW][0] == flipped && p.flip[NROW][0] == flipped;
        });
        REQUIRE(chosen != placements.end());
        m = std::make_unique<Model>(cell, c, sites, Implied::all(true), true);
        for (auto& literal : m->assume(*chosen))
            m->solver.add(literal);
        z3::params p(c);
        p.set("rlimit", 50000000u);
        m->solver.set(p);
    }

    int net(const std::string& name) const { return cell.net_index.at(name); }
    const Stretch& stretch(const std::string& pin) const
    {
        for (auto& s : m->stretches)
            if (s.net == net(pin))
                return s;
        throw std::runtime_error("no stretch for " + pin);
    }
    const Node& node(int column, LineKind kind, int level) const { return m->nodes[m->node_at[m->line_of(column, kind)][level]]; }
    z3::expr x(int column, LineKind kind) const { return m->lines[m->line_of(column, kind)].x; }
    z3::check_result check() { return m->solver.check(); }
    z3::check_result check(const z3::expr& e)
    {
        z3::expr_vector v(c);
        v.push_back(e);
        return m->solver.check(v);
    }
};

// the first level whose Metal1 over the nmos diffusion holds no contact of a 0.55 um finger
int bare_level(const CellNetlist& cell)
{
    for (size_t k = 0; k < cell.levels.size(); k++)
        if (cell.levels[k] + cell.rules.cont_act + cell.rules.cont / 2 > cell.nbase + 550)
            return int(k);
    return -1;
}

}

// a library cell's recipe on the grid, its straps taken as Metal2 nets
CellNetlist library_cell(const std::string& name)
{
    Recipe r = recipes().at(name)();
    r.grid = true;
    for (auto& [net, count] : r.straps)
        r.metal2_nets.push_back(net);
    r.straps.clear();
    return CellNetlist(test_kit(), read_subckt(std::string(UDP_CELLS_DIR) + "/" + name + ".spice", name), r);
}

TEST_CASE("the grid's levels sit on the contact pitch over the diffusions and keep M1.e from the rails")
{
    CellNetlist cell(test_kit(), toy_cell("toy_inv"), on_grid(one_stage("toy_inv", {{"XP0", "XN0"}})));
    const Rules& R = cell.rules;
    const int pitch = R.m1_width + R.m1_space;
    REQUIRE(cell.levels.size() == 8);
    // five channel levels, five of their six gaps 0.365 um
    CHECK(cell.levels == std::vector<int>{630, 985, 1350, 1715, 2080, 2445, 2810, 3150});
    CHECK(cell.levels.front() == cell.nbase + R.cont_act + R.cont / 2);
    CHECK(cell.levels.back() == cell.ptop - R.cont_act - R.cont / 2);
    CHECK(cell.levels[7] - cell.levels[6] == pitch);
    CHECK(cell.levels.front() - R.m1_width / 2 - cell.row.rail / 2 >= R.m1_wide_space);
    CHECK(cell.row.height - cell.row.rail / 2 - cell.levels.back() - R.m1_width / 2 >= R.m1_wide_space);
    for (size_t k = 1; k < cell.levels.size(); k++)
        CHECK(cell.levels[k] - cell.levels[k - 1] >= pitch);
}

TEST_CASE("the channel levels clear a block landing from each other where the channel leaves room")
{
    CellNetlist cell = library_cell("udpix_hitlatch_1");
    const Rules& R = cell.rules;
    int clear = cell.pin_height / 2 + R.m1_width / 2 + R.m1_space;
    // 0.63 and 0.97 over the nmos diffusions, three in the channel, 2.47 to 3.15 over the pmos ones
    REQUIRE(cell.levels == std::vector<int>{630, 970, 1345, 1720, 2095, 2470, 2810, 3150});
    for (size_t k = 2; k < 6; k++)
        CHECK(cell.levels[k] - cell.levels[k - 1] >= clear);
}

TEST_CASE("the levels hold both pads of each split column")
{
    CellNetlist cell = library_cell("udpix_ebufn_2");
    const Rules& R = cell.rules;
    const int pad_half = R.cont / 2 + R.cont_poly;
    const int pad_clear = pad_half + cell.pad_keep;
    const int pad_pitch = 2 * pad_half + R.poly_space;
    int split = 0;
    for (int i = 0; i < cell.columns(); i++) {
        if (cell.gate_parts(i).size() != 2)
            continue;
        split++;
        int low = cell.nbase + cell.width_of(NROW, i) + pad_clear, high = cell.ptop - cell.width_of(PROW, i) - pad_clear;
        std::vector<int> fit;
        for (int y : cell.levels)
            if (y >= low && y <= high)
                fit.push_back(y);
        INFO("column " << i);
        REQUIRE(fit.size() >= 2);
        CHECK(fit.back() - fit.front() >= pad_pitch);
    }
    CHECK(split == 2);
    // the pair takes the channel, which then holds two levels, not three
    CHECK(cell.levels == std::vector<int>{630, 970, 1465, 1960, 2470, 2810, 3150});
}

TEST_CASE("a split column whose channel has no room for two pads leaves the most levels")
{
    Recipe r = on_grid(one_stage("toy_split_wide", {{"XP0", "XN0"}, {"XP1", "XN1"}}));
    CellNetlist cell(test_kit(), toy_cell("toy_split_wide"), r);
    REQUIRE(cell.gate_parts(0).size() == 2);
    const Rules& R = cell.rules;
    const int pad_half = R.cont / 2 + R.cont_poly;
    int low = cell.nbase + cell.width_of(NROW, 0) + pad_half + cell.pad_keep;
    int high = cell.ptop - cell.width_of(PROW, 0) - pad_half - cell.pad_keep;
    CHECK(high - low < 2 * pad_half + R.poly_space);
    CHECK(cell.levels.size() == 8);
}

TEST_CASE("a row whose widest finger holds no contact is refused on the grid")
{
    Recipe r = on_grid(one_stage("narrow_nmos", {{"XP0", "XN0"}}));
    CHECK_THROWS_WITH(CellNetlist(test_kit(), toy_cell("narrow_nmos"), r), ContainsSubstring("holds no contact"));
}

TEST_CASE("a driver stage is the set of fingers that reaches a pin through diffusion")
{
    CellNetlist latch = library_cell("udpix_hitlatch_1");
    for (auto& f : latch.fingers) {
        INFO(f.name);
        CHECK(f.drives == (f.name == "XP3" || f.name == "XN3"));
    }
    CellNetlist driver = library_cell("udpix_ebufn_2");
    for (auto& f : driver.fingers) {
        INFO(f.name);
        bool inverter = f.name == "XP0" || f.name == "XN0" || f.name == "XP1" || f.name == "XN1";
        CHECK(f.drives == !inverter);
    }
}

TEST_CASE("on the grid a supply run of a driver stage is full, and of another stage may be short")
{
    Recipe r = on_grid(one_stage("toy_inv2", two));
    CellNetlist cell(test_kit(), toy_cell("toy_inv2"), r);
    CellModel placer(test_kit(), toy_cell("toy_inv2"), r);
    auto placements = placer.placements(7, 64);
    // both pmos supplies at the outer ends: the inverter to m on the left, the one to Y on the right
    auto chosen = std::find_if(placements.begin(), placements.end(), [&](const Placement& p) {
        int left = p.order[0], right = p.order[1];
        return cell.at(PROW, left).name == "XP0" && !p.share[PROW][right] && p.flip[PROW][left] && !p.flip[PROW][right];
    });
    REQUIRE(chosen != placements.end());
    z3::context c;
    Model m(cell, c, 7, Implied::all(true), true);
    for (auto& literal : m.assume(*chosen))
        m.solver.add(literal);
    z3::params params(c);
    params.set("rlimit", 50000000u);
    m.solver.set(params);

    int vdd = cell.net_index.at("VDD");
    int seen = 0;
    for (auto& t : m.diffusions) {
        if (t.row != PROW || t.line != m.line_of(t.column, t.side == 0 ? LEFT_LINE : RIGHT_LINE))
            continue;
        bool outer = (t.column == chosen->order[0] && t.side == 0) || (t.column == chosen->order[1] && t.side == 1);
        if (!outer)
            continue;
        seen++;
        bool driver = cell.at(PROW, t.column).drives;
        INFO(cell.at(PROW, t.column).name);
        z3::expr_vector short_run(c);
        short_run.push_back(t.on(vdd) && !t.full);
        CHECK(m.solver.check(short_run) == (driver ? z3::unsat : z3::sat));
    }
    CHECK(seen == 2);
}

TEST_CASE("the bound at contact lines refuses an output stage between four crossing nets, and keeps the least width")
{
    const std::vector<Column> pass_out_pass = {{"XP0", "XN0"}, {"XP2", "XN2"}, {"XP1", "XN1"}};
    Implied without;
    without.lines = false;
    Recipe forced = on_grid(in_order("toy_fence", pass_out_pass, 10));
    CellModel bound(test_kit(), toy_cell("toy_fence"), forced);
    CellModel loose(test_kit(), toy_cell("toy_fence"), forced);
    loose.set_implied(without);
    for (int sites : {7, 8}) {
        INFO(sites << " sites");
        CHECK(bound.placements(sites, 1).empty());
        CHECK(!loose.placements(sites, 1).empty());
    }
    keeps_least_width("toy_fence", on_grid(one_stage("toy_fence", pass_out_pass)),
                      {{"all", Implied{}}, {"without the contact-line bound", without}});
}

TEST_CASE("an inverter routes on the grid with its proof at W - 1")
{
    CellModel model(test_kit(), toy_cell("toy_inv"), on_grid(one_stage("toy_inv", {{"XP0", "XN0"}})));
    SolveReport report = model.solve();
    CHECK(report.sites == 4);
    CHECK(report.below_width.result == "unsat");
    CellView view = model.view();
    REQUIRE(view.pins.size() == 4);
    for (auto& pin : view.pins)
        CHECK(!pin.boxes.empty());
}

TEST_CASE("two shapes on neighbouring lines clear M1.b exactly one grid unit wider")
{
    Recipe r = on_grid(one_stage("toy_inv", {{"XP0", "XN0"}}));
    int level = -1;
    for (int apart : {68, 67}) {
        Probe p("toy_inv", r, 6, true);
        level = bare_level(p.cell);
        REQUIRE(level > 0);
        int gate = p.m->node_at[p.m->line_of(0, GATE_LINE)][level];
        z3::expr joined = p.c.bool_val(false);
        for (int e : p.m->nodes[gate].edges)
            if (p.m->edges[e].kind == HORIZONTAL && p.m->nodes[p.m->edges[e].b].line == p.m->line_of(0, RIGHT_LINE))
                joined = p.m->edges[e].used;
        p.m->solver.add(p.node(0, GATE_LINE, level).used && p.node(0, RIGHT_LINE, level).used && !joined);
        p.m->solver.add(p.x(0, RIGHT_LINE) - p.x(0, GATE_LINE) == apart);
        CHECK(p.check() == (apart == 68 ? z3::sat : z3::unsat));
    }
}

TEST_CASE("two nodes of one net on neighbouring lines that no edge joins keep M1.b")
{
    Recipe r = on_grid(one_stage("toy_inv", {{"XP0", "XN0"}}));
    int level = bare_level(CellNetlist(test_kit(), toy_cell("toy_inv"), r));
    for (int apart : {68, 67}) {
        Probe p("toy_inv", r, 6, true);
        int left = p.m->node_at[p.m->line_of(0, LEFT_LINE)][level];
        z3::expr joined = p.c.bool_val(false);
        for (int e : p.m->nodes[left].edges)
            if (p.m->edges[e].kind == HORIZONTAL)
                joined = joined || p.m->edges[e].used;
        z3::expr same = p.c.bool_val(false);
        for (size_t v = 0; v < p.cell.nets.size(); v++)
            same = same || (p.node(0, LEFT_LINE, level).on[v] && p.node(0, GATE_LINE, level).on[v]);
        p.m->solver.add(same && !joined);
        // the pin's stretch may need the gap wider still, so only the narrow side is bounded
        z3::expr gap = p.x(0, GATE_LINE) - p.x(0, LEFT_LINE);
        p.m->solver.add(apart == 68 ? gap >= apart : gap <= apart);
        CHECK(p.check() == (apart == 68 ? z3::sat : z3::unsat));
    }
}

// a stretch's left end at one node, or false where the stretch cannot start there
z3::expr stretch_from(Probe& p, const std::string& net, LineKind kind, int level)
{
    for (auto& [node, flag] : p.stretch(net).left_end)
        if (p.m->nodes[node].line == p.m->line_of(0, kind) && p.m->nodes[node].level == level)
            return flag;
    return p.c.bool_val(false);
}

TEST_CASE("a pin's stretch keeps a level nearer than a block landing needs clear, and leaves a farther one free")
{
    Recipe r = on_grid(one_stage("toy_inv", {{"XP0", "XN0"}}));
    Probe p("toy_inv", r, 6, false);
    const std::vector<int>& y = p.cell.levels;
    const Rules& R = p.cell.rules;
    int clear = p.cell.pin_height / 2 + R.m1_width / 2 + R.m1_space;

    // levels 0 and 1 lie 0.355 um apart, under the 0.365 um a landing needs, and 3 and 4 0.365 um
    REQUIRE(y[1] - y[0] < clear);
    REQUIRE(y[4] - y[3] >= clear);
    z3::expr near = stretch_from(p, "A", LEFT_LINE, 1);
    z3::expr between = stretch_from(p, "A", GATE_LINE, 1);
    z3::expr far = stretch_from(p, "A", LEFT_LINE, 3);
    REQUIRE(!near.is_false());
    REQUIRE(!far.is_false());
    // a stretch on level 1 may not start over the contact line whose contact sits on level 0, and may
    // start between the contact lines, reaching past its end nodes
    CHECK(p.check(near) == z3::unsat);
    CHECK(p.check(between) == z3::sat);
    CHECK(p.check(far) == z3::sat);
    CHECK(p.check(far && p.node(0, LEFT_LINE, 4).on[p.net("Y")]) == z3::sat);
}

TEST_CASE("a pin's stretch reaches past its end node and keeps M1.b from the next shape on its level")
{
    Recipe r = on_grid(one_stage("toy_inv", {{"XP0", "XN0"}}));
    const int reach = 20;
    for (int apart : {68 + reach, 67 + reach}) {
        Probe p("toy_inv", r, 6, false);
        z3::expr start = stretch_from(p, "A", GATE_LINE, 3);
        REQUIRE(!start.is_false());
        // the output's contact column runs through level 3 on the left line
        p.m->solver.add(start && p.stretch("A").reach_left == reach && p.node(0, LEFT_LINE, 3).on[p.net("Y")]);
        p.m->solver.add(p.x(0, GATE_LINE) - p.x(0, LEFT_LINE) == apart);
        INFO(apart << " units apart");
        CHECK(p.check() == (apart == 68 + reach ? z3::sat : z3::unsat));
    }
}

TEST_CASE("a pin's wire may go on past its stretch's end node at the least line distance")
{
    Recipe r = on_grid(one_stage("toy_inv", {{"XP0", "XN0"}}));
    Probe p("toy_inv", r, 6, false);
    const int level = 3;
    z3::expr end = p.c.bool_val(false);
    for (auto& [node, flag] : p.stretch("A").right_end)
        if (p.m->nodes[node].line == p.m->line_of(0, GATE_LINE) && p.m->nodes[node].level == level)
            end = flag;
    REQUIRE(!end.is_false());
    int gate = p.m->node_at[p.m->line_of(0, GATE_LINE)][level];
    z3::expr joined = p.c.bool_val(false);
    for (int e : p.m->nodes[gate].edges)
        if (p.m->edges[e].kind == HORIZONTAL && p.m->nodes[p.m->edges[e].b].line == p.m->line_of(0, RIGHT_LINE))
            joined = p.m->edges[e].used;
    p.m->solver.add(end && joined);
    // the right line holds a contact, so it lies 0.255 um from the gate at least
    CHECK(p.check(p.x(0, RIGHT_LINE) - p.x(0, GATE_LINE) == 51) == z3::sat);
}

TEST_CASE("a strap shorter than Mn.d needs is refused")
{
    Recipe r = on_grid(one_stage("toy_inv", {{"XP0", "XN0"}}));
    r.metal2_nets = {"Y"};
    Probe p("toy_inv", r, 6, true);
    int line = p.m->line_of(0, RIGHT_LINE);
    const Node& low = p.m->nodes[p.m->strap_at[line][2]];
    const Node& high = p.m->nodes[p.m->strap_at[line][3]];
    z3::expr beyond = p.m->nodes[p.m->strap_at[line][4]].used || p.m->nodes[p.m->strap_at[line][1]].used;
    CHECK(p.check(low.used && high.used && !beyond) == z3::unsat);
}

TEST_CASE("a recipe that gives the grid track straps is refused")
{
    Recipe r = on_grid(one_stage("toy_inv", {{"XP0", "XN0"}}));
    r.straps = {{"Y", 1}};
    CHECK_THROWS_WITH(CellNetlist(test_kit(), toy_cell("toy_inv"), r), ContainsSubstring("metal2_nets"));
    r.straps.clear();
    r.metal2_nets = {"VSS"};
    CHECK_THROWS_WITH(CellNetlist(test_kit(), toy_cell("toy_inv"), r), ContainsSubstring("supply"));
}

TEST_CASE("a placement and its mirror image route alike on the grid")
{
    // toy_inv2 at 4 sites has one placement and its mirror image; before pad conflicts took the order
    // of their near lines from the pair that held, only one of the two routed
    Recipe r = on_grid(one_stage("toy_inv2", two));
    CellModel model(test_kit(), toy_cell("toy_inv2"), r);
    Implied implied = Implied::all(true);
    implied.mirror = false;
    model.set_implied(implied);
    auto placements = model.placements(4, 8);
    REQUIRE(placements.size() == 2);
    CHECK(placements[0].order[0] == placements[1].order[1]);
    for (auto& placement : placements)
        CHECK(model.check_placement(4, placement, false).result == "sat");
}

TEST_CASE("the grid routes a gap shared in both rows, broken in both and broken in one row only")
{
    Recipe r = on_grid(one_stage("toy_inv2", two));
    CellModel model(test_kit(), toy_cell("toy_inv2"), r);
    int right = -1;
    bool seen[2][2] = {{false, false}, {false, false}};
    for (auto& placement : model.placements(7, 64)) {
        right = placement.order[1];
        bool p = placement.share[PROW][right], n = placement.share[NROW][right];
        if (seen[p][n])
            continue;
        seen[p][n] = true;
        INFO("pmos shared " << p << ", nmos shared " << n);
        CHECK(model.check_placement(7, placement, false).result == "sat");
    }
    CHECK(seen[0][0]);
    CHECK(seen[1][1]);
    CHECK((seen[0][1] || seen[1][0]));
}

TEST_CASE("on toy cells the grid's two-level search gives its one-piece model's least width")
{
    for (auto& [name, columns] : {std::pair{std::string("toy_inv"), std::vector<Column>{{"XP0", "XN0"}}},
                                  std::pair{std::string("toy_inv2"), two}}) {
        INFO(name);
        Recipe r = on_grid(one_stage(name, columns));
        CellModel model(test_kit(), toy_cell(name), r);
        int two_level = model.least_width_two_level();
        int one_piece = 0;
        for (int sites = model.lower_bound(); sites <= r.max_sites && !one_piece; sites++) {
            Check c = model.check_width(sites, r.rlimit, true);
            REQUIRE(c.result != "unknown");
            if (c.result == "sat")
                one_piece = sites;
        }
        CHECK(one_piece == two_level);
    }
}

TEST_CASE("on one fixed placement the grid's one-piece and routing models agree")
{
    Recipe r = on_grid(one_stage("toy_inv2", two));
    CellModel model(test_kit(), toy_cell("toy_inv2"), r);
    for (int sites : {4, 5}) {
        for (auto& placement : model.placements(sites, 2)) {
            INFO(sites << " sites");
            Check routed = model.check_placement(sites, placement, false);
            Check whole = model.check_placement(sites, placement, true);
            CHECK(routed.result == whole.result);
        }
    }
}

TEST_CASE("flow and labels give the same least widths on the grid")
{
    for (auto& name : {std::string("toy_inv2"), std::string("toy_nand2")}) {
        INFO(name);
        CellModel flow(test_kit(), toy_cell(name), on_grid(one_stage(name, two), false));
        CellModel labels(test_kit(), toy_cell(name), on_grid(one_stage(name, two), true));
        CHECK(flow.least_width_two_level() == labels.least_width_two_level());
    }
}

TEST_CASE("the implied rules keep the least width on the grid")
{
    keeps_least_width("toy_inv2", on_grid(one_stage("toy_inv2", two)),
                      {{"all", Implied::all(true)}, {"none", Implied::all(false)}});
}

// the counter bit's output stage as a toy, which routes at 6 sites, where 5 have no placement
TEST_CASE("the counter bit's output stage routes on the grid")
{
    Recipe r = on_grid(one_stage("toy_tff_out", {{"XP9", "XN9"}, {"XP11", "XN11"}, {"XP12", "XN12"}}), true);
    CellModel model(test_kit(), toy_cell("toy_tff_out"), r);
    SolveReport report = model.solve();
    CHECK(report.sites == 6);
    CHECK(report.below_width.result == "unsat");
}

// model sizes and solve times of both encodings, for the generator reference; run on its own with
// gen_tests "[grid-measure]"
TEST_CASE("the grid's connectivity encodings side by side", "[.][grid-measure]")
{
    struct Case {
        std::string cell;
        std::vector<Column> columns;
        std::vector<std::string> metal2;
    };
    const std::vector<Case> cases = {{"toy_inv", {{"XP0", "XN0"}}, {}},
                                     {"toy_inv2", two, {}},
                                     {"toy_nand2", two, {}},
                                     {"toy_oai21", {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}}, {"qb"}}};
    for (auto& c : cases) {
        for (bool labels : {false, true}) {
            Recipe r = on_grid(one_stage(c.cell, c.columns), labels);
            r.metal2_nets = c.metal2;
            r.max_sites = 12;
            r.max_blocked = 100;
            CellModel model(test_kit(), toy_cell(c.cell), r);
            auto start = std::chrono::steady_clock::now();
            std::string outcome;
            try {
                SolveReport report = model.solve();
                outcome = std::to_string(report.sites) + " sites, blocked " + std::to_string(report.blocked_total()) +
                          ", assertions " + std::to_string(report.size["routing assertions"]);
            } catch (const SolveError& e) {
                outcome = std::string("stopped: ") + e.what();
            }
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::cout << "measure " << c.cell << " " << (labels ? "labels" : "flow") << ": " << outcome << ", "
                      << seconds << " s\n";
        }
    }
}
