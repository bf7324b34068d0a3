// ---------------------------------------------------------------------------
// test_place.cpp: z3 placement and the planted spacing fault
// ---------------------------------------------------------------------------
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include <catch2/catch_test_macros.hpp>

#include "place/place.hpp"
#include "views/build.hpp"

using namespace efsteer;

namespace {

const std::string source_dir = EFSTEER_SOURCE_DIR;

Rules kit_rules() {
    const char* root = std::getenv("PDK_ROOT");
    return Rules::load(root ? root : "", "ihp-sg13g2");
}

std::vector<Unit> buffer_units(const Rules& rules, const Template& frame) {
    Schematic schematic = read_schematic(source_dir + "/cells/efs_buf_1.sp");
    CellSpec spec       = read_cell_spec(source_dir + "/cells/efs_buf_1.toml");
    return cell_units(schematic, spec, rules, frame);
}

std::vector<std::vector<std::string>> buffer_pairs() {
    return read_cell_spec(source_dir + "/cells/efs_buf_1.toml").pairs;
}

// The amount by which the planted patch lowers Act.b, read from the patch.
Coord patch_reduction() {
    std::ifstream in(source_dir + "/tests/faults/z3_spacing_loosened.patch");
    REQUIRE(in);
    std::stringstream text;
    text << in.rdbuf();
    std::smatch match;
    std::string body = text.str();
    REQUIRE(body.rfind("Deliberate test bug", 0) == 0);
    std::regex removed(R"(\n-\s*Coord spacing = rules\.nm\("Act\.b"\);)");
    std::regex added(R"(\n\+\s*Coord spacing = rules\.nm\("Act\.b"\) - (\d+);)");
    REQUIRE(std::regex_search(body, removed));
    REQUIRE(std::regex_search(body, match, added));
    return std::stoll(match[1].str());
}

}  // namespace

TEST_CASE("the placement keeps Act.b between separate diffusions of a row") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    auto units     = buffer_units(rules, frame);
    Placement placement = place("efs_buf_1", units, buffer_pairs(), rules, frame, PlaceOptions{});
    CHECK(placement.rlimit_used > 0);
    for (const auto& a : units)
        for (const auto& b : units) {
            if (&a == &b || a.row != b.row) continue;
            Coord xa = placement.x.at(a.name), xb = placement.x.at(b.name);
            if (xb < xa) continue;
            bool merged = xb == xa + a.width - a.share && may_merge(a, b, rules);
            if (!merged) CHECK(xb - (xa + a.width) >= rules.nm("Act.b"));
        }
}

TEST_CASE("the planted spacing fault changes the placement of efs_buf_1") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    auto units     = buffer_units(rules, frame);
    Placement clean = place("efs_buf_1", units, buffer_pairs(), rules, frame, PlaceOptions{});

    Coord reduction = patch_reduction();
    REQUIRE(reduction > 0);
    Rules loosened = rules;
    loosened.set_um("Act.b", to_um(rules.nm("Act.b") - reduction));
    Placement patched = place("efs_buf_1", units, buffer_pairs(), loosened, frame, PlaceOptions{});

    CHECK(patched.x != clean.x);
    CHECK(patched.row_span < clean.row_span);
}

TEST_CASE("an exhausted resource count stops the placement with the cell's name") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    PlaceOptions tight;
    tight.rlimit = 200;
    try {
        place("efs_buf_1", buffer_units(rules, frame), buffer_pairs(), rules, frame, tight);
        FAIL("a placement under rlimit 200 was accepted");
    } catch (const PlaceError& error) {
        CHECK(std::string(error.what()).find("efs_buf_1") != std::string::npos);
    }
}

TEST_CASE("a cell wider than its site limit is unsat and fails") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    PlaceOptions narrow;
    narrow.max_sites = 10;
    CHECK_THROWS_AS(place("efs_buf_1", buffer_units(rules, frame), buffer_pairs(), rules, frame, narrow), PlaceError);
}
