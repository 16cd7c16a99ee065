#include <algorithm>
#include <cstdlib>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cellmodel.hpp"
#include "kit.hpp"
#include "kit_fixture.hpp"
#include "spice.hpp"

using namespace udp;
using Catch::Matchers::ContainsSubstring;

namespace {

const Kit& kit() { return test_kit(); }

Subckt toy(const std::string& cell) { return toy_cell(cell); }

// the end of a row holds the side spacing, one contact and its gate spacing
long edge_nm()
{
    return kit().rule_nm("Act_b") + kit().rule_nm("Cnt_c") + kit().rule_nm("Cnt_a") + kit().rule_nm("Cnt_f");
}

int sites_for(long nm) { return int((nm + 479) / 480); }

}

// the input's pin stretch (one site and a Via1 landing) lies left of the output
// bars, which run from row to row, with M1.b on both sides
TEST_CASE("an inverter takes its hand-computed width, and one site less is unsat")
{
    long stretch = 480 + kit().rule_nm("V1_a") + 2 * kit().rule_nm("V1_c1");
    long bar_left = kit().rule_nm("Gat_a") + kit().rule_nm("Cnt_f") + kit().rule_nm("Cnt_a") / 2 - kit().rule_nm("M1_a") / 2;
    long gate = std::max(edge_nm(), 2 * kit().rule_nm("M1_b") + stretch - bar_left);
    long least = gate + kit().rule_nm("Gat_a") + edge_nm();
    REQUIRE(stretch == 770);
    REQUIRE(least == 1570);
    CellModel model(kit(), toy("toy_inv"), one_stage("toy_inv", {{"XP0", "XN0"}}));
    SolveReport report = model.solve();
    CHECK(report.sites == sites_for(least));
    CHECK(report.at_width.result == "sat");
    CHECK(report.below_width.sites == report.sites - 1);
    CHECK(report.below_width.result == "unsat");
}

TEST_CASE("two inverters share the supply diffusion, by hand 1740 nm")
{
    long contacted = 2 * kit().rule_nm("Cnt_f") + kit().rule_nm("Cnt_a");
    long least = 2 * edge_nm() + 2 * kit().rule_nm("Gat_a") + contacted;
    REQUIRE(least == 1740);
    CellModel model(kit(), toy("toy_inv2"), one_stage("toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}}));
    SolveReport report = model.solve();
    CHECK(report.sites == sites_for(least));
    CHECK(report.below_width.result == "unsat");
}

TEST_CASE("two fingers of one gate share the supply diffusion, by hand 1740 nm")
{
    CellModel model(kit(), toy("toy_inv_x2"), one_stage("toy_inv_x2", {{"XP0#0", "XN0#0"}, {"XP0#1", "XN0#1"}}));
    SolveReport report = model.solve();
    CHECK(report.sites == sites_for(1740));
    CHECK(report.below_width.result == "unsat");
}

TEST_CASE("implied constraints do not change the least width")
{
    for (bool implied : {true, false}) {
        INFO("implied " << implied);
        CellModel inv2(kit(), toy("toy_inv2"), one_stage("toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}}, implied));
        CHECK(inv2.solve().sites == 4);
        CellModel nand(kit(), toy("toy_nand2"), one_stage("toy_nand2", {{"XP0", "XN0"}, {"XP1", "XN1"}}, implied));
        CHECK(nand.solve().sites == 4);
        CellModel x2(kit(), toy("toy_inv_x2"), one_stage("toy_inv_x2", {{"XP0#0", "XN0#0"}, {"XP0#1", "XN0#1"}}, implied));
        CHECK(x2.solve().sites == 4);
    }
}

TEST_CASE("a solver that runs out of resource count is an error, never a width")
{
    Recipe r = one_stage("toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}});
    r.rlimit = 2000;
    CellModel model(kit(), toy("toy_inv2"), r);
    REQUIRE_THROWS_WITH(model.solve(), ContainsSubstring("unknown"));

    CellModel direct(kit(), toy("toy_inv2"), r);
    CHECK(direct.check_width(4, 2000, true).result == "unknown");
}

TEST_CASE("no feasible width up to the recipe's bound is an error")
{
    Recipe r = one_stage("toy_inv2", {{"XP0", "XN0"}, {"XP1", "XN1"}});
    r.max_sites = 3;
    CellModel model(kit(), toy("toy_inv2"), r);
    REQUIRE_THROWS_WITH(model.solve(), ContainsSubstring("above the recipe's bound") || ContainsSubstring("no feasible width"));
}

TEST_CASE("bad input stops the generator with a message that names it")
{
    CHECK_THROWS_AS(toy("garbled"), SpiceError);
    REQUIRE_THROWS_WITH(CellModel(kit(), toy("wide_nmos"), one_stage("wide_nmos", {{"XP0", "XN0"}})),
                        ContainsSubstring("XN0"));
    REQUIRE_THROWS_WITH(CellModel(kit(), toy("toy_inv"), one_stage("toy_inv", {{"XP0", "XN9"}})),
                        ContainsSubstring("XN9"));
    REQUIRE_THROWS_WITH(CellModel(kit(), toy("toy_inv"), one_stage("toy_inv", {})), ContainsSubstring("leaves out"));
    Recipe no_bound = one_stage("toy_inv", {{"XP0", "XN0"}});
    no_bound.max_sites = 0;
    REQUIRE_THROWS_WITH(CellModel(kit(), toy("toy_inv"), no_bound), ContainsSubstring("upper bound"));
}

TEST_CASE("a rule or kit that is not there fails by name")
{
    REQUIRE_THROWS_WITH(kit().rule_nm("Gat_zz"), ContainsSubstring("Gat_zz"));
    REQUIRE_THROWS_WITH(Kit::load(pdk_root(), "nokit"),
                        ContainsSubstring("nokit"));
}

TEST_CASE("the drawn row follows the kit's outlines")
{
    CellModel model(kit(), toy("toy_inv"), one_stage("toy_inv", {{"XP0", "XN0"}}));
    model.solve();
    CellView view = model.view();
    const long width = view.width_nm;
    auto find = [&](const std::string& layer, long ly, long uy) {
        LayerKey key = kit().layer(layer);
        for (auto& b : view.drawing.boxes)
            if (b.layer == key && b.ly == ly && b.uy == uy)
                return b;
        FAIL("no " << layer << " box from " << ly << " to " << uy);
        return Box{};
    };
    Box nwell = find("NWell", 1750, 4170);
    CHECK(nwell.lx == -240);
    CHECK(nwell.ux == width + 240);
    Box psd = find("pSD", 1760, 3600);
    CHECK(psd.lx == -70);
    CHECK(psd.ux == width + 70);
    find("pSD", -180, 180);
    Box vss = find("Metal1", -220, 220);
    CHECK(vss.ux == width);
    find("Metal1", 3560, 4000);

    // device diffusion keeps NW.d and NW.c from the well edge
    for (auto& b : view.drawing.boxes) {
        if (!(b.layer == kit().layer("Activ")) || b.uy <= 160 || b.ly >= 3620)
            continue;
        bool nmos = b.uy <= 1750;
        if (nmos)
            CHECK(b.uy <= 1750 - kit().rule_nm("NW_d"));
        else
            CHECK(b.ly >= 1750 + kit().rule_nm("NW_c"));
    }
}

TEST_CASE("the LEF antenna areas of an inverter match a hand calculation")
{
    CellModel model(kit(), toy("toy_inv"), one_stage("toy_inv", {{"XP0", "XN0"}}));
    model.solve();
    std::string lef = lef_text(model.view(), "toy_inv", "test");

    // gate: (0.84 + 0.55) um wide, 0.13 um long
    CHECK_THAT(lef, ContainsSubstring("ANTENNAGATEAREA 0.1807 LAYER Metal1"));

    // drain: one end diffusion a row, 0.34 um long, by 0.84 and 0.55 um
    CHECK_THAT(lef, ContainsSubstring("ANTENNADIFFAREA 0.4726 LAYER Metal1"));
    CHECK_THAT(lef, ContainsSubstring("SIZE 1.92 BY 3.78"));
}
