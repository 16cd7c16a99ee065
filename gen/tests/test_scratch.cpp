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

// the scratch recipe on the routing grid, its strapped nets taking straps there
Recipe on_grid(const std::string& cell, int max_blocked)
{
    Recipe recipe = scratch_recipe(cell);
    recipe.grid = true;
    for (auto& [net, count] : recipe.straps)
        recipe.metal2_nets.push_back(net);
    recipe.straps.clear();
    recipe.max_blocked = max_blocked;
    return recipe;
}

// solves one scratch cell on the grid and prints its counts, or the limit that stopped it; each check
// goes to the log as the solve runs
void solve_on_grid(const std::string& cell, int max_blocked)
{
    Recipe recipe = on_grid(cell, max_blocked);
    CellModel model(kit(), toy_cell(cell), recipe);
    auto start = std::chrono::steady_clock::now();
    std::cout << cell << " on the grid: limit " << max_blocked << " blocked, " << recipe.rlimit << " units a check\n";
    try {
        SolveReport report = model.solve();
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << cell << " on the grid: " << report.sites << " sites, placement alone " << report.placement_sites
                  << ", blocked " << report.below_width.blocked << " at " << report.below_width.sites << ", "
                  << seconds << " s\n";
    } catch (const SolveError& e) {
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << cell << " on the grid: stopped after " << seconds << " s: " << e.what() << "\n";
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

// the README's table on the routing grid, run by tag: the whole search, and the first placement of
// the placement model at its least width checked alone at increasing widths
TEST_CASE("the scratch latch on the grid with twenty blocked placements", "[.][scratch-grid]") { solve_on_grid("scratch_latch", 20); }
TEST_CASE("the scratch DICE latch on the grid with twenty blocked placements", "[.][scratch-grid]") { solve_on_grid("scratch_dice", 20); }
TEST_CASE("the scratch toggle flip-flop on the grid with twenty blocked placements", "[.][scratch-grid]") { solve_on_grid("scratch_tff", 20); }

TEST_CASE("one placement of the scratch toggle flip-flop on the grid", "[.][scratch-grid]")
{
    Recipe recipe = on_grid("scratch_tff", 20);
    CellModel model(kit(), toy_cell("scratch_tff"), recipe);
    int least = placement_width("scratch_tff", Implied{});
    REQUIRE(least > 0);
    Placement first = model.placements(least, 1).at(0);
    for (int sites = least; sites <= least + 4; sites++) {
        auto start = std::chrono::steady_clock::now();
        std::string outcome;
        bool routed = false;
        try {
            Check check = model.check_placement(sites, first, false);
            outcome = check.result + ", " + std::to_string(check.rlimit_count) + " units";
            routed = check.result == "sat";
        } catch (const SolveError& e) {
            outcome = e.what();
        }
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << "scratch_tff on the grid, placement 1 of " << least << " sites, at " << sites << " sites: "
                  << outcome << ", " << seconds << " s\n";
        if (routed)
            break;
    }
}

// placements of the toggle flip-flop at its least width on the grid, with and without the contact-line bound
TEST_CASE("placements of the scratch toggle flip-flop on the grid with and without the contact-line bound", "[.][scratch-grid]")
{
    for (bool lines : {true, false}) {
        CellModel model(kit(), toy_cell("scratch_tff"), on_grid("scratch_tff", 20));
        Implied implied;
        implied.lines = lines;
        model.set_implied(implied);
        auto start = std::chrono::steady_clock::now();
        size_t count = model.placements(18, 5000).size();
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << "scratch_tff on the grid at 18 sites, contact-line bound " << (lines ? "on" : "off") << ": "
                  << count << " placements, " << seconds << " s\n";
    }
}
