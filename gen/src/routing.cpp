#include <algorithm>
#include <set>

#include "model.hpp"

namespace udp {

namespace {

struct Builder {
    Model& m;
    const CellNetlist& cell;
    const Rules& R;
    z3::solver& s;
    int n, tracks;
    int rail_keep_low, rail_keep_high, landing_half, bar_half, pin_half;
    int m2_bar_least;
    int strap_edge, strap_tracks;

    explicit Builder(Model& model)
        : m(model), cell(model.cell), R(model.cell.rules), s(model.solver), n(model.cell.columns()),
          tracks(int(model.cell.tracks.size()))
    {
        rail_keep_low = m.u(cell.row.rail / 2 + R.m1_wide_space);
        rail_keep_high = m.u(cell.row.height) - rail_keep_low;
        landing_half = m.u((R.via1 + 2 * R.via1_end) / 2);
        bar_half = m.u(R.m1_width / 2);
        pin_half = m.u(cell.pin_height / 2);

        // a Metal1 bar under a via stands alone, so with its landing it carries M1_d
        int landing_x = R.via1 + 2 * R.via1_end;
        long rest = R.m1_area - (landing_x - R.m1_width) * long(cell.pin_height);
        long least = (rest + R.m1_width - 1) / R.m1_width;
        m2_bar_least = int((least + R.grid - 1) / R.grid);

        // a strap keeps its landings M1.b and its Metal2 and Via1 half their spacing from the side edges,
        // and spans enough tracks for the Metal2 area rule
        strap_edge = m.u(std::max({long(R.m1_space) + landing_x / 2, long(R.m2_space / 2 + R.m2_width / 2),
                                   long(R.via1_space / 2 + R.via1 / 2)}));
        long strap_least = (R.m2_area + R.m2_width - 1) / R.m2_width - (R.via1 + 2 * R.m2_end);
        strap_tracks = std::max(1, int((strap_least + R.pitch - 1) / R.pitch));
    }

    // least run of a wire of this width that meets an area rule, in grid units
    int least_length(long area, long width) const { return int(((area + width - 1) / width + R.grid - 1) / R.grid); }

    z3::expr y_of(const z3::expr& track) const { return m.num(m.track_y(0)) + track * m.u(R.pitch); }

    void nets();
    void roots();
    void diffusion_terminals();
    void gate_terminals();
    void poly_bars();
    void connections();
    void trunk_links();
    void straps();
    void straps_land();
    void corridors();
    void counts();

    z3::expr trunk_covers(int net, const z3::expr& track, const z3::expr& x) const;
    z3::expr bar_covers(const Terminal& t, int net, const z3::expr& track, const z3::expr& x) const;
};

// the net's Metal1 trunk on this track holds a via landing at x
z3::expr Builder::trunk_covers(int net, const z3::expr& track, const z3::expr& x) const
{
    const NetRoute& route = m.routes.at(net);
    z3::expr any = m.c.bool_val(false);
    for (int t = 0; t < tracks; t++)
        any = any || (track == t && route.m1[t].used && route.m1[t].lx <= x - landing_half &&
                      route.m1[t].ux >= x + landing_half);
    return any;
}

// the terminal's bar is on the net at x and crosses the track with a via landing's height
z3::expr Builder::bar_covers(const Terminal& t, int net, const z3::expr& track, const z3::expr& x) const
{
    z3::expr on = t.on(net);
    if (on.is_false())
        return on;
    z3::expr y = y_of(track);
    return on && t.cx == x && t.ylo <= y - pin_half && t.yhi >= y + pin_half;
}

void Builder::nets()
{
    const int least_m2 = least_length(R.m2_area, R.m2_width);
    const int side = m.u(R.m1_space);
    const int side2 = m.u(R.m2_space);

    for (size_t id = 0; id < cell.nets.size(); id++) {
        const Net& net = cell.nets[id];
        if (net.supply)
            continue;
        NetRoute route(m.c);
        route.net = int(id);
        route.height = int(net.pin ? pin_half : bar_half);
        std::string base = "net." + std::to_string(id);
        route.root = m.var(base + ".root");
        route.metal2 = net.metal2 ? m.flag(base + ".m2") : m.c.bool_val(false);
        s.add(route.root >= 0 && route.root < tracks);
        z3::expr any2 = m.c.bool_val(false);
        for (int t = 0; t < tracks; t++) {
            Trunk t1{m.flag(name_of(base + ".m1", t)), m.var(name_of(base + ".m1lx", t)), m.var(name_of(base + ".m1ux", t))};
            s.add(z3::implies(t1.used, !route.metal2 && t1.lx >= side && t1.ux + side <= m.width && t1.lx < t1.ux));
            route.m1.push_back(t1);
            if (net.metal2) {
                Trunk t2{m.flag(name_of(base + ".m2", t)), m.var(name_of(base + ".m2lx", t)), m.var(name_of(base + ".m2ux", t))};
                s.add(z3::implies(t2.used, route.metal2 && t2.lx >= side2 && t2.ux + side2 <= m.width &&
                                               t2.ux - t2.lx >= least_m2 && route.root == t));
                any2 = any2 || t2.used;
                route.m2.push_back(t2);
            }
        }
        s.add(z3::implies(route.metal2, any2));

        m.routes.emplace(int(id), route);
    }
}

void Builder::diffusion_terminals()
{
    const int gate = m.u(R.gate);
    const int inner = m.u(R.cont_gate + R.cont / 2);
    const int edge_lo = m.u(R.cont_act - R.m1_end);
    const int nbase = m.u(cell.nbase), ptop = m.u(cell.ptop);
    const int top = m.u(cell.row.height);
    const int least_run = m.u(R.cont + 2 * R.m1_end);

    for (int i = 0; i < n; i++) {
        for (int r = 0; r < 2; r++) {
            const Finger& f = cell.at(r, i);
            for (int side = 0; side < 2; side++) {
                Terminal t(m.c);
                t.column = i;
                t.row = r;
                t.side = side;
                std::string base = name_of(r == PROW ? "pterm" : "nterm", i, side);
                m.side_candidates(r, i, side, t.nets, t.is);

                z3::expr height = m.var(base + ".h");
                if (side == 0) {
                    t.present = !m.share[r][i];
                    t.cx = m.x[i] - inner;
                    s.add(height == m.u(f.width));
                } else {
                    z3::expr needs = m.c.bool_val(false);
                    for (size_t k = 0; k < t.nets.size(); k++)
                        if (cell.nets[t.nets[k]].needs_contact())
                            needs = needs || t.is[k];
                    t.present = !m.rshare[r][i] || needs.simplify();
                    t.cx = m.var(base + ".cx");

                    // a shared stack node without a contact keeps only the plain gap of the x rules
                    s.add(z3::implies(t.present, t.cx >= m.x[i] + gate + inner));
                    s.add(z3::implies(!m.rshare[r][i], t.cx == m.x[i] + gate + inner && height == m.u(f.width)));
                    for (int j = 0; j < n; j++) {
                        if (j == i)
                            continue;
                        int narrow = std::min(f.width, cell.at(r, j).width);
                        s.add(z3::implies(m.adj[i][j] && m.share[r][j], height == m.u(narrow)));
                        s.add(z3::implies(t.present && m.adj[i][j] && m.share[r][j], t.cx + inner <= m.x[j]));
                    }
                }
                if (r == NROW) {
                    t.zone_lo = m.num(nbase + edge_lo);
                    t.zone_hi = nbase + height - edge_lo;
                } else {
                    t.zone_lo = ptop - height + edge_lo;
                    t.zone_hi = m.num(ptop - edge_lo);
                }

                // the bar covers a run of at least one contact, and on a net kept full every contact that fits
                t.run_lo = m.var(base + ".rlo");
                t.run_hi = m.var(base + ".rhi");
                s.add(t.run_lo >= t.zone_lo && t.run_hi <= t.zone_hi && t.run_hi - t.run_lo >= least_run);
                std::set<int> heights = {f.width};
                if (side == 1)
                    for (int j = 0; j < n; j++)
                        if (j != i)
                            heights.insert(std::min(f.width, cell.at(r, j).width));
                t.full = m.c.bool_val(false);
                for (int h : heights) {
                    int holds = contacts_under(R, h - 2 * (R.cont_act - R.m1_end));
                    int run = m.u((holds - 1) * (R.cont + R.cont_space) + R.cont + 2 * R.m1_end);
                    t.full = t.full || (height == m.u(h) && t.run_hi - t.run_lo >= run);
                }
                for (size_t k = 0; k < t.nets.size(); k++)
                    if (cell.nets[t.nets[k]].full)
                        s.add(z3::implies(t.is[k], t.full));

                t.ylo = m.var(base + ".ylo");
                t.yhi = m.var(base + ".yhi");
                t.track = m.var(base + ".track");
                s.add(t.track >= 0 && t.track < tracks);
                s.add(t.ylo <= t.run_lo && t.yhi >= t.run_hi);

                int supply = r == PROW ? cell.vdd : cell.vss;
                z3::expr on_supply = m.c.bool_val(false);
                for (size_t k = 0; k < t.nets.size(); k++)
                    if (t.nets[k] == supply)
                        on_supply = t.is[k];
                if (r == PROW)
                    s.add(z3::implies(on_supply, t.yhi == top && t.ylo >= rail_keep_low));
                else
                    s.add(z3::implies(on_supply, t.ylo == 0 && t.yhi <= rail_keep_high));
                s.add(z3::implies(!on_supply, t.ylo >= rail_keep_low && t.yhi <= rail_keep_high &&
                                                  t.ylo <= y_of(t.track) - pin_half &&
                                                  t.yhi >= y_of(t.track) + pin_half));
                m.terminals.push_back(t);
            }
        }
    }
}

void Builder::gate_terminals()
{
    const int half_gate = m.u(R.gate / 2);
    const int pad_half = m.u(R.cont / 2 + R.cont_poly);
    const int reach = pad_half - half_gate;
    const int keep = m.u(cell.pad_keep);
    const int land = m.u(R.cont / 2 + R.m1_end);
    const int nbase = m.u(cell.nbase), ptop = m.u(cell.ptop);
    const int endcap = m.u(R.endcap), space = m.u(R.poly_space);

    for (int i = 0; i < n; i++) {
        m.preach.push_back(m.var(name_of("preach", i)));
        m.nreach.push_back(m.var(name_of("nreach", i)));
        auto parts = cell.gate_parts(i);
        if (parts.size() == 2) {
            s.add(m.preach[i] <= ptop - m.u(cell.at(PROW, i).width) - endcap);
            s.add(m.nreach[i] >= nbase + m.u(cell.at(NROW, i).width) + endcap);
            s.add(m.preach[i] - m.nreach[i] >= space);
        }
        for (auto& [part, net] : parts) {
            Terminal t(m.c);
            t.column = i;
            t.row = -1;
            t.part = part;
            t.nets.push_back(net);
            t.is = {m.c.bool_val(true)};
            std::string base = name_of("gate", i, int(part));
            t.present = m.flag(base + ".pad");
            t.py = m.var(base + ".py");
            t.offset = m.var(base + ".offset");
            t.cx = m.x[i] + half_gate + t.offset;
            t.ylo = m.var(base + ".ylo");
            t.yhi = m.var(base + ".yhi");
            t.track = m.var(base + ".track");
            s.add(t.offset >= -reach && t.offset <= reach);
            s.add(t.track >= 0 && t.track < tracks);

            // the pad keeps clear of its own diffusion, and of a shared neighbour's
            auto clear = [&](int column) {
                return t.py - pad_half - keep >= nbase + m.u(cell.at(NROW, column).width) &&
                       t.py + pad_half + keep <= ptop - m.u(cell.at(PROW, column).width);
            };
            const z3::expr& pad = t.present;
            s.add(z3::implies(pad, clear(i)));
            for (int j = 0; j < n; j++) {
                if (j == i)
                    continue;
                z3::expr n_shared = (m.adj[j][i] && m.share[NROW][i]) || (m.adj[i][j] && m.share[NROW][j]);
                z3::expr p_shared = (m.adj[j][i] && m.share[PROW][i]) || (m.adj[i][j] && m.share[PROW][j]);
                s.add(z3::implies(pad && n_shared, t.py - pad_half - keep >= nbase + m.u(cell.at(NROW, j).width)));
                s.add(z3::implies(pad && p_shared, t.py + pad_half + keep <= ptop - m.u(cell.at(PROW, j).width)));
            }
            if (part == PPART)
                s.add(z3::implies(pad, m.preach[i] <= t.py - pad_half));
            if (part == NPART)
                s.add(z3::implies(pad, m.nreach[i] >= t.py + pad_half));

            s.add(z3::implies(pad, t.ylo >= rail_keep_low && t.yhi <= rail_keep_high &&
                                       t.ylo <= t.py - land && t.yhi >= t.py + land &&
                                       t.ylo <= y_of(t.track) - pin_half && t.yhi >= y_of(t.track) + pin_half));
            t.zone_lo = t.py - land;
            t.zone_hi = t.py + land;
            m.terminals.push_back(t);
        }
    }
}

// poly bars between neighbouring gates of one net
void Builder::poly_bars()
{
    const int half = m.u(R.gate / 2);
    const int keep = m.u(R.poly_act);
    const int space = m.u(R.poly_space);
    const int pad_half = m.u(R.cont / 2 + R.cont_poly);
    const int nbase = m.u(cell.nbase), ptop = m.u(cell.ptop);

    for (int i = 0; i < n; i++) {
        for (int j = 0; j < n; j++) {
            if (i == j)
                continue;
            for (auto& [pi, neti] : cell.gate_parts(i)) {
                for (auto& [pj, netj] : cell.gate_parts(j)) {
                    if (neti != netj)
                        continue;
                    PolyBar bar{i, j, pi, pj, neti, m.flag(name_of("bar", i, j, int(pi) * 3 + int(pj))),
                                m.var(name_of("bar", i, j, int(pi) * 3 + int(pj)) + ".y")};
                    s.add(z3::implies(bar.on, m.adj[i][j]));
                    int nwide = std::max(cell.at(NROW, i).width, cell.at(NROW, j).width);
                    int pwide = std::max(cell.at(PROW, i).width, cell.at(PROW, j).width);
                    s.add(z3::implies(bar.on, bar.y - half - keep >= nbase + m.u(nwide) &&
                                                  bar.y + half + keep <= ptop - m.u(pwide)));
                    for (auto [column, part] : {std::pair{i, pi}, std::pair{j, pj}}) {
                        if (part == PPART)
                            s.add(z3::implies(bar.on, m.preach[column] <= bar.y - half &&
                                                          bar.y - half - space >= m.nreach[column]));
                        if (part == NPART)
                            s.add(z3::implies(bar.on, m.nreach[column] >= bar.y + half &&
                                                          bar.y + half + space <= m.preach[column]));
                    }
                    m.bars.push_back(bar);
                }
            }
        }
    }

    // bars apart from pads and bars of other nets at the same columns
    for (auto& bar : m.bars) {
        for (auto& t : m.terminals) {
            if (!t.gate() || (t.column != bar.left && t.column != bar.right))
                continue;
            int apart = half + pad_half + space;
            z3::expr clear = bar.y + apart <= t.py || bar.y - apart >= t.py;
            if (t.nets[0] == bar.net)
                clear = clear || (bar.y + half + pad_half >= t.py && bar.y - half - pad_half <= t.py);
            s.add(z3::implies(bar.on && t.present, clear));
        }
    }
    for (size_t a = 0; a < m.bars.size(); a++) {
        for (size_t b = a + 1; b < m.bars.size(); b++) {
            const PolyBar& p = m.bars[a];
            const PolyBar& q = m.bars[b];
            bool shared = p.left == q.left || p.left == q.right || p.right == q.left || p.right == q.right;
            if (!shared || p.net == q.net)
                continue;
            int apart = 2 * half + space;
            s.add(z3::implies(p.on && q.on, p.y + apart <= q.y || q.y + apart <= p.y));
        }
    }

    // a gate without a contact is barred to a neighbour that has one
    for (auto& t : m.terminals) {
        if (!t.gate())
            continue;
        z3::expr served = t.present;
        for (auto& bar : m.bars) {
            for (auto [mine, other] : {std::pair{bar.left, bar.right}, std::pair{bar.right, bar.left}}) {
                GatePart mine_part = mine == bar.left ? bar.left_part : bar.right_part;
                GatePart other_part = mine == bar.left ? bar.right_part : bar.left_part;
                if (mine != t.column || mine_part != t.part)
                    continue;
                for (auto& u : m.terminals)
                    if (u.gate() && u.column == other && u.part == other_part)
                        served = served || (bar.on && u.present);
            }
        }
        s.add(served);
    }
}

// a net with a drawn terminal has a root trunk, which carries the net's area, and a
// pin's is long enough for a router's via; a net with none, such as a shared stack
// node, draws no metal at all
void Builder::roots()
{
    const int island = least_length(R.m1_area, R.m1_width);
    const int least_pin = std::max(int(m.u(cell.row.site)), island);
    for (auto& [net, route] : m.routes) {
        z3::expr drawn = m.c.bool_val(false);
        for (auto& t : m.terminals)
            drawn = drawn || t.on(net);
        drawn = drawn.simplify();
        int least = cell.nets[net].pin ? least_pin : island;
        z3::expr no_metal = !route.metal2;
        for (int t = 0; t < tracks; t++) {
            s.add(z3::implies(drawn && !route.metal2 && route.root == t,
                              route.m1[t].used && route.m1[t].ux - route.m1[t].lx >= least));
            no_metal = no_metal && !route.m1[t].used;
            if (!route.m2.empty())
                no_metal = no_metal && !route.m2[t].used;
        }
        s.add(z3::implies(!drawn, no_metal));
    }
}

// each terminal reaches a trunk of its net on its track, or a strap lands on its bar
// whose other end lands on a trunk or on a bar that reaches a trunk
void Builder::connections()
{
    for (auto& t : m.terminals) {
        z3::expr grounded = m.c.bool_val(false);
        for (size_t k = 0; k < t.nets.size(); k++) {
            int net = t.nets[k];
            if (cell.nets[net].supply) {
                grounded = grounded || t.is[k];
                continue;
            }
            const NetRoute& route = m.routes.at(net);
            for (int tr = 0; tr < tracks; tr++) {
                z3::expr m1 = route.m1[tr].used && route.m1[tr].lx <= t.cx - bar_half && route.m1[tr].ux >= t.cx + bar_half;
                z3::expr reach = m1;
                if (!route.m2.empty()) {
                    reach = reach || (route.m2[tr].used && route.m2[tr].lx <= t.cx - landing_half &&
                                      route.m2[tr].ux >= t.cx + landing_half && t.yhi - t.ylo >= m2_bar_least);
                }
                grounded = grounded || (t.is[k] && t.track == tr && reach);
            }
        }
        t.grounded = grounded.simplify();
    }

    for (auto& t : m.terminals) {
        for (size_t k = 0; k < t.nets.size(); k++) {
            int net = t.nets[k];
            if (cell.nets[net].supply)
                continue;
            z3::expr strapped = m.c.bool_val(false);
            for (auto& strap : m.straps) {
                if (strap.net != net)
                    continue;
                for (auto [here, there] : {std::pair{strap.lo, strap.hi}, std::pair{strap.hi, strap.lo}}) {
                    z3::expr anchored = trunk_covers(net, there, strap.x);
                    for (auto& other : m.terminals)
                        if (&other != &t)
                            anchored = anchored || (bar_covers(other, net, there, strap.x) && other.grounded);
                    strapped = strapped || (strap.used && bar_covers(t, net, here, strap.x) && anchored);
                }
            }
            // a strapped bar has no trunk, so with its landing it carries the Metal1 area rule alone
            strapped = strapped && t.yhi - t.ylo >= m2_bar_least;
            s.add(z3::implies(t.present && t.is[k], t.grounded || strapped));
        }
    }
}

// a trunk off the root track is joined to the root by a terminal's bar that crosses both
void Builder::trunk_links()
{
    const int island = least_length(R.m1_area, R.m1_width);
    for (auto& [net, route] : m.routes) {
        std::string base = "net." + std::to_string(net);
        z3::expr rlx = m.var(base + ".rootlx"), rux = m.var(base + ".rootux");
        for (int t = 0; t < tracks; t++)
            s.add(z3::implies(route.root == t, rlx == route.m1[t].lx && rux == route.m1[t].ux));
        z3::expr ry = y_of(route.root);
        int hh = route.height;
        for (int t = 0; t < tracks; t++) {
            z3::expr joined = m.c.bool_val(false);
            int y = m.track_y(t);
            for (auto& term : m.terminals) {
                z3::expr on = term.on(net);
                if (on.is_false())
                    continue;
                joined = joined || (on && term.ylo <= y - hh && term.yhi >= y + hh && term.ylo <= ry - hh &&
                                    term.yhi >= ry + hh && route.m1[t].lx <= term.cx - bar_half &&
                                    route.m1[t].ux >= term.cx + bar_half && rlx <= term.cx - bar_half &&
                                    rux >= term.cx + bar_half);
            }
            // a trunk joined only by a strap is a Metal1 island of its own, so it carries M1.d as a root does
            for (auto& strap : m.straps) {
                if (strap.net != net)
                    continue;
                z3::expr ends = (strap.lo == t && strap.hi == route.root) || (strap.hi == t && strap.lo == route.root);
                joined = joined || (strap.used && ends && route.m1[t].lx <= strap.x - landing_half &&
                                    route.m1[t].ux >= strap.x + landing_half && rlx <= strap.x - landing_half &&
                                    rux >= strap.x + landing_half && route.m1[t].ux - route.m1[t].lx >= island);
            }
            s.add(z3::implies(route.m1[t].used && route.root != t, joined));
        }
    }
}

// vertical Metal2 straps; each end lands on a trunk or a bar of its own net
void Builder::straps()
{
    for (auto& [net, route] : m.routes) {
        int count = cell.nets[net].straps;
        for (int k = 0; k < count; k++) {
            std::string base = name_of("strap", net, k);
            Strap strap{net, m.flag(base), m.var(base + ".x"), m.var(base + ".lo"), m.var(base + ".hi")};
            s.add(z3::implies(strap.used, strap.lo >= 0 && strap.hi < tracks && strap.hi - strap.lo >= strap_tracks &&
                                              strap.x >= strap_edge && strap.x <= m.width - strap_edge));
            s.add(z3::implies(!strap.used, strap.x == 0 && strap.lo == 0 && strap.hi == 0));
            if (k > 0) {
                const Strap& before = m.straps.back();
                s.add(z3::implies(strap.used, before.used && before.x <= strap.x));
            }
            m.straps.push_back(strap);
        }
    }
}

void Builder::straps_land()
{
    for (auto& strap : m.straps) {
        for (const z3::expr& end : {strap.lo, strap.hi}) {
            z3::expr lands = trunk_covers(strap.net, end, strap.x);
            for (auto& t : m.terminals)
                lands = lands || bar_covers(t, strap.net, end, strap.x);
            s.add(z3::implies(strap.used, lands));
        }
    }
}

// each pin keeps a stretch of one of its trunks for a block via, with no cell Metal2 in a corridor
// from the stretch to the top or bottom edge
void Builder::corridors()
{
    const int stretch = m.u(cell.pin_stretch);
    for (auto& [net, route] : m.routes) {
        if (!cell.nets[net].pin)
            continue;
        std::string base = "net." + std::to_string(net);
        Corridor c{net, m.var(base + ".stretch.track"), m.var(base + ".stretch.lx"), m.flag(base + ".stretch.up")};
        s.add(c.track >= 0 && c.track < tracks);
        for (int t = 0; t < tracks; t++)
            s.add(z3::implies(c.track == t, route.m1[t].used && c.lx >= route.m1[t].lx &&
                                                c.lx + stretch <= route.m1[t].ux));
        m.corridors.push_back(c);
    }
}

void Builder::counts()
{
    for (auto& [net, route] : m.routes)
        if (cell.nets[net].metal2)
            m.metal2_nets.flags.push_back(route.metal2);
    for (auto& strap : m.straps)
        m.straps_used.flags.push_back(strap.used);
    for (size_t k = 0; k < m.terminals.size(); k++) {
        const Terminal& t = m.terminals[k];
        if (t.gate())
            continue;
        m.short_runs.flags.push_back((t.present && !t.full).simplify());
        m.short_terminal.push_back(int(k));
    }

    for (auto [count, name] : {std::pair{&m.metal2_nets, "metal2"}, std::pair{&m.straps_used, "straps"},
                               std::pair{&m.short_runs, "short"}}) {
        z3::expr sum = m.num(0);
        for (auto& f : count->flags)
            sum = sum + z3::ite(f, m.num(1), m.num(0));
        for (size_t k = 0; k < count->flags.size(); k++) {
            z3::expr limit = m.flag(std::string(name) + ".at_most." + std::to_string(k));
            s.add(z3::implies(limit, sum <= int(k)));
            count->limits.push_back(limit);
        }
    }
}
}

void add_routing(Model& m)
{
    Builder b(m);
    b.nets();
    b.diffusion_terminals();
    b.gate_terminals();
    b.poly_bars();
    b.straps();
    b.roots();
    b.connections();
    b.trunk_links();
    b.straps_land();
    b.corridors();
    b.counts();
}

}
