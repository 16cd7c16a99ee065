#include "router.hpp"

#include <algorithm>
#include <stdexcept>

namespace udp {

RoutingSpec RoutingSpec::from_kit(const Kit& kit)
{
    RoutingSpec spec;
    spec.stack = {"GatPoly", "Metal1", "Metal2"};
    spec.wires["GatPoly"] = {kit.rule_nm("Gat_a"), kit.rule_nm("Gat_a") / 2};
    spec.wires["Metal1"] = {kit.rule_nm("M1_a"), kit.rule_nm("M1_a") / 2};
    spec.wires["Metal2"] = {kit.rule_nm("Mn_a"), kit.rule_nm("Mn_a") / 2};

    // landings take the end-of-line enclosure along x; the rule table has no
    // Metal2 end-of-line value, so Metal2 takes the Via1 one, which is larger
    int cont = kit.rule_nm("Cnt_a");
    int poly_enclosure = kit.rule_nm("Cnt_d");
    spec.vias.push_back({"GatPoly", "Cont", "Metal1", cont,
                         cont + 2 * poly_enclosure, cont + 2 * poly_enclosure,
                         cont + 2 * kit.rule_nm("M1_c1"), cont + 2 * kit.rule_nm("M1_c")});
    int via1 = kit.rule_nm("V1_a");
    spec.vias.push_back({"Metal1", "Via1", "Metal2", via1,
                         via1 + 2 * kit.rule_nm("V1_c1"), via1 + 2 * kit.rule_nm("V1_c"),
                         via1 + 2 * kit.rule_nm("V1_c1"), via1 + 2 * kit.rule_nm("Mn_c")});
    return spec;
}

const ViaRule& RoutingSpec::via_between(const std::string& a, const std::string& b) const
{
    for (const auto& via : vias)
        if ((via.lower == a && via.upper == b) || (via.lower == b && via.upper == a))
            return via;
    throw std::invalid_argument("no via between " + a + " and " + b);
}

Router::Router(z3::context& ctx, const RoutingSpec& spec, std::vector<Shape>& out)
    : ctx_(ctx), spec_(spec), out_(out), x_(ctx.int_val(0)), y_(ctx.int_val(0))
{
}

void Router::move(const std::string& layer, const z3::expr& x, const z3::expr& y)
{
    if (!spec_.wires.count(layer))
        throw std::invalid_argument("router has no layer " + layer);
    layer_ = layer;
    x_ = x;
    y_ = y;
}

void Router::wire_x(const z3::expr& x)
{
    const WireRule& rule = spec_.wires.at(layer_);
    int half = rule.width / 2;
    z3::expr low = z3::ite(x < x_, x, x_), high = z3::ite(x < x_, x_, x);
    out_.push_back({layer_, {low - rule.extension, y_ - half, high + rule.extension, y_ - half + rule.width}, net_});
    x_ = x;
}

void Router::wire_y(const z3::expr& y)
{
    const WireRule& rule = spec_.wires.at(layer_);
    int half = rule.width / 2;
    z3::expr low = z3::ite(y < y_, y, y_), high = z3::ite(y < y_, y_, y);
    out_.push_back({layer_, {x_ - half, low - rule.extension, x_ - half + rule.width, high + rule.extension}, net_});
    y_ = y;
}

void Router::drop_via(const ViaRule& via)
{
    auto centred = [&](int sx, int sy) {
        return Rect{x_ - sx / 2, y_ - sy / 2, x_ - sx / 2 + sx, y_ - sy / 2 + sy};
    };
    out_.push_back({via.lower, centred(via.lower_x, via.lower_y), net_});
    out_.push_back({via.cut, centred(via.cut_size, via.cut_size), net_});
    out_.push_back({via.upper, centred(via.upper_x, via.upper_y), net_});
}

void Router::layer(const std::string& target)
{
    auto& stack = spec_.stack;
    auto from = std::find(stack.begin(), stack.end(), layer_);
    auto to = std::find(stack.begin(), stack.end(), target);
    if (from == stack.end() || to == stack.end())
        throw std::invalid_argument("router cannot change from " + layer_ + " to " + target);
    while (from != to) {
        auto next = from < to ? from + 1 : from - 1;
        drop_via(spec_.via_between(*from, *next));
        from = next;
    }
    layer_ = target;
}

void Router::push()
{
    stack_.push_back({layer_, x_, y_});
}

void Router::pop()
{
    if (stack_.empty())
        throw std::logic_error("router pop without push");
    layer_ = stack_.back().layer;
    x_ = stack_.back().x;
    y_ = stack_.back().y;
    stack_.pop_back();
}

}
