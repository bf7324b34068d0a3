// ---------------------------------------------------------------------------
// test_rules.cpp: deck values and layer map
// ---------------------------------------------------------------------------
#include <cstdlib>

#include <catch2/catch_test_macros.hpp>

#include "rules/rules.hpp"

using namespace efsteer;

namespace {
std::string pdk_root() {
    const char* value = std::getenv("PDK_ROOT");
    return value ? value : "";
}
}  // namespace

TEST_CASE("deck values and layers come from the installed kit") {
    auto rules = Rules::load(pdk_root(), "ihp-sg13g2");
    CHECK(rules.nm("Act.b") == rules.nm("Act_b"));
    CHECK(rules.nm("Act.b") > 0);
    CHECK(rules.grid() > 0);
    CHECK(rules.layer("Activ.drawing").layer >= 0);
    CHECK_FALSE(rules.layer("Metal1.drawing") == rules.layer("Metal2.drawing"));
}

TEST_CASE("a kit named nokit fails with a clear message") {
    CHECK_THROWS_AS(Rules::load(pdk_root(), "nokit"), KitError);
}

TEST_CASE("a missing PDK_ROOT fails") {
    CHECK_THROWS_AS(Rules::load("", "ihp-sg13g2"), KitError);
    CHECK_THROWS_AS(Rules::load(std::string(EFSTEER_SOURCE_DIR) + "/tests/cases/no_such_root", "ihp-sg13g2"), KitError);
}

TEST_CASE("a missing rule fails") {
    auto rules = Rules::load(pdk_root(), "ihp-sg13g2");
    CHECK_THROWS_AS(rules.nm("Act.zz"), KitError);
    CHECK_THROWS_AS(rules.layer("NoSuchLayer.drawing"), KitError);
}

TEST_CASE("a garbled deck fails") {
    std::string cases = std::string(EFSTEER_SOURCE_DIR) + "/tests/cases/";
    CHECK_THROWS_AS(Rules::from_files("ihp-sg13g2", cases + "garbled_deck.json", cases + "no_such_map.lyp"), KitError);
}
