#include "sheet.hpp"

#include <algorithm>

namespace udp {

Sheet::Sheet(const Model& model, const z3::model& solution_)
    : m(model), cell(model.cell), R(model.cell.rules), row(model.cell.row), solution(solution_)
{
    const int n = cell.columns();
    width = long(m.sites) * row.site;
    view.width_nm = int(width);
    view.height_nm = row.height;
    view.drawing.cell = cell.name;

    // row template
    box("Activ", 0, -row.tie_half, width, row.tie_half);
    box("Activ", 0, row.height - row.tie_half, width, row.height + row.tie_half);
    box("pSD", -row.psd_side, -row.psd_tie_half, width + row.psd_side, row.psd_tie_half);
    box("pSD", -row.psd_side, row.psd_bottom, width + row.psd_side, row.psd_top);
    box("NWell", -row.nwell_side, row.nwell_bottom, width + row.nwell_side, row.nwell_top);
    for (long at = row.site / 2; at < width; at += row.site) {
        box("Cont", at - R.cont / 2, -R.cont / 2, at + R.cont / 2, R.cont / 2);
        box("Cont", at - R.cont / 2, row.height - R.cont / 2, at + R.cont / 2, row.height + R.cont / 2);
    }
    view.drawing.boxes.push_back({layer("prBoundary", "boundary"), 0, 0, width, row.height});

    // columns left to right
    order.assign(n, 0);
    for (int i = 0; i < n; i++)
        order[units(m.pos[i])] = i;
    x.assign(n, 0);
    for (int i = 0; i < n; i++)
        x[i] = nm(m.x[i]);
}

void Sheet::box(const std::string& name, long lx, long ly, long ux, long uy)
{
    view.drawing.boxes.push_back({layer(name), lx, ly, ux, uy});
}

void Sheet::metal1(int net, long lx, long ly, long ux, long uy)
{
    Box b{layer("Metal1"), lx, ly, ux, uy};
    view.drawing.boxes.push_back(b);
    metal1_by_net[net].push_back(b);
}

void Sheet::diffusion(const Ends& ends)
{
    const int n = cell.columns();
    for (int r = 0; r < 2; r++) {
        auto span = [&](long height) {
            return r == NROW ? std::pair<long, long>{cell.nbase, cell.nbase + height}
                             : std::pair<long, long>{cell.ptop - height, cell.ptop};
        };
        for (int k = 0; k < n; k++) {
            int i = order[k];
            long w = cell.width_of(r, i);
            auto [ly, uy] = span(w);
            box("Activ", x[i], ly, x[i] + R.gate, uy);
            if (k == 0 || !truth(m.share[r][i]))
                box("Activ", ends(i).first, ly, x[i], uy);
            if (k == n - 1 || !truth(m.share[r][order[k + 1]])) {
                box("Activ", x[i] + R.gate, ly, ends(i).second, uy);
            } else {
                // the wider side steps back from the narrower gate's end cap
                int j = order[k + 1];
                long wj = cell.width_of(r, j);
                auto [nly, nuy] = span(std::min(w, wj));
                box("Activ", x[i] + R.gate, nly, x[j], nuy);
                if (w != wj) {
                    auto [wly, wuy] = span(std::max(w, wj));
                    if (w > wj)
                        box("Activ", x[i] + R.gate, wly, x[j] - R.poly_act, wuy);
                    else
                        box("Activ", x[i] + R.gate + R.poly_act, wly, x[j], wuy);
                }
            }
        }
    }
}

// poly lines, cut between the rows where a column's gates differ
void Sheet::gate_lines()
{
    const long line_low = cell.nbase - R.endcap, line_high = cell.ptop + R.endcap;
    for (int i = 0; i < cell.columns(); i++) {
        if (cell.gate_parts(i).size() == 1) {
            box("GatPoly", x[i], line_low, x[i] + R.gate, line_high);
        } else {
            box("GatPoly", x[i], nm(m.preach[i]), x[i] + R.gate, line_high);
            box("GatPoly", x[i], line_low, x[i] + R.gate, nm(m.nreach[i]));
        }
    }
}

CellView Sheet::finish(const Ends& ends)
{
    const int n = cell.columns();
    Drawing& d = view.drawing;
    for (auto& b : metal2) {
        d.boxes.push_back(b);
        view.obstructions.push_back({"Metal2", b});
    }
    for (auto& b : vias) {
        d.boxes.push_back(b);
        view.obstructions.push_back({"Via1", b});
    }

    // pins and antenna areas
    auto gate_area = [&](int net) {
        double area = 0;
        for (auto& f : cell.fingers)
            if (f.gate == net)
                area += f.width * 1e-3 * f.length * 1e-3;
        return area;
    };
    auto diff_area = [&](int net) {
        double area = 0;
        for (int r = 0; r < 2; r++) {
            for (int k = 0; k <= n; k++) {
                int left = k > 0 ? order[k - 1] : -1, right = k < n ? order[k] : -1;
                auto net_at = [&](int column, bool right_side) {
                    const Finger& f = cell.at(r, column);
                    bool flip = truth(m.flip[r][column]);
                    return right_side != flip ? f.source : f.drain;
                };
                if (left >= 0 && right >= 0 && truth(m.share[r][right])) {
                    if (net_at(left, true) == net)
                        area += (x[right] - x[left] - R.gate) * 1e-3 *
                                std::min(cell.width_of(r, left), cell.width_of(r, right)) * 1e-3;
                    continue;
                }
                if (left >= 0 && net_at(left, true) == net)
                    area += (ends(left).second - x[left] - R.gate) * 1e-3 * cell.width_of(r, left) * 1e-3;
                if (right >= 0 && net_at(right, false) == net)
                    area += (x[right] - ends(right).first) * 1e-3 * cell.width_of(r, right) * 1e-3;
            }
        }
        return area;
    };
    LayerKey pin = layer("Metal1", "pin"), text = layer("Metal1", "text");
    for (size_t i = 0; i < cell.nets.size(); i++) {
        const Net& net = cell.nets[i];
        if (!net.pin)
            continue;
        PinShape p;
        p.net = net.name;
        p.direction = net.diffusions > 0 ? "OUTPUT" : "INPUT";
        p.gate_area_um2 = gate_area(int(i));
        p.diff_area_um2 = diff_area(int(i));
        for (auto b : metal1_by_net[int(i)]) {
            b.layer = pin;
            p.boxes.push_back(b);
            d.boxes.push_back(b);
        }
        auto at = label_at.find(int(i));
        if (at == label_at.end())
            throw SolveError(cell.name + ": pin " + net.name + " has no place for its label");
        d.labels.push_back({text, at->second.first, at->second.second, net.name});
        view.pins.push_back(p);
    }
    for (int supply : {cell.vdd, cell.vss}) {
        PinShape p;
        p.net = cell.nets[supply].name;
        p.direction = "INOUT";
        long y = supply == cell.vdd ? row.height : 0;
        metal1(supply, 0, y - row.rail / 2, width, y + row.rail / 2);
        for (auto b : metal1_by_net[supply]) {
            b.layer = pin;
            p.boxes.push_back(b);
        }
        d.boxes.push_back({pin, 0, y - row.rail / 2, width, y + row.rail / 2});
        d.labels.push_back({text, width / 2, y, p.net});
        view.pins.push_back(p);
    }
    for (auto& [net, boxes] : metal1_by_net)
        if (!cell.nets[net].pin && !cell.nets[net].supply)
            for (auto& b : boxes)
                view.obstructions.push_back({"Metal1", b});
    return view;
}

}
