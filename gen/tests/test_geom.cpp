#include <catch2/catch_test_macros.hpp>

#include "geom.hpp"

using namespace udp;

namespace {

// an L of two boxes, so every orientation gives a different picture
const Box2 foot{0, 0, 300, 100};
const Box2 leg{0, 0, 100, 500};

}

TEST_CASE("each orientation moves every corner as the table says")
{
    struct Row {
        D4 orientation;
        Box2 foot, leg;
    };
    const Row table[] = {
        {D4::R0, {0, 0, 300, 100}, {0, 0, 100, 500}},
        {D4::R90, {-100, 0, 0, 300}, {-500, 0, 0, 100}},
        {D4::R180, {-300, -100, 0, 0}, {-100, -500, 0, 0}},
        {D4::R270, {0, -300, 100, 0}, {0, -100, 500, 0}},
        {D4::MX, {0, -100, 300, 0}, {0, -500, 100, 0}},
        {D4::MY, {-300, 0, 0, 100}, {-100, 0, 0, 500}},
        {D4::MX90, {-100, -300, 0, 0}, {-500, -100, 0, 0}},
        {D4::MY90, {0, 0, 100, 300}, {0, 0, 500, 100}},
    };
    for (auto& row : table) {
        INFO(name_of(row.orientation));
        CHECK(transform(row.orientation, foot) == row.foot);
        CHECK(transform(row.orientation, leg) == row.leg);
    }
}

TEST_CASE("compass names give the direction the top edge faces, not the turn")
{
    // top edge of the leg is y = 500; after the transform, find where it went
    auto top_faces = [](D4 orientation) {
        Point up = transform(orientation, Point{0, 1});
        if (up == Point{0, 1}) return 'N';
        if (up == Point{0, -1}) return 'S';
        if (up == Point{-1, 0}) return 'W';
        return 'E';
    };
    CHECK(top_faces(compass::North) == 'N');
    CHECK(top_faces(compass::West) == 'W');
    CHECK(top_faces(compass::South) == 'S');
    CHECK(top_faces(compass::East) == 'E');
    CHECK(top_faces(compass::FlippedNorth) == 'S');
    CHECK(top_faces(compass::FlippedSouth) == 'N');
    CHECK(top_faces(compass::FlippedWest) == 'W');
    CHECK(top_faces(compass::FlippedEast) == 'E');

    // the trap: East is a clockwise turn, R270, not R90
    CHECK(compass::East == D4::R270);
    CHECK(transform(compass::East, Point{1, 0}) == Point{0, -1});

    for (D4 o : {compass::FlippedNorth, compass::FlippedSouth, compass::FlippedWest, compass::FlippedEast})
        CHECK(mirrored(o));
    for (D4 o : {compass::North, compass::West, compass::South, compass::East})
        CHECK_FALSE(mirrored(o));
}

TEST_CASE("rectangle anchors are linear terms that z3 can solve")
{
    z3::context c;
    z3::solver s(c);
    Rect a = Rect::fresh(c, "a");
    Rect b = Rect::of(c, 100, 200, 400, 600);
    s.add(a.width() == 200 && a.height() == 100);
    s.add(b.contains(a));
    s.add(a.cx() == b.cx() && a.uy == b.uy);
    REQUIRE(s.check() == z3::sat);
    z3::model m = s.get_model();
    CHECK(m.eval(a.lx).get_numeral_int64() == 150);
    CHECK(m.eval(a.ly).get_numeral_int64() == 500);

    z3::solver t(c);
    t.add(a.width() == 400 && b.contains(a));
    CHECK(t.check() == z3::unsat);
}

TEST_CASE("spaced and joined agree with a hand check")
{
    z3::context c;
    auto holds = [&](const z3::expr& e) {
        z3::solver s(c);
        s.add(!e);
        return s.check() == z3::unsat;
    };
    Rect a = Rect::of(c, 0, 0, 100, 100);
    Rect b = Rect::of(c, 280, 0, 380, 100);
    CHECK(holds(spaced(a, b, 180)));
    CHECK_FALSE(holds(spaced(a, b, 181)));
    CHECK_FALSE(holds(joined(a, b)));
    Rect touching = Rect::of(c, 100, 50, 200, 150);
    CHECK(holds(joined(a, touching)));
}
