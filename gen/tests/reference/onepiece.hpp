#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cell.hpp"
#include "kit.hpp"
#include "recipe.hpp"
#include "spice.hpp"

// the one-piece model that first solved udpix_ebufn_2, kept as a reference for
// least widths on toy cells
namespace udp::reference {

struct Check {
    int sites = 0;
    std::string result;
    uint64_t rlimit_count = 0;
};

struct SolveReport {
    std::string cell;
    int lower_bound = 0;
    int max_sites = 0;
    int sites = 0;
    std::vector<Check> checks;
    Check at_width, below_width;
    std::vector<Check> metal2_checks;
    int metal2_used = 0;
    std::vector<std::string> metal2_nets;
    std::map<std::string, int> size;
    std::vector<std::string> freedoms;
    std::vector<std::string> order;
};

class CellModel {
public:
    CellModel(const Kit& kit, const Subckt& schematic, const Recipe& recipe);
    ~CellModel();

    SolveReport solve();
    Check check_width(int sites, uint64_t rlimit, bool implied);

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

}
