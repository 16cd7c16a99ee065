#include <algorithm>
#include <map>

#include "cellmodel.hpp"

namespace udp {

namespace {

struct Reader {
    const Model& m;
    const z3::model& solution;
    long grid;

    long nm(const z3::expr& e) const { return solution.eval(e, true).get_numeral_int64() * grid; }
    long units(const z3::expr& e) const { return solution.eval(e, true).get_numeral_int64(); }
    bool truth(const z3::expr& e) const { return solution.eval(e, true).is_true(); }
    int net_of(const Terminal& t) const
    {
        for (size_t k = 0; k < t.nets.size(); k++)
            if (truth(t.is[k]))
                return t.nets[k];
        return -1;
    }
};

}

CellView draw(const Model& m, const z3::model& solution)
{
    const CellNetlist& cell = m.cell;
    const Rules& R = cell.rules;
    const Row& row = cell.row;
    const int n = cell.columns();
    Reader read{m, solution, R.grid};
    const long width = long(m.sites) * row.site;

    CellView v;
    v.width_nm = int(width);
    v.height_nm = row.height;
    Drawing& d = v.drawing;
    d.cell = cell.name;
    auto layer = [&](const std::string& name, const std::string& purpose = "drawing") { return cell.kit.layer(name, purpose); };
    auto box = [&](const std::string& name, long lx, long ly, long ux, long uy) {
        d.boxes.push_back({layer(name), lx, ly, ux, uy});
    };

    // row template
    box("Activ", 0, -row.tie_half, width, row.tie_half);
    box("Activ", 0, row.height - row.tie_half, width, row.height + row.tie_half);
    box("pSD", -row.psd_side, -row.psd_tie_half, width + row.psd_side, row.psd_tie_half);
    box("pSD", -row.psd_side, row.psd_bottom, width + row.psd_side, row.psd_top);
    box("NWell", -row.nwell_side, row.nwell_bottom, width + row.nwell_side, row.nwell_top);
    for (long x = row.site / 2; x < width; x += row.site) {
        box("Cont", x - R.cont / 2, -R.cont / 2, x + R.cont / 2, R.cont / 2);
        box("Cont", x - R.cont / 2, row.height - R.cont / 2, x + R.cont / 2, row.height + R.cont / 2);
    }
    d.boxes.push_back({layer("prBoundary", "boundary"), 0, 0, width, row.height});

    // columns left to right
    std::vector<int> order(n);
    for (int i = 0; i < n; i++)
        order[read.units(m.pos[i])] = i;
    std::vector<long> x(n);
    for (int i = 0; i < n; i++)
        x[i] = read.nm(m.x[i]);

    // device diffusion
    const long end = R.cont_gate + R.cont + R.cont_act;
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
            if (k == 0 || !read.truth(m.share[r][i]))
                box("Activ", x[i] - end, ly, x[i], uy);
            if (k == n - 1 || !read.truth(m.share[r][order[k + 1]])) {
                box("Activ", x[i] + R.gate, ly, x[i] + R.gate + end, uy);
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

    // metal by net
    std::map<int, std::vector<Box>> m1_by_net;
    std::vector<Box> m2, vias;
    auto metal1 = [&](int net, long lx, long ly, long ux, long uy) {
        Box b{layer("Metal1"), lx, ly, ux, uy};
        d.boxes.push_back(b);
        m1_by_net[net].push_back(b);
    };
    const long bar = R.m1_width / 2;
    const long landing_x = (R.via1 + 2 * R.via1_end) / 2;
    const long landing_y = cell.pin_height / 2;
    const long m2_half = (R.via1 + 2 * R.via1_m2) / 2;

    for (auto& t : m.terminals) {
        if (!read.truth(t.present))
            continue;
        int net = read.net_of(t);
        if (net < 0)
            throw SolveError(cell.name + ": a terminal has no net in the solution");
        long cx = read.nm(t.cx);
        long ylo = read.nm(t.ylo), yhi = read.nm(t.yhi);
        metal1(net, cx - bar, ylo, cx + bar, yhi);

        if (t.gate()) {
            long py = read.nm(t.py);
            long pad = R.cont / 2 + R.cont_poly;
            box("GatPoly", cx - pad, py - pad, cx + pad, py + pad);
            box("Cont", cx - R.cont / 2, py - R.cont / 2, cx + R.cont / 2, py + R.cont / 2);
        } else {
            // contacts spread over the diffusion under the bar
            long clo = read.nm(t.run_lo) + R.m1_end, chi = read.nm(t.run_hi) - R.m1_end;
            long count = contacts_under(R, read.nm(t.run_hi) - read.nm(t.run_lo));
            long spread = count > 1 ? (chi - clo - R.cont) / (count - 1) : 0;
            spread -= spread % R.grid;
            long start = count > 1 ? clo : (clo + chi - R.cont) / 2 / R.grid * R.grid;
            for (long k = 0; k < count; k++) {
                long y = start + k * spread;
                box("Cont", cx - R.cont / 2, y, cx + R.cont / 2, y + R.cont);
            }
        }

        if (!cell.nets[net].supply && cell.nets[net].metal2 && read.truth(m.routes.at(net).metal2)) {
            long y = cell.tracks[read.units(t.track)];
            metal1(net, cx - landing_x, y - landing_y, cx + landing_x, y + landing_y);
            vias.push_back({layer("Via1"), cx - R.via1 / 2, y - R.via1 / 2, cx + R.via1 / 2, y + R.via1 / 2});
            m2.push_back({layer("Metal2"), cx - landing_x, y - m2_half, cx + landing_x, y + m2_half});
        }
    }

    // straps, with a via and its Metal1 landing at each end
    const long strap_half = R.m2_width / 2, strap_end = R.via1 / 2 + R.m2_end;
    for (auto& strap : m.straps) {
        if (!read.truth(strap.used))
            continue;
        long x = read.nm(strap.x);
        long lo = cell.tracks[read.units(strap.lo)], hi = cell.tracks[read.units(strap.hi)];
        m2.push_back({layer("Metal2"), x - strap_half, lo - strap_end, x + strap_half, hi + strap_end});
        for (long y : {lo, hi}) {
            metal1(strap.net, x - landing_x, y - landing_y, x + landing_x, y + landing_y);
            vias.push_back({layer("Via1"), x - R.via1 / 2, y - R.via1 / 2, x + R.via1 / 2, y + R.via1 / 2});
        }
    }

    // poly lines, cut between the rows where a column's gates differ
    const long line_low = cell.nbase - R.endcap, line_high = cell.ptop + R.endcap;
    for (int i = 0; i < n; i++) {
        if (cell.gate_parts(i).size() == 1) {
            box("GatPoly", x[i], line_low, x[i] + R.gate, line_high);
        } else {
            box("GatPoly", x[i], read.nm(m.preach[i]), x[i] + R.gate, line_high);
            box("GatPoly", x[i], line_low, x[i] + R.gate, read.nm(m.nreach[i]));
        }
    }
    for (auto& b : m.bars) {
        if (!read.truth(b.on))
            continue;
        long y = read.nm(b.y);
        box("GatPoly", x[b.left], y - R.gate / 2, x[b.right] + R.gate, y + R.gate / 2);
    }

    // trunks
    std::map<int, std::pair<long, long>> label_at;
    for (auto& [net, route] : m.routes) {
        long half = route.height * R.grid;
        long root = read.units(route.root);
        for (size_t t = 0; t < route.m1.size(); t++) {
            if (!read.truth(route.m1[t].used))
                continue;
            long lx = read.nm(route.m1[t].lx), ux = read.nm(route.m1[t].ux), y = cell.tracks[t];
            metal1(net, lx, y - half, ux, y + half);
            if (long(t) == root)
                label_at[net] = {(lx + ux) / 2 / R.grid * R.grid, y};
        }
        for (size_t t = 0; t < route.m2.size(); t++) {
            if (!read.truth(route.m2[t].used))
                continue;
            long y = cell.tracks[t];
            m2.push_back({layer("Metal2"), read.nm(route.m2[t].lx), y - m2_half, read.nm(route.m2[t].ux), y + m2_half});
        }
    }
    for (auto& b : m2) {
        d.boxes.push_back(b);
        v.obstructions.push_back({"Metal2", b});
    }
    for (auto& b : vias) {
        d.boxes.push_back(b);
        v.obstructions.push_back({"Via1", b});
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
                    bool flip = read.truth(m.flip[r][column]);
                    return right_side != flip ? f.source : f.drain;
                };
                if (left >= 0 && right >= 0 && read.truth(m.share[r][right])) {
                    if (net_at(left, true) == net)
                        area += (x[right] - x[left] - R.gate) * 1e-3 *
                                std::min(cell.width_of(r, left), cell.width_of(r, right)) * 1e-3;
                    continue;
                }
                if (left >= 0 && net_at(left, true) == net)
                    area += end * 1e-3 * cell.width_of(r, left) * 1e-3;
                if (right >= 0 && net_at(right, false) == net)
                    area += end * 1e-3 * cell.width_of(r, right) * 1e-3;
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
        for (auto b : m1_by_net[int(i)]) {
            b.layer = pin;
            p.boxes.push_back(b);
            d.boxes.push_back(b);
        }
        auto at = label_at.find(int(i));
        if (at == label_at.end())
            throw SolveError(cell.name + ": pin " + net.name + " has no root trunk");
        d.labels.push_back({text, at->second.first, at->second.second, net.name});
        v.pins.push_back(p);
    }
    for (int supply : {cell.vdd, cell.vss}) {
        PinShape p;
        p.net = cell.nets[supply].name;
        p.direction = "INOUT";
        long y = supply == cell.vdd ? row.height : 0;
        metal1(supply, 0, y - row.rail / 2, width, y + row.rail / 2);
        for (auto b : m1_by_net[supply]) {
            b.layer = pin;
            p.boxes.push_back(b);
        }
        d.boxes.push_back({pin, 0, y - row.rail / 2, width, y + row.rail / 2});
        d.labels.push_back({text, width / 2, y, p.net});
        v.pins.push_back(p);
    }
    for (auto& [net, boxes] : m1_by_net)
        if (!cell.nets[net].pin && !cell.nets[net].supply)
            for (auto& b : boxes)
                v.obstructions.push_back({"Metal1", b});
    return v;
}

}
