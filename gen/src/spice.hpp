#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace udp {

struct SpiceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Mos {
    std::string name;   // instance name as written, e.g. XN0
    std::string drain, gate, source, bulk;
    std::string model;  // sg13_lv_nmos or sg13_lv_pmos
    int w_nm = 0;       // total width
    int l_nm = 0;
    int ng = 1;         // fingers
    bool pmos() const { return model == "sg13_lv_pmos"; }
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Mos> devices;
};

// reads one .subckt of sg13_lv_nmos / sg13_lv_pmos instances; anything else is an error naming the line
Subckt read_subckt(const std::string& path, const std::string& name);
Subckt parse_subckt(const std::string& text, const std::string& name, const std::string& origin = "<text>");

}
