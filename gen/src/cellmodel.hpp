#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cell.hpp"
#include "gds.hpp"
#include "kit.hpp"
#include "model.hpp"
#include "recipe.hpp"
#include "spice.hpp"

namespace udp {

struct Check {
    int sites = 0;
    std::string kind;   // placement, routing, shrink, one-piece, straps, metal2 or contacts
    std::string result; // sat, unsat or unknown
    uint64_t rlimit_count = 0;
    int core = 0;       // placement literals in the unsat core of a routing check, after shrinking
    int core_raw = 0;   // as z3 gave it
    int shrink_checks = 0;
    uint64_t shrink_rlimit_count = 0;
    double seconds = 0, shrink_seconds = 0;
};

// what one kind of check cost at a width
struct Spent {
    int checks = 0;
    uint64_t rlimit_count = 0;
    double seconds = 0;
    void add(int count, uint64_t units, double time) { checks += count, rlimit_count += units, seconds += time; }
};

struct WidthResult {
    int sites = 0;
    std::string result;
    int blocked = 0;
    std::vector<Check> checks;
    Spent placement, routing, shrink;
    std::string spent(bool seconds) const;  // checks and resource count of each kind, seconds for the log
};

struct SolveReport {
    std::string cell;
    int lower_bound = 0;
    int placement_sites = 0;              // least width of the placement model alone
    int max_sites = 0;
    int max_blocked = 0;
    int sites = 0;
    std::vector<WidthResult> widths; // every width tried, in order
    WidthResult at_width, below_width;
    std::vector<Check> lowering;          // checks that lowered straps, Metal2 nets and short runs
    std::vector<std::string> metal2_nets;
    std::vector<std::string> straps;      // net, x and tracks of each strap
    std::vector<std::string> short_runs;  // net, finger side and contacts of each short run
    std::map<std::string, int> size;
    std::vector<std::string> freedoms;
    std::vector<std::string> order;
    int blocked_total() const;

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

CellView draw(const Model& model, const z3::model& solution);
CellView draw_grid(const Model& model, const z3::model& solution);

class CellModel {
public:
    CellModel(const Kit& kit, const Subckt& schematic, const Recipe& recipe);
    ~CellModel();

    // two-level search: least width with its proof one site less
    SolveReport solve();
    CellView view() const;

    // for tests
    void set_implied(Implied implied);
    void set_max_blocked(int count);
    int lower_bound() const;
    Check check_width(int sites, uint64_t rlimit, bool implied);        // one-piece model at a width
    WidthResult check_two_level(int sites);                            // placement and routing at a width
    int least_width_one_piece();
    int least_width_two_level();
    std::vector<Placement> placements(int sites, int count);           // from the placement model alone
    Check check_placement(int sites, const Placement& placement, bool one_piece);

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

std::string lef_text(const CellView& view, const std::string& cell, const std::string& generator_line);

}
