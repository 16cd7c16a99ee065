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

struct Stage {
    std::string name;
    std::vector<Column> columns;
};

struct Recipe {
    std::string cell;
    std::vector<Stage> stages;
    std::vector<std::pair<std::string, std::string>> left_of; // stage a lies left of stage b
    int max_sites = 0;                                        // width search stops here
    std::vector<std::string> metal2_nets;                     // internal nets that may take Metal2
    uint64_t rlimit = 0;                                      // per solver check
    bool implied = true;                                      // break bound and mirror constraint
    bool full_contacts = true;                                // ports' diffusions take every contact that fits
};

using RecipeMaker = std::function<Recipe()>;
std::map<std::string, RecipeMaker>& recipes();

struct RecipeRegistration {
    RecipeRegistration(const std::string& cell, RecipeMaker maker) { recipes()[cell] = std::move(maker); }
};

}
