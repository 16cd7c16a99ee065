#include "recipe.hpp"

namespace {

// the enable columns cut their poly between the rows: TE_B on the pmos
// enable, en on the nmos enable
udp::Recipe make()
{
    udp::Recipe r;
    r.cell = "udpix_ebufn_2";
    r.stages = {
        {"driver", {{"XP0", "XN0"}, {"XP1", "XN1"},
                    {"XP2#0", "XN3#0"}, {"XP2#1", "XN3#1"}, {"XP3#0", "XN2#0"}, {"XP3#1", "XN2#1"}}},
    };
    r.max_sites = 12;
    r.metal2_nets = {"pn", "nn"};
    r.straps = {{"an", 1}, {"Z", 1}};
    r.rlimit = 200000000;
    r.max_blocked = 100;
    return r;
}

udp::RecipeRegistration registration("udpix_ebufn_2", make);

}
