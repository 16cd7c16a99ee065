#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <random>

#include "gds.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using udp::Box;
using udp::Drawing;
using udp::Label;

namespace {

struct Record {
    int type = 0;
    std::vector<unsigned char> data;

    int16_t short_at(size_t index) const { return static_cast<int16_t>(data.at(2 * index) << 8 | data.at(2 * index + 1)); }

    int32_t long_at(size_t index) const {
        uint32_t value = 0;
        for (size_t byte = 0; byte < 4; ++byte)
            value = value << 8 | data.at(4 * index + byte);
        return static_cast<int32_t>(value);
    }

    double real_at(size_t index) const {
        const unsigned char* bytes = &data.at(8 * index);
        uint64_t mantissa = 0;
        for (size_t byte = 1; byte < 8; ++byte)
            mantissa = mantissa << 8 | bytes[byte];
        double value = std::ldexp(static_cast<double>(mantissa), -56) * std::pow(16.0, (bytes[0] & 0x7f) - 64);
        return bytes[0] & 0x80 ? -value : value;
    }

    std::string text() const {
        std::string value(data.begin(), data.end());
        return value.substr(0, value.find('\0'));
    }
};

std::vector<Record> records(const std::vector<unsigned char>& bytes) {
    std::vector<Record> result;
    size_t at = 0;
    while (at < bytes.size()) {
        REQUIRE(at + 4 <= bytes.size());
        size_t length = bytes[at] << 8 | bytes[at + 1];
        REQUIRE(length >= 4);
        REQUIRE(length % 2 == 0);
        REQUIRE(at + length <= bytes.size());
        Record record;
        record.type = bytes[at + 2] << 8 | bytes[at + 3];
        record.data.assign(bytes.begin() + at + 4, bytes.begin() + at + length);
        result.push_back(record);
        at += length;
    }
    return result;
}

std::vector<int> types(const std::vector<Record>& list) {
    std::vector<int> result;
    for (const Record& record : list)
        result.push_back(record.type);
    return result;
}

Drawing sample() {
    Drawing drawing;
    drawing.cell = "udp_inv";
    drawing.boxes.push_back(Box{{1, 0}, 0, 0, 480, 1250});
    drawing.boxes.push_back(Box{{8, 0}, -60, 100, 540, 260});
    drawing.labels.push_back(Label{{8, 25}, 240, 180, "VDD"});
    return drawing;
}

}

TEST_CASE("a drawing streams out as boundaries and text", "[gds]") {
    namespace fs = std::filesystem;
    fs::path path = fs::temp_directory_path() / ("udp_gds_" + std::to_string(std::random_device{}()) + ".gds");
    udp::write_gds(sample(), path.string());

    std::ifstream file(path, std::ios::binary);
    std::vector<unsigned char> bytes((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    file.close();
    fs::remove(path);

    REQUIRE(bytes == udp::gds_bytes(sample()));
    std::vector<Record> list = records(bytes);

    // header, library, structure
    std::vector<int> expected = {
        0x0002, 0x0102, 0x0206, 0x0305, 0x0502, 0x0606,
        0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100,
        0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100,
        0x0C00, 0x0D02, 0x1602, 0x1003, 0x1906, 0x1100,
        0x0700, 0x0400,
    };
    REQUIRE(types(list) == expected);

    CHECK(list[0].short_at(0) == 600);
    CHECK(list[1].data == std::vector<unsigned char>(24, 0));
    CHECK(list[2].text() == "udpixel");
    CHECK(list[4].data == std::vector<unsigned char>(24, 0));
    CHECK(list[5].text() == "udp_inv");

    // units
    CHECK_THAT(list[3].real_at(0), WithinRel(1e-3, 1e-12));
    CHECK_THAT(list[3].real_at(1), WithinRel(1e-9, 1e-12));
    CHECK(list[3].data == std::vector<unsigned char>{0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xf0,
                                                     0x39, 0x44, 0xb8, 0x2f, 0xa0, 0x9b, 0x5a, 0x54});

    // first box
    CHECK(list[7].short_at(0) == 1);
    CHECK(list[8].short_at(0) == 0);
    REQUIRE(list[9].data.size() == 40);
    std::vector<int32_t> first;
    for (size_t index = 0; index < 10; ++index)
        first.push_back(list[9].long_at(index));
    CHECK(first == std::vector<int32_t>{0, 0, 480, 0, 480, 1250, 0, 1250, 0, 0});

    // second box, negative coordinate
    CHECK(list[12].short_at(0) == 8);
    CHECK(list[13].short_at(0) == 0);
    CHECK(list[14].long_at(0) == -60);
    CHECK(list[14].long_at(1) == 100);
    CHECK(list[14].long_at(4) == 540);
    CHECK(list[14].long_at(5) == 260);

    // label, odd string padded with a NUL
    CHECK(list[17].short_at(0) == 8);
    CHECK(list[18].short_at(0) == 25);
    CHECK(list[19].long_at(0) == 240);
    CHECK(list[19].long_at(1) == 180);
    CHECK(list[20].data == std::vector<unsigned char>{'V', 'D', 'D', 0});
}

TEST_CASE("the stream is reproducible", "[gds]") {
    CHECK(udp::gds_bytes(sample()) == udp::gds_bytes(sample()));
}

TEST_CASE("an inverted box is refused with its layer", "[gds]") {
    Drawing drawing = sample();
    drawing.boxes.push_back(Box{{19, 0}, 300, 0, 100, 200});
    CHECK_THROWS_AS(udp::gds_bytes(drawing), std::invalid_argument);
    CHECK_THROWS_WITH(udp::gds_bytes(drawing), ContainsSubstring("19/0"));

    drawing.boxes.back() = Box{{19, 0}, 100, 50, 300, 50};
    CHECK_THROWS_AS(udp::gds_bytes(drawing), std::invalid_argument);
}

TEST_CASE("a write to a missing folder fails", "[gds]") {
    namespace fs = std::filesystem;
    fs::path path = fs::temp_directory_path() / "udp_no_such_folder" / "sub" / "cell.gds";
    CHECK_THROWS_AS(udp::write_gds(sample(), path.string()), std::runtime_error);
}
