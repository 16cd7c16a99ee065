#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "cellmodel.hpp"
#include "gds.hpp"
#include "kit.hpp"
#include "recipe.hpp"
#include "spice.hpp"

namespace fs = std::filesystem;

namespace {

int usage()
{
    std::cerr << "usage: udpixgen --cell NAME [--cell NAME ...] [--schematics DIR] [--out DIR] [--kit NAME] [--pdk-root DIR]\n"
                 "       udpixgen --list\n";
    return 2;
}

void write_text(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

}

int main(int argc, char** argv)
{
    std::vector<std::string> cells;
    std::string schematics = "cells", out = "build", kit_name = "ihp-sg13g2";
    const char* env_root = std::getenv("PDK_ROOT");
    std::string pdk_root = env_root ? env_root : "";

    for (int i = 1; i < argc; i++) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw std::invalid_argument(arg + " needs a value");
            return argv[++i];
        };
        try {
            if (arg == "--cell")
                cells.push_back(value());
            else if (arg == "--schematics")
                schematics = value();
            else if (arg == "--out")
                out = value();
            else if (arg == "--kit")
                kit_name = value();
            else if (arg == "--pdk-root")
                pdk_root = value();
            else if (arg == "--list") {
                for (auto& [name, maker] : udp::recipes())
                    std::cout << name << "\n";
                return 0;
            } else
                return usage();
        } catch (const std::exception& e) {
            std::cerr << "udpixgen: " << e.what() << "\n";
            return usage();
        }
    }
    if (cells.empty())
        return usage();
    if (pdk_root.empty()) {
        std::cerr << "udpixgen: PDK_ROOT is not set\n";
        return 2;
    }

    try {
        udp::Kit kit = udp::Kit::load(pdk_root, kit_name);
        for (auto& cell : cells) {
            auto it = udp::recipes().find(cell);
            if (it == udp::recipes().end())
                throw std::runtime_error("no recipe for " + cell);
            auto start = std::chrono::steady_clock::now();

            udp::Recipe recipe = it->second();
            udp::Subckt schematic = udp::read_subckt((fs::path(schematics) / (cell + ".spice")).string(), cell);
            udp::CellModel model(kit, schematic, recipe);
            udp::SolveReport report = model.solve();
            auto drawn = std::chrono::steady_clock::now();
            udp::CellView view = model.view();
            std::cerr << cell << ": drawn in " << std::chrono::duration<double>(std::chrono::steady_clock::now() - drawn).count() << " s\n";

            std::string made = "made by udpixgen from " + schematics + "/" + cell + ".spice and gen/cells/" + cell + ".cpp";
            fs::create_directories(fs::path(out) / "gds");
            udp::write_gds(view.drawing, (fs::path(out) / "gds" / (cell + ".gds")).string());
            write_text(fs::path(out) / "lef" / (cell + ".lef"), udp::lef_text(view, cell, made));
            write_text(fs::path(out) / "solve" / (cell + ".txt"), "# " + made + "\n" + report.text());

            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::cerr << cell << ": " << report.sites << " sites, placement alone " << report.placement_sites
                      << ", unsat at " << report.below_width.sites
                      << ", blocked " << report.blocked_total() << " (";
            for (size_t k = 0; k < report.widths.size(); k++)
                std::cerr << (k ? ", " : "") << report.widths[k].sites << ": " << report.widths[k].blocked;
            std::cerr << "), solve " << seconds << " s\n";
        }
    } catch (const std::exception& e) {
        std::cerr << "udpixgen: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
