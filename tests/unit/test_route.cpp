// ---------------------------------------------------------------------------
// test_route.cpp: z3 track assignment
// ---------------------------------------------------------------------------
#include <cstdlib>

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
