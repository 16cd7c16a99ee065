#include <iomanip>
#include <sstream>

#include "cellmodel.hpp"

namespace udp {

namespace {

std::string um(long nm)
{
    std::ostringstream out;
    out << std::fixed << std::setprecision(3) << nm / 1000.0;
    std::string s = out.str();
    while (s.back() == '0')
        s.pop_back();
    if (s.back() == '.')
        s.pop_back();
    return s;
}

std::string rect(const Box& b)
{
    return "RECT " + um(b.lx) + " " + um(b.ly) + " " + um(b.ux) + " " + um(b.uy) + " ;";
}

std::string area(double um2)
{
    std::ostringstream out;
    out << std::fixed << std::setprecision(4) << um2;
    return out.str();
}

}

std::string lef_text(const CellView& view, const std::string& cell, const std::string& generator_line)
{
    std::ostringstream out;
    out << "# " << generator_line << "\n";
    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << cell << "\n";
    out << "  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN " << cell << " 0 0 ;\n";
    out << "  SIZE " << um(view.width_nm) << " BY " << um(view.height_nm) << " ;\n";
    out << "  SYMMETRY X Y ;\n  SITE CoreSite ;\n";
    for (auto& pin : view.pins) {
        bool power = pin.net == "VDD" || pin.net == "VSS";
        out << "  PIN " << pin.net << "\n";
        out << "    DIRECTION " << pin.direction << " ;\n";
        if (power) {
            out << "    USE " << (pin.net == "VDD" ? "POWER" : "GROUND") << " ;\n";
            out << "    SHAPE ABUTMENT ;\n";
        } else {
            out << "    USE SIGNAL ;\n";
            if (pin.gate_area_um2 > 0) {
                out << "    ANTENNAMODEL OXIDE1 ;\n";
                out << "      ANTENNAGATEAREA " << area(pin.gate_area_um2) << " LAYER Metal1 ;\n";
            }
            if (pin.diff_area_um2 > 0)
                out << "    ANTENNADIFFAREA " << area(pin.diff_area_um2) << " LAYER Metal1 ;\n";
        }
        out << "    PORT\n      LAYER Metal1 ;\n";
        for (auto& b : pin.boxes)
            out << "        " << rect(b) << "\n";
        out << "    END\n";
        out << "  END " << pin.net << "\n";
    }
    if (!view.obstructions.empty()) {
        out << "  OBS\n";
        for (const char* layer : {"Metal1", "Via1", "Metal2"}) {
            bool any = false;
            for (auto& [name, b] : view.obstructions) {
                if (name != layer)
                    continue;
                if (!any)
                    out << "    LAYER " << layer << " ;\n";
                any = true;
                out << "      " << rect(b) << "\n";
            }
        }
        out << "  END\n";
    }
    out << "END " << cell << "\n\nEND LIBRARY\n";
    return out.str();
}

}
