#pragma once

#include <array>
#include <string>

#include <z3++.h>

namespace udp {

// rectangle whose anchors are z3 integer terms in nm
struct Rect {
    z3::expr lx, ly, ux, uy;

    z3::expr cx() const { return (lx + ux) / 2; }
    z3::expr cy() const { return (ly + uy) / 2; }
    z3::expr width() const { return ux - lx; }
    z3::expr height() const { return uy - ly; }

    // b lies inside this rectangle
    z3::expr contains(const Rect& b) const { return lx <= b.lx && ly <= b.ly && b.ux <= ux && b.uy <= uy; }
    z3::expr well_formed() const { return lx < ux && ly < uy; }

    static Rect of(z3::context& ctx, long lx, long ly, long ux, long uy);
    static Rect fresh(z3::context& ctx, const std::string& name);
};

// at least `space` apart in x or y
z3::expr spaced(const Rect& a, const Rect& b, int space);
// overlapping or touching, so one polygon
z3::expr joined(const Rect& a, const Rect& b);

struct Point {
    long x = 0, y = 0;
    bool operator==(const Point& o) const { return x == o.x && y == o.y; }
};

struct Box2 {
    long lx = 0, ly = 0, ux = 0, uy = 0;
    bool operator==(const Box2& o) const { return lx == o.lx && ly == o.ly && ux == o.ux && uy == o.uy; }
};

// the eight orientations; compass names give the direction the top edge faces
enum class D4 { R0, R90, R180, R270, MX, MY, MX90, MY90 };

namespace compass {
constexpr D4 North = D4::R0;
constexpr D4 West = D4::R90;
constexpr D4 South = D4::R180;
constexpr D4 East = D4::R270;
constexpr D4 FlippedNorth = D4::MX;
constexpr D4 FlippedSouth = D4::MY;
constexpr D4 FlippedWest = D4::MX90;
constexpr D4 FlippedEast = D4::MY90;
}

constexpr std::array<D4, 8> all_orientations{D4::R0, D4::R90, D4::R180, D4::R270,
                                             D4::MX, D4::MY, D4::MX90, D4::MY90};

const char* name_of(D4 orientation);
Point transform(D4 orientation, Point p);
Box2 transform(D4 orientation, const Box2& box);
bool mirrored(D4 orientation);

}
