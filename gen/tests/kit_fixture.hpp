#pragma once

#include <cstdlib>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "cellmodel.hpp"
#include "kit.hpp"
#include "recipe.hpp"
#include "spice.hpp"

// the tests read the kit that PDK_ROOT names, and stop when it is not set
inline std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

inline const udp::Kit& test_kit()
{
    static udp::Kit kit = udp::Kit::load(pdk_root(), "ihp-sg13g2");
    return kit;
}

// a toy cell of tests/cases/gen, whose file and subckt share the name
inline udp::Subckt toy_cell(const std::string& cell)
{
    return udp::read_subckt(std::string(UDP_CASES_DIR) + "/gen/" + cell + ".spice", cell);
}

// a toy recipe with every column in one stage
inline udp::Recipe one_stage(const std::string& cell, std::vector<udp::Column> columns, bool implied = true)
{
    udp::Recipe r;
    r.cell = cell;
    r.stages = {{"all", std::move(columns)}};
    r.max_sites = 8;
    r.rlimit = 50000000;
    r.implied = implied;
    return r;
}

// one stage a column, kept in the order given
inline udp::Recipe in_order(const std::string& cell, const std::vector<udp::Column>& columns, int max_sites)
{
    udp::Recipe r;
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

using ImpliedCase = std::pair<std::string, udp::Implied>;

// every case finds the least width of the first
inline void keeps_least_width(const std::string& cell, const udp::Recipe& recipe, const std::vector<ImpliedCase>& cases)
{
    std::optional<int> width;
    for (auto& [name, implied] : cases) {
        INFO(cell << " " << name);
        udp::CellModel model(test_kit(), toy_cell(cell), recipe);
        model.set_implied(implied);
        int least = model.least_width_two_level();
        if (!width)
            width = least;
        CHECK(least == *width);
    }
}
