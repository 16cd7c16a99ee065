#include "recipe.hpp"
namespace {
udp::Recipe make()
{
    udp::Recipe r;
    r.cell = "p_latch";
    r.stages = {{"all", {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}, {"XP3", "XN3"}, {"XP4", "XN4"}, {"XP5", "XN5"}}}};
    r.max_sites = 14;
    r.metal2_nets = {"gb", "m", "qb", "f"};
    r.rlimit = 200000000;
    r.max_blocked = 3000;
    return r;
}
udp::RecipeRegistration registration("p_latch", make);
}
