#include "spice.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <climits>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <utility>

namespace udp {

namespace {

struct Token {
    std::string text;
    int line = 0;
};

struct Statement {
    std::vector<Token> tokens;
    int line = 0;
};

std::string lower(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

class Reader {
public:
    explicit Reader(std::string origin) : origin_(std::move(origin)) {}

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw SpiceError(origin_ + ":" + std::to_string(line) + ": " + message);
    }

    [[noreturn]] void fail(const std::string& message) const { throw SpiceError(origin_ + ": " + message); }

    std::vector<Statement> statements(const std::string& text) const {
        std::vector<Statement> result;
        std::istringstream in(text);
        std::string line;
        int number = 0;
        while (std::getline(in, line)) {
            ++number;
            line = strip_comment(line);

            size_t start = line.find_first_not_of(" \t\r");
            if (start == std::string::npos || line[start] == '*')
                continue;

            bool continued = line[start] == '+';
            if (continued) {
                if (result.empty())
                    fail(number, "continuation line with no statement before it");
                ++start;
            } else {
                result.push_back({{}, number});
            }

            std::istringstream words(line.substr(start));
            std::string word;
            while (words >> word)
                result.back().tokens.push_back({word, number});
        }

        std::vector<Statement> kept;
        for (Statement& statement : result)
            if (!statement.tokens.empty())
                kept.push_back({join_assignments(statement.tokens), statement.line});
        return kept;
    }

    // plain metres (1.48e-6) or an SI suffix (1.48u), nothing after the suffix
    double number(const Token& token, const std::string& value) const {
        size_t at = 0;
        if (at < value.size() && (value[at] == '+' || value[at] == '-'))
            ++at;
        if (at == value.size() || !(std::isdigit(static_cast<unsigned char>(value[at])) || value[at] == '.'))
            fail(token.line, "cannot read number '" + value + "' in '" + token.text + "'");

        double magnitude = 0;
        auto [end, error] = std::from_chars(value.data() + at, value.data() + value.size(), magnitude,
                                            std::chars_format::general);
        if (error != std::errc())
            fail(token.line, "cannot read number '" + value + "' in '" + token.text + "'");

        static const std::map<std::string, double> scale = {
            {"", 1.0},    {"t", 1e12}, {"g", 1e9}, {"meg", 1e6}, {"k", 1e3},
            {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15},
        };
        std::string suffix = lower(std::string(end, value.data() + value.size()));
        auto found = scale.find(suffix);
        if (found == scale.end())
            fail(token.line, "cannot read number '" + value + "' in '" + token.text + "'");

        double result = magnitude * found->second;
        return value[0] == '-' ? -result : result;
    }

private:
    std::string origin_;

    static std::string strip_comment(const std::string& line) {
        size_t cut = line.find(';');
        for (size_t at = 0; at < std::min(cut, line.size()); ++at)
            if (line[at] == '$' && (at == 0 || std::isspace(static_cast<unsigned char>(line[at - 1])))) {
                cut = at;
                break;
            }
        return cut == std::string::npos ? line : line.substr(0, cut);
    }

    // "w = 1u" and "w=" "1u" become one token
    static std::vector<Token> join_assignments(const std::vector<Token>& tokens) {
        std::vector<Token> joined;
        for (const Token& token : tokens) {
            if (!joined.empty() && (token.text.front() == '=' || joined.back().text.back() == '='))
                joined.back().text += token.text;
            else
                joined.push_back(token);
        }
        return joined;
    }
};

bool is_keyword(const Statement& statement, const char* keyword) {
    return !statement.tokens.empty() && lower(statement.tokens.front().text) == keyword;
}

int whole_nm(const Reader& reader, const Token& token, const std::string& key, double metres) {
    double nm = metres * 1e9;
    double rounded = std::round(nm);
    if (!(rounded >= 1 && rounded <= INT_MAX))
        reader.fail(token.line, key + "=" + " must be a positive length, got '" + token.text + "'");
    if (std::fabs(nm - rounded) > 1e-3)
        reader.fail(token.line, key + "= is not a whole number of nm in '" + token.text + "'");
    return static_cast<int>(rounded);
}

int whole_count(const Reader& reader, const Token& token, const std::string& key, double value) {
    if (!(value >= 1 && value <= INT_MAX) || value != std::floor(value))
        reader.fail(token.line, key + "= must be a positive whole number in '" + token.text + "'");
    return static_cast<int>(value);
}

Mos read_device(const Reader& reader, const Statement& statement) {
    const std::vector<Token>& tokens = statement.tokens;

    // instance name, nodes and model come before the first parameter
    size_t positional = 0;
    while (positional < tokens.size() && tokens[positional].text.find('=') == std::string::npos)
        ++positional;
    for (size_t index = positional; index < tokens.size(); ++index)
        if (tokens[index].text.find('=') == std::string::npos)
            reader.fail(tokens[index].line, "stray '" + tokens[index].text + "' among the parameters of " + tokens[0].text);

    Mos device;
    device.name = tokens[0].text;
    if (positional < 2)
        reader.fail(statement.line, device.name + " has no model");
    const Token& model = tokens[positional - 1];
    device.model = lower(model.text);
    if (device.model != "sg13_lv_nmos" && device.model != "sg13_lv_pmos")
        reader.fail(model.line, device.name + " uses unknown model '" + model.text + "'");

    size_t nodes = positional - 2;
    if (nodes != 4)
        reader.fail(statement.line, device.name + " has " + std::to_string(nodes) +
                                        " nodes, expected 4 (drain gate source bulk)");
    device.drain = tokens[1].text;
    device.gate = tokens[2].text;
    device.source = tokens[3].text;
    device.bulk = tokens[4].text;

    // parameters
    std::map<std::string, std::pair<const Token*, double>> values;
    for (size_t index = positional; index < tokens.size(); ++index) {
        const Token& token = tokens[index];
        size_t equals = token.text.find('=');
        std::string key = lower(token.text.substr(0, equals));
        std::string value = token.text.substr(equals + 1);
        if (key.empty() || value.empty())
            reader.fail(token.line, "cannot read parameter '" + token.text + "' of " + device.name);
        if (values.count(key))
            reader.fail(token.line, device.name + " sets " + key + "= twice");
        values[key] = {&token, reader.number(token, value)};
    }

    for (const char* key : {"w", "l"})
        if (!values.count(key))
            reader.fail(statement.line, device.name + " has no " + key + "=");
    device.w_nm = whole_nm(reader, *values["w"].first, "w", values["w"].second);
    device.l_nm = whole_nm(reader, *values["l"].first, "l", values["l"].second);
    if (values.count("ng"))
        device.ng = whole_count(reader, *values["ng"].first, "ng", values["ng"].second);

    // the generator draws every device itself, so a multiplier would hide transistors from the layout
    if (values.count("m") && values["m"].second != 1.0)
        reader.fail(values["m"].first->line, device.name + " has " + values["m"].first->text + ", only m=1 is supported");

    return device;
}

}

Subckt parse_subckt(const std::string& text, const std::string& name, const std::string& origin) {
    Reader reader(origin);
    std::vector<Statement> statements = reader.statements(text);
    std::string wanted = lower(name);

    // find the definition
    size_t at = 0;
    std::optional<size_t> header;
    for (; at < statements.size(); ++at) {
        const Statement& statement = statements[at];
        if (!is_keyword(statement, ".subckt"))
            continue;
        if (statement.tokens.size() < 2)
            reader.fail(statement.line, ".subckt without a name");
        if (lower(statement.tokens[1].text) != wanted)
            continue;
        if (header)
            reader.fail(statement.line, "subckt " + name + " is defined again, first at line " +
                                            std::to_string(statements[*header].line));
        header = at;
    }
    if (!header)
        reader.fail("subckt '" + name + "' not found");

    // ports
    const Statement& opening = statements[*header];
    Subckt subckt;
    subckt.name = opening.tokens[1].text;
    // spice reads names without regard to case, so two spellings of one name are refused
    std::map<std::string, std::string> spelling;
    auto one_spelling = [&](const std::string& net, int line) {
        auto [it, fresh] = spelling.emplace(lower(net), net);
        if (!fresh && it->second != net)
            reader.fail(line, "nets " + it->second + " and " + net + " differ only in case, and spice reads them as one");
    };
    std::set<std::string> seen;
    for (size_t index = 2; index < opening.tokens.size(); ++index) {
        const Token& port = opening.tokens[index];
        if (port.text.find('=') != std::string::npos || lower(port.text) == "params:")
            reader.fail(port.line, "subckt parameters are not supported ('" + port.text + "')");
        if (!seen.insert(port.text).second)
            reader.fail(port.line, "port " + port.text + " is listed twice");
        one_spelling(port.text, port.line);
        subckt.ports.push_back(port.text);
    }

    // body
    std::set<std::string> names;
    for (at = *header + 1; at < statements.size(); ++at) {
        const Statement& statement = statements[at];
        const std::string& first = statement.tokens.front().text;

        if (is_keyword(statement, ".ends")) {
            if (statement.tokens.size() > 1 && lower(statement.tokens[1].text) != wanted)
                reader.fail(statement.line, ".ends " + statement.tokens[1].text + " closes subckt " + subckt.name);
            return subckt;
        }

        char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(first[0])));
        if (kind != 'X' && kind != 'M')
            reader.fail(statement.line, "unsupported statement '" + first + "' in subckt " + subckt.name +
                                            ", only X and M instances of sg13_lv_nmos and sg13_lv_pmos are read");

        Mos device = read_device(reader, statement);
        if (!names.insert(lower(device.name)).second)
            reader.fail(statement.line, "instance " + device.name + " appears twice");
        for (const std::string& net : {device.drain, device.gate, device.source, device.bulk})
            one_spelling(net, statement.line);
        subckt.devices.push_back(device);
    }

    reader.fail(opening.line, "subckt " + subckt.name + " has no .ends");
}

Subckt read_subckt(const std::string& path, const std::string& name) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw SpiceError(path + ": cannot open netlist");
    std::ostringstream text;
    text << in.rdbuf();
    return parse_subckt(text.str(), name, path);
}

}
