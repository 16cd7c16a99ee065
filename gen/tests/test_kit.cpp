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
