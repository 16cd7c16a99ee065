#include <algorithm>
#include <map>

#include "sheet.hpp"

namespace udp {

namespace {

int net_of(const Sheet& sheet, const Terminal& t)
{
    for (size_t k = 0; k < t.nets.size(); k++)
        if (sheet.truth(t.is[k]))
            return t.nets[k];
    return -1;
}

}

CellView draw(const Model& m, const z3::model& solution)
{
    Sheet sheet(m, solution);
    const CellNetlist& cell = m.cell;
    const Rules& R = cell.rules;
    const std::vector<long>& x = sheet.x;
    auto layer = [&](const std::string& name) { return sheet.layer(name); };
    auto box = [&](const std::string& name, long lx, long ly, long ux, long uy) { sheet.box(name, lx, ly, ux, uy); };
    auto metal1 = [&](int net, long lx, long ly, long ux, long uy) { sheet.metal1(net, lx, ly, ux, uy); };
    std::vector<Box>& m2 = sheet.metal2;
    std::vector<Box>& vias = sheet.vias;

    // device diffusion, a contact column past each end that is not shared
    const long end = R.cont_gate + R.cont + R.cont_act;
    Sheet::Ends ends = [&](int i) { return std::pair<long, long>{x[i] - end, x[i] + R.gate + end}; };
    sheet.diffusion(ends);

    // metal by net
    const long bar = R.m1_width / 2;
    const long landing_x = (R.via1 + 2 * R.via1_end) / 2;
    const long landing_y = cell.pin_height / 2;
    const long m2_half = (R.via1 + 2 * R.via1_m2) / 2;

    for (auto& t : m.terminals) {
        if (!sheet.truth(t.present))
            continue;
        int net = net_of(sheet, t);
        if (net < 0)
            throw SolveError(cell.name + ": a terminal has no net in the solution");
        long cx = sheet.nm(t.cx);
        long ylo = sheet.nm(t.ylo), yhi = sheet.nm(t.yhi);
        metal1(net, cx - bar, ylo, cx + bar, yhi);

        if (t.gate()) {
            long py = sheet.nm(t.py);
            long pad = R.cont / 2 + R.cont_poly;
            box("GatPoly", cx - pad, py - pad, cx + pad, py + pad);
            box("Cont", cx - R.cont / 2, py - R.cont / 2, cx + R.cont / 2, py + R.cont / 2);
        } else {
            // contacts spread over the diffusion under the bar
            long clo = sheet.nm(t.run_lo) + R.m1_end, chi = sheet.nm(t.run_hi) - R.m1_end;
            long count = contacts_under(R, sheet.nm(t.run_hi) - sheet.nm(t.run_lo));
            long spread = count > 1 ? (chi - clo - R.cont) / (count - 1) : 0;
            spread -= spread % R.grid;
            long start = count > 1 ? clo : (clo + chi - R.cont) / 2 / R.grid * R.grid;
            for (long k = 0; k < count; k++) {
                long y = start + k * spread;
                box("Cont", cx - R.cont / 2, y, cx + R.cont / 2, y + R.cont);
            }
        }

        if (!cell.nets[net].supply && cell.nets[net].metal2 && sheet.truth(m.routes.at(net).metal2)) {
            long y = cell.tracks[sheet.units(t.track)];
            metal1(net, cx - landing_x, y - landing_y, cx + landing_x, y + landing_y);
            vias.push_back({layer("Via1"), cx - R.via1 / 2, y - R.via1 / 2, cx + R.via1 / 2, y + R.via1 / 2});
            m2.push_back({layer("Metal2"), cx - landing_x, y - m2_half, cx + landing_x, y + m2_half});
        }
    }

    // straps, with a via and its Metal1 landing at each end
    const long strap_half = R.m2_width / 2, strap_end = R.via1 / 2 + R.m2_end;
    for (auto& strap : m.straps) {
        if (!sheet.truth(strap.used))
            continue;
        long x = sheet.nm(strap.x);
        long lo = cell.tracks[sheet.units(strap.lo)], hi = cell.tracks[sheet.units(strap.hi)];
        m2.push_back({layer("Metal2"), x - strap_half, lo - strap_end, x + strap_half, hi + strap_end});
        for (long y : {lo, hi}) {
            metal1(strap.net, x - landing_x, y - landing_y, x + landing_x, y + landing_y);
            vias.push_back({layer("Via1"), x - R.via1 / 2, y - R.via1 / 2, x + R.via1 / 2, y + R.via1 / 2});
        }
    }

    sheet.gate_lines();
    for (auto& b : m.bars) {
        if (!sheet.truth(b.on))
            continue;
        long y = sheet.nm(b.y);
        box("GatPoly", x[b.left], y - R.gate / 2, x[b.right] + R.gate, y + R.gate / 2);
    }

    // trunks
    for (auto& [net, route] : m.routes) {
        long half = route.height * R.grid;
        long root = sheet.units(route.root);
        for (size_t t = 0; t < route.m1.size(); t++) {
            if (!sheet.truth(route.m1[t].used))
                continue;
            long lx = sheet.nm(route.m1[t].lx), ux = sheet.nm(route.m1[t].ux), y = cell.tracks[t];
            metal1(net, lx, y - half, ux, y + half);
            if (long(t) == root)
                sheet.label_at[net] = {(lx + ux) / 2 / R.grid * R.grid, y};
        }
        for (size_t t = 0; t < route.m2.size(); t++) {
            if (!sheet.truth(route.m2[t].used))
                continue;
            long y = cell.tracks[t];
            m2.push_back({layer("Metal2"), sheet.nm(route.m2[t].lx), y - m2_half, sheet.nm(route.m2[t].ux), y + m2_half});
        }
    }
    return sheet.finish(ends);
}

}
