#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "gds.hpp"
#include "kit.hpp"
#include "recipe.hpp"
#include "spice.hpp"

namespace udp {

struct SolveError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// row convention shared with sg13g2_stdcell, nm
struct Row {
    int height = 3780;
    int site = 480;
    int rail = 440;
    int nwell_bottom = 1750, nwell_top = 4170, nwell_side = 240;
    int tie_half = 150;
    int psd_tie_half = 180, psd_side = 70;
    int psd_bottom = 1760, psd_top = 3600;
};

struct Check {
    int sites = 0;
    std::string result; // sat, unsat or unknown
    uint64_t rlimit_count = 0;
};

struct SolveReport {
    std::string cell;
    int lower_bound = 0;
    int max_sites = 0;
    int sites = 0;
    std::vector<Check> checks;       // every width tried, in order
    Check at_width, below_width;
    std::vector<Check> metal2_checks; // least number of Metal2 nets at the width
    int metal2_used = 0;
    std::vector<std::string> metal2_nets;
    std::map<std::string, int> size; // model size
    std::vector<std::string> freedoms;
    std::vector<std::string> order;  // columns left to right

    std::string text() const;
};

struct PinShape {
    std::string net;
    std::vector<Box> boxes; // Metal1
    std::string direction;
    double gate_area_um2 = 0, diff_area_um2 = 0;
};

struct CellView {
    Drawing drawing;
    int width_nm = 0, height_nm = 0;
    std::vector<PinShape> pins; // signal pins, then VDD and VSS
    std::vector<std::pair<std::string, Box>> obstructions; // layer name, box
};

struct Solution; // evaluated model

class CellModel {
public:
    CellModel(const Kit& kit, const Subckt& schematic, const Recipe& recipe);
    ~CellModel();

    SolveReport solve();
    CellView view() const;

    // a check of the model at a fixed width, for tests
    Check check_width(int sites, uint64_t rlimit, bool implied);

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

std::string lef_text(const CellView& view, const std::string& cell, const std::string& generator_line);

}
