// ---------------------------------------------------------------------------
// test_device.cpp: MOS units and resistor arrays
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cstdlib>
#include <map>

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

TEST_CASE("the narrowest finger of each row holds one contact, and 10 nm less is refused") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    Coord bare     = rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c");
    for (const char* row : {"tail", "lower", "upper", "load"}) {
        INFO(row << " row");
        bool pmos   = std::string(row) == "load";
        Coord least = least_finger(rules, frame, row);
        CHECK(least >= bare);
        CHECK(least % kSizeStep == 0);
        auto units = mos_units("XM", row, pmos, 130, 2 * least, 2, 1, "g", "s", "d", rules, frame);
        CellLayout cell;
        CHECK_NOTHROW(draw_unit(units.front(), 2000, rules, frame, cell));
        CHECK_THROWS(mos_units("XM", row, pmos, 130, 2 * (least - kSizeStep), 2, 1, "g", "s", "d", rules, frame));
    }
}

TEST_CASE("every diffusion contact lies in its Activ, and each column holds as many as fit") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    Coord contact = rules.nm("Cnt.a"), spacing = rules.nm("Cnt.b"), enclosure = rules.nm("Cnt.c");
    Coord bar_half = rules.nm("V1.a") / 2 + rules.nm("V1.c");
    Coord clear    = bar_half + rules.nm("M1.b") + rules.nm("M1.c1");

    for (const char* row_name : {"tail", "lower", "upper", "load"}) {
        const Row& row = frame.row(row_name);
        bool pmos      = std::string(row_name) == "load";
        Coord greatest = row.height() / 10 * 10;
        for (Coord finger : {least_finger(rules, frame, row_name), greatest}) {
            INFO(row_name << " row, finger " << finger << " nm");
            auto units = mos_units("XM", row_name, pmos, rules.nm("Gat.a"), 3 * finger, 3, 1, "g", "s", "d", rules, frame);
            CellLayout cell;
            draw_unit(units.front(), 2000, rules, frame, cell);

            Rect active;
            std::map<Coord, std::vector<Rect>> columns;
            for (const auto& shape : cell.shapes) {
                if (shape.layer == "Activ.drawing") active = shape.box;
                if (shape.layer == "Cont.drawing" && shape.net != "g") columns[shape.box.x0].push_back(shape.box);
            }
            REQUIRE(columns.size() == 4);

            // room between the Activ enclosure and the gate bar's Metal1 clearance
            Coord low  = active.y0 + enclosure, high = active.y1 - enclosure;
            if (pmos) low = std::max(low, row.gate_track + clear);
            else high = std::min(high, row.gate_track - clear);
            for (auto& [x0, boxes] : columns) {
                std::sort(boxes.begin(), boxes.end(), [](const Rect& a, const Rect& b) { return a.y0 < b.y0; });
                for (std::size_t k = 0; k < boxes.size(); ++k) {
                    CHECK(boxes[k].x0 >= active.x0 + enclosure);
                    CHECK(boxes[k].x1 <= active.x1 - enclosure);
                    CHECK(boxes[k].y0 >= low);
                    CHECK(boxes[k].y1 <= high);
                    if (k) CHECK(boxes[k].y0 - boxes[k - 1].y1 >= spacing);
                }
                CHECK(boxes.size() == static_cast<std::size_t>((high - low + spacing) / (contact + spacing)));
            }
        }
    }
}

TEST_CASE("an rhigh head's Metal1 holds its contact and meets the area rule") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    std::vector<std::pair<std::string, std::string>> ends = {{"a", "b"}, {"c", "d"}};
    Unit array = rhigh_array("r", rules.nm("Rhi.a"), 2000, {"XR1", "XR2"}, ends, rules, frame);
    CellLayout cell;
    draw_unit(array, 1000, rules, frame, cell);
    std::vector<Rect> metal, contacts;
    for (const auto& shape : cell.shapes) {
        if (shape.layer == "Metal1.drawing") metal.push_back(shape.box);
        if (shape.layer == "Cont.drawing") contacts.push_back(shape.box);
    }
    REQUIRE(contacts.size() == 4);
    REQUIRE(metal.size() == 4);
    Coord endcap = rules.nm("M1.c1");
    for (const auto& head : contacts) {
        int holders = 0;
        for (const auto& box : metal)
            if (box.x0 <= head.x0 - endcap && box.x1 >= head.x1 + endcap && box.y0 <= head.y0 - endcap && box.y1 >= head.y1 + endcap) {
                ++holders;
                CHECK(box.width() * box.height() >= static_cast<Coord>(rules.um("M1.d") * 1e6));
            }
        CHECK(holders == 1);
    }
}
