#include "kit.hpp"

#include <cctype>
#include <climits>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <vector>

#include <nlohmann/json.hpp>

namespace udp {

namespace {

namespace fs = std::filesystem;

const char* const rule_file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const char* const layer_file = "libs.tech/klayout/tech/sg13g2.lyp";
const char* const tech_lef_file = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
const char* const rule_deck_file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc";

std::string read_text(const fs::path& path, const std::string& kit_name, const char* what) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw KitError("kit '" + kit_name + "': " + what + " " + path.string() + " not found");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string trim(const std::string& text) {
    size_t first = 0, last = text.size();
    while (first < last && std::isspace(static_cast<unsigned char>(text[first])))
        ++first;
    while (last > first && std::isspace(static_cast<unsigned char>(text[last - 1])))
        --last;
    return text.substr(first, last - first);
}

std::map<std::string, double> parse_rules(const std::string& text, const std::string& kit_name) {
    nlohmann::json doc;
    try {
        doc = nlohmann::json::parse(text);
    } catch (const nlohmann::json::parse_error& error) {
        throw KitError("kit '" + kit_name + "': rule table is not valid JSON (" + error.what() + ")");
    }
    if (!doc.is_object() || !doc.contains("drc_rules") || !doc["drc_rules"].is_object())
        throw KitError("kit '" + kit_name + "': rule table has no \"drc_rules\" object");

    // the kit marks a few rules "No value", so only numbers are kept
    std::map<std::string, double> rules;
    for (const auto& [name, value] : doc["drc_rules"].items())
        if (value.is_number())
            rules[name] = value.get<double>();
    return rules;
}

// "1/0", "1/0@1" or "Name 1/0@1"
bool parse_source(const std::string& source, LayerKey& key) {
    std::string spec = trim(source);
    size_t space = spec.find_last_of(" \t");
    if (space != std::string::npos)
        spec = spec.substr(space + 1);
    spec = spec.substr(0, spec.find('@'));

    size_t slash = spec.find('/');
    if (slash == std::string::npos || slash == 0 || slash + 1 == spec.size())
        return false;
    std::string layer = spec.substr(0, slash), datatype = spec.substr(slash + 1);
    for (const std::string& part : {layer, datatype})
        for (char c : part)
            if (!std::isdigit(static_cast<unsigned char>(c)))
                return false;
    try {
        key.layer = std::stoi(layer);
        key.datatype = std::stoi(datatype);
    } catch (const std::out_of_range&) {
        return false;
    }
    return true;
}

// klayout layer properties may nest in groups, and the dither pattern entries carry <name> tags of their own
std::map<std::string, LayerKey> parse_layers(const std::string& text, const std::string& kit_name) {
    struct Entry {
        std::string name, source;
    };
    std::vector<Entry> open;
    std::map<std::string, LayerKey> layers;

    size_t at = 0;
    while ((at = text.find('<', at)) != std::string::npos) {
        if (text.compare(at, 4, "<!--") == 0) {
            at = text.find("-->", at);
            if (at == std::string::npos)
                break;
            continue;
        }
        size_t close = text.find('>', at);
        if (close == std::string::npos)
            break;
        std::string tag = text.substr(at + 1, close - at - 1);
        at = close + 1;

        if (tag == "properties") {
            open.push_back({});
        } else if (tag == "/properties") {
            if (open.empty())
                continue;
            Entry entry = open.back();
            open.pop_back();
            LayerKey key;
            if (!entry.name.empty() && parse_source(entry.source, key))
                layers.emplace(entry.name, key);
        } else if ((tag == "name" || tag == "source") && !open.empty()) {
            size_t end = text.find("</" + tag + ">", at);
            if (end == std::string::npos)
                break;
            std::string value = trim(text.substr(at, end - at));
            (tag == "name" ? open.back().name : open.back().source) = value;
            at = end;
        }
    }

    if (layers.empty())
        throw KitError("kit '" + kit_name + "': layer table has no layers");
    return layers;
}

// PITCH of each LAYER ... END block
std::map<std::string, double> parse_pitches(const std::string& text, const std::string& kit_name) {
    std::map<std::string, double> pitches;
    std::istringstream in(text);
    std::string line, layer;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (first == "LAYER" && !second.empty() && second != ";")
            layer = second;
        else if (first == "END" && second == layer)
            layer.clear();
        else if (first == "PITCH" && !layer.empty()) {
            try {
                size_t used = 0;
                double value = std::stod(second, &used);
                if (used != second.size() || !(value > 0))
                    throw std::invalid_argument(second);
                pitches[layer] = value;
            } catch (const std::exception&) {
                throw KitError("kit '" + kit_name + "': technology LEF has an unreadable PITCH for " + layer);
            }
        }
    }
    return pitches;
}

// a single or double quoted ruby string literal, escapes kept as the plain character
bool read_literal(const std::string& text, size_t& at, std::string& value) {
    while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at])))
        ++at;
    if (at == text.size() || (text[at] != '"' && text[at] != '\''))
        return false;
    char quote = text[at++];
    value.clear();
    for (; at < text.size(); ++at) {
        if (text[at] == quote) {
            ++at;
            return true;
        }
        if (text[at] == '\\' && at + 1 < text.size())
            ++at;
        value += text[at];
    }
    return false;
}

bool parse_deck_value(const std::string& description, double& value) {
    size_t equals = description.rfind('=');
    if (equals == std::string::npos)
        return false;
    std::string number = trim(description.substr(equals + 1));
    try {
        size_t used = 0;
        value = std::stod(number, &used);
        return used == number.size() && std::isfinite(value);
    } catch (const std::exception&) {
        return false;
    }
}

struct DeckRules {
    std::map<std::string, double> values;
    std::map<std::string, std::string> faults;
};

// .output("NAME", "... = VALUE") calls of the klayout rule deck. Faults are kept per rule and raised only when
// the rule is asked for, because the deck also names checks that have no value (Cnt.g, Gat.f).
DeckRules parse_deck(const std::string& text) {
    DeckRules deck;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        size_t first = line.find_first_not_of(" \t");
        if (first != std::string::npos && line[first] == '#')
            continue;

        size_t at = 0;
        while ((at = line.find(".output(", at)) != std::string::npos) {
            at += 8;
            std::string name, description;
            if (!read_literal(line, at, name))
                continue;
            size_t comma = line.find_first_not_of(" \t", at);
            if (comma != std::string::npos && line[comma] == ',') {
                at = comma + 1;
                read_literal(line, at, description);
            }

            double value = 0;
            auto known = deck.values.find(name);
            if (!parse_deck_value(description, value))
                deck.faults.emplace(name, "has no readable '= value'");
            else if (known != deck.values.end() && known->second != value)
                deck.faults.emplace(name, "is named twice with different values");
            else
                deck.values[name] = value;
        }
    }
    return deck;
}

int to_nm(const std::string& rule, double um) {
    double nm = std::round(um * 1000.0);
    if (!(std::fabs(nm) <= INT_MAX))
        throw KitError("rule '" + rule + "' is out of range in nm");
    return static_cast<int>(nm);
}

}

Kit Kit::load(const std::string& pdk_root, const std::string& kit_name) {
    if (pdk_root.empty())
        throw KitError("kit '" + kit_name + "' not found, PDK root is empty");
    fs::path folder = fs::path(pdk_root) / kit_name;
    if (kit_name.empty() || !fs::is_directory(folder))
        throw KitError("kit '" + kit_name + "' not found under " + pdk_root);

    std::string rules = read_text(folder / rule_file, kit_name, "rule table");
    std::string layers = read_text(folder / layer_file, kit_name, "layer table");
    std::string tech = read_text(folder / tech_lef_file, kit_name, "technology LEF");
    std::string deck = read_text(folder / rule_deck_file, kit_name, "KLayout rule deck");
    return from_text(kit_name, rules, layers, tech, deck);
}

Kit Kit::from_text(const std::string& kit_name, const std::string& rules_json, const std::string& layer_table,
                   const std::string& tech_lef, const std::string& rule_deck) {
    Kit kit;
    kit.name_ = kit_name;
    kit.rules_ = parse_rules(rules_json, kit_name);
    kit.layers_ = parse_layers(layer_table, kit_name);
    kit.pitches_ = parse_pitches(tech_lef, kit_name);
    DeckRules deck = parse_deck(rule_deck);
    kit.deck_rules_ = std::move(deck.values);
    kit.deck_faults_ = std::move(deck.faults);
    return kit;
}

int Kit::pitch_nm(const std::string& layer) const {
    auto found = pitches_.find(layer);
    if (found == pitches_.end())
        throw KitError("layer '" + layer + "' has no PITCH in the kit's technology LEF");
    return static_cast<int>(std::round(found->second * 1000.0));
}

double Kit::rule_um(const std::string& rule) const {
    auto found = rules_.find(rule);
    if (found == rules_.end())
        throw KitError("rule '" + rule + "' not in the kit's rule table");
    return found->second;
}

int Kit::rule_nm(const std::string& rule) const {
    return to_nm(rule, rule_um(rule));
}

double Kit::deck_rule_um(const std::string& rule) const {
    auto fault = deck_faults_.find(rule);
    if (fault != deck_faults_.end())
        throw KitError("rule '" + rule + "' " + fault->second + " in the kit's KLayout rule deck");
    auto found = deck_rules_.find(rule);
    if (found == deck_rules_.end())
        throw KitError("rule '" + rule + "' not in the kit's KLayout rule deck");
    return found->second;
}

int Kit::deck_rule_nm(const std::string& rule) const {
    return to_nm(rule, deck_rule_um(rule));
}

LayerKey Kit::layer(const std::string& layer, const std::string& purpose) const {
    std::string key = layer + "." + purpose;
    auto found = layers_.find(key);
    if (found == layers_.end())
        throw KitError("layer '" + key + "' not in the kit's layer table");
    return found->second;
}

}
