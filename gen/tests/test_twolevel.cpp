#include <algorithm>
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

Recipe one_stage(const std::string& cell, std::vector<Column> columns)
{
    Recipe r;
    r.cell = cell;
    r.stages = {{"all", std::move(columns)}};
    r.max_sites = 8;
    r.rlimit = 50000000;
    return r;
}

// one stage a column, kept in the order given
Recipe in_order(const std::string& cell, const std::vector<Column>& columns, int max_sites)
{
    Recipe r;
    r.cell = cell;
    for (size_t i = 0; i < columns.size(); i++) {
        r.stages.push_back({"s" + std::to_string(i), {columns[i]}});
        if (i > 0)
            r.left_of.push_back({"s" + std::to_string(i - 1), "s" + std::to_string(i)});
    }
    r.max_sites = max_sites;
    r.rlimit = 100000000;
    return r;
}

struct Toy {
    std::string cell;
    std::vector<Column> columns;
};

const std::vector<Toy>& toys()
{
    static const std::vector<Toy> list = {
        {"toy_inv", {{"XP0", "XN0"}}},
        {"toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}}},
        {"toy_nand2", {{"XP0", "XN0"}, {"XP1", "XN1"}}},
        {"toy_inv_x2", {{"XP0#0", "XN0#0"}, {"XP0#1", "XN0#1"}}},
        {"toy_wall", {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}}},
    };
    return list;
}

const std::vector<Column> dogleg_columns = {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}, {"XP3", "XN3"}};
const std::vector<Column> wall_columns = {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}};

}

TEST_CASE("on toy cells the two-level search gives the one-piece model's least width")
{
    for (auto& t : toys()) {
        INFO(t.cell);
        reference::CellModel old(kit(), toy(t.cell), one_stage(t.cell, t.columns));
        int reference_width = old.solve().sites;

        CellModel two(kit(), toy(t.cell), one_stage(t.cell, t.columns));
        SolveReport report = two.solve();
        CHECK(report.sites == reference_width);
        CHECK(report.below_width.result == "unsat");

        CellModel one(kit(), toy(t.cell), one_stage(t.cell, t.columns));
        CHECK(one.least_width_one_piece() == reference_width);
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
    CHECK(sat > 0);
    CHECK(unsat > 0);
}

TEST_CASE("each implied constraint and symmetry rule keeps the least width")
{
    std::vector<std::pair<std::string, Implied>> cases;
    cases.push_back({"all", Implied::all(true)});
    cases.push_back({"none", Implied::all(false)});
    for (int k = 0; k < 5; k++) {
        Implied one = Implied::all(true);
        bool* flags[] = {&one.breaks, &one.mirror, &one.twins, &one.tracks, &one.order};
        *flags[k] = false;
        cases.push_back({"without " + std::to_string(k), one});
    }
    for (auto& t : toys()) {
        if (t.cell == "toy_wall")
            continue;
        CellModel base(kit(), toy(t.cell), one_stage(t.cell, t.columns));
        int width = base.least_width_two_level();
        for (auto& [name, implied] : cases) {
            INFO(t.cell << " " << name);
            CellModel model(kit(), toy(t.cell), one_stage(t.cell, t.columns));
            model.set_implied(implied);
            CHECK(model.least_width_two_level() == width);
        }
    }
    CellModel dogleg(kit(), toy("toy_dogleg"), in_order("toy_dogleg", dogleg_columns, 12));
    int width = dogleg.least_width_two_level();
    for (auto& [name, implied] : cases) {
        INFO("toy_dogleg " << name);
        CellModel model(kit(), toy("toy_dogleg"), in_order("toy_dogleg", dogleg_columns, 12));
        model.set_implied(implied);
        CHECK(model.least_width_two_level() == width);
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

// listed misses: a hand layout routes both, and the model does not yet

TEST_CASE("a transmission gate with its select inverter routes", "[!mayfail]")
{
    Recipe r = one_stage("toy_tgate", {{"XP0", "XN0"}, {"XP1", "XN1"}});
    r.metal2_nets = {"sb"};
    CellModel model(kit(), toy("toy_tgate"), r);
    CHECK(model.solve().sites <= 8);
}

TEST_CASE("a transmission-gate latch routes within 12 sites", "[!mayfail]")
{
    Recipe r = one_stage("toy_latch", {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"},
                                       {"XP3", "XN3"}, {"XP4", "XN4"}, {"XP5", "XN5"}});
    r.max_sites = 12;
    r.max_blocked = 4;
    r.metal2_nets = {"gb", "m", "qb", "f"};
    CellModel model(kit(), toy("toy_latch"), r);
    CHECK(model.solve().sites <= 12);
}
