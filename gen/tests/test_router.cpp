#include <cstdlib>

#include <catch2/catch_test_macros.hpp>

#include "kit.hpp"
#include "kit_fixture.hpp"
#include "router.hpp"

using namespace udp;

namespace {

const Kit& kit() { return test_kit(); }

struct Flat {
    std::string layer;
    long lx, ly, ux, uy;
};

std::vector<Flat> flatten(const std::vector<Shape>& shapes)
{
    std::vector<Flat> out;
    for (auto& s : shapes) {
        auto v = [](const z3::expr& e) { return e.simplify().get_numeral_int64(); };
        out.push_back({s.layer, v(s.rect.lx), v(s.rect.ly), v(s.rect.ux), v(s.rect.uy)});
    }
    return out;
}

}

TEST_CASE("a layer change drops the whole via stack with the kit's enclosures")
{
    z3::context c;
    RoutingSpec spec = RoutingSpec::from_kit(kit());
    std::vector<Shape> shapes;
    Router r(c, spec, shapes);
    r.move("GatPoly", c.int_val(1000), c.int_val(2000));
    r.layer("Metal2");
    auto flat = flatten(shapes);
    REQUIRE(flat.size() == 6);

    // poly pad, contact and its Metal1 landing
    CHECK(flat[0].layer == "GatPoly");
    CHECK(flat[0].ux - flat[0].lx == 160 + 2 * 70);
    CHECK(flat[1].layer == "Cont");
    CHECK(flat[1].ux - flat[1].lx == 160);
    CHECK(flat[2].layer == "Metal1");
    CHECK(flat[2].ux - flat[2].lx == 160 + 2 * 50);
    CHECK(flat[2].uy - flat[2].ly == 160);

    // Via1 with its landings, centred on the point
    CHECK(flat[3].layer == "Metal1");
    CHECK(flat[3].ux - flat[3].lx == 190 + 2 * 50);
    CHECK(flat[3].uy - flat[3].ly == 190 + 2 * 10);
    CHECK(flat[4].layer == "Via1");
    CHECK(flat[4].lx == 1000 - 95);
    CHECK(flat[4].uy == 2000 + 95);
    CHECK(flat[5].layer == "Metal2");
    CHECK(flat[5].uy - flat[5].ly >= kit().rule_nm("Mn_a"));
}

TEST_CASE("wires run along x or y with square ends, and push and pop branch")
{
    z3::context c;
    RoutingSpec spec = RoutingSpec::from_kit(kit());
    std::vector<Shape> shapes;
    Router r(c, spec, shapes);
    r.move("Metal1", c.int_val(0), c.int_val(0));
    r.wire_x(c.int_val(1000));
    r.push();
    r.wire_y(c.int_val(-500));
    r.pop();
    r.wire_x(c.int_val(2000));
    auto flat = flatten(shapes);
    REQUIRE(flat.size() == 3);
    CHECK(flat[0].lx == -80);
    CHECK(flat[0].ux == 1080);
    CHECK(flat[0].ly == -80);
    CHECK(flat[1].ly == -580);
    CHECK(flat[1].uy == 80);
    CHECK(flat[1].lx == 920);
    CHECK(flat[2].lx == 920);
    CHECK(flat[2].ux == 2080);
    CHECK(r.current_layer() == "Metal1");
}

TEST_CASE("the router refuses what it cannot draw")
{
    z3::context c;
    RoutingSpec spec = RoutingSpec::from_kit(kit());
    std::vector<Shape> shapes;
    Router r(c, spec, shapes);
    CHECK_THROWS(r.move("Metal5", c.int_val(0), c.int_val(0)));
    CHECK_THROWS(r.pop());
}
