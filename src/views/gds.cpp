// ---------------------------------------------------------------------------
// gds.cpp: GDSII stream writer for cell layouts
// ---------------------------------------------------------------------------
#include "views/gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <limits>
#include <set>
#include <stdexcept>

#include <fmt/format.h>

namespace efsteer {

namespace {

// ---- record types (type byte, data type byte)
constexpr std::uint16_t kHeader   = 0x0002;
constexpr std::uint16_t kBeginLib = 0x0102;
constexpr std::uint16_t kLibName  = 0x0206;
constexpr std::uint16_t kUnits    = 0x0305;
constexpr std::uint16_t kEndLib   = 0x0400;
constexpr std::uint16_t kBeginStr = 0x0502;
constexpr std::uint16_t kStrName  = 0x0606;
constexpr std::uint16_t kEndStr   = 0x0700;
constexpr std::uint16_t kBoundary = 0x0800;
constexpr std::uint16_t kText     = 0x0C00;
constexpr std::uint16_t kLayer    = 0x0D02;
constexpr std::uint16_t kDatatype = 0x0E02;
constexpr std::uint16_t kXY       = 0x1003;
constexpr std::uint16_t kEndEl    = 0x1100;
constexpr std::uint16_t kTextType = 0x1602;
constexpr std::uint16_t kString   = 0x1906;

constexpr int kVersion            = 600;
const char* const kLibraryName    = "efsteer";
constexpr double kUserUnitsPerDbu = 1e-3;
constexpr double kMetresPerDbu    = 1e-9;

// A fixed date keeps a rebuilt stream byte-identical.
const std::vector<std::int16_t> kStamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

// ---- byte encoding
class Stream {
public:
    void record(std::uint16_t type, const std::string& data = "") {
        if (data.size() + 4 > 0xFFFF) throw std::runtime_error("a GDS record is longer than 65535 bytes");
        put16(static_cast<std::uint16_t>(data.size() + 4));
        put16(type);
        bytes_ += data;
    }

    void shorts(std::uint16_t type, const std::vector<std::int16_t>& values) {
        std::string data;
        for (auto value : values) append16(data, static_cast<std::uint16_t>(value));
        record(type, data);
    }

    void text(std::uint16_t type, const std::string& value) {
        std::string data = value;
        if (data.size() % 2 != 0) data.push_back('\0');
        record(type, data);
    }

    void reals(std::uint16_t type, const std::vector<double>& values) {
        std::string data;
        for (double value : values) append64(data, real8(value));
        record(type, data);
    }

    void points(const std::vector<std::pair<Coord, Coord>>& xy) {
        std::string data;
        for (const auto& [x, y] : xy) {
            append32(data, coordinate(x));
            append32(data, coordinate(y));
        }
        record(kXY, data);
    }

    const std::string& bytes() const { return bytes_; }

private:
    std::string bytes_;

    void put16(std::uint16_t value) { append16(bytes_, value); }

    static void append16(std::string& out, std::uint16_t value) {
        out.push_back(static_cast<char>(value >> 8));
        out.push_back(static_cast<char>(value & 0xFF));
    }

    static void append32(std::string& out, std::uint32_t value) {
        append16(out, static_cast<std::uint16_t>(value >> 16));
        append16(out, static_cast<std::uint16_t>(value & 0xFFFF));
    }

    static void append64(std::string& out, std::uint64_t value) {
        append32(out, static_cast<std::uint32_t>(value >> 32));
        append32(out, static_cast<std::uint32_t>(value & 0xFFFFFFFF));
    }

    static std::uint32_t coordinate(Coord value) {
        if (value < std::numeric_limits<std::int32_t>::min() || value > std::numeric_limits<std::int32_t>::max())
            throw std::runtime_error(fmt::format("coordinate {} nm does not fit a GDS record", value));
        return static_cast<std::uint32_t>(static_cast<std::int32_t>(value));
    }

    // Sign bit, excess-64 base-16 exponent, 56-bit mantissa in [1/16, 1).
    static std::uint64_t real8(double value) {
        if (value == 0.0) return 0;
        std::uint64_t sign = value < 0 ? 1ULL << 63 : 0;
        double magnitude   = std::fabs(value);
        int exponent       = 0;
        while (magnitude >= 1.0) {
            magnitude /= 16.0;
            ++exponent;
        }
        while (magnitude < 1.0 / 16.0) {
            magnitude *= 16.0;
            --exponent;
        }
        auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(magnitude, 56)));
        if (mantissa >> 56) {
            mantissa >>= 4;
            ++exponent;
        }
        if (exponent + 64 < 0 || exponent + 64 > 127) throw std::runtime_error("a real value does not fit a GDS record");
        return sign | (static_cast<std::uint64_t>(exponent + 64) << 56) | mantissa;
    }
};

// ---- elements
std::int16_t number(int value) {
    if (value < 0 || value > std::numeric_limits<std::int16_t>::max())
        throw std::runtime_error(fmt::format("layer or data type {} does not fit a GDS record", value));
    return static_cast<std::int16_t>(value);
}

void boundary(Stream& stream, const GdsLayer& layer, const Rect& box, const std::string& what) {
    if (box.empty())
        throw std::runtime_error(fmt::format("{} has an empty box ({} {} {} {})", what, box.x0, box.y0, box.x1, box.y1));
    stream.record(kBoundary);
    stream.shorts(kLayer, {number(layer.layer)});
    stream.shorts(kDatatype, {number(layer.datatype)});
    stream.points({{box.x0, box.y0}, {box.x1, box.y0}, {box.x1, box.y1}, {box.x0, box.y1}, {box.x0, box.y0}});
    stream.record(kEndEl);
}

void text(Stream& stream, const GdsLayer& layer, const Label& label, const std::string& cell) {
    if (label.text.empty()) throw std::runtime_error(fmt::format("cell {} has a label without text", cell));
    stream.record(kText);
    stream.shorts(kLayer, {number(layer.layer)});
    stream.shorts(kTextType, {number(layer.datatype)});
    stream.points({{label.x, label.y}});
    stream.text(kString, label.text);
    stream.record(kEndEl);
}

void structure(Stream& stream, const CellLayout& cell, const Rules& rules) {
    if (cell.width <= 0 || cell.height <= 0)
        throw std::runtime_error(fmt::format("cell {} has no area ({} by {} nm)", cell.name, cell.width, cell.height));
    stream.shorts(kBeginStr, kStamp);
    stream.text(kStrName, cell.name);

    for (const auto& shape : cell.shapes)
        boundary(stream, rules.layer(shape.layer), shape.box, fmt::format("a {} shape of cell {}", shape.layer, cell.name));

    for (const auto& pin : cell.pins) {
        if (pin.boxes.empty()) throw std::runtime_error(fmt::format("pin {} of cell {} has no box", pin.name, cell.name));
        GdsLayer layer = rules.layer(pin.metal + ".pin");
        for (const auto& box : pin.boxes)
            boundary(stream, layer, box, fmt::format("pin {} of cell {}", pin.name, cell.name));
    }

    boundary(stream, rules.layer("prBoundary.drawing"), {0, 0, cell.width, cell.height},
             fmt::format("the boundary of cell {}", cell.name));

    for (const auto& label : cell.labels) text(stream, rules.layer(label.layer), label, cell.name);

    stream.record(kEndStr);
}

}  // namespace

// ---- library
std::string gds_stream(const std::vector<CellLayout>& cells, const Rules& rules) {
    if (cells.empty()) throw std::runtime_error("no cell to write to GDS");
    std::set<std::string> names;
    for (const auto& cell : cells) {
        if (cell.name.empty()) throw std::runtime_error("a cell without a name cannot be written to GDS");
        if (!names.insert(cell.name).second) throw std::runtime_error(fmt::format("cell {} is given twice", cell.name));
    }

    Stream stream;
    stream.shorts(kHeader, {kVersion});
    stream.shorts(kBeginLib, kStamp);
    stream.text(kLibName, kLibraryName);
    stream.reals(kUnits, {kUserUnitsPerDbu, kMetresPerDbu});
    for (const auto& cell : cells) structure(stream, cell, rules);
    stream.record(kEndLib);
    return stream.bytes();
}

void write_gds(const std::vector<CellLayout>& cells, const Rules& rules, const std::string& path) {
    std::string bytes = gds_stream(cells, rules);
    std::ofstream out(path, std::ios::binary);
    if (!out) throw std::runtime_error(fmt::format("cannot open {} for writing", path));
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    out.close();
    if (!out) throw std::runtime_error(fmt::format("cannot write {}", path));
}

void write_gds(const CellLayout& cell, const Rules& rules, const std::string& path) {
    write_gds(std::vector<CellLayout>{cell}, rules, path);
}

}  // namespace efsteer
