#include "gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <stdexcept>

namespace udp {

namespace {

enum Record : uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    TEXTTYPE = 0x1602,
    STRING = 0x1906,
};

// the stream format caps a record at 65535 bytes and an ASCII string at an even length
constexpr size_t max_payload = 65530;

std::string where(const LayerKey& key) {
    return "layer " + std::to_string(key.layer) + "/" + std::to_string(key.datatype);
}

class Stream {
public:
    std::vector<unsigned char> bytes;

    void begin(Record type, size_t payload) {
        size_t length = payload + 4;
        put16(static_cast<uint16_t>(length));
        put16(type);
    }

    void empty(Record type) { begin(type, 0); }

    void shorts(Record type, std::initializer_list<int> values) {
        begin(type, 2 * values.size());
        for (int value : values)
            put16(static_cast<uint16_t>(static_cast<int16_t>(value)));
    }

    void text(Record type, const std::string& value) {
        size_t padded = value.size() + value.size() % 2;
        begin(type, padded);
        bytes.insert(bytes.end(), value.begin(), value.end());
        if (padded != value.size())
            bytes.push_back(0);
    }

    void points(const std::vector<long>& coordinates) {
        begin(XY, 4 * coordinates.size());
        for (long value : coordinates)
            put32(static_cast<uint32_t>(static_cast<int32_t>(value)));
    }

    void reals(Record type, std::initializer_list<double> values) {
        begin(type, 8 * values.size());
        for (double value : values)
            put_real(value);
    }

private:
    void put16(uint16_t value) {
        bytes.push_back(static_cast<unsigned char>(value >> 8));
        bytes.push_back(static_cast<unsigned char>(value));
    }

    void put32(uint32_t value) {
        for (int shift = 24; shift >= 0; shift -= 8)
            bytes.push_back(static_cast<unsigned char>(value >> shift));
    }

    // excess-64 base-16 real, sign bit and 7-bit exponent then a 56-bit fraction
    void put_real(double value) {
        uint64_t word = 0;
        if (value != 0.0) {
            bool negative = value < 0;
            int binary_exponent = 0;
            double fraction = std::frexp(std::fabs(value), &binary_exponent);

            // value = fraction * 2^binary_exponent with fraction in [0.5, 1), so a shift of
            // at most 3 bits puts the fraction in [1/16, 1) and the 53-bit mantissa stays exact
            int exponent = binary_exponent > 0 ? (binary_exponent + 3) / 4 : -((-binary_exponent) / 4);
            uint64_t mantissa = static_cast<uint64_t>(std::ldexp(fraction, binary_exponent - 4 * exponent + 56));
            if (exponent + 64 < 0 || exponent + 64 > 127)
                throw std::invalid_argument("real " + std::to_string(value) + " is out of range for the stream format");

            word = (static_cast<uint64_t>(negative) << 63) | (static_cast<uint64_t>(exponent + 64) << 56) | mantissa;
        }
        for (int shift = 56; shift >= 0; shift -= 8)
            bytes.push_back(static_cast<unsigned char>(word >> shift));
    }
};

void check_layer(const LayerKey& key) {
    if (key.layer < 0 || key.layer > 32767 || key.datatype < 0 || key.datatype > 32767)
        throw std::invalid_argument(where(key) + " does not fit a stream record");
}

void check_coordinate(long value, const LayerKey& key) {
    if (value < INT32_MIN || value > INT32_MAX)
        throw std::invalid_argument("coordinate " + std::to_string(value) + " nm on " + where(key) + " does not fit 32 bits");
}

}

std::vector<unsigned char> gds_bytes(const Drawing& drawing) {
    if (drawing.cell.empty())
        throw std::invalid_argument("drawing has no cell name");
    if (drawing.cell.size() > max_payload)
        throw std::invalid_argument("cell name is too long for the stream format");

    Stream out;

    // library
    out.shorts(HEADER, {600});
    out.shorts(BGNLIB, {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0});
    out.text(LIBNAME, "udpixel");
    out.reals(UNITS, {1e-3, 1e-9});

    // cell
    out.shorts(BGNSTR, {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0});
    out.text(STRNAME, drawing.cell);

    for (const Box& box : drawing.boxes) {
        check_layer(box.layer);
        if (box.lx >= box.ux || box.ly >= box.uy)
            throw std::invalid_argument("empty or inverted box on " + where(box.layer) + " in cell " + drawing.cell);
        for (long value : {box.lx, box.ly, box.ux, box.uy})
            check_coordinate(value, box.layer);

        out.empty(BOUNDARY);
        out.shorts(LAYER, {box.layer.layer});
        out.shorts(DATATYPE, {box.layer.datatype});
        out.points({box.lx, box.ly, box.ux, box.ly, box.ux, box.uy, box.lx, box.uy, box.lx, box.ly});
        out.empty(ENDEL);
    }

    for (const Label& label : drawing.labels) {
        check_layer(label.layer);
        check_coordinate(label.x, label.layer);
        check_coordinate(label.y, label.layer);
        if (label.text.empty() || label.text.size() > max_payload)
            throw std::invalid_argument("label on " + where(label.layer) + " has an empty or oversized text");

        out.empty(TEXT);
        out.shorts(LAYER, {label.layer.layer});
        out.shorts(TEXTTYPE, {label.layer.datatype});
        out.points({label.x, label.y});
        out.text(STRING, label.text);
        out.empty(ENDEL);
    }

    out.empty(ENDSTR);
    out.empty(ENDLIB);
    return out.bytes;
}

void write_gds(const Drawing& drawing, const std::string& path) {
    std::vector<unsigned char> bytes = gds_bytes(drawing);

    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file)
        throw std::runtime_error("cannot open " + path + " for writing");
    file.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
    file.close();
    if (!file)
        throw std::runtime_error("write to " + path + " failed");
}

}
