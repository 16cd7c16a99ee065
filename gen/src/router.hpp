#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom.hpp"
#include "kit.hpp"

namespace udp {

struct Shape {
    std::string layer; // kit layer name, drawing purpose
    Rect rect;
    std::string net;
};

struct WireRule {
    int width = 0;
    int extension = 0; // past each end of a wire
};

struct ViaRule {
    std::string lower, cut, upper;
    int cut_size = 0;
    int lower_x = 0, lower_y = 0; // landing on the lower layer
    int upper_x = 0, upper_y = 0; // landing on the upper layer
};

struct RoutingSpec {
    std::vector<std::string> stack; // bottom to top
    std::map<std::string, WireRule> wires;
    std::vector<ViaRule> vias;      // one between each neighbouring pair of the stack

    static RoutingSpec from_kit(const Kit& kit);
    const ViaRule& via_between(const std::string& a, const std::string& b) const;
};

// turtle router: draws wires along x or y and drops a full via stack on a layer change
class Router {
public:
    Router(z3::context& ctx, const RoutingSpec& spec, std::vector<Shape>& out);

    void net(const std::string& name) { net_ = name; }
    void move(const std::string& layer, const z3::expr& x, const z3::expr& y);
    void wire_x(const z3::expr& x);
    void wire_y(const z3::expr& y);
    void layer(const std::string& layer);
    void push();
    void pop();

    const std::string& current_layer() const { return layer_; }

private:
    struct State {
        std::string layer;
        z3::expr x, y;
    };

    void drop_via(const ViaRule& via);

    z3::context& ctx_;
    const RoutingSpec& spec_;
    std::vector<Shape>& out_;
    std::string net_;
    std::string layer_;
    z3::expr x_, y_;
    std::vector<State> stack_;
};

}
