#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <random>

#include "kit.hpp"
#include "kit_fixture.hpp"

using Catch::Matchers::ContainsSubstring;
using udp::Kit;
using udp::KitError;
using udp::LayerKey;

namespace {

const char* const kit_name = "ihp-sg13g2";

const char* const small_rules = R"({
    "drc_rules": {
        "grid": 0.005,
        "Act_b": 0.21,
        "M1_a": 0.16,
        "Gat_a": 0.13,
        "LBE_h": "No value"
    }
})";

const char* const small_layers = R"(<?xml version="1.0" encoding="utf-8"?>
<!-- <properties><name>Ghost.drawing</name><source>99/0</source></properties> -->
<layer-properties>
 <properties>
  <frame-color>#ff0000</frame-color>
  <name>Activ.drawing</name>
  <source>1/0@1</source>
 </properties>
 <properties>
  <name> Metal1.pin </name>
  <source>8/2</source>
 </properties>
 <properties>
  <name>Cont.drawing</name>
  <source>Cont 6/0@1</source>
 </properties>
 <properties>
  <name>Unplaced.drawing</name>
  <source>*/*@*</source>
 </properties>
 <custom-dither-pattern>
  <pattern><line>*.</line></pattern>
  <name>stipple1</name>
 </custom-dither-pattern>
</layer-properties>
)";

const char* const small_deck = R"(-> do
    Metal2.width(0.2.um)
end.().output("M2.a", "Min. Metal2 width = 0.20")
-> do
    Via1.enclosed(Metal2, 0.05.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (For vias at Metal2 corners at least one side must be treated as an endcap and for the other sides rule M2.c can be applied.) = 0.05")
)";

Kit deck_kit(const std::string& deck)
{
    return Kit::from_text("smallkit", small_rules, small_layers, "", deck);
}

}

TEST_CASE("kit rules come from the PDK rule table", "[kit]") {
    Kit kit = Kit::load(pdk_root(), kit_name);

    CHECK(kit.name() == kit_name);
    CHECK(kit.rule_nm("Act_b") == 210);
    CHECK(kit.rule_um("Act_b") == 0.21);
    CHECK(kit.grid_nm() == 5);
}

TEST_CASE("kit layers come from the KLayout layer table", "[kit]") {
    Kit kit = Kit::load(pdk_root(), kit_name);

    CHECK(kit.layer("Activ") == LayerKey{1, 0});
    CHECK(kit.layer("Metal1", "pin") == LayerKey{8, 2});
    CHECK(kit.layer("Metal1", "text") == LayerKey{8, 25});
    CHECK(kit.layer("prBoundary", "boundary") == LayerKey{189, 4});
}

TEST_CASE("an absent kit is named in the error", "[kit]") {
    CHECK_THROWS_WITH(Kit::load(pdk_root(), "nokit"), ContainsSubstring("kit 'nokit' not found"));
    CHECK_THROWS_AS(Kit::load(pdk_root(), "nokit"), KitError);
}

TEST_CASE("a kit folder without its rule table names the file", "[kit]") {
    namespace fs = std::filesystem;
    fs::path root = fs::temp_directory_path() / ("udp_kit_" + std::to_string(std::random_device{}()));
    fs::remove_all(root);
    fs::create_directories(root / "nokit");

    CHECK_THROWS_WITH(Kit::load(root.string(), "nokit"), ContainsSubstring("sg13g2_tech_default.json"));
    CHECK_THROWS_WITH(Kit::load(root.string(), "nokit"), ContainsSubstring("kit 'nokit'"));
    fs::remove_all(root);
}

TEST_CASE("an unknown rule is named in the error", "[kit]") {
    Kit kit = Kit::load(pdk_root(), kit_name);

    CHECK_THROWS_AS(kit.rule_nm("Act_zz"), KitError);
    CHECK_THROWS_WITH(kit.rule_nm("Act_zz"), ContainsSubstring("rule 'Act_zz'"));
    CHECK_THROWS_WITH(kit.rule_um("Act_zz"), ContainsSubstring("rule 'Act_zz'"));
}

TEST_CASE("an unknown layer is named in the error", "[kit]") {
    Kit kit = Kit::load(pdk_root(), kit_name);

    CHECK_THROWS_AS(kit.layer("Metal1", "nosuch"), KitError);
    CHECK_THROWS_WITH(kit.layer("Metal1", "nosuch"), ContainsSubstring("layer 'Metal1.nosuch'"));
    CHECK_THROWS_WITH(kit.layer("Metal9"), ContainsSubstring("layer 'Metal9.drawing'"));
}

TEST_CASE("a kit can be built from text", "[kit]") {
    Kit kit = Kit::from_text("smallkit", small_rules, small_layers);

    CHECK(kit.name() == "smallkit");
    CHECK(kit.grid_nm() == 5);
    CHECK(kit.rule_nm("M1_a") == 160);
    CHECK(kit.rule_nm("Gat_a") == 130);
    CHECK_THROWS_AS(kit.rule_nm("LBE_h"), KitError);

    CHECK(kit.layer("Activ") == LayerKey{1, 0});
    CHECK(kit.layer("Metal1", "pin") == LayerKey{8, 2});
    CHECK(kit.layer("Cont") == LayerKey{6, 0});
    CHECK_THROWS_AS(kit.layer("Unplaced"), KitError);
    CHECK_THROWS_AS(kit.layer("Ghost"), KitError);
}

TEST_CASE("garbled kit text is refused", "[kit]") {
    CHECK_THROWS_AS(Kit::from_text("smallkit", "{ \"drc_rules\": ", small_layers), KitError);
    CHECK_THROWS_AS(Kit::from_text("smallkit", "{ \"rules\": {} }", small_layers), KitError);
    CHECK_THROWS_WITH(Kit::from_text("smallkit", small_rules, "<layer-properties/>"), ContainsSubstring("smallkit"));
}

TEST_CASE("the kit's Metal2 endcap rule comes from the KLayout rule deck", "[kit]") {
    Kit kit = Kit::load(pdk_root(), kit_name);

    CHECK(kit.deck_rule_nm("M2.c1") == 50);
    CHECK(kit.deck_rule_um("M2.c1") == 0.05);
    CHECK_THROWS_AS(kit.deck_rule_nm("Cnt.g"), KitError);
}

TEST_CASE("a kit deck without M2.c1 names the rule", "[kit]") {
    Kit kit = deck_kit(R"(end.().output("M2.a", "Min. Metal2 width = 0.20"))");

    CHECK_THROWS_AS(kit.deck_rule_nm("M2.c1"), KitError);
    CHECK_THROWS_WITH(kit.deck_rule_nm("M2.c1"), ContainsSubstring("rule 'M2.c1' not in the kit's KLayout rule deck"));
    CHECK_THROWS_WITH(Kit::from_text("smallkit", small_rules, small_layers).deck_rule_um("M2.c1"),
                      ContainsSubstring("M2.c1"));
}

TEST_CASE("kit deck rules are read from the output calls", "[kit]") {
    Kit kit = deck_kit(small_deck);

    CHECK(kit.deck_rule_nm("M2.a") == 200);
    CHECK(kit.deck_rule_nm("M2.c1") == 50);
    CHECK(kit.deck_rule_um("M2.c1") == 0.05);
    CHECK_THROWS_AS(kit.deck_rule_nm("M2.c"), KitError);
}

TEST_CASE("a garbled kit deck value is named in the error", "[kit]") {
    Kit kit = deck_kit(R"(end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = abc")
end.().output("Cnt.g", "Cont must be within Activ or GatPoly")
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144 um")
end.().output("M2.a", "Min. Metal2 width = 0.20"))");

    CHECK_THROWS_WITH(kit.deck_rule_nm("M2.c1"), ContainsSubstring("rule 'M2.c1'"));
    CHECK_THROWS_WITH(kit.deck_rule_nm("Cnt.g"), ContainsSubstring("rule 'Cnt.g'"));
    CHECK_THROWS_WITH(kit.deck_rule_um("M2.d"), ContainsSubstring("rule 'M2.d'"));
    CHECK_THROWS_AS(kit.deck_rule_nm("Cnt.g"), KitError);
    CHECK(kit.deck_rule_nm("M2.a") == 200);
}

TEST_CASE("a kit deck rule named twice with unequal values is refused", "[kit]") {
    const char* const first = R"(end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05"))";
    const char* const second = R"(end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.07"))";

    CHECK_THROWS_WITH(deck_kit(std::string(first) + "\n" + second).deck_rule_nm("M2.c1"), ContainsSubstring("rule 'M2.c1'"));
    CHECK_THROWS_WITH(deck_kit(std::string(second) + "\n" + first).deck_rule_nm("M2.c1"), ContainsSubstring("rule 'M2.c1'"));
    CHECK_THROWS_AS(deck_kit(std::string(second) + "\n" + first).deck_rule_um("M2.c1"), KitError);
    CHECK(deck_kit(std::string(first) + "\n" + first).deck_rule_nm("M2.c1") == 50);
}

TEST_CASE("commented-out kit deck rules are not read", "[kit]") {
    Kit kit = deck_kit(R"(    # end.().output("X.y", "Min. commented rule = 1.0")
#end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.07")
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05"))");

    CHECK_THROWS_WITH(kit.deck_rule_nm("X.y"), ContainsSubstring("rule 'X.y' not in the kit's KLayout rule deck"));
    CHECK(kit.deck_rule_nm("M2.c1") == 50);
}

TEST_CASE("a kit folder without its rule deck names the file", "[kit]") {
    namespace fs = std::filesystem;
    fs::path kit_folder = fs::path(pdk_root()) / kit_name;
    fs::path root = fs::temp_directory_path() / ("udp_kit_" + std::to_string(std::random_device{}()));
    fs::remove_all(root);
    for (const char* file : {"libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
                             "libs.tech/klayout/tech/sg13g2.lyp", "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"}) {
        fs::create_directories((root / "nodeck" / file).parent_path());
        fs::copy_file(kit_folder / file, root / "nodeck" / file);
    }

    CHECK_THROWS_WITH(Kit::load(root.string(), "nodeck"), ContainsSubstring("sg13g2_maximal.drc"));
    CHECK_THROWS_WITH(Kit::load(root.string(), "nodeck"), ContainsSubstring("kit 'nodeck'"));
    fs::remove_all(root);
}
