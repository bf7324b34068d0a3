// ---------------------------------------------------------------------------
// test_views.cpp: GDS stream and LEF abstracts
// ---------------------------------------------------------------------------
#include <sys/wait.h>

#include <algorithm>
#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <tuple>

#include <catch2/catch_test_macros.hpp>
#include <fmt/format.h>

#include "views/gds.hpp"
#include "views/lef.hpp"

using namespace efsteer;

namespace fs = std::filesystem;

namespace {

// ---- fixtures
std::string pdk_root() {
    const char* value = std::getenv("PDK_ROOT");
    return value ? value : "";
}

const Site kSite = {"efsteer_site", 480, 7560};

const Rect kPinA   = {620, 3360, 820, 4200};
const Rect kVssBox = {0, -240, 1440, 240};
const Rect kVbnBox = {0, 740, 1440, 940};

CellLayout sample_cell() {
    CellLayout cell;
    cell.name   = "efs_sample";
    cell.width  = 1440;
    cell.height = 7560;
    cell.add("Activ.drawing", {-150, -150, 1590, 150}, "VSS");
    cell.add("Activ.drawing", {910, 600, 1300, 1460});
    cell.add("Metal1.drawing", kVssBox, "VSS");
    cell.add("Metal1.drawing", {200, 1600, 900, 1760}, "A");
    cell.add("Metal2.drawing", {620, 1600, 820, 4200}, "A");
    cell.add("Metal2.drawing", {140, 2000, 340, 5000}, "Z");
    cell.add("Metal3.drawing", kVbnBox, "VBN");
    cell.labels.push_back({"Metal2.text", 720, 3780, "A"});
    cell.labels.push_back({"Metal1.text", 720, 0, "VSS"});
    cell.pins.push_back({"A", "Metal2", {kPinA}, "INPUT", "SIGNAL"});
    cell.pins.push_back({"VSS", "Metal1", {kVssBox}, "INOUT", "GROUND"});
    cell.pins.push_back({"VBN", "Metal3", {kVbnBox}, "INPUT", "ANALOG"});
    return cell;
}

CellLayout second_cell() {
    CellLayout cell;
    cell.name   = "efs_second";
    cell.width  = 480;
    cell.height = 7560;
    cell.add("Metal1.drawing", {0, -240, 480, 240});
    return cell;
}

fs::path scratch_folder() {
    fs::path folder = fs::read_symlink("/proc/self/exe").parent_path() / "test_views";
    fs::create_directories(folder);
    return folder;
}

// ---- running KLayout
struct Run {
    int status = -1;
    std::string output;
};

Run run(const std::string& command) {
    Run result;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return result;
    std::array<char, 4096> buffer{};
    while (fgets(buffer.data(), static_cast<int>(buffer.size()), pipe)) result.output += buffer.data();
    int status    = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

std::string klayout_python() {
    std::vector<std::string> candidates;
    if (const char* python = std::getenv("PYTHON_EXE")) candidates.push_back(python);
    candidates.push_back("python3");
    for (const auto& python : candidates)
        if (run(fmt::format("'{}' -c 'import klayout.db' 2>/dev/null", python)).status == 0) return python;
    FAIL("no Python with the klayout module: neither $PYTHON_EXE nor python3 imports klayout.db");
    return "";
}

// What read_gds.py should print for CELLS, in its own order.
std::string expected_listing(std::vector<CellLayout> cells, const Rules& rules) {
    std::sort(cells.begin(), cells.end(), [](const auto& a, const auto& b) { return a.name < b.name; });
    std::string listing = "dbu 0.001\n";
    for (const auto& cell : cells) {
        std::map<GdsLayer, std::vector<std::tuple<Coord, Coord, Coord, Coord>>> boxes;
        std::map<GdsLayer, std::vector<std::string>> texts;
        auto add_box = [&](const GdsLayer& layer, const Rect& box) { boxes[layer].push_back({box.x0, box.y0, box.x1, box.y1}); };
        for (const auto& shape : cell.shapes) add_box(rules.layer(shape.layer), shape.box);
        for (const auto& pin : cell.pins)
            for (const auto& box : pin.boxes) add_box(rules.layer(pin.metal + ".pin"), box);
        add_box(rules.layer("prBoundary.drawing"), {0, 0, cell.width, cell.height});
        for (const auto& label : cell.labels) {
            auto layer = rules.layer(label.layer);
            texts[layer].push_back(fmt::format("text {}/{} {} {} {}", layer.layer, layer.datatype, label.x, label.y, label.text));
        }

        listing += fmt::format("cell {}\n", cell.name);
        std::map<GdsLayer, bool> layers;
        for (const auto& entry : boxes) layers[entry.first] = true;
        for (const auto& entry : texts) layers[entry.first] = true;
        for (const auto& [layer, present] : layers) {
            auto& rects = boxes[layer];
            auto& lines = texts[layer];
            std::sort(rects.begin(), rects.end());
            std::sort(lines.begin(), lines.end());
            std::string name = fmt::format("{}/{}", layer.layer, layer.datatype);
            listing += fmt::format("layer {} count {}\n", name, rects.size() + lines.size());
            for (const auto& [x0, y0, x1, y1] : rects) listing += fmt::format("box {} {} {} {} {}\n", name, x0, y0, x1, y1);
            for (const auto& line : lines) listing += line + "\n";
        }
    }
    return listing;
}

std::string bytes(const std::vector<int>& values) {
    std::string text;
    for (int value : values) text.push_back(static_cast<char>(value));
    return text;
}

// ---- reading LEF
std::vector<Rect> obstructions(const std::string& lef, const std::string& metal) {
    std::vector<Rect> rects;
    std::istringstream in(lef.substr(lef.find("\n  OBS\n")));
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string word;
        words >> word;
        if (word == "END") break;
        if (word == "LAYER") {
            std::string layer;
            words >> layer;
            inside = layer == metal;
        } else if (word == "RECT" && inside) {
            double x0, y0, x1, y1;
            words >> x0 >> y0 >> x1 >> y1;
            rects.push_back({to_nm(x0), to_nm(y0), to_nm(x1), to_nm(y1)});
        }
    }
    return rects;
}

bool blocks_track_above(const std::vector<Rect>& rects, const Rect& pin, Coord top) {
    for (const auto& box : rects)
        if (box.x0 < pin.x1 && box.x1 > pin.x0 && box.y1 > pin.y1 && box.y0 < top) return true;
    return false;
}

}  // namespace

// ---- GDS
TEST_CASE("GDS read back by KLayout holds every shape and pin box with the boundary and labels") {
    auto rules = Rules::load(pdk_root(), "ihp-sg13g2");
    std::vector<CellLayout> cells = {sample_cell(), second_cell()};
    fs::path gds = scratch_folder() / "sample.gds";
    fs::remove(gds);
    write_gds(cells, rules, gds.string());

    std::string python = klayout_python();
    std::string script = std::string(EFSTEER_SOURCE_DIR) + "/tests/cases/read_gds.py";
    auto listing       = run(fmt::format("'{}' '{}' '{}' 2>&1", python, script, gds.string()));
    INFO(listing.output);
    REQUIRE(listing.status == 0);
    CHECK(listing.output == expected_listing(cells, rules));
}

TEST_CASE("GDS of one cell reads back alone and a missing file fails the reader") {
    auto rules = Rules::load(pdk_root(), "ihp-sg13g2");
    fs::path gds = scratch_folder() / "single.gds";
    write_gds(second_cell(), rules, gds.string());

    std::string python = klayout_python();
    std::string script = std::string(EFSTEER_SOURCE_DIR) + "/tests/cases/read_gds.py";
    auto listing       = run(fmt::format("'{}' '{}' '{}' 2>&1", python, script, gds.string()));
    INFO(listing.output);
    REQUIRE(listing.status == 0);
    CHECK(listing.output == expected_listing({second_cell()}, rules));

    auto missing = run(fmt::format("'{}' '{}' '{}' 2>&1", python, script, (scratch_folder() / "no_such.gds").string()));
    CHECK(missing.status != 0);
}

TEST_CASE("GDS is byte-identical when rebuilt and encodes units as GDS reals") {
    auto rules  = Rules::load(pdk_root(), "ihp-sg13g2");
    auto stream = gds_stream({sample_cell()}, rules);
    CHECK(stream == gds_stream({sample_cell()}, rules));

    CHECK(stream.substr(0, 6) == bytes({0x00, 0x06, 0x00, 0x02, 0x02, 0x58}));

    // The doubles 1e-3 and 1e-9, converted without rounding.
    const std::string units = bytes({0x00, 0x14, 0x03, 0x05, 0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0,
                                     0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54});
    CHECK(stream.find(units) != std::string::npos);
    CHECK(stream.substr(stream.size() - 4) == bytes({0x00, 0x04, 0x04, 0x00}));
}

TEST_CASE("GDS writer throws on an empty box or unknown layer or bad cell list") {
    auto rules = Rules::load(pdk_root(), "ihp-sg13g2");

    auto empty_shape = sample_cell();
    empty_shape.add("Metal1.drawing", {100, 100, 100, 300});
    CHECK_THROWS_AS(gds_stream({empty_shape}, rules), std::runtime_error);

    auto empty_pin = sample_cell();
    empty_pin.pins[0].boxes = {{620, 3360, 820, 3000}};
    CHECK_THROWS_AS(gds_stream({empty_pin}, rules), std::runtime_error);

    auto unknown_layer = sample_cell();
    unknown_layer.add("NoSuchLayer.drawing", {0, 0, 100, 100});
    CHECK_THROWS_AS(gds_stream({unknown_layer}, rules), KitError);

    auto unknown_label = sample_cell();
    unknown_label.labels.push_back({"NoSuchLayer.text", 0, 0, "A"});
    CHECK_THROWS_AS(gds_stream({unknown_label}, rules), KitError);

    auto no_area = sample_cell();
    no_area.width = 0;
    CHECK_THROWS_AS(gds_stream({no_area}, rules), std::runtime_error);

    CHECK_THROWS_AS(gds_stream({}, rules), std::runtime_error);
    CHECK_THROWS_AS(gds_stream({sample_cell(), sample_cell()}, rules), std::runtime_error);
    CHECK_THROWS_AS(write_gds(sample_cell(), rules, (scratch_folder() / "no_such_folder" / "x.gds").string()),
                    std::runtime_error);
}

// ---- LEF
TEST_CASE("site LEF names the site with its class symmetry and size") {
    auto text = site_lef_text(kSite);
    CHECK(text.rfind("# Generated by efsteer cells\n", 0) == 0);
    CHECK(text.find("SITE efsteer_site\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 7.56 ;\nEND efsteer_site\n") !=
          std::string::npos);
    CHECK(text.find("END LIBRARY") != std::string::npos);
    CHECK_THROWS_AS(site_lef_text({"efsteer_site", 0, 7560}), std::runtime_error);
    CHECK_THROWS_AS(site_lef_text({"", 480, 7560}), std::runtime_error);
}

TEST_CASE("cell LEF holds its size and site with the pins and an obstruction of other metal") {
    auto text = lef_text(sample_cell(), kSite);
    CHECK(text.rfind("# Generated by efsteer cells\n", 0) == 0);
    CHECK(text.find("MACRO efs_sample\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN efs_sample 0 0 ;\n"
                    "  SIZE 1.44 BY 7.56 ;\n  SYMMETRY X Y ;\n  SITE efsteer_site ;\n") != std::string::npos);
    CHECK(text.find("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal2 ;\n"
                    "        RECT 0.62 3.36 0.82 4.2 ;\n    END\n  END A\n") != std::string::npos);
    CHECK(text.find("  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n    PORT\n"
                    "      LAYER Metal1 ;\n        RECT 0 -0.24 1.44 0.24 ;\n") != std::string::npos);
    CHECK(text.find("  PIN VBN\n    DIRECTION INPUT ;\n    USE ANALOG ;\n    PORT\n      LAYER Metal3 ;\n") !=
          std::string::npos);
    CHECK(text.find("  OBS\n    LAYER Metal1 ;\n      RECT 0.2 1.6 0.9 1.76 ;\n"
                    "    LAYER Metal2 ;\n      RECT 0.62 1.6 0.82 3.36 ;\n      RECT 0.14 2 0.34 5 ;\n  END\n"
                    "END efs_sample\n") != std::string::npos);
    CHECK(text.find("Activ") == std::string::npos);
    CHECK(text == lef_text(sample_cell(), kSite));

    fs::path lef = scratch_folder() / "efs_sample.lef";
    write_lef(sample_cell(), kSite, lef.string());
    write_site_lef(kSite, (scratch_folder() / "efsteer_site.lef").string());
    std::ifstream in(lef);
    std::stringstream written;
    written << in.rdbuf();
    CHECK(written.str() == text);
}

TEST_CASE("cell LEF leaves the pin's Metal2 track open above the pin") {
    auto cell = sample_cell();
    auto open = obstructions(lef_text(cell, kSite), "Metal2");
    REQUIRE(open.size() == 2);
    CHECK_FALSE(blocks_track_above(open, kPinA, cell.height));

    cell.add("Metal2.drawing", {540, 5000, 900, 5400});
    CHECK(blocks_track_above(obstructions(lef_text(cell, kSite), "Metal2"), kPinA, cell.height));
}

TEST_CASE("cell LEF rejects bad pins and a cell off the site") {
    auto bad_metal = sample_cell();
    bad_metal.pins[0].metal = "Activ";
    CHECK_THROWS_AS(lef_text(bad_metal, kSite), std::runtime_error);

    auto bad_direction = sample_cell();
    bad_direction.pins[0].direction = "SIDEWAYS";
    CHECK_THROWS_AS(lef_text(bad_direction, kSite), std::runtime_error);

    auto bad_use = sample_cell();
    bad_use.pins[0].use = "CLOCKWISE";
    CHECK_THROWS_AS(lef_text(bad_use, kSite), std::runtime_error);

    auto no_box = sample_cell();
    no_box.pins[0].boxes.clear();
    CHECK_THROWS_AS(lef_text(no_box, kSite), std::runtime_error);

    auto empty_box = sample_cell();
    empty_box.pins[0].boxes = {{620, 3360, 620, 4200}};
    CHECK_THROWS_AS(lef_text(empty_box, kSite), std::runtime_error);

    auto empty_metal = sample_cell();
    empty_metal.add("Metal2.drawing", {0, 0, 200, 0});
    CHECK_THROWS_AS(lef_text(empty_metal, kSite), std::runtime_error);

    auto twice = sample_cell();
    twice.pins.push_back(twice.pins[0]);
    CHECK_THROWS_AS(lef_text(twice, kSite), std::runtime_error);

    auto spaced = sample_cell();
    spaced.pins[0].name = "A B";
    CHECK_THROWS_AS(lef_text(spaced, kSite), std::runtime_error);

    auto narrow = sample_cell();
    narrow.width = 1400;
    CHECK_THROWS_AS(lef_text(narrow, kSite), std::runtime_error);

    auto short_cell = sample_cell();
    short_cell.height = 3780;
    CHECK_THROWS_AS(lef_text(short_cell, kSite), std::runtime_error);

    CHECK_THROWS_AS(write_lef(sample_cell(), kSite, (scratch_folder() / "no_such_folder" / "x.lef").string()),
                    std::runtime_error);
}

TEST_CASE("subtracting pin boxes keeps only the metal outside them") {
    CHECK(subtract({0, 0, 100, 100}, {{0, 0, 100, 100}}).empty());
    CHECK(subtract({0, 0, 100, 100}, {{100, 0, 200, 100}}) == std::vector<Rect>{{0, 0, 100, 100}});

    auto pieces = subtract({0, 0, 300, 300}, {{100, 100, 200, 200}});
    REQUIRE(pieces.size() == 4);
    Coord area = 0;
    for (const auto& piece : pieces) area += piece.width() * piece.height();
    CHECK(area == 300 * 300 - 100 * 100);
}
