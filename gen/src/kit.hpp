#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>

namespace udp {

struct KitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct LayerKey {
    int layer = 0;
    int datatype = 0;
    bool operator==(const LayerKey& o) const { return layer == o.layer && datatype == o.datatype; }
    bool operator<(const LayerKey& o) const { return std::pair(layer, datatype) < std::pair(o.layer, o.datatype); }
};

// rule values from the kit's drc rule table and klayout rule deck, layers from its klayout layer table
class Kit {
public:
    static Kit load(const std::string& pdk_root, const std::string& kit_name);

    const std::string& name() const { return name_; }
    int rule_nm(const std::string& rule) const;
    double rule_um(const std::string& rule) const;
    // rules missing from the rule table, read from the "... = value" text of the deck's output calls
    int deck_rule_nm(const std::string& rule) const;
    double deck_rule_um(const std::string& rule) const;
    LayerKey layer(const std::string& layer, const std::string& purpose = "drawing") const;
    // routing pitch of a layer in the kit's technology LEF
    int pitch_nm(const std::string& layer) const;
    int grid_nm() const { return rule_nm("grid"); }

    // for tests that build a kit from text
    static Kit from_text(const std::string& kit_name, const std::string& rules_json, const std::string& layer_table,
                         const std::string& tech_lef = "", const std::string& rule_deck = "");

private:
    std::string name_;
    std::map<std::string, double> rules_;
    std::map<std::string, LayerKey> layers_;
    std::map<std::string, double> pitches_;
    std::map<std::string, double> deck_rules_;
    std::map<std::string, std::string> deck_faults_;
};

}
