#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "recipe.hpp"

// scratch sequential cells of tests/cases/gen that measure the solve at flip-flop size, each
// with the resource limit of udpix_ebufn_2 and at most 200 blocked placements a width
inline udp::Recipe scratch_recipe(const std::string& cell)
{
    udp::Recipe r;
    r.cell = cell;
    r.rlimit = 200000000;
    r.max_blocked = 200;
    if (cell == "scratch_latch") {
        r.stages = {{"clock", {{"XP0", "XN0"}}},
                    {"input", {{"XP1", "XN1"}, {"XP2", "XN2"}}},
                    {"hold", {{"XP3", "XN3"}, {"XP4", "XN4"}, {"XP5", "XN5"}, {"XP6", "XN6"}}},
                    {"out", {{"XP7", "XN7"}}}};
        r.left_of = {{"input", "hold"}, {"hold", "out"}};
        r.straps = {{"gb", 1}, {"G", 1}, {"m", 1}, {"x", 1}};
        r.max_sites = 24;
    } else if (cell == "scratch_dice") {
        r.stages = {{"buffers", {{"XP0", "XN0"}, {"XP1", "XN1"}}},
                    {"cell", {{"XP3", "XN5"}, {"XP4", "XN2"}, {"XP5", "XN3"}, {"XP2", "XN4"},
                              {"XP6", "XN6"}, {"XP7", "XN7"}, {"XP8", "XN8"}, {"XP9", "XN9"}}}};
        r.left_of = {{"buffers", "cell"}};
        r.straps = {{"gb", 1}, {"G", 1}, {"D", 1}, {"db", 1}, {"Q", 1}, {"x2", 1}, {"x3", 1}, {"x4", 1}};
        r.max_sites = 30;
    } else if (cell == "scratch_tff") {
        r.stages = {{"buffers", {{"XP0", "XN0"}, {"XP1", "XN1"}}},
                    {"master", {{"XP2", "XN2"}, {"XP3", "XN3"}, {"XP4", "XN4"}, {"XP5", "XN5"}, {"XP6", "XN6"}}},
                    {"slave", {{"XP7", "XN7"}, {"XP8", "XN8"}, {"XP9", "XN9"}, {"XP10", "XN10"}, {"XP11", "XN11"}}},
                    {"out", {{"XP12", "XN12"}}}};
        r.left_of = {{"master", "slave"}, {"slave", "out"}};
        r.straps = {{"cb", 1}, {"CLK", 1}, {"r", 1}, {"Q", 1}, {"mq", 1}, {"Q_N", 1}, {"m1", 1}, {"s1", 1}};
        r.max_sites = 36;
    } else {
        throw std::invalid_argument("no scratch recipe for " + cell);
    }
    return r;
}

inline const std::vector<std::string>& scratch_cells()
{
    static const std::vector<std::string> cells = {"scratch_latch", "scratch_dice", "scratch_tff"};
    return cells;
}
