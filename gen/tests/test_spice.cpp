#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "spice.hpp"

using Catch::Matchers::ContainsSubstring;
using udp::SpiceError;

namespace {

std::string spice_case(const std::string& name) { return std::string(UDP_CASES_DIR) + "/spice/" + name; }

}

TEST_CASE("a subckt is read with continuations and SI suffixes", "[spice]") {
    udp::Subckt subckt = udp::read_subckt(spice_case("good.spice"), "udp_inv_1");

    CHECK(subckt.name == "udp_inv_1");
    CHECK(subckt.ports == std::vector<std::string>{"A", "Y", "VDD", "VSS"});
    REQUIRE(subckt.devices.size() == 3);

    const udp::Mos& nmos = subckt.devices[0];
    CHECK(nmos.name == "XN0");
    CHECK(nmos.drain == "Y");
    CHECK(nmos.gate == "A");
    CHECK(nmos.source == "VSS");
    CHECK(nmos.bulk == "VSS");
    CHECK(nmos.model == "sg13_lv_nmos");
    CHECK_FALSE(nmos.pmos());
    CHECK(nmos.w_nm == 740);
    CHECK(nmos.l_nm == 130);
    CHECK(nmos.ng == 1);

    const udp::Mos& pmos = subckt.devices[1];
    CHECK(pmos.name == "XP0");
    CHECK(pmos.pmos());
    CHECK(pmos.bulk == "VDD");
    CHECK(pmos.w_nm == 1120);
    CHECK(pmos.l_nm == 130);
    CHECK(pmos.ng == 2);

    const udp::Mos& plain = subckt.devices[2];
    CHECK(plain.name == "MN1");
    CHECK(plain.model == "sg13_lv_nmos");
    CHECK(plain.w_nm == 1480);
    CHECK(plain.l_nm == 130);
}

TEST_CASE("a subckt is found among others in text", "[spice]") {
    const char* text = ".subckt first A\nXN0 A A A A sg13_lv_nmos w=1u l=1u\n.ends\n"
                       ".subckt second B C\nXP0 B C B B sg13_lv_pmos w=2.0u l=130n\n.ends second\n";
    udp::Subckt subckt = udp::parse_subckt(text, "second");

    CHECK(subckt.ports == std::vector<std::string>{"B", "C"});
    REQUIRE(subckt.devices.size() == 1);
    CHECK(subckt.devices[0].w_nm == 2000);
    CHECK_THROWS_WITH(udp::parse_subckt(text, "third"), ContainsSubstring("'third' not found"));
}

TEST_CASE("a garbled netlist names its file and line", "[spice]") {
    auto [file, line, reason] = GENERATE(table<std::string, std::string, std::string>({
        {"garbled_number.spice", ":4:", "1.1.2u"},
        {"garbled_nodes.spice", ":2:", "3 nodes"},
        {"unknown_model.spice", ":2:", "sg13_hv_nmos"},
        {"no_ends.spice", ":1:", ".ends"},
        {"multiplier.spice", ":2:", "m=2"},
        {"case_nets.spice", ":2:", "differ only in case"},
    }));
    CAPTURE(file);

    std::string path = spice_case(file);
    CHECK_THROWS_AS(udp::read_subckt(path, "udp_inv_1"), SpiceError);
    CHECK_THROWS_WITH(udp::read_subckt(path, "udp_inv_1"),
                      ContainsSubstring(path + line) && ContainsSubstring(reason));
}

TEST_CASE("other garbled text is refused", "[spice]") {
    std::string text = GENERATE(
        std::string(".subckt cell A\nR1 A B 1k\n.ends\n"),
        std::string(".subckt cell A\nXN0 A A A A sg13_lv_nmos l=130n\n.ends\n"),
        std::string(".subckt cell A\nXN0 A A A A sg13_lv_nmos w=1u l=130n w=2u\n.ends\n"),
        std::string(".subckt cell A\nXN0 A A A A sg13_lv_nmos w=1u l=130n ng=1.5\n.ends\n"),
        std::string(".subckt cell A\nXN0 A A A A sg13_lv_nmos w=1u stray l=130n\n.ends\n"),
        std::string(".subckt cell A A\n.ends\n"),
        std::string(".subckt cell A a\n.ends\n"),
        std::string(".subckt\n.ends\n"),
        std::string("+ w=1u\n.subckt cell A\n.ends\n"),
        std::string(".subckt cell A\nXN0 A A A A sg13_lv_nmos w=1u l=130n\nXN0 A A A A sg13_lv_nmos w=1u l=130n\n.ends\n"));
    CAPTURE(text);

    CHECK_THROWS_AS(udp::parse_subckt(text, "cell", "inline"), SpiceError);
    CHECK_THROWS_WITH(udp::parse_subckt(text, "cell", "inline"), ContainsSubstring("inline:"));
}

TEST_CASE("a missing netlist file is named", "[spice]") {
    CHECK_THROWS_WITH(udp::read_subckt(spice_case("absent.spice"), "cell"), ContainsSubstring("absent.spice"));
}
