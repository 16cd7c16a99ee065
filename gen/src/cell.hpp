#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit.hpp"
#include "recipe.hpp"
#include "spice.hpp"

namespace udp {

struct SolveError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum RowSide { PROW = 0, NROW = 1 };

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

// kit rule values, nm
struct Rules {
    int grid = 0;
    int gate = 0, cont = 0, cont_space = 0, cont_act = 0, cont_gate = 0, cont_poly = 0, cont_poly_act = 0;
    int act_space = 0, poly_space = 0, poly_act = 0, endcap = 0;
    int m1_width = 0, m1_space = 0, m1_wide_space = 0, m1_end = 0;
    long m1_area = 0, m2_area = 0;
    int m2_width = 0, m2_space = 0, m2_end = 0;
    int via1 = 0, via1_space = 0, via1_end = 0, via1_side = 0, via1_m2 = 0;
    int nwell_nact = 0, nwell_pact = 0, psd_inside = 0, psd_tie = 0;
    int pitch = 0;

    explicit Rules(const Kit& kit);
};

struct Finger {
    std::string name;
    bool pmos = false;
    int drain = 0, gate = 0, source = 0;
    int width = 0, length = 0;
    bool drives = false;             // in a stage whose diffusion nets include a pin
};

struct Net {
    std::string name;
    bool pin = false, supply = false, metal2 = false;  // on the grid, metal2 allows straps
    bool full = false;               // every contact column keeps its whole run
    int straps = 0;
    int gates = 0, diffusions = 0;

    // a net that only joins two diffusions can stay inside shared diffusion
    bool needs_contact() const { return pin || supply || gates > 0 || diffusions != 2; }
};

// a gate part: the whole column, or the pmos or nmos half of a cut line
enum GatePart { WHOLE = 0, PPART = 1, NPART = 2 };

// schematic and recipe read into columns, with the row's fixed heights in nm
struct CellNetlist {
    const Kit& kit;
    Recipe recipe;
    Rules rules;
    Row row;
    std::string name;
    std::vector<Net> nets;
    std::map<std::string, int> net_index;
    std::vector<Finger> fingers;
    std::vector<int> finger[2];      // per column, pmos and nmos finger
    std::vector<int> column_stage;
    std::vector<int> twin_of;        // an identical earlier column, or -1
    struct ColumnsApart {
        int a = 0, b = 0, nm = 0;
    };
    std::vector<ColumnsApart> apart;
    int vdd = -1, vss = -1;
    int nbase = 0, ptop = 0, edge = 0, pad_keep = 0;
    int break_bound[2] = {0, 0};
    std::vector<int> tracks;         // y of each horizontal track
    std::vector<int> levels;         // y of each Metal1 level of the routing grid
    int pin_height = 0;              // a pin trunk holds a Via1 landing
    int pin_stretch = 0;             // pin length kept free for a block via, with its Metal2 corridor

    CellNetlist(const Kit& kit, const Subckt& schematic, const Recipe& recipe);

    int columns() const { return int(finger[PROW].size()); }
    const Finger& at(int row, int column) const { return fingers[finger[row][column]]; }
    std::vector<std::pair<GatePart, int>> gate_parts(int column) const;
    int width_of(int row, int column) const { return at(row, column).width; }
    bool holds_contact(int row, int y, int width) const;  // a contact centred at y fits a finger this wide
    int widest(int row) const;

private:
    void read_schematic(const Subckt& schematic);
    void read_recipe();
    void find_break_bounds();
    void find_twins();
    void find_tracks();
    void find_levels();
    void find_drivers();
};

}
