#pragma once

#include <string>
#include <vector>

#include "kit.hpp"

namespace udp {

struct Box {
    LayerKey layer;
    long lx = 0, ly = 0, ux = 0, uy = 0; // nm
};

struct Label {
    LayerKey layer;
    long x = 0, y = 0; // nm
    std::string text;
};

struct Drawing {
    std::string cell;
    std::vector<Box> boxes;
    std::vector<Label> labels;
};

// gds stream, database unit 1 nm, user unit 1 um, one top cell
void write_gds(const Drawing& drawing, const std::string& path);
std::vector<unsigned char> gds_bytes(const Drawing& drawing);

}
