#include <algorithm>
#include <optional>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cellmodel.hpp"
#include "kit.hpp"
#include "kit_fixture.hpp"
#include "onepiece.hpp"
#include "spice.hpp"

using namespace udp;
using Catch::Matchers::ContainsSubstring;

namespace {

const Kit& kit() { return test_kit(); }

Subckt toy(const std::string& cell) { return toy_cell(cell); }

struct Toy {
    std::string cell;
    Recipe recipe;
    bool bounded = true;  // the earlier model's width bounds this toy's, see the listed miss below
};

const std::vector<Toy>& toys()
{
    static const std::vector<Toy> list = {
        {"toy_inv", one_stage("toy_inv", {{"XP0", "XN0"}}), false},
        {"toy_inv2", one_stage("toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}})},
        {"toy_nand2", one_stage("toy_nand2", {{"XP0", "XN0"}, {"XP1", "XN1"}})},
        {"toy_inv_x2", one_stage("toy_inv_x2", {{"XP0#0", "XN0#0"}, {"XP0#1", "XN0#1"}})},
        {"toy_wall", one_stage("toy_wall", {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}})},
    };
    return list;
}

const std::vector<Column> dogleg_columns = {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}, {"XP3", "XN3"}};
const std::vector<Column> wall_columns = {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}};

// the or-and-invert in the orders H, Q, R and H, R, Q, and the hit latch with its output inverter last
const std::vector<Column> oai21_hqr = {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}};
const std::vector<Column> oai21_hrq = {{"XP0", "XN0"}, {"XP2", "XN2"}, {"XP1", "XN1"}};
const std::vector<Column> hitlatch_columns = {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}, {"XP3", "XN3"}};

Recipe strapped(Recipe r, const std::string& net)
{
    r.straps = {{net, 1}};
    return r;
}

const Toy oai21_strapped{"toy_oai21", strapped(in_order("toy_oai21", oai21_hqr, 8), "qb")};
const Toy oai21_short{"toy_oai21", in_order("toy_oai21", oai21_hrq, 8)};
const Toy hitlatch_strapped{"toy_hitlatch", strapped(in_order("toy_hitlatch", hitlatch_columns, 8), "qb")};

// toys that reach their least width only with a strap, or only with a short contact run
struct ResourceToy {
    Toy toy;
    bool strap = false;
};

const std::vector<ResourceToy> resource_toys = {{oai21_strapped, true}, {oai21_short, false}, {hitlatch_strapped, true}};

// all rules, none, and each rule left out in turn
std::vector<ImpliedCase> implied_cases()
{
    std::vector<ImpliedCase> cases = {{"all", Implied::all(true)}, {"none", Implied::all(false)}};
    const char* names[] = {"breaks", "mirror", "twins", "tracks", "order", "gaps", "neighbours"};
    for (int k = 0; k < 7; k++) {
        Implied one = Implied::all(true);
        bool* flags[] = {&one.breaks, &one.mirror, &one.twins, &one.tracks, &one.order, &one.gaps, &one.neighbours};
        *flags[k] = false;
        cases.push_back({std::string("without ") + names[k], one});
    }
    return cases;
}

void keeps_least_width(const Toy& t, const std::vector<ImpliedCase>& cases)
{
    ::keeps_least_width(t.cell, t.recipe, cases);
}

}

TEST_CASE("on toy cells the two-level search gives the one-piece model's least width")
{
    std::vector<Toy> all = toys();
    for (auto& r : resource_toys)
        all.push_back(r.toy);
    for (auto& t : all) {
        INFO(t.cell);
        CellModel two(kit(), toy(t.cell), t.recipe);
        SolveReport report = two.solve();
        CHECK(report.below_width.result == "unsat");

        CellModel one(kit(), toy(t.cell), t.recipe);
        CHECK(one.least_width_one_piece() == report.sites);

        // the earlier model had neither straps nor short runs, and a width it finds bounds the new one
        reference::CellModel old(kit(), toy(t.cell), t.recipe);
        std::optional<int> earlier;
        try {
            earlier = old.solve().sites;
        } catch (const SolveError& e) {
            CHECK_THAT(e.what(), ContainsSubstring("no feasible width"));
        }
        if (earlier && t.bounded)
            CHECK(report.sites <= *earlier);
    }
}

TEST_CASE("on one fixed placement the one-piece and routing models agree")
{
    int sat = 0, unsat = 0;
    auto compare = [&](const std::string& cell, const Recipe& recipe, int sites) {
        CellModel model(kit(), toy(cell), recipe);
        auto placements = model.placements(sites, 6);
        REQUIRE(!placements.empty());
        for (auto& p : placements) {
            Check routing = model.check_placement(sites, p, false);
            Check one_piece = model.check_placement(sites, p, true);
            CHECK(routing.result == one_piece.result);
            CHECK(routing.result != "unknown");
            (routing.result == "sat" ? sat : unsat)++;
        }
    };
    compare("toy_nand2", one_stage("toy_nand2", {{"XP0", "XN0"}, {"XP1", "XN1"}}), 4);
    compare("toy_wall", in_order("toy_wall", wall_columns, 10), 6);
    compare("toy_oai21", oai21_strapped.recipe, 6);
    CHECK(sat > 0);
    CHECK(unsat > 0);
}

TEST_CASE("each implied constraint and symmetry rule keeps the least width")
{
    for (auto& t : toys())
        if (t.cell != "toy_wall")
            keeps_least_width(t, implied_cases());
    keeps_least_width({"toy_dogleg", in_order("toy_dogleg", dogleg_columns, 12)}, implied_cases());
    keeps_least_width(oai21_strapped, implied_cases());
}

// the hit latch takes three tests to keep each within a minute
TEST_CASE("the hit latch keeps its least width with no implied rules or without one placement rule")
{
    auto cases = implied_cases();
    keeps_least_width(hitlatch_strapped, {cases.begin(), cases.begin() + 5});
}

TEST_CASE("the hit latch keeps its least width without the track or order rule")
{
    auto cases = implied_cases();
    keeps_least_width(hitlatch_strapped, {cases[0], cases[5], cases[6]});
}

TEST_CASE("the hit latch keeps its least width without the gap sum or the neighbour rule")
{
    auto cases = implied_cases();
    keeps_least_width(hitlatch_strapped, {cases[0], cases[7], cases[8]});
}

TEST_CASE("a strap or a short contact run reaches a width that routing without it misses")
{
    for (auto& r : resource_toys) {
        INFO(r.toy.cell << (r.strap ? " with a strap" : " with short runs"));
        CellModel with(kit(), toy(r.toy.cell), r.toy.recipe);
        SolveReport report = with.solve();
        CHECK(report.below_width.result == "unsat");
        CHECK(!(r.strap ? report.straps : report.short_runs).empty());

        Recipe without = r.toy.recipe;
        if (r.strap)
            without.straps.clear();
        else
            without.short_runs = false;
        without.max_sites = report.sites;
        CellModel bare(kit(), toy(r.toy.cell), without);
        REQUIRE_THROWS_WITH(bare.solve(), ContainsSubstring("no feasible width"));
    }
}

TEST_CASE("an x rule that routing could shrink holds in the routed layout")
{
    Recipe free = one_stage("toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}});
    CellModel close(kit(), toy("toy_inv2"), free);
    close.solve();
    auto gates = [](const CellView& view) {
        std::vector<long> x;
        for (auto& b : view.drawing.boxes)
            if (b.layer == kit().layer("GatPoly") && b.uy - b.ly > 2000)
                x.push_back(b.lx);
        std::sort(x.begin(), x.end());
        return x;
    };
    auto near = gates(close.view());
    REQUIRE(near.size() == 2);
    REQUIRE(near[1] - near[0] < 1500);

    Recipe spread = free;
    spread.apart = {{"XP0", "XP1", 1500}};
    CellModel far(kit(), toy("toy_inv2"), spread);
    SolveReport report = far.solve();
    auto apart = gates(far.view());
    REQUIRE(apart.size() == 2);
    CHECK(apart[1] - apart[0] >= 1500);
    CHECK(report.below_width.result == "unsat");
}

TEST_CASE("the solve report's spent counts and placement width agree with its checks and the placement model")
{
    CellModel model(kit(), toy("toy_oai21"), oai21_strapped.recipe);
    SolveReport report = model.solve();
    int blocked = 0;
    for (auto& w : report.widths) {
        INFO(w.sites << " sites");
        Spent placement, routing, shrink;
        for (auto& c : w.checks) {
            if (c.kind == "placement")
                placement.add(1, c.rlimit_count, c.seconds);
            if (c.kind == "routing")
                routing.add(1, c.rlimit_count, c.seconds);
            if (c.kind == "routing" && c.result == "unsat")
                shrink.add(c.shrink_checks, c.shrink_rlimit_count, c.shrink_seconds);
        }
        CHECK(w.placement.checks == placement.checks);
        CHECK(w.placement.rlimit_count == placement.rlimit_count);
        CHECK(w.routing.checks == routing.checks);
        CHECK(w.routing.rlimit_count == routing.rlimit_count);
        CHECK(w.shrink.checks == shrink.checks);
        CHECK(w.shrink.rlimit_count == shrink.rlimit_count);
        blocked += w.blocked;
    }
    CHECK(blocked > 0);

    CellModel placer(kit(), toy("toy_oai21"), oai21_strapped.recipe);
    REQUIRE(report.placement_sites > 0);
    CHECK(placer.placements(report.placement_sites - 1, 1).empty());
    CHECK(!placer.placements(report.placement_sites, 1).empty());
}

TEST_CASE("a blocked-core limit reached on a toy cell is an error")
{
    CellModel model(kit(), toy("toy_wall"), in_order("toy_wall", wall_columns, 10));
    REQUIRE(!model.placements(6, 1).empty());
    model.set_max_blocked(1);
    REQUIRE_THROWS_WITH(model.check_two_level(6), ContainsSubstring("blocked"));

    // every placement in this order is walled off, so the search ends without a width
    CellModel whole(kit(), toy("toy_wall"), in_order("toy_wall", wall_columns, 7));
    REQUIRE_THROWS_WITH(whole.solve(), ContainsSubstring("no feasible width"));
}

TEST_CASE("a recipe's stage order is allowed mirrored too")
{
    Recipe r = in_order("toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}}, 8);
    CellModel model(kit(), toy("toy_inv2"), r);
    model.set_implied(Implied::all(false));
    auto placements = model.placements(5, 64);
    bool given = false, mirrored = false;
    for (auto& p : placements) {
        given = given || p.order[0] == 0;
        mirrored = mirrored || p.order[0] == 1;
    }
    CHECK(given);
    CHECK(mirrored);
}

TEST_CASE("a net in both rows at one boundary no longer walls off the row")
{
    Recipe r = in_order("toy_dogleg", dogleg_columns, 12);
    reference::CellModel old(kit(), toy("toy_dogleg"), r);
    REQUIRE_THROWS_WITH(old.solve(), ContainsSubstring("no feasible width"));

    CellModel model(kit(), toy("toy_dogleg"), r);
    SolveReport report = model.solve();
    int placed = model.lower_bound();
    while (model.placements(placed, 1).empty())
        placed++;
    CHECK(report.sites == placed);
}

TEST_CASE("bad recipe rules stop the generator with a message that names them")
{
    Recipe r = one_stage("toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}});
    r.apart = {{"XP0", "XP9", 1000}};
    REQUIRE_THROWS_WITH(CellModel(kit(), toy("toy_inv2"), r), ContainsSubstring("XP9"));
    r.apart = {{"XP0", "XP1", 1001}};
    REQUIRE_THROWS_WITH(CellModel(kit(), toy("toy_inv2"), r), ContainsSubstring("grid"));
    r.apart.clear();
    r.max_blocked = 0;
    REQUIRE_THROWS_WITH(CellModel(kit(), toy("toy_inv2"), r), ContainsSubstring("blocked"));
}

TEST_CASE("a transmission gate with its select inverter routes with a strap on its output")
{
    Recipe r = one_stage("toy_tgate", {{"XP0", "XN0"}, {"XP1", "XN1"}});
    r.metal2_nets = {"sb"};
    r.straps = {{"Y", 1}};
    CellModel model(kit(), toy("toy_tgate"), r);
    SolveReport report = model.solve();
    CHECK(report.sites == 6);
    CHECK(report.below_width.result == "unsat");
}

TEST_CASE("a clocked-inverter latch with its storage node between the cut columns routes")
{
    Recipe r = one_stage("toy_cilatch", {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"},
                                         {"XP3", "XN3"}, {"XP4", "XN4"}, {"XP5", "XN5"}});
    r.max_sites = 12;
    r.straps = {{"m", 1}};
    r.rlimit = 200000000;
    CellModel model(kit(), toy("toy_cilatch"), r);
    SolveReport report = model.solve();
    CHECK(report.sites == 8);
    CHECK(report.below_width.result == "unsat");
    CHECK(report.straps.size() == 1);
}

// listed misses

// in three sites the input's pin stretch would cross the output's bars, which run from row to
// row, so the pin corridors make the inverter a site wider than the earlier model, which has none
TEST_CASE("the earlier model's width bounds an inverter's", "[!mayfail]")
{
    Recipe r = one_stage("toy_inv", {{"XP0", "XN0"}});
    reference::CellModel old(kit(), toy("toy_inv"), r);
    CellModel model(kit(), toy("toy_inv"), r);
    CHECK(model.solve().sites <= old.solve().sites);
}

// a hand layout routes it, and the search does not within the test's limits

TEST_CASE("a transmission-gate latch routes within 12 sites", "[!mayfail]")
{
    Recipe r = one_stage("toy_latch", {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"},
                                       {"XP3", "XN3"}, {"XP4", "XN4"}, {"XP5", "XN5"}});
    r.max_sites = 12;
    r.max_blocked = 1;
    r.straps = {{"gb", 1}, {"m", 1}, {"qb", 1}, {"f", 1}, {"Q", 1}, {"D", 1}, {"G", 1}};
    r.rlimit = 200000000;
    CellModel model(kit(), toy("toy_latch"), r);
    CHECK(model.solve().sites <= 12);
}
