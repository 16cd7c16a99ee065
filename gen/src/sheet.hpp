#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cellmodel.hpp"

namespace udp {

// a layout drawn from a solved model: the row, the diffusions, the gate lines and the pins, which
// both routing models share
struct Sheet {
    Sheet(const Model& model, const z3::model& solution);

    const Model& m;
    const CellNetlist& cell;
    const Rules& R;
    const Row& row;
    const z3::model& solution;
    long width = 0;
    CellView view;
    std::vector<int> order;                         // columns left to right
    std::vector<long> x;                            // left edge of each gate, nm
    std::map<int, std::vector<Box>> metal1_by_net;
    std::map<int, std::pair<long, long>> label_at;  // each pin's label
    std::vector<Box> metal2, vias;

    long nm(const z3::expr& e) const { return solution.eval(e, true).get_numeral_int64() * R.grid; }
    long units(const z3::expr& e) const { return solution.eval(e, true).get_numeral_int64(); }
    bool truth(const z3::expr& e) const { return solution.eval(e, true).is_true(); }
    LayerKey layer(const std::string& name, const std::string& purpose = "drawing") const
    {
        return cell.kit.layer(name, purpose);
    }
    void box(const std::string& name, long lx, long ly, long ux, long uy);
    void metal1(int net, long lx, long ly, long ux, long uy);

    // left and right end of a column's diffusion where it is not shared, nm
    using Ends = std::function<std::pair<long, long>(int column)>;
    void diffusion(const Ends& ends);
    void gate_lines();
    CellView finish(const Ends& ends);              // Metal2 and Via1, pins, supplies and obstructions
};

}
