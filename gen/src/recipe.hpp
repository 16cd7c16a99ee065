#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace udp {

// one gate column: a pmos finger above an nmos finger, named NAME or NAME#k for finger k
struct Column {
    std::string pmos, nmos;
};

// the gates of fingers a and b lie at least nm apart, centre to centre
struct Apart {
    std::string a, b;
    int nm = 0;
};

struct Stage {
    std::string name;
    std::vector<Column> columns;
};

struct Recipe {
    std::string cell;
    std::vector<Stage> stages;
    std::vector<std::pair<std::string, std::string>> left_of; // stage a lies left of stage b
    int max_sites = 0;                                        // width search stops here
    std::vector<std::string> metal2_nets;                     // internal nets that may take a Metal2 trunk
    std::map<std::string, int> straps;                        // vertical Metal2 straps allowed per net
    std::vector<std::string> full_nets;                       // contact runs kept full, besides outputs and supplies
    bool short_runs = true;                                   // contact runs may leave part of a diffusion bare
    std::vector<Apart> apart;
    uint64_t rlimit = 0;                                      // per solver check
    int max_blocked = 64;                                     // unroutable placements blocked per width
    bool implied = true;                                      // implied constraints and symmetry rules
    bool grid = false;                                        // routed on the grid, metal2_nets taking straps
    bool labels = true;                                       // grid connectivity by labels, else by flow
};

using RecipeMaker = std::function<Recipe()>;
std::map<std::string, RecipeMaker>& recipes();

struct RecipeRegistration {
    RecipeRegistration(const std::string& cell, RecipeMaker maker) { recipes()[cell] = std::move(maker); }
};

}
