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
