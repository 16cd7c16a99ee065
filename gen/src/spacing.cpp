#include <algorithm>

#include "model.hpp"

namespace udp {

namespace {

z3::expr same_net(const Terminal& a, const Terminal& b)
{
    z3::expr any = a.present.ctx().bool_val(false);
    for (size_t i = 0; i < a.nets.size(); i++)
        for (size_t j = 0; j < b.nets.size(); j++)
            if (a.nets[i] == b.nets[j])
                any = any || (a.is[i] && b.is[j]);
    return any.simplify();
}

struct Spacing {
    Model& m;
    const CellNetlist& cell;
    const Rules& R;
    z3::solver& s;
    int space, bar_half, landing_half, pin_half, via_pitch, pitch, y0, tracks;
    std::vector<z3::expr> landing;

    explicit Spacing(Model& model)
        : m(model), cell(model.cell), R(model.cell.rules), s(model.solver), space(m.u(R.m1_space)),
          bar_half(m.u(R.m1_width / 2)), landing_half(m.u((R.via1 + 2 * R.via1_end) / 2)),
          pin_half(m.u(cell.pin_height / 2)), via_pitch(m.u(R.via1 + R.via1_space)), pitch(m.u(R.pitch)),
          y0(m.track_y(0)), tracks(int(cell.tracks.size()))
    {
        for (auto& t : m.terminals)
            landing.push_back(on_metal2(t));
    }

    z3::expr track_y(const z3::expr& track) const { return m.num(y0) + track * pitch; }

    // a terminal on a Metal2 net lands a Via1 on its bar at its track
    z3::expr on_metal2(const Terminal& t) const
    {
        z3::expr any = m.c.bool_val(false);
        for (size_t k = 0; k < t.nets.size(); k++)
            if (cell.nets[t.nets[k]].metal2)
                any = any || (t.is[k] && m.routes.at(t.nets[k]).metal2);
        return (t.present && any).simplify();
    }

    void terminal_pairs();
    void trunks();
    void poly();
    void straps();
    void corridors();
};

z3::expr apart_y(const z3::expr& alo, const z3::expr& ahi, const z3::expr& blo, const z3::expr& bhi, int space)
{
    return alo >= bhi + space || blo >= ahi + space;
}

z3::expr distance_at_least(const z3::expr& a, const z3::expr& b, int d) { return a - b >= d || b - a >= d; }

// shapes of one net either merge along a whole edge or keep the full spacing,
// because a corner contact or a sliver between them breaks width or notch rules
z3::expr overlap(const z3::expr& alo, const z3::expr& ahi, const z3::expr& blo, const z3::expr& bhi)
{
    return alo <= bhi && blo <= ahi;
}

void Spacing::terminal_pairs()
{
    // bars and landings of terminals at one column or at neighbours
    for (size_t a = 0; a < m.terminals.size(); a++) {
        for (size_t b = a + 1; b < m.terminals.size(); b++) {
            const Terminal& p = m.terminals[a];
            const Terminal& q = m.terminals[b];
            if (!p.gate() && !q.gate() && p.row == q.row)
                continue;
            z3::expr near = p.column == q.column ? m.c.bool_val(true) : m.neighbours(p.column, q.column);
            z3::expr both = p.present && q.present && near;
            z3::expr differ = !same_net(p, q);
            z3::expr apart = distance_at_least(p.cx, q.cx, 2 * bar_half + space) ||
                             apart_y(p.ylo, p.yhi, q.ylo, q.yhi, space);
            z3::expr touch = p.cx == q.cx && overlap(p.ylo, p.yhi, q.ylo, q.yhi);
            s.add(z3::implies(both, apart || (!differ && touch)));
            m.pairs++;

            z3::expr py = track_y(p.track), qy = track_y(q.track);
            auto land = [&](const Terminal& l, const z3::expr& ly, const Terminal& o) {
                z3::expr apart = distance_at_least(l.cx, o.cx, landing_half + bar_half + space) ||
                                 apart_y(ly - pin_half, ly + pin_half, o.ylo, o.yhi, space);
                z3::expr touch = l.cx == o.cx && overlap(ly - pin_half, ly + pin_half, o.ylo, o.yhi);
                return apart || (!differ && touch);
            };
            if (!landing[a].is_false())
                s.add(z3::implies(both && landing[a], land(p, py, q)));
            if (!landing[b].is_false())
                s.add(z3::implies(both && landing[b], land(q, qy, p)));
            if (!landing[a].is_false() && !landing[b].is_false()) {
                z3::expr level = both && landing[a] && landing[b] && p.track == q.track;
                s.add(z3::implies(level && differ, distance_at_least(p.cx, q.cx, 2 * landing_half + space)));
                s.add(z3::implies(level && !differ, p.cx == q.cx || distance_at_least(p.cx, q.cx, via_pitch)));
            }
        }
    }
}

void Spacing::trunks()
{
    // trunks against the bars and landings that cross their track, and against each other
    for (auto& [net, route] : m.routes) {
        int hh = route.height;
        for (int t = 0; t < tracks; t++) {
            const Trunk& trunk = route.m1[t];
            int y = m.track_y(t);
            for (size_t a = 0; a < m.terminals.size(); a++) {
                const Terminal& term = m.terminals[a];
                z3::expr mine = term.on(net);
                z3::expr covers = term.ylo < y + hh + space && term.yhi > y - hh - space;
                z3::expr apart = trunk.ux + space <= term.cx - bar_half || trunk.lx >= term.cx + bar_half + space;
                z3::expr touch = trunk.lx <= term.cx - bar_half && trunk.ux >= term.cx + bar_half &&
                                 term.ylo <= y + hh && term.yhi >= y - hh;
                s.add(z3::implies(trunk.used && term.present && covers, apart || (mine && touch)));
                if (!landing[a].is_false())
                    s.add(z3::implies(trunk.used && term.present && !mine && landing[a] && term.track == t,
                                      trunk.ux + space <= term.cx - landing_half ||
                                          trunk.lx >= term.cx + landing_half + space));
                m.pairs++;
            }
        }
    }
    for (auto it = m.routes.begin(); it != m.routes.end(); ++it) {
        for (auto jt = std::next(it); jt != m.routes.end(); ++jt) {
            for (int t = 0; t < tracks; t++) {
                const Trunk& a = it->second.m1[t];
                const Trunk& b = jt->second.m1[t];
                s.add(z3::implies(a.used && b.used, a.ux + space <= b.lx || b.ux + space <= a.lx));
                if (!it->second.m2.empty() && !jt->second.m2.empty()) {
                    const Trunk& c = it->second.m2[t];
                    const Trunk& d = jt->second.m2[t];
                    int space2 = m.u(R.m2_space);
                    s.add(z3::implies(c.used && d.used, c.ux + space2 <= d.lx || d.ux + space2 <= c.lx));
                }
                m.pairs++;
            }
        }
    }
}

void Spacing::poly()
{
    // gate pads against the lines and pads of neighbouring columns
    const int poly = m.u(R.poly_space);
    const int pad_half = m.u(R.cont / 2 + R.cont_poly);
    const int gate = m.u(R.gate);
    for (auto& t : m.terminals) {
        if (!t.gate())
            continue;
        for (int j = 0; j < cell.columns(); j++) {
            if (j == t.column)
                continue;
            for (auto& [part, net] : cell.gate_parts(j)) {
                z3::expr clear_y = m.c.bool_val(false);
                z3::expr meets_y = m.c.bool_val(true);
                if (part == PPART) {
                    clear_y = t.py + pad_half + poly <= m.preach[j];
                    meets_y = t.py + pad_half >= m.preach[j] + gate;
                }
                if (part == NPART) {
                    clear_y = t.py - pad_half - poly >= m.nreach[j];
                    meets_y = t.py - pad_half + gate <= m.nreach[j];
                }
                bool same = net == t.nets[0];
                z3::expr right = t.cx + pad_half + poly <= m.x[j] || clear_y;
                z3::expr left = m.x[j] + gate + poly <= t.cx - pad_half || clear_y;
                if (same) {
                    right = right || (t.cx + pad_half >= m.x[j] && meets_y);
                    left = left || (m.x[j] + gate >= t.cx - pad_half && meets_y);
                }
                s.add(z3::implies(t.present && m.adj[t.column][j], right));
                s.add(z3::implies(t.present && m.adj[j][t.column], left));
            }
        }
    }
    for (size_t a = 0; a < m.terminals.size(); a++) {
        for (size_t b = a + 1; b < m.terminals.size(); b++) {
            const Terminal& p = m.terminals[a];
            const Terminal& q = m.terminals[b];
            if (!p.gate() || !q.gate() || p.column == q.column)
                continue;
            z3::expr apart = distance_at_least(p.cx, q.cx, 2 * pad_half + poly) ||
                             distance_at_least(p.py, q.py, 2 * pad_half + poly);
            z3::expr touch = !distance_at_least(p.cx, q.cx, 2 * pad_half - gate + 1) &&
                             !distance_at_least(p.py, q.py, 2 * pad_half - gate + 1);
            if (p.nets[0] == q.nets[0])
                apart = apart || touch;
            // pads two columns apart can both overhang a cut line between them
            z3::expr near = m.pos[p.column] - m.pos[q.column] <= 2 && m.pos[q.column] - m.pos[p.column] <= 2;
            s.add(z3::implies(p.present && q.present && near, apart));
        }
    }
}

void Spacing::straps()
{
    const int m2_half = m.u(R.m2_width / 2);
    const int m2_end = m.u(R.via1 / 2 + R.m2_end);
    const int space2 = m.u(R.m2_space);
    const int landing_gap = 2 * landing_half + space;

    for (size_t a = 0; a < m.straps.size(); a++) {
        const Strap& p = m.straps[a];
        z3::expr plo = track_y(p.lo) - m2_end, phi = track_y(p.hi) + m2_end;
        const std::vector<z3::expr> ends = {p.lo, p.hi};

        // Metal1 landings against bars
        for (auto& t : m.terminals) {
            z3::expr mine = t.on(p.net);
            for (auto& end : ends) {
                z3::expr y = track_y(end);
                z3::expr apart = distance_at_least(p.x, t.cx, landing_half + bar_half + space) ||
                                 apart_y(y - pin_half, y + pin_half, t.ylo, t.yhi, space);
                z3::expr touch = p.x == t.cx && overlap(y - pin_half, y + pin_half, t.ylo, t.yhi);
                s.add(z3::implies(p.used && t.present, apart || (mine && touch)));
                m.pairs++;
            }
        }

        // Metal1 landings against trunks on their track, Metal2 against Metal2 trunks
        for (auto& [net, route] : m.routes) {
            for (int t = 0; t < tracks; t++) {
                const Trunk& trunk = route.m1[t];
                z3::expr apart = trunk.ux + space <= p.x - landing_half || trunk.lx >= p.x + landing_half + space;
                if (net == p.net)
                    apart = apart || (trunk.lx <= p.x + landing_half && trunk.ux >= p.x - landing_half);
                for (auto& end : ends)
                    s.add(z3::implies(p.used && trunk.used && end == t, apart));
                if (route.m2.empty())
                    continue;
                const Trunk& wide = route.m2[t];
                int y = m.track_y(t);
                s.add(z3::implies(p.used && wide.used, plo >= y + m2_half + space2 || phi + space2 <= y - m2_half ||
                                                           wide.ux + space2 <= p.x - m2_half ||
                                                           wide.lx >= p.x + m2_half + space2));
                m.pairs += 2;
            }
        }

        // landings of terminals on a Metal2 trunk, which lie on their own track
        for (size_t b = 0; b < m.terminals.size(); b++) {
            if (landing[b].is_false())
                continue;
            const Terminal& t = m.terminals[b];
            for (auto& end : ends)
                s.add(z3::implies(p.used && landing[b] && t.track == end, distance_at_least(p.x, t.cx, landing_gap)));
            m.pairs++;
        }

        // other straps, their Metal2 and their landings on a shared track
        for (size_t b = a + 1; b < m.straps.size(); b++) {
            const Strap& q = m.straps[b];
            z3::expr qlo = track_y(q.lo) - m2_end, qhi = track_y(q.hi) + m2_end;
            z3::expr rule = plo >= qhi + space2 || qlo >= phi + space2 || distance_at_least(p.x, q.x, 2 * m2_half + space2);
            if (p.net == q.net)
                rule = rule || (p.x == q.x && overlap(plo, phi, qlo, qhi));
            s.add(z3::implies(p.used && q.used, rule));
            for (auto& pe : ends)
                for (const z3::expr& qe : {q.lo, q.hi}) {
                    z3::expr level = p.used && q.used && pe == qe;
                    z3::expr keep = distance_at_least(p.x, q.x, landing_gap);
                    if (p.net == q.net)
                        keep = keep || p.x == q.x;
                    s.add(z3::implies(level, keep));
                }
            m.pairs++;
        }
    }
}

// no cell Metal2 in a pin's corridor, which runs from its stretch to the top or bottom edge
// and is as wide as the stretch with Mn.b and half a Metal2 width on each side
void Spacing::corridors()
{
    const int m2_half = m.u(R.m2_width / 2);
    const int m2_end = m.u(R.via1 / 2 + R.m2_end);
    const int space2 = m.u(R.m2_space);
    const int margin = space2 + m2_half;
    const int stretch = m.u(cell.pin_stretch);

    for (auto& c : m.corridors) {
        z3::expr yr = track_y(c.track);
        z3::expr bottom = yr - m2_end - space2, top = yr + m2_end + space2;
        auto clear_x = [&](const z3::expr& lx, const z3::expr& ux) {
            return ux <= c.lx - margin || lx >= c.lx + stretch + margin;
        };
        for (auto& q : m.straps) {
            z3::expr qlo = track_y(q.lo) - m2_end, qhi = track_y(q.hi) + m2_end;
            s.add(z3::implies(q.used, clear_x(q.x - m2_half, q.x + m2_half) || z3::ite(c.up, qhi <= bottom, qlo >= top)));
            m.pairs++;
        }
        for (auto& [net, route] : m.routes) {
            for (size_t t = 0; t < route.m2.size(); t++) {
                int y = m.track_y(int(t));
                const Trunk& wide = route.m2[t];
                s.add(z3::implies(wide.used, clear_x(wide.lx, wide.ux) ||
                                                 z3::ite(c.up, y + m2_half <= bottom, y - m2_half >= top)));
                m.pairs++;
            }
        }
    }
}

}

// Metal1 and poly spacing between the shapes that lie off the track grid, and
// between those shapes and the trunks on it
void add_spacing(Model& m)
{
    Spacing spacing(m);
    spacing.terminal_pairs();
    spacing.trunks();
    spacing.poly();
    spacing.straps();
    spacing.corridors();
}

}
