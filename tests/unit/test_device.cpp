// ---------------------------------------------------------------------------
// test_device.cpp: MOS units and resistor arrays
// ---------------------------------------------------------------------------
#include <cstdlib>

#include <catch2/catch_test_macros.hpp>

#include "device/mos.hpp"

using namespace efsteer;

namespace {

Rules kit_rules() {
    const char* root = std::getenv("PDK_ROOT");
    return Rules::load(root ? root : "", "ihp-sg13g2");
}

}  // namespace

TEST_CASE("a finger just wider than its row is refused") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    Coord room     = frame.row("lower").height();
    CHECK_NOTHROW(mos_units("XN", "lower", false, 130, 2 * room, 2, 1, "g", "s", "d", rules, frame));
    CHECK_THROWS(mos_units("XN", "lower", false, 130, 2 * (room + 10), 2, 1, "g", "s", "d", rules, frame));
}

TEST_CASE("a device in the row of the other type is refused") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    CHECK_THROWS(mos_units("XP", "tail", true, 130, 1000, 2, 1, "g", "VDD", "d", rules, frame));
    CHECK_THROWS(mos_units("XN", "load", false, 130, 1000, 2, 1, "g", "VSS", "d", rules, frame));
}

TEST_CASE("halves of a device share its fingers and merge only with the same gate") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    auto halves    = mos_units("XN1", "upper", false, 130, 4000, 8, 2, "A", "mid", "ZN", rules, frame);
    auto other     = mos_units("XN2", "upper", false, 130, 4000, 8, 2, "AN", "mid", "Z", rules, frame);
    REQUIRE(halves.size() == 2);
    CHECK(halves[0].fingers == 4);
    CHECK(halves[0].finger == 500);
    CHECK(may_merge(halves[0], halves[1], rules));
    CHECK_FALSE(may_merge(halves[1], other[0], rules));
    CHECK_THROWS(mos_units("XN1", "upper", false, 130, 4000, 8, 3, "A", "mid", "ZN", rules, frame));
}

TEST_CASE("an rhigh body just longer than the room below the NWell is refused") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    std::vector<std::pair<std::string, std::string>> ends = {{"a", "b"}};
    CHECK_NOTHROW(rhigh_array("r", 500, 2790, {"XR1"}, ends, rules, frame));
    CHECK_THROWS(rhigh_array("r", 500, 2800, {"XR1"}, ends, rules, frame));
    CHECK_THROWS(rhigh_array("r", 490, 2000, {"XR1"}, ends, rules, frame));
}

TEST_CASE("series rhigh segments are bridged so that inner ends need no routing") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    std::vector<std::pair<std::string, std::string>> ends = {{"top", "n1"}, {"n1", "n2"}, {"n2", "bottom"}};
    Unit array = rhigh_array("r", 500, 2000, {"XR1", "XR2", "XR3"}, ends, rules, frame);
    CellLayout cell;
    auto terminals = draw_unit(array, 1000, rules, frame, cell);
    int bridged = 0, ends_left = 0;
    for (const auto& terminal : terminals) {
        if (terminal.bridged) ++bridged;
        if (terminal.net == "top" || terminal.net == "bottom") ++ends_left;
    }
    CHECK(bridged == 2);
    CHECK(ends_left == 2);
}
