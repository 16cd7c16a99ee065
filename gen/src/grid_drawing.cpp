#include <algorithm>

#include "sheet.hpp"

namespace udp {

CellView draw_grid(const Model& m, const z3::model& solution)
{
    Sheet sheet(m, solution);
    const CellNetlist& cell = m.cell;
    const Rules& R = cell.rules;
    const std::vector<long>& x = sheet.x;

    std::vector<long> line_x(m.lines.size());
    for (size_t l = 0; l < m.lines.size(); l++)
        line_x[l] = sheet.nm(m.lines[l].x);
    auto line_at = [&](int column, LineKind kind) { return line_x[m.line_of(column, kind)]; };
    auto level_y = [&](int k) { return long(cell.levels[k]); };
    auto net_of = [&](const Node& node) {
        for (size_t v = 0; v < node.on.size(); v++)
            if (sheet.truth(node.on[v]))
                return int(v);
        return -1;
    };

    // device diffusion, out to its contact lines where a row breaks
    const long reach = R.cont / 2 + R.cont_act;
    Sheet::Ends ends = [&](int i) {
        return std::pair<long, long>{line_at(i, LEFT_LINE) - reach, line_at(i, RIGHT_LINE) + reach};
    };
    sheet.diffusion(ends);

    // Metal1 of the used nodes, with caps beside bare contacts, and the straps' Metal2
    const long half = R.m1_width / 2;
    for (size_t k = 0; k < m.nodes.size(); k++) {
        const Node& node = m.nodes[k];
        if (!sheet.truth(node.used))
            continue;
        long cx = line_x[node.line], cy = level_y(node.level);
        if (node.kind == METAL2) {
            long end = R.via1 / 2 + R.m2_end;
            sheet.metal2.push_back({sheet.layer("Metal2"), cx - R.m2_width / 2, cy - end, cx + R.m2_width / 2, cy + end});
            continue;
        }
        if (node.kind != METAL)
            continue;
        int net = net_of(node);
        sheet.metal1(net, cx - half, cy - half, cx + half, cy + half);
        if (sheet.truth(m.cap_left[k]))
            sheet.metal1(net, cx - half - R.m1_end, cy - half, cx - half, cy + half);
        if (sheet.truth(m.cap_right[k]))
            sheet.metal1(net, cx + half, cy - half, cx + half + R.m1_end, cy + half);
    }

    // edges: wires, contacts, pads with their jogs, poly bars, vias and straps
    for (auto& e : m.edges) {
        if (!sheet.truth(e.used))
            continue;
        const Node& a = m.nodes[e.a];
        const Node& b = m.nodes[e.b];
        if (e.kind == HORIZONTAL) {
            long cy = level_y(a.level);
            sheet.metal1(net_of(a), line_x[a.line], cy - half, line_x[b.line], cy + half);
        } else if (e.kind == VERTICAL && a.kind == RAIL) {
            long cx = line_x[b.line];
            bool low = a.net == cell.vss;
            sheet.metal1(a.net, cx - half, low ? 0 : level_y(b.level), cx + half, low ? level_y(b.level) : cell.row.height);
        } else if (e.kind == VERTICAL) {
            long cx = line_x[a.line];
            sheet.metal1(net_of(a), cx - half, level_y(a.level), cx + half, level_y(b.level));
        } else if (e.kind == CONTACT) {
            long cx = line_x[b.line], cy = level_y(b.level);
            sheet.box("Cont", cx - R.cont / 2, cy - R.cont / 2, cx + R.cont / 2, cy + R.cont / 2);
        } else if (e.kind == PAD) {
            const GateNode& g = m.gates[a.item];
            long cx = line_x[b.line], cy = level_y(b.level);
            long pad = R.cont / 2 + R.cont_poly;
            sheet.box("GatPoly", cx - pad, cy - pad, cx + pad, cy + pad);
            sheet.box("Cont", cx - R.cont / 2, cy - R.cont / 2, cx + R.cont / 2, cy + R.cont / 2);
            long gx = line_at(g.column, GATE_LINE);
            if (gx != cx)
                sheet.box("GatPoly", std::min(gx, cx), cy - pad, std::max(gx, cx), cy + pad);
        } else if (e.kind == BAR) {
            const GateNode& g = m.gates[a.item];
            const GateNode& h = m.gates[b.item];
            long cy = level_y(e.level);
            long lx = std::min(x[g.column], x[h.column]), ux = std::max(x[g.column], x[h.column]) + R.gate;
            sheet.box("GatPoly", lx, cy - R.gate / 2, ux, cy + R.gate / 2);
        } else if (e.kind == VIA) {
            long cx = line_x[a.line], cy = level_y(a.level);
            long lx = R.via1 / 2 + R.via1_side, ly = R.via1 / 2 + R.via1_end;
            sheet.metal1(net_of(a), cx - lx, cy - ly, cx + lx, cy + ly);
            sheet.vias.push_back({sheet.layer("Via1"), cx - R.via1 / 2, cy - R.via1 / 2, cx + R.via1 / 2, cy + R.via1 / 2});
        } else if (e.kind == STRAP) {
            long cx = line_x[a.line];
            sheet.metal2.push_back(
                {sheet.layer("Metal2"), cx - R.m2_width / 2, level_y(a.level), cx + R.m2_width / 2, level_y(b.level)});
        }
    }
    sheet.gate_lines();

    // each pin's stretch reaches past its end nodes, and its label sits at the left end
    for (auto& st : m.stretches) {
        for (auto& [k, flag] : st.left_end)
            if (sheet.truth(flag)) {
                long cx = line_x[m.nodes[k].line], cy = level_y(m.nodes[k].level);
                sheet.metal1(st.net, cx - half - sheet.nm(st.reach_left), cy - half, cx, cy + half);
                sheet.label_at[st.net] = {cx, cy};
            }
        for (auto& [k, flag] : st.right_end)
            if (sheet.truth(flag)) {
                long cx = line_x[m.nodes[k].line], cy = level_y(m.nodes[k].level);
                sheet.metal1(st.net, cx, cy - half, cx + half + sheet.nm(st.reach_right), cy + half);
            }
    }
    return sheet.finish(ends);
}

}
