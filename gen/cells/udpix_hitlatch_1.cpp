#include "recipe.hpp"

namespace {

udp::Recipe make()
{
    udp::Recipe r;
    r.cell = "udpix_hitlatch_1";
    r.stages = {
        {"latch", {{"XP0", "XN0"}, {"XP1", "XN1"}, {"XP2", "XN2"}, {"XP4", "XN4"}, {"XP3", "XN3"}}},
    };
    r.max_sites = 21;
    r.straps = {{"qb", 1}, {"qf", 1}, {"Q", 1}};
    r.rlimit = 200000000;
    r.max_blocked = 100;
    return r;
}

udp::RecipeRegistration registration("udpix_hitlatch_1", make);

}
