#include <chrono>
#include <iostream>
#include <optional>
#include <stdexcept>
#include <string>

#include <catch2/catch_test_macros.hpp>

#include "cellmodel.hpp"
#include "kit.hpp"
#include "kit_fixture.hpp"
#include "scratch.hpp"
#include "spice.hpp"

using namespace udp;

namespace {

const Kit& kit() { return test_kit(); }

int devices(const Subckt& s) { return int(s.devices.size()); }

// solves one scratch cell and prints its counts, or the limit that stopped it
std::optional<SolveReport> solve_scratch(const std::string& cell, int max_blocked)
{
    Subckt schematic = toy_cell(cell);
    Recipe recipe = scratch_recipe(cell);
    recipe.max_blocked = max_blocked;
    CellModel model(kit(), schematic, recipe);
    auto start = std::chrono::steady_clock::now();
    std::cout << cell << ": " << devices(schematic) << " devices, "
              << CellNetlist(kit(), schematic, recipe).columns() << " columns, limit " << max_blocked << " blocked\n";
    try {
        SolveReport report = model.solve();
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << cell << ": " << report.sites << " sites, placement alone " << report.placement_sites
                  << ", blocked " << report.below_width.blocked << " at " << report.below_width.sites << " and "
                  << report.at_width.blocked << " at " << report.sites << ", " << seconds << " s\n";
        return report;
    } catch (const SolveError& e) {
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << cell << ": stopped after " << seconds << " s: " << e.what() << "\n";
        return std::nullopt;
    }
}

int placement_width(const std::string& cell, Implied implied)
{
    CellModel model(kit(), toy_cell(cell), scratch_recipe(cell));
    model.set_implied(implied);
    for (int sites = model.lower_bound(); sites <= scratch_recipe(cell).max_sites; sites++)
        if (!model.placements(sites, 1).empty())
            return sites;
    return 0;
}

}

TEST_CASE("a scratch cell that has no recipe is an error")
{
    CHECK_THROWS_AS(scratch_recipe("scratch_flop"), std::invalid_argument);
}

TEST_CASE("the scratch latch routes with its proof at W - 1")
{
    auto report = solve_scratch("scratch_latch", scratch_recipe("scratch_latch").max_blocked);
    REQUIRE(report);
    CHECK(report->below_width.result == "unsat");
    CHECK(report->sites == report->placement_sites);
}

TEST_CASE("the gap sum and the neighbour rule keep the placement model's width of the scratch cells")
{
    Implied without_neighbours;
    without_neighbours.neighbours = false;
    for (auto& cell : scratch_cells()) {
        INFO(cell);
        int width = placement_width(cell, Implied{});
        CHECK(width > 0);
        CHECK(placement_width(cell, without_neighbours) == width);
    }

    // the x rules alone take minutes past 14 sites, so the gap sum is left out on the latch only here
    Implied without_gaps;
    without_gaps.gaps = false;
    CHECK(placement_width("scratch_latch", without_gaps) == placement_width("scratch_latch", Implied{}));
}

// one test a rule, so that ctest runs the solves side by side
TEST_CASE("the scratch latch keeps its least width without the gap sum")
{
    Implied without;
    without.gaps = false;
    keeps_least_width("scratch_latch", scratch_recipe("scratch_latch"), {{"all", Implied{}}, {"without gaps", without}});
}

TEST_CASE("the scratch latch keeps its least width without the neighbour rule")
{
    Implied without;
    without.neighbours = false;
    keeps_least_width("scratch_latch", scratch_recipe("scratch_latch"),
                      {{"all", Implied{}}, {"without neighbours", without}});
}

// the README's table, with 20 blocked placements at most; run by tag, as they take up to half an hour
TEST_CASE("the scratch latch with twenty blocked placements", "[.][scratch]") { solve_scratch("scratch_latch", 20); }
TEST_CASE("the scratch DICE latch with twenty blocked placements", "[.][scratch]") { solve_scratch("scratch_dice", 20); }
TEST_CASE("the scratch toggle flip-flop with twenty blocked placements", "[.][scratch]") { solve_scratch("scratch_tff", 20); }

// listed misses: at flip-flop size a routing check takes seconds to a minute, and cores
// shrunk within their budget keep 20 to 50 literals, so few placements go per block

TEST_CASE("the scratch DICE latch routes within one blocked placement", "[!mayfail]")
{
    auto report = solve_scratch("scratch_dice", 1);
    REQUIRE(report);
    CHECK(report->below_width.result == "unsat");
}

TEST_CASE("the scratch toggle flip-flop routes within one blocked placement", "[!mayfail]")
{
    auto report = solve_scratch("scratch_tff", 1);
    REQUIRE(report);
    CHECK(report->below_width.result == "unsat");
}
