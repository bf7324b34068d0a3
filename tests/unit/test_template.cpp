// ---------------------------------------------------------------------------
// test_template.cpp: template rows against the deck
// ---------------------------------------------------------------------------
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include <catch2/catch_test_macros.hpp>
#include <nlohmann/json.hpp>

#include "rules/template.hpp"

using namespace efsteer;

namespace {

Rules kit_rules() {
    const char* root = std::getenv("PDK_ROOT");
    return Rules::load(root ? root : "", "ihp-sg13g2");
}

// Rows of the derived-edge table in doc/template.rst: name, bottom, top, track.
std::vector<std::vector<std::string>> documented_rows() {
    std::ifstream in(std::string(EFSTEER_SOURCE_DIR) + "/doc/template.rst");
    REQUIRE(in);
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    auto start = body.find("3. Derived edges");
    REQUIRE(start != std::string::npos);
    std::regex row(R"(\* - (tail|lower|upper|load)\s+- ([0-9.]+)\s+- ([0-9.]+)\s+- ([0-9.]+))");
    std::vector<std::vector<std::string>> rows;
    std::string section = body.substr(start);
    for (std::sregex_iterator it(section.begin(), section.end(), row), end; it != end; ++it)
        rows.push_back({(*it)[1], (*it)[2], (*it)[3], (*it)[4]});
    return rows;
}

}  // namespace

TEST_CASE("template rows follow from the deck") {
    Template frame = Template::derive(kit_rules());
    auto rows      = documented_rows();
    REQUIRE(rows.size() == 4);
    for (const auto& documented : rows) {
        const Row& derived = frame.row(documented[0]);
        CHECK(derived.active0 == to_nm(std::stod(documented[1])));
        CHECK(derived.active1 == to_nm(std::stod(documented[2])));
        CHECK(derived.gate_track == to_nm(std::stod(documented[3])));
    }
    CHECK(frame.nmos_margin == 480);
    CHECK(frame.pmos_margin == 790);
    CHECK(frame.pmos_psd_margin == 610);
    CHECK(frame.ntap_margin == 660);
    CHECK(frame.pmos_psd0 == 4960);
    CHECK(frame.pmos_psd1 == 6390);
    CHECK(frame.band_low == 450);
    CHECK(frame.band_vdd0 == 6360);
    CHECK(frame.band_vdd1 == 7080);
    CHECK(frame.band_high == 7110);
}

TEST_CASE("a deck value just past the frame's room fails") {
    Rules rules = kit_rules();

    // NWell bottom 4.62 lies 0.64 above the upper row
    rules.set_um("NW.d", 0.64);
    CHECK_NOTHROW(Template::derive(rules));
    rules.set_um("NW.d", 0.645);
    CHECK_THROWS_AS(Template::derive(rules), KitError);
}

TEST_CASE("a wider contact moves the rows and the frame refuses it") {
    Rules rules = kit_rules();
    rules.set_um("Cnt.e", 0.60);
    try {
        Template::derive(rules);
        FAIL("a contact that pushes the rows into each other was accepted");
    } catch (const KitError& error) {
        CHECK(std::string(error.what()).find("Act.a") != std::string::npos);
    }
}

TEST_CASE("a rule missing from the deck fails the template") {
    std::string root = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    std::string kit  = root + "/ihp-sg13g2/libs.tech/klayout/tech/";
    std::ifstream in(kit + "drc/rule_decks/sg13g2_tech_default.json");
    REQUIRE(in);
    auto deck = nlohmann::json::parse(in);
    deck["drc_rules"].erase("Cnt_e");
    auto path = std::filesystem::temp_directory_path() / "efsteer_deck_without_cnt_e.json";
    std::ofstream(path) << deck.dump();
    Rules rules = Rules::from_files("ihp-sg13g2", path.string(), kit + "sg13g2.lyp");
    CHECK_THROWS_AS(Template::derive(rules), KitError);
    std::filesystem::remove(path);
}
