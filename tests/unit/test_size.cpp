// ---------------------------------------------------------------------------
// test_size.cpp: size search on a stand-in divider
// ---------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "size/size.hpp"

using namespace efsteer;
using namespace efsteer::sizing;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace fs = std::filesystem;

namespace {

const std::string kCases    = std::string(EFSTEER_SOURCE_DIR) + "/tests/cases/size";
const std::string kCaseRoot = "tests/cases/size";

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void spill(const std::string& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
}

std::size_t occurrences(const std::string& text, const std::string& piece) {
    std::size_t count = 0;
    for (auto at = text.find(piece); at != std::string::npos; at = text.find(piece, at + 1)) ++count;
    return count;
}

// A scratch project root holding a copy of the size cases
std::string scratch(const std::string& name) {
    auto root = fs::temp_directory_path() / fmt::format("efsteer-size-{}-{}", name, getpid());
    fs::remove_all(root);
    fs::create_directories(root / "tests/cases");
    fs::copy(kCases, root / kCaseRoot, fs::copy_options::recursive);
    return root.string();
}

std::string description(const std::string& root) { return root + "/" + kCaseRoot + "/cells/efs_sz_rc.toml"; }
std::string schematic(const std::string& root) { return root + "/" + kCaseRoot + "/cells/efs_sz_rc.sp"; }

// The case description with a [size] table appended
void describe(const std::string& root, const std::string& size) {
    spill(description(root), slurp(kCases + "/cells/efs_sz_rc.toml") + "\n" + size);
}

const std::map<std::string, RowBounds>& kit_bounds() {
    static const std::map<std::string, RowBounds> bounds = [] {
        const char* root = std::getenv("PDK_ROOT");
        Rules rules      = Rules::load(root ? root : "", "ihp-sg13g2");
        return row_bounds(rules, Template::derive(rules));
    }();
    return bounds;
}

SizeSpec read_case(const std::string& root, const std::string& size) {
    describe(root, size);
    Config config = read_config(kCaseRoot + "/signoff.toml", root);
    return read_size_spec(root + "/" + kCaseRoot + "/cells", "efs_sz_rc", config, kit_bounds());
}

Options case_options(const std::string& root) {
    Options options;
    options.root      = root;
    options.cell      = "efs_sz_rc";
    options.cells     = kCaseRoot + "/cells";
    options.config    = kCaseRoot + "/signoff.toml";
    options.extracted = kCaseRoot + "/extracted";
    options.out       = "out";
    options.reports   = "reports";
    options.jobs      = 2;
    options.print     = [](const std::string&) {};
    return options;
}

const std::string kTable = R"([size]
runs      = 60
seed      = 7
objective = ["area"]
write     = ["efs_sz_rc"]
)";

const std::string kParam = R"(
[[size.param]]
name   = "wres"
values = ["0.5u", "1u", "2u", "4u"]
)";

const std::string kHead = kTable + kParam;

// Resistance at tt of the divider, at most MAX kohm
std::string resistance_target(double max) {
    return fmt::format(R"(
[[size.target]]
name    = "r_max"
figure  = "sz_dc.r_kohm"
max     = {}
corners = ["tt_1p20V_25C"]
)", max);
}

Evaluation passing(double delay, double area) {
    Evaluation evaluation;
    evaluation.passed     = true;
    evaluation.objectives = {delay, area};
    return evaluation;
}

Evaluation failing(double shortfall) {
    Evaluation evaluation;
    evaluation.passed    = false;
    evaluation.shortfall = shortfall;
    return evaluation;
}

SizeSpec delay_then_area() {
    SizeSpec spec;
    spec.objective = {"buf_tran.delay_fo4_ps", "area"};
    spec.quantum   = {{"buf_tran.delay_fo4_ps", 2.0}};
    return spec;
}

}  // namespace

// ---------------------------------------------------------------------------
// Description
// ---------------------------------------------------------------------------
TEST_CASE("the placer's reader takes a [size] table and still refuses other keys") {
    std::string root = scratch("placer");
    describe(root, kHead + resistance_target(20));
    CHECK_NOTHROW(read_cell_spec(description(root)));
    spill(description(root), "sizes = 3\n" + slurp(kCases + "/cells/efs_sz_rc.toml"));
    CHECK_THROWS_WITH(read_cell_spec(description(root)), ContainsSubstring("unknown key sizes"));
}

TEST_CASE("unknown keys of [size], a param or a target are refused with the file named") {
    std::string root = scratch("keys");
    CHECK_NOTHROW(read_case(root, kHead + resistance_target(20)));
    CHECK_THROWS_WITH(read_case(root, kTable + "steps = 3\n" + kParam + resistance_target(20)),
                      ContainsSubstring("efs_sz_rc.toml: size.steps is an unknown key"));
    CHECK_THROWS_WITH(read_case(root, kHead + "step = \"0.5u\"\n" + resistance_target(20)),
                      ContainsSubstring("size.param[1].step is an unknown key"));
    CHECK_THROWS_WITH(read_case(root, kHead + resistance_target(20) + "unit = \"kohm\"\n"),
                      ContainsSubstring("size.target[1].unit is an unknown key"));
    CHECK_THROWS_WITH(read_case(root, kHead + "[[size.target]]\nrow = \"rc_ratio\"\nmax = 3\n"),
                      ContainsSubstring("size.target[1].max is an unknown key"));
}

TEST_CASE("garbled [size] values are refused with the key named") {
    std::string root = scratch("garbled");
    std::string runs = kHead;
    runs.replace(runs.find("runs      = 60"), 14, "runs = \"many\"");
    CHECK_THROWS_WITH(read_case(root, runs + resistance_target(20)), ContainsSubstring("size.runs must be an integer"));

    std::string descending = kHead;
    descending.replace(descending.find("\"0.5u\", \"1u\""), 12, "\"1u\", \"0.5u\"");
    CHECK_THROWS_WITH(read_case(root, descending + resistance_target(20)), ContainsSubstring("must ascend"));

    std::string word = kHead;
    word.replace(word.find("\"0.5u\""), 6, "\"wide\"");
    CHECK_THROWS_WITH(read_case(root, word + resistance_target(20)), ContainsSubstring("'wide', which is no SPICE number"));

    CHECK_THROWS_WITH(read_case(root, kHead + resistance_target(20) + "margin = \"some\"\n"),
                      ContainsSubstring("margin must be a number"));
    CHECK_THROWS_WITH(read_case(root, kHead + "[[size.target]]\nname = \"odd\"\nfigure = \"sz_dc.r_kohm\"\nmax = 3\nstatistic = \"mean\"\n"),
                      ContainsSubstring("'mean' is not sigma"));
}

TEST_CASE("a row whose bench has no [[bench]] entry is refused") {
    std::string root = scratch("nobench");
    CHECK_THROWS_WITH(read_case(root, kHead + "[[size.target]]\nrow = \"rc_layout\"\n"),
                      ContainsSubstring("sz_layout, which has no [[bench]] entry"));
}

TEST_CASE("a row keeps its at and samples, and a target may raise the samples only") {
    std::string root = scratch("rows");
    SizeSpec spec    = read_case(root, kHead + "[[size.target]]\nrow = \"rc_load\"\n[[size.target]]\nrow = \"rc_ratio_mismatch\"\nsamples = 5\n");
    REQUIRE(spec.targets.size() == 2);
    auto load = target_runs(spec.targets[0]);
    CHECK(load.size() == 4);  // two corners by two loads
    CHECK(load[1].folder() == "sz_dc_tt_1p20V_25C_iload_10u");
    auto mismatch = target_runs(spec.targets[1]);
    CHECK(mismatch.size() == 5);  // the typical corner only
    CHECK(mismatch.back().folder() == "sz_dc_tt_1p20V_25C_sample_4");

    CHECK_THROWS_WITH(read_case(root, kHead + "[[size.target]]\nrow = \"rc_ratio_mismatch\"\nsamples = 2\n"),
                      ContainsSubstring("not lower them"));
}

// ---------------------------------------------------------------------------
// Verdicts
// ---------------------------------------------------------------------------
TEST_CASE("a target just past each bound with its margin fails and just inside passes") {
    std::string root = scratch("bounds");
    SizeSpec spec    = read_case(root, kHead + R"(
[[size.target]]
name   = "low"
figure = "sz_dc.ratio"
min    = 1.0
margin = 0.2

[[size.target]]
name   = "high"
figure = "sz_dc.ratio"
max    = 5
margin = 0.5

[[size.target]]
row    = "rc_ratio"
margin = 0.01
)");
    const Target& low = spec.targets[0];
    const Target& high = spec.targets[1];
    const Target& row = spec.targets[2];
    REQUIRE(low.min);
    CHECK_THAT(*low.min, WithinAbs(1.2, 1e-12));
    CHECK_THAT(*high.max, WithinAbs(4.5, 1e-12));
    CHECK_THAT(*row.min, WithinAbs(0.46, 1e-12));
    CHECK_THAT(*row.max, WithinAbs(0.54, 1e-12));

    auto one = [](double value) { return std::vector<Sample>{{value, "tt", "tt"}}; };
    CHECK_FALSE(judge(low, one(1.2 - 1e-9)).passed);
    CHECK(judge(low, one(1.2 + 1e-9)).passed);
    CHECK(judge(low, one(1.1)).passed == false);
    CHECK_FALSE(judge(high, one(4.5 + 1e-9)).passed);
    CHECK(judge(high, one(4.5 - 1e-9)).passed);
    CHECK_FALSE(judge(row, one(0.46 - 1e-9)).passed);
    CHECK(judge(row, one(0.46 + 1e-9)).passed);
    CHECK_FALSE(judge(row, one(0.54 + 1e-9)).passed);
    CHECK(judge(row, one(0.54 - 1e-9)).passed);
}

TEST_CASE("the worst value of a target is found in either order and its shortfall scaled by the bound") {
    Target target;
    target.name = "t";
    target.max  = 5;
    for (bool swapped : {false, true}) {
        std::vector<Sample> samples = {{3, "tt", "tt"}, {7, "ss", "ss"}};
        if (swapped) std::swap(samples[0], samples[1]);
        auto result = judge(target, samples);
        CHECK_FALSE(result.passed);
        CHECK(result.worst == 7);
        CHECK(result.where == "ss");
        CHECK_THAT(result.shortfall, WithinAbs(0.4, 1e-12));
    }
    Target zero;
    zero.name = "z";
    zero.min  = 0;
    CHECK_THAT(judge(zero, {{-0.3, "tt", "tt"}}).shortfall, WithinAbs(0.3, 1e-12));
    CHECK_THROWS_AS(judge(zero, {}), Error);
}

TEST_CASE("a sigma is the sample standard deviation of each corner and at combination") {
    CHECK_THAT(sample_sigma({2, 4, 4, 4, 5, 5, 7, 9}), WithinRel(std::sqrt(32.0 / 7.0), 1e-12));
    CHECK_THROWS_AS(sample_sigma({1}), Error);

    Target target;
    target.name      = "s";
    target.statistic = "sigma";
    target.max       = 1.5;
    std::vector<Sample> samples = {{1, "tt", "tt sample 0"}, {3, "tt", "tt sample 1"}, {10, "ss", "ss sample 0"}, {11, "ss", "ss sample 1"}};
    auto result = judge(target, samples);
    CHECK_THAT(result.worst, WithinRel(std::sqrt(2.0), 1e-12));
    CHECK(result.where == "tt");
    CHECK(result.passed);
}

// ---------------------------------------------------------------------------
// Order of points
// ---------------------------------------------------------------------------
TEST_CASE("among passing points the least objective wins in either order") {
    SizeSpec spec = delay_then_area();
    auto fast = passing(80, 50), slow = passing(90, 40);
    CHECK(beats(fast, slow, spec));
    CHECK_FALSE(beats(slow, fast, spec));
}

TEST_CASE("delays closer than the quantum tie, and the area decides") {
    SizeSpec spec = delay_then_area();
    auto large = passing(80, 50), small = passing(81.5, 40);
    CHECK(beats(small, large, spec));
    CHECK_FALSE(beats(large, small, spec));
    auto apart = passing(82, 40);
    CHECK(beats(large, apart, spec));
    CHECK_FALSE(beats(apart, large, spec));
    CHECK_FALSE(beats(passing(80, 50), passing(80, 50), spec));
}

TEST_CASE("among failing points the smaller summed shortfall wins in either order, and passing beats failing") {
    SizeSpec spec = delay_then_area();
    auto near = failing(0.3), far = failing(0.5);
    CHECK(beats(near, far, spec));
    CHECK_FALSE(beats(far, near, spec));
    CHECK(beats(passing(500, 500), failing(0.001), spec));
    CHECK_FALSE(beats(failing(0.001), passing(500, 500), spec));

    Evaluation stopped;
    stopped.targets = {{"a", true, false, 0, "", -1, 0.25}, {"b", false, false, 0, "", 0, 0}};
    settle(stopped);
    CHECK_FALSE(stopped.passed);
    CHECK_THAT(stopped.shortfall, WithinAbs(0.25 + kFullMiss, 1e-12));
}

// ---------------------------------------------------------------------------
// Finger split
// ---------------------------------------------------------------------------
TEST_CASE("the least finger count within the row that the units divide is chosen") {
    std::map<std::string, RowBounds> bounds = {{"tail", {350, 860}}, {"upper", {350, 530}}};
    std::vector<FingerUse> one = {{"c", "XN", "tail", 1}}, two = {{"c", "XN", "tail", 2}};
    CHECK(split_count(2000, one, bounds) == 4);
    CHECK(split_count(760, one, bounds) == 1);
    CHECK(split_count(760, two, bounds) == 2);
    CHECK(split_count(750, two, bounds) == 0);
    CHECK(split_count(355, one, bounds) == 0);
    CHECK(split_count(350, two, bounds) == 0);
    std::vector<FingerUse> both = {{"c", "XN", "tail", 1}, {"c", "XU", "upper", 1}};
    CHECK(split_count(800, both, bounds) == 2);
    CHECK_THROWS_AS(split_count(800, {{"c", "XR", "res", 1}}, bounds), Error);
}

TEST_CASE("a width that no finger count splits is refused when the description is read") {
    std::string root = scratch("split");
    std::string good = kHead + "[[size.param]]\nname = \"wn\"\nvalues = [\"0.76u\", \"2u\"]\nfingers = \"ngn\"\n" + resistance_target(20);
    SizeSpec spec = read_case(root, good);
    REQUIRE(spec.params.size() == 2);
    CHECK(spec.params[1].counts == std::vector<int>{2, 4});

    std::string bad = kHead + "[[size.param]]\nname = \"wn\"\nvalues = [\"0.355u\", \"2u\"]\nfingers = \"ngn\"\n" + resistance_target(20);
    CHECK_THROWS_WITH(read_case(root, bad), ContainsSubstring("wn") && ContainsSubstring("0.355u") && ContainsSubstring("tail row"));

    std::string fixed = kHead + "[[size.param]]\nname = \"wn\"\nvalues = [\"0.5u\", \"1u\"]\n" + resistance_target(20);
    CHECK_THROWS_WITH(read_case(root, fixed), ContainsSubstring("0.5u does not split into the 2 fingers") && ContainsSubstring("tail row"));
}

// ---------------------------------------------------------------------------
// Netlists
// ---------------------------------------------------------------------------
TEST_CASE("the rewrite changes only the defaults and keeps one generated line") {
    std::string original = slurp(kCases + "/cells/efs_sz_rc.sp");
    std::string line     = std::string(kGeneratedPrefix) + "efs_sz_rc at commit abc1234; the circuit below is hand-written.";
    std::string written  = rewrite_defaults(original, {{"wres", "2u"}, {"ngn", "4"}}, line, "efs_sz_rc.sp");

    std::string expected = original;
    expected.replace(expected.find("wres=1u"), 7, "wres=2u");
    expected.replace(expected.find("ngn=2"), 5, "ngn=4");
    expected.insert(expected.find('\n') + 1, line + "\n");
    CHECK(written == expected);

    std::string again = rewrite_defaults(written, {{"wres", "0.5u"}}, std::string(kGeneratedPrefix) + "efs_sz_rc at commit def5678; the circuit below is hand-written.", "efs_sz_rc.sp");
    CHECK(occurrences(again, kGeneratedPrefix) == 1);
    CHECK(again.find("def5678") != std::string::npos);
    CHECK(again.find("abc1234") == std::string::npos);
    CHECK(again.find("wres=0.5u lres=2u") != std::string::npos);

    CHECK_THROWS_WITH(rewrite_defaults(original, {{"wpair", "2u"}}, line, "efs_sz_rc.sp"), ContainsSubstring("wpair"));
    CHECK_THROWS_WITH(rewrite_defaults(original.substr(original.find('\n') + 1), {{"wres", "2u"}}, line, "efs_sz_rc.sp"),
                      ContainsSubstring("title comment"));

    // defaults on continuation lines, spacing kept
    std::string bias = "* efs_sz_bias: continuation lines\n.subckt efs_sz_bias A Z\n+ wt=16u  lt=1u\n"
                       "+ wpair=4u  lpair=0.13u ngpair=8\nXN1 Z A 0 0 sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}\n.ends\n";
    std::string sized = rewrite_defaults(bias, {{"wpair", "3u"}, {"ngpair", "6"}}, line, "efs_sz_bias.sp");
    std::string wanted = bias;
    wanted.replace(wanted.find("wpair=4u  lpair=0.13u ngpair=8"), 30, "wpair=3u  lpair=0.13u ngpair=6");
    wanted.insert(wanted.find('\n') + 1, line + "\n");
    CHECK(sized == wanted);
}

TEST_CASE("wiring capacitors are copied with their coupling and a missing net is reported") {
    Schematic cell = read_schematic(kCases + "/cells/efs_sz_rc.sp");
    auto wiring    = read_wiring(kCases + "/extracted/efs_sz_rc.spice", cell);
    REQUIRE(wiring.caps.size() == 3);
    CHECK(wiring.caps[0].name == "Cw0");
    CHECK(wiring.caps[0].a == "A");
    CHECK(wiring.caps[0].b == "Z");
    CHECK(wiring.caps[2].a == "A");  // "a" as extracted
    CHECK_THAT(wiring.taken.at("A"), WithinRel(3.5e-15, 1e-9));
    CHECK_THAT(wiring.taken.at("Z"), WithinRel(5e-15, 1e-9));
    CHECK_THAT(wiring.dropped.at("net_3_4"), WithinRel(0.75e-15, 1e-9));
    CHECK(wiring.taken.count("VDD") == 0);

    std::string text = subckt_text(cell, wiring.caps);
    CHECK(text.find("Cw0 A Z 2f\n") != std::string::npos);
    CHECK(text.find("Cw0 A Z 2f\n") < text.find(".ends efs_sz_rc"));
    CHECK_THROWS_WITH(read_wiring(kCases + "/extracted/efs_sz_none.spice", cell), ContainsSubstring("--no-wire"));
}

TEST_CASE("a recovered singular-matrix warning keeps a run, an error voids it") {
    std::string end = std::string(characterisation::kEndMarker) + "\n";
    CHECK_NOTHROW(check_run_log("Warning: singular matrix:  check node n.x1#i2\n" + end, "log"));
    CHECK_THROWS_AS(check_run_log("Error: unknown subckt\n" + end, "log"), characterisation::Error);
    CHECK_THROWS_AS(check_run_log("Warning: singular matrix:  check node x\n", "log"), characterisation::Error);

    // gmin stepping prints the warning after its own text on one line; the text before it is still read
    CHECK_NOTHROW(check_run_log(" Reference value :  0.00000e+00Warning: singular matrix:  check node iref\n" + end, "log"));
    CHECK_THROWS_AS(check_run_log("Error: no such vector vx Warning: singular matrix:  check node iref\n" + end, "log"),
                    characterisation::Error);
}

TEST_CASE("the first point snaps to the nearest grid value, the lower on a tie") {
    std::string root = scratch("snap");
    SizeSpec spec    = read_case(root, kHead + resistance_target(20));
    CHECK(snap(spec, {{"wres", "1.4u"}}) == Point{1});
    CHECK(snap(spec, {{"wres", "1.5u"}}) == Point{1});
    CHECK(snap(spec, {{"wres", "9u"}}) == Point{3});
    CHECK_THROWS_AS(snap(spec, {}), Error);
    CHECK_THROWS_AS(snap(spec, {{"wres", "1u"}, {"wn", "1u"}}), Error);
}

// ---------------------------------------------------------------------------
// Search with ngspice
// ---------------------------------------------------------------------------
TEST_CASE("the search picks the least area that meets every target and writes it") {
    std::string root = scratch("search");
    describe(root, kHead + resistance_target(20) + R"(
[[size.target]]
row = "rc_load"

[[size.target]]
name      = "r_sigma"
figure    = "sz_dc.r_kohm"
statistic = "sigma"
samples   = 3
max       = 5
corners   = ["tt_1p20V_25C"]
)");
    Options options = case_options(root);
    options.write   = true;
    Outcome outcome = size_cell(options);

    // 1u, then 2u and 0.5u; 0.5u has the least area and no neighbour beats it
    REQUIRE(outcome.search.tried.size() == 3);
    CHECK(point_text(outcome.spec, outcome.search.tried[0].point) == "wres=1u");
    const Evaluation& pick = outcome.search.tried[outcome.search.best];
    CHECK(point_text(outcome.spec, pick.point) == "wres=0.5u");
    CHECK(pick.passed);
    CHECK(pick.objectives[0] < outcome.search.tried[0].objectives[0]);
    CHECK(pick.runs == 1 + 4 + 3);

    // sigma against the logs
    std::vector<double> values;
    for (int k = 0; k < 3; ++k) {
        std::string log = slurp(fmt::format("{}/out/efs_sz_rc/cand_003/sz_dc_tt_1p20V_25C_sample_{}/run.log", root, k));
        auto at         = log.find("r_kohm = ");
        REQUIRE(at != std::string::npos);
        values.push_back(std::stod(log.substr(at + 9)));
    }
    double mean = (values[0] + values[1] + values[2]) / 3, sum = 0;
    for (double value : values) sum += (value - mean) * (value - mean);
    CHECK_THAT(pick.targets[2].worst, WithinRel(std::sqrt(sum / 2), 1e-12));

    // decks: mismatch and seed only when sampled, at params after the bench
    std::string sampled = slurp(root + "/out/efs_sz_rc/cand_003/sz_dc_tt_1p20V_25C_sample_2/run.sp");
    CHECK(sampled.find("mos_tt_mismatch") != std::string::npos);
    CHECK(sampled.find(".option seed=9\n") != std::string::npos);
    std::string fixed = slurp(root + "/out/efs_sz_rc/cand_003/sz_dc_ss_1p08V_125C_iload_10u/run.sp");
    CHECK(fixed.find("res_wcs\n") != std::string::npos);
    CHECK(fixed.find(".option seed") == std::string::npos);
    CHECK(fixed.find(".temp 125\n") != std::string::npos);
    CHECK(fixed.find(".param iload=10u") > fixed.find("echo ratio"));
    CHECK(fixed.find(".param iload=10u") < fixed.find("\n.end\n"));
    CHECK(fixed.find("XR1 A Z VSS rhigh l=2u w=0.5u") != std::string::npos);
    CHECK(fixed.find("Cw0 A Z 2f") < fixed.find(".ends efs_sz_rc"));
    CHECK(occurrences(fixed, "\n.end\n") == 1);

    // report and the written schematic
    std::string report = slurp(root + "/reports/efs_sz_rc.txt");
    CHECK(report == slurp(root + "/out/efs_sz_rc/report.txt"));
    CHECK(report.find("meets every target") != std::string::npos);
    CHECK(report.find("net_3_4") != std::string::npos);
    CHECK(report.find("Runs: 24 of the limit of 60") != std::string::npos);
    std::string written = slurp(schematic(root));
    CHECK(written.find("wres=0.5u lres=2u") != std::string::npos);
    CHECK(occurrences(written, kGeneratedPrefix) == 1);

    // a second search replaces the generated line
    size_cell(options);
    std::string twice = slurp(schematic(root));
    CHECK(occurrences(twice, kGeneratedPrefix) == 1);
    CHECK(twice == written);
}

TEST_CASE("a search that no point passes fails, names the misses and writes no schematic") {
    std::string root = scratch("unmet");
    describe(root, kHead + resistance_target(0.5));
    Options options = case_options(root);
    options.write   = true;
    std::string before = slurp(schematic(root));
    std::string message;
    try {
        size_cell(options);
    } catch (const Unmet& error) {
        message = error.what();
    }
    CHECK_THAT(message, ContainsSubstring("wres=4u") && ContainsSubstring("r_max (") && ContainsSubstring("bound <= 0.5"));
    CHECK(slurp(schematic(root)) == before);
    CHECK(slurp(root + "/reports/efs_sz_rc.txt").find("No evaluated point meets every target") != std::string::npos);
}

TEST_CASE("the run limit stops the search before a candidate would pass it") {
    std::string root = scratch("limit");
    describe(root, kHead + resistance_target(20));
    Options options = case_options(root);
    options.runs    = 2;
    Outcome outcome = size_cell(options);
    CHECK(outcome.search.tried.size() == 2);
    CHECK(outcome.search.limited);
    CHECK(outcome.search.runs == 2);
    CHECK(slurp(root + "/reports/efs_sz_rc.txt").find("stopped at the limit") != std::string::npos);

    options.runs = 61;
    CHECK_THROWS_WITH(size_cell(options), ContainsSubstring("may only lower"));
}

TEST_CASE("a deck already run in the search is not run or counted again") {
    std::string root = scratch("cache");
    describe(root, kHead + resistance_target(20) +
                       "[[size.target]]\nname = \"quarter\"\nfigure = \"sz_const.quarter_v\"\nmin = 0.29\nmax = 0.31\ncorners = [\"tt_1p20V_25C\"]\n");
    Options options = case_options(root);
    options.runs    = 3;
    Outcome outcome = size_cell(options);
    REQUIRE(outcome.search.tried.size() == 2);
    CHECK(outcome.search.tried[0].runs == 2);
    CHECK(outcome.search.tried[1].runs == 1);
    CHECK(fs::exists(root + "/out/efs_sz_rc/cand_001/sz_const_tt_1p20V_25C"));
    CHECK_FALSE(fs::exists(root + "/out/efs_sz_rc/cand_002/sz_const_tt_1p20V_25C"));
    CHECK_THAT(outcome.search.tried[1].targets[1].worst, WithinAbs(0.3, 1e-9));
}

TEST_CASE("a failed ngspice run, a garbled figure and a missing figure fail the step with the run named") {
    std::string root = scratch("faults");
    Options options = case_options(root);

    describe(root, kHead + "[[size.target]]\nname = \"bad\"\nfigure = \"sz_bad.r_kohm\"\nmax = 3\ncorners = [\"tt_1p20V_25C\"]\n");
    CHECK_THROWS_WITH(size_cell(options), ContainsSubstring("out/efs_sz_rc/cand_001/sz_bad_tt_1p20V_25C failed"));

    describe(root, kHead + "[[size.target]]\nname = \"garbled\"\nfigure = \"sz_garbled.r_kohm\"\nmax = 3\ncorners = [\"tt_1p20V_25C\"]\n");
    CHECK_THROWS_WITH(size_cell(options), ContainsSubstring("cand_001/sz_garbled_tt_1p20V_25C") && ContainsSubstring("garbled: '7.4.1'"));

    CHECK_THROWS_AS(characterisation::parse_values("r_kohm = nan\n", "log", {"r_kohm"}), characterisation::Error);
    CHECK_THROWS_AS(characterisation::parse_values("r_kohm = inf\n", "log", {"r_kohm"}), characterisation::Error);

    describe(root, kHead + "[[size.target]]\nname = \"missing\"\nfigure = \"sz_dc.nothing\"\nmax = 3\ncorners = [\"tt_1p20V_25C\"]\n");
    CHECK_THROWS_WITH(size_cell(options), ContainsSubstring("cand_001/sz_dc_tt_1p20V_25C") && ContainsSubstring("no value of nothing"));
}

TEST_CASE("a missing extraction fails unless the wiring allowance is left out") {
    std::string root = scratch("nowire");
    describe(root, kHead + resistance_target(20));
    fs::remove(root + "/" + kCaseRoot + "/extracted/efs_sz_rc.spice");
    Options options = case_options(root);
    options.runs    = 1;
    CHECK_THROWS_WITH(size_cell(options), ContainsSubstring("efs_sz_rc.spice is missing") && ContainsSubstring("--no-wire"));

    options.wire    = false;
    Outcome outcome = size_cell(options);
    CHECK(outcome.report.find("No wiring allowance was used") != std::string::npos);
    CHECK(slurp(root + "/out/efs_sz_rc/cand_001/sz_dc_tt_1p20V_25C/run.sp").find("Cw0") == std::string::npos);
}

TEST_CASE("a missing PDK_ROOT or model file fails") {
    std::string root = scratch("kit");
    describe(root, kHead + resistance_target(20));
    Options options   = case_options(root);
    std::string saved = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";

    unsetenv("PDK_ROOT");
    CHECK_THROWS_WITH(size_cell(options), ContainsSubstring("PDK_ROOT is not set"));
    setenv("PDK_ROOT", (root + "/no_kit").c_str(), 1);
    CHECK_THROWS_WITH(size_cell(options), ContainsSubstring("not installed"));

    // a kit folder whose model folder holds only the resistor and capacitor corners
    std::string models = root + "/bare_kit/ihp-sg13g2/libs.tech/ngspice/models";
    fs::create_directories(models);
    for (const char* file : {"cornerRES.lib", "cornerCAP.lib"}) fs::copy_file(saved + "/ihp-sg13g2/libs.tech/ngspice/models/" + file, models + "/" + file);
    setenv("PDK_ROOT", (root + "/bare_kit").c_str(), 1);
    CHECK_THROWS_WITH(size_cell(options), ContainsSubstring("cornerMOSlv.lib is missing"));

    if (saved.empty()) unsetenv("PDK_ROOT");
    else setenv("PDK_ROOT", saved.c_str(), 1);
}

// ---------------------------------------------------------------------------
// Bench params, added at keys, the first point's table, the second seed set
// ---------------------------------------------------------------------------
TEST_CASE("a bench param follows its size into that bench's decks and is written back") {
    std::string root = scratch("benchparam");
    describe(root, kTable + R"(
[[size.param]]
name    = "wn"
values  = ["0.7u", "2u"]
fingers = "ngn"
bench   = ["sz_dc:copy_w:copy_ng"]
)" + resistance_target(20));
    Options options = case_options(root);
    options.write   = true;
    Outcome outcome = size_cell(options);
    const Evaluation& pick = outcome.search.tried[outcome.search.best];
    CHECK(point_text(outcome.spec, pick.point) == "wn=0.7u ngn=2");

    // the candidate's deck carries the followed values after the bench's own line
    std::string deck = slurp(root + "/out/efs_sz_rc/cand_001/sz_dc_tt_1p20V_25C/run.sp");
    auto own         = deck.find(".param copy_w=1u copy_ng=2");
    auto width       = deck.find(".param copy_w=0.7u\n");
    auto count       = deck.find(".param copy_ng=2\n");
    REQUIRE(own != std::string::npos);
    REQUIRE(width != std::string::npos);
    REQUIRE(count != std::string::npos);
    CHECK(own < width);
    CHECK(own < count);

    // written back into the bench, the rest of the file kept
    std::string bench = slurp(root + "/" + kCaseRoot + "/benches/sz_dc.sp");
    std::string expected = slurp(kCases + "/benches/sz_dc.sp");
    expected.replace(expected.find("copy_w=1u copy_ng=2"), 19, "copy_w=0.7u copy_ng=2");
    CHECK(bench == expected);
}

TEST_CASE("a garbled bench entry, an unknown bench and a finger count without fingers are refused") {
    std::string root = scratch("benchgarbled");
    auto with = [&](const std::string& entry, const std::string& fingers) {
        return kTable + "\n[[size.param]]\nname = \"wn\"\nvalues = [\"1u\", \"2u\"]\n" + fingers + "bench = [\"" + entry + "\"]\n" +
               resistance_target(20);
    };
    CHECK_NOTHROW(read_case(root, with("sz_dc:copy_w:copy_ng", "fingers = \"ngn\"\n")));
    CHECK_THROWS_WITH(read_case(root, with("sz_dc", "fingers = \"ngn\"\n")), ContainsSubstring("is not BENCH:PARAM"));
    CHECK_THROWS_WITH(read_case(root, with("sz_dc::copy_ng", "fingers = \"ngn\"\n")), ContainsSubstring("is not BENCH:PARAM"));
    CHECK_THROWS_WITH(read_case(root, with("sz_dc:copy_w:", "fingers = \"ngn\"\n")), ContainsSubstring("is not BENCH:PARAM"));
    CHECK_THROWS_WITH(read_case(root, with("sz_ac:copy_w", "fingers = \"ngn\"\n")), ContainsSubstring("sz_ac has no [[bench]] entry"));
}

TEST_CASE("a bench .param is rewritten once, and a missing or repeated name fails") {
    std::string text = "* deck\n.param a=1  b=2\nr1 x 0 {a}\n.param c=3\n";
    CHECK(rewrite_params(text, {{"b", "5"}, {"c", "7u"}}, "deck") == "* deck\n.param a=1  b=5\nr1 x 0 {a}\n.param c=7u\n");
    CHECK_THROWS_WITH(rewrite_params(text, {{"d", "1"}}, "deck"), ContainsSubstring("d= 0 times"));
    CHECK_THROWS_WITH(rewrite_params(text + ".param a=4\n", {{"a", "1"}}, "deck"), ContainsSubstring("a= 2 times"));
    CHECK(rewrite_params("r1 x 0 a=1\n", {}, "deck") == "r1 x 0 a=1\n");
}

TEST_CASE("a row target may add at keys, never one the row sets") {
    std::string root = scratch("rowat");
    SizeSpec spec    = read_case(root, kHead + "[[size.target]]\nrow = \"rc_load\"\nat = {temp = [-40, 125]}\n");
    CHECK(target_runs(spec.targets[0]).size() == 8);  // two corners, two loads, two temperatures
    CHECK_THROWS_WITH(read_case(root, kHead + "[[size.target]]\nrow = \"rc_load\"\nat = {iload = [\"1u\"]}\n"),
                      ContainsSubstring("sets iload, which row rc_load sets already"));
}

TEST_CASE("the first point's table takes text only, and a second seed set must differ") {
    std::string root = scratch("first");
    std::string table = kTable;
    SizeSpec spec     = read_case(root, table + "\n[size.first]\ncurrent = \"50u\"\n" + kParam + resistance_target(20));
    CHECK(spec.first.at("current") == "50u");
    CHECK_THROWS_WITH(read_case(root, table + "\n[size.first]\ncurrent = 50\n" + kParam + resistance_target(20)),
                      ContainsSubstring("size.first.current must be a non-empty string"));
    table.replace(table.find("seed      = 7"), 13, "seed = 7\nconfirm_seed = 7");
    CHECK_THROWS_WITH(read_case(root, table + kParam + resistance_target(20)), ContainsSubstring("confirm_seed must differ from seed"));
}

TEST_CASE("an area objective may name a written cell, never another") {
    std::string root  = scratch("areacell");
    std::string table = kTable;
    table.replace(table.find("objective = [\"area\"]"), 20, "objective = [\"area:efs_sz_rc\"]");
    CHECK_NOTHROW(read_case(root, table + kParam + resistance_target(20)));
    table.replace(table.find("area:efs_sz_rc"), 14, "area:efs_buf_1");
    CHECK_THROWS_WITH(read_case(root, table + kParam + resistance_target(20)),
                      ContainsSubstring("area:efs_buf_1 names a cell that the search does not write"));
}

// ---------------------------------------------------------------------------
// Project: the half cell that efs_bias copies
// ---------------------------------------------------------------------------
TEST_CASE("every size that the bias cell's search shares with efs_buf_1 has one value in both schematics") {
    const std::string cells = std::string(EFSTEER_SOURCE_DIR) + "/cells";
    Schematic bias   = read_schematic(cells + "/efs_bias.sp");
    Schematic buffer = read_schematic(cells + "/efs_buf_1.sp");
    toml::table table = toml::parse_file(cells + "/efs_bias.toml");
    const auto* params = table["size"]["param"].as_array();
    REQUIRE(params != nullptr);
    int shared = 0;
    for (const auto& node : *params) {
        const auto& param = *node.as_table();
        std::string name  = param["name"].value_or(std::string());
        std::string count = param["fingers"].value_or(std::string());
        const auto* also  = param["also"].as_array();
        if (!also) continue;
        for (const auto& entry : *also) {
            std::string text = entry.value_or(std::string());
            REQUIRE(text.rfind("efs_buf_1:", 0) == 0);
            std::string other = text.substr(10);
            INFO(name << " against efs_buf_1:" << other);
            CHECK(spice_number(bias.defaults.at(name)) == spice_number(buffer.defaults.at(other)));
            if (!count.empty()) CHECK(bias.defaults.at(count) == buffer.defaults.at(count));
            ++shared;
        }
    }
    CHECK(shared >= 8);

    // lengths that both take from one default outside the search
    CHECK(spice_number(bias.defaults.at("lpair")) == spice_number(buffer.defaults.at("lpair")));
}

TEST_CASE("a bench whose target is missed stops the candidate before the next bench runs") {
    std::string root = scratch("stages");
    // the first bench's target is missed by every point, so the second bench never runs
    describe(root, kHead + resistance_target(0.5) +
                       "[[size.target]]\nname = \"quarter\"\nfigure = \"sz_const.quarter_v\"\nmin = 0.29\nmax = 0.31\ncorners = [\"tt_1p20V_25C\"]\n");
    Options options = case_options(root);
    CHECK_THROWS_AS(size_cell(options), Unmet);
    CHECK(fs::exists(root + "/out/efs_sz_rc/cand_001/sz_dc_tt_1p20V_25C"));
    CHECK_FALSE(fs::exists(root + "/out/efs_sz_rc/cand_001/sz_const_tt_1p20V_25C"));

    // in the other order the constant bench runs first and passes, and the divider's bench follows
    std::string other = scratch("stages2");
    describe(other, kHead + "[[size.target]]\nname = \"quarter\"\nfigure = \"sz_const.quarter_v\"\nmin = 0.29\nmax = 0.31\ncorners = [\"tt_1p20V_25C\"]\n" +
                        resistance_target(0.5));
    CHECK_THROWS_AS(size_cell(case_options(other)), Unmet);
    CHECK(fs::exists(other + "/out/efs_sz_rc/cand_001/sz_const_tt_1p20V_25C"));
    CHECK(fs::exists(other + "/out/efs_sz_rc/cand_001/sz_dc_tt_1p20V_25C"));
}

TEST_CASE("a resumed search starts from the schematic's defaults, snapped to the grid") {
    std::string root = scratch("resume");
    describe(root, kTable + "\n[[size.param]]\nname = \"wres\"\nvalues = [\"0.5u\", \"2u\", \"4u\"]\n" + resistance_target(20));
    Options options = case_options(root);
    Outcome middle  = size_cell(options);
    CHECK(point_text(middle.spec, middle.search.tried[0].point) == "wres=2u");
    options.resume  = true;
    Outcome resumed = size_cell(options);
    CHECK(point_text(resumed.spec, resumed.search.tried[0].point) == "wres=0.5u");  // the schematic's 1u, nearer 0.5u
}

TEST_CASE("a failed search writes its best point only when asked, names the misses, and still fails") {
    std::string root = scratch("best");
    describe(root, kHead + resistance_target(0.5));
    Options options    = case_options(root);
    options.write      = true;
    options.write_best = true;
    std::string before = slurp(schematic(root));
    CHECK_THROWS_AS(size_cell(options), Unmet);
    std::string after = slurp(schematic(root));
    CHECK(after != before);
    CHECK(occurrences(after, kGeneratedPrefix) == 1);
    CHECK_THAT(after, ContainsSubstring("its best point, which misses r_max;"));
    CHECK_THAT(after, ContainsSubstring("wres=4u"));
    CHECK_THAT(slurp(root + "/reports/efs_sz_rc.txt"), ContainsSubstring("The best point, written with --write-best:"));
}
