#include "recipe.hpp"

namespace {

// enable inverters beside the output stack, whose two fingers each stack
// the enable device on the supply side
udp::Recipe make()
{
    udp::Recipe r;
    r.cell = "udpix_ebufn_2";
    r.stages = {
        {"input", {{"XP0", "XN0"}}},
        {"enable", {{"XP1", "XN1"}, {"XP4", "XN4"}}},
        {"output", {{"XP2A", "XN3A"}, {"XP3A", "XN2A"}, {"XP3B", "XN2B"}, {"XP2B", "XN3B"}}},
    };
    r.max_sites = 12;
    r.metal2_nets = {"an", "en", "enb"};
    r.rlimit = 200000000;
    return r;
}

udp::RecipeRegistration registration("udpix_ebufn_2", make);

}
