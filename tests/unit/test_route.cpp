// ---------------------------------------------------------------------------
// test_route.cpp: z3 track assignment
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cstdlib>
#include <map>

#include <catch2/catch_test_macros.hpp>
#include <fmt/format.h>

#include "route/route.hpp"

using namespace efsteer;

namespace {

Rules kit_rules() {
    const char* root = std::getenv("PDK_ROOT");
    return Rules::load(root ? root : "", "ihp-sg13g2");
}

// NETS nets, each with a drain landing near both sides of a 20-site cell.
std::vector<Terminal> crossing_nets(int nets, const Template& frame) {
    std::vector<Terminal> terminals;
    Coord width = 20 * frame.site;
    for (int n = 0; n < nets; ++n) {
        std::string net = fmt::format("n{}", n);
        Coord y         = frame.row(n % 2 ? "upper" : "lower").active1 - 300;
        terminals.push_back({net, net + "_left", {{frame.site * (1 + n) / 2 * 2 + 240, y}}, false, false, "lower"});
        terminals.push_back({net, net + "_right", {{width - frame.site * (1 + n) / 2 * 2 - 240, y}}, false, false, "lower"});
    }
    return terminals;
}

}  // namespace

TEST_CASE("two crossing nets route on separate tracks") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    CellLayout cell;
    Routing routing = route("two_nets", crossing_nets(2, frame), {}, {}, 20 * frame.site, rules, frame, RouteOptions{}, cell);
    CHECK(routing.track.at("n0") != routing.track.at("n1"));
    CHECK(routing.rlimit_used > 0);
}

TEST_CASE("two nets that land on one spot are unroutable and fail naming the clash") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    CellLayout cell;
    Coord y = frame.row("lower").active1 - 300;
    std::vector<Terminal> clashing = {{"n0", "left", {{2400, y}}, false, false, "lower"},
                                      {"n0", "right", {{7200, y}}, false, false, "lower"},
                                      {"n1", "left", {{2400 + 200, y}}, false, false, "lower"},
                                      {"n1", "right", {{7200 - 200, y}}, false, false, "lower"}};
    try {
        route("clash_cell", clashing, {}, {}, 20 * frame.site, rules, frame, RouteOptions{}, cell);
        FAIL("two stubs 0.2 um apart were routed");
    } catch (const RouteError& error) {
        std::string message = error.what();
        CHECK(message.find("clash_cell: routing is unsat") != std::string::npos);
        CHECK(message.find("landings a stub") != std::string::npos);
        CHECK(message.find("Metal2 spacing") != std::string::npos);
    }
}

TEST_CASE("an exhausted resource count stops the routing with the cell's name") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    CellLayout cell;
    RouteOptions tight;
    tight.rlimit = 100;
    try {
        route("tight_cell", crossing_nets(2, frame), {}, {}, 20 * frame.site, rules, frame, tight, cell);
        FAIL("a routing under rlimit 100 was accepted");
    } catch (const RouteError& error) {
        CHECK(std::string(error.what()).find("tight_cell") != std::string::npos);
    }
}

TEST_CASE("a net with one terminal fails") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    CellLayout cell;
    std::vector<Terminal> lonely = {{"alone", "unit", {{2400, 2500}}, false, false, "lower"}};
    CHECK_THROWS_AS(route("lonely", lonely, {}, {}, 20 * frame.site, rules, frame, RouteOptions{}, cell), RouteError);
}

TEST_CASE("the trunk tracks are those clear of the rail bands and the bias tracks") {
    Template frame = Template::derive(kit_rules());
    std::vector<int> expected;
    for (int k = frame.vbn_track + 1; k < frame.vrfp_track; ++k) expected.push_back(k);
    CHECK(frame.trunk_tracks() == expected);
    CHECK(expected.front() == 3);
    CHECK(expected.back() == 13);

    // with a narrower Mn.b the rail bands shrink, and track 15 joins the list beyond the VRFP track
    Rules narrow = kit_rules();
    narrow.set_um("Mn.b", 0.15);
    Template loose = Template::derive(narrow);
    auto tracks    = loose.trunk_tracks();
    CHECK(std::find(tracks.begin(), tracks.end(), loose.vrfp_track) == tracks.end());
    CHECK(std::find(tracks.begin(), tracks.end(), loose.vrfp_track + 1) != tracks.end());
    CHECK(std::find(tracks.begin(), tracks.end(), loose.vbn_track) == tracks.end());
}

TEST_CASE("two trunks on one track keep Mn.b, and one grid step closer is unsat") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    Coord grid     = rules.grid();

    // a frame whose VDD band comes down to the first trunk track, so both nets must share it
    int shared       = frame.trunk_tracks().front();
    Coord half_trunk = frame.bias_width / 2;
    frame.band_vdd0  = frame.track(shared + 1) - half_trunk - grid;
    REQUIRE(frame.trunk_tracks() == std::vector<int>{shared});

    // landings half a track below it; trunks reach a via beyond their outer landings, and the gap must hold Mn.b
    Coord reach = std::max(rules.nm("V1.a"), rules.nm("Vn.a")) / 2 + std::max(rules.nm("V1.c1"), rules.nm("Vn.c1"));
    Coord least = 2 * reach + rules.nm("Mn.b");
    Coord y = frame.track(shared) - frame.track_pitch / 2, width = 20 * frame.site;
    Coord a0 = 4 * frame.site, a1 = a0 + 2 * frame.site;
    auto two_nets = [&](Coord gap) {
        return std::vector<Terminal>{{"n0", "left", {{a0, y}}, false, false, "lower"},
                                     {"n0", "right", {{a1, y}}, false, false, "lower"},
                                     {"n1", "left", {{a1 + gap, y}}, false, false, "lower"},
                                     {"n1", "right", {{a1 + gap + 2 * frame.site, y}}, false, false, "lower"}};
    };

    CellLayout cell;
    Routing routing = route("shared_track", two_nets(least), {}, {}, width, rules, frame, RouteOptions{}, cell);
    CHECK(routing.track.at("n0") == shared);
    CHECK(routing.track.at("n1") == shared);
    std::map<std::string, Rect> trunks;
    for (const auto& shape : cell.shapes)
        if (shape.layer == "Metal3.drawing") trunks[shape.net] = shape.box;
    REQUIRE(trunks.size() == 2);
    CHECK(trunks.at("n1").x0 - trunks.at("n0").x1 >= rules.nm("Mn.b"));

    CellLayout closer;
    try {
        route("shared_track", two_nets(least - grid), {}, {}, width, rules, frame, RouteOptions{}, closer);
        FAIL("two trunks closer than Mn.b on one track were routed");
    } catch (const RouteError& error) {
        CHECK(std::string(error.what()).find("trunks of n0 and n1") != std::string::npos);
    }
}


// ---- apart groups
namespace {

// Two nets over one stretch of the cell, the second OFFSET to the right. Their landings lie halfway between
// tracks 8 and 9, so a trunk on either costs the least and one further away costs more.
std::vector<Terminal> side_by_side(const Template& frame, Coord offset) {
    Coord y = frame.track(8) + frame.track_pitch / 2, x0 = 4 * frame.site, x1 = 14 * frame.site;
    return {{"n0", "left", {{x0, y}}, false, false, "upper"},
            {"n0", "right", {{x1, y}}, false, false, "upper"},
            {"n1", "left", {{x0 + offset, y}}, false, false, "upper"},
            {"n1", "right", {{x1 + offset, y}}, false, false, "upper"}};
}

const std::vector<std::vector<std::string>> kApart = {{"n0", "n1"}};

}  // namespace

TEST_CASE("an apart group moves a trunk off the track beside the other net's") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    auto terminals = side_by_side(frame, 2 * frame.site);
    Coord width    = 20 * frame.site;
    RouteOptions exact;
    exact.gap_percent = 0;

    CellLayout free_cell, apart_cell;
    Routing free  = route("side_by_side", terminals, {}, {}, width, rules, frame, exact, free_cell);
    Routing apart = route("side_by_side", terminals, {}, {}, width, rules, frame, exact, apart_cell, kApart);
    CHECK(std::abs(free.track.at("n0") - free.track.at("n1")) == 1);
    CHECK(std::abs(apart.track.at("n0") - apart.track.at("n1")) == 2);
    CHECK(apart.wirelength > free.wirelength);
}

TEST_CASE("apart trunks may lie two tracks apart and not one") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    Coord grid     = rules.grid();
    auto terminals = side_by_side(frame, 2 * frame.site);
    Coord width    = 20 * frame.site;

    // bands that leave the trunk tracks from 8 to LAST, and room for the stubs below track 8
    auto tracks_to = [&](int last) {
        Template narrow  = frame;
        narrow.band_low  = narrow.track(7) - narrow.bias_width / 2 + grid;
        narrow.band_vdd0 = narrow.track(last + 1) - narrow.bias_width / 2 - grid;
        return narrow;
    };
    Template three = tracks_to(10), two = tracks_to(9);
    REQUIRE(three.trunk_tracks() == std::vector<int>{8, 9, 10});
    REQUIRE(two.trunk_tracks() == std::vector<int>{8, 9});

    CellLayout cell;
    Routing routing = route("two_apart", terminals, {}, {}, width, rules, three, RouteOptions{}, cell, kApart);
    CHECK(std::abs(routing.track.at("n0") - routing.track.at("n1")) == 2);

    CellLayout adjacent;
    CHECK_NOTHROW(route("one_apart", terminals, {}, {}, width, rules, two, RouteOptions{}, adjacent));
    try {
        route("one_apart", terminals, {}, {}, width, rules, two, RouteOptions{}, adjacent, kApart);
        FAIL("apart trunks on adjacent tracks were routed");
    } catch (const RouteError& error) {
        CHECK(std::string(error.what()).find("apart n0 n1: trunks") != std::string::npos);
    }
}

TEST_CASE("apart stubs keep two Metal2 tracks, and one grid step closer is unsat naming the group") {
    Rules rules    = kit_rules();
    Template frame = Template::derive(rules);
    Coord width    = 20 * frame.site, limit = RouteOptions{}.apart_tracks * frame.site;

    // landings at one height, so that stubs of the two nets always overlap in y
    CellLayout cell;
    CHECK_NOTHROW(route("stubs_apart", side_by_side(frame, limit), {}, {}, width, rules, frame, RouteOptions{}, cell, kApart));

    CellLayout closer;
    auto terminals = side_by_side(frame, limit - rules.grid());
    CHECK_NOTHROW(route("stubs_close", terminals, {}, {}, width, rules, frame, RouteOptions{}, closer));
    try {
        route("stubs_close", terminals, {}, {}, width, rules, frame, RouteOptions{}, closer, kApart);
        FAIL("apart stubs closer than two Metal2 tracks were routed");
    } catch (const RouteError& error) {
        std::string message = error.what();
        CHECK(message.find("stubs_close: routing is unsat") != std::string::npos);
        CHECK(message.find("apart n0 n1: Metal2 of n0") != std::string::npos);
    }
}
