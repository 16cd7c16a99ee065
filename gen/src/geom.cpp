#include "geom.hpp"

#include <algorithm>

namespace udp {

Rect Rect::of(z3::context& ctx, long lx, long ly, long ux, long uy)
{
    return {ctx.int_val(int64_t(lx)), ctx.int_val(int64_t(ly)), ctx.int_val(int64_t(ux)), ctx.int_val(int64_t(uy))};
}

Rect Rect::fresh(z3::context& ctx, const std::string& name)
{
    return {ctx.int_const((name + ".lx").c_str()), ctx.int_const((name + ".ly").c_str()),
            ctx.int_const((name + ".ux").c_str()), ctx.int_const((name + ".uy").c_str())};
}

z3::expr spaced(const Rect& a, const Rect& b, int space)
{
    return a.ux + space <= b.lx || b.ux + space <= a.lx || a.uy + space <= b.ly || b.uy + space <= a.ly;
}

z3::expr joined(const Rect& a, const Rect& b)
{
    return a.lx <= b.ux && b.lx <= a.ux && a.ly <= b.uy && b.ly <= a.uy;
}

const char* name_of(D4 orientation)
{
    switch (orientation) {
    case D4::R0: return "R0";
    case D4::R90: return "R90";
    case D4::R180: return "R180";
    case D4::R270: return "R270";
    case D4::MX: return "MX";
    case D4::MY: return "MY";
    case D4::MX90: return "MX90";
    case D4::MY90: return "MY90";
    }
    return "?";
}

// R90 turns counterclockwise; MX90 and MY90 turn first and then mirror, so that
// FlippedWest keeps its top edge facing west
Point transform(D4 orientation, Point p)
{
    switch (orientation) {
    case D4::R0: return {p.x, p.y};
    case D4::R90: return {-p.y, p.x};
    case D4::R180: return {-p.x, -p.y};
    case D4::R270: return {p.y, -p.x};
    case D4::MX: return {p.x, -p.y};
    case D4::MY: return {-p.x, p.y};
    case D4::MX90: return {-p.y, -p.x};
    case D4::MY90: return {p.y, p.x};
    }
    return p;
}

Box2 transform(D4 orientation, const Box2& box)
{
    Point a = transform(orientation, Point{box.lx, box.ly});
    Point b = transform(orientation, Point{box.ux, box.uy});
    return {std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y)};
}

bool mirrored(D4 orientation)
{
    return orientation == D4::MX || orientation == D4::MY || orientation == D4::MX90 || orientation == D4::MY90;
}

}
