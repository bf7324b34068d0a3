// ---------------------------------------------------------------------------
// test_first_point.cpp: the paper's equations behind the size search's start
// ---------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <fstream>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "size/first_point.hpp"
#include "size/size.hpp"

using namespace efsteer::sizing;
using Catch::Approx;

namespace {

// The process of doc/sizing.rst section 3, and the goals of efs_buf_1
Process hand_process() {
    Process process;
    process.kn  = 161e-6;
    process.vtn = 0.429;
    process.kp  = 79.5e-6;
    process.vtp = 0.345;
    process.avt = 3.9e-9;
    return process;
}

HalfCellGoals buffer_goals() {
    HalfCellGoals goals;
    goals.vdd          = 1.2;
    goals.current      = 50e-6;
    goals.swing        = 0.4;
    goals.gain         = 1.4;
    goals.vsr          = 0.97;
    goals.margin       = 0.12;
    goals.headroom     = 0.05;
    goals.sigma        = 0.05;
    goals.share        = 0.5;
    goals.vrfp         = 0.41;
    goals.pair_length  = 0.13e-6;
    goals.load_length  = 0.5e-6;
    goals.fixed_length = 1e-6;
    return goals;
}

std::string scratch(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / "efsteer_test_first_point";
    std::filesystem::create_directories(folder);
    return (folder / name).string();
}

}  // namespace

// ---------------------------------------------------------------------------
// Equations
// ---------------------------------------------------------------------------
TEST_CASE("Eq. 2 gives the noise margin of the hand calculation") {
    CHECK(noise_margin(0.4, 1.443) == Approx(0.12005).epsilon(1e-3));
    CHECK(noise_margin(0.4, 1.0) == Approx(0.09390).epsilon(1e-3));
    CHECK(noise_margin(0.4, 0.5) == 0);
}

TEST_CASE("the square-law VSR steers the whole tail from a gain of root 2") {
    CHECK(square_law_vsr(std::sqrt(2.0)) == Approx(1.0));
    CHECK(square_law_vsr(1.0) == Approx(0.5 * (1 + 0.5 * std::sqrt(3.0))));
    CHECK(square_law_vsr(1.2) < square_law_vsr(1.3));
    CHECK(square_law_vsr(2.0) == 1);
}

TEST_CASE("a square-law fit recovers the slope and threshold it was drawn from") {
    double k = 0, vt = 0;
    auto current = [](double vgs) { return 0.5 * 200e-6 * 4.0 * (vgs - 0.4) * (vgs - 0.4); };
    fit_square_law(0.6, current(0.6), 0.8, current(0.8), 4.0, k, vt);
    CHECK(k == Approx(200e-6));
    CHECK(vt == Approx(0.4));
}

TEST_CASE("a square-law fit refuses currents that do not rise") {
    double k = 0, vt = 0;
    CHECK_THROWS_AS(fit_square_law(0.6, 2e-5, 0.8, 1e-5, 1.0, k, vt), Error);
    CHECK_THROWS_AS(fit_square_law(0.6, 0, 0.8, 1e-5, 1.0, k, vt), Error);
}

// ---------------------------------------------------------------------------
// Half cell against the hand calculation of doc/sizing.rst
// ---------------------------------------------------------------------------
TEST_CASE("the first point of efs_buf_1 matches the hand calculation") {
    HalfCell cell = design_half_cell(hand_process(), buffer_goals());
    CHECK(cell.gain == Approx(1.443).margin(0.001));
    CHECK(cell.pair_width == Approx(0.5254e-6).epsilon(5e-3));
    CHECK(cell.fixed_width == Approx(1.2002e-6).epsilon(5e-3));
    CHECK(cell.load_width == Approx(1.6044e-6).epsilon(5e-3));
    CHECK(cell.spread == Approx(2.2770).epsilon(5e-3));
    CHECK(cell.tail_drain == Approx(0.21660).epsilon(5e-3));
    CHECK(cell.tail_area == Approx(18.185e-12).epsilon(5e-3));
    CHECK(cell.tail_width == Approx(20.173e-6).epsilon(5e-3));
    CHECK(cell.tail_length == Approx(0.9014e-6).epsilon(5e-3));
}

TEST_CASE("the chosen gain is the least that meets the noise margin goal") {
    HalfCellGoals goals = buffer_goals();
    HalfCell cell       = design_half_cell(hand_process(), goals);
    CHECK(noise_margin(goals.swing, cell.gain) >= goals.margin);
    CHECK(noise_margin(goals.swing, cell.gain - 0.001) < goals.margin);

    // a gain goal above the margin's need is kept as given
    goals.gain = 1.6;
    CHECK(design_half_cell(hand_process(), goals).gain == Approx(1.6));
}

TEST_CASE("a larger sigma goal gives a smaller tail, and a tighter one a larger tail") {
    HalfCellGoals loose = buffer_goals(), tight = buffer_goals();
    loose.sigma = 0.08;
    tight.sigma = 0.03;
    double middle = design_half_cell(hand_process(), buffer_goals()).tail_area;
    CHECK(design_half_cell(hand_process(), loose).tail_area < middle);
    CHECK(design_half_cell(hand_process(), tight).tail_area > middle);
}

TEST_CASE("a load gate that leaves the trimmed load off is refused") {
    HalfCellGoals goals = buffer_goals();
    goals.vrfp          = goals.vdd - hand_process().vtp + 0.001;
    CHECK_THROWS_AS(design_half_cell(hand_process(), goals), Error);
}

TEST_CASE("loads that are both saturated at the full swing are refused") {
    Process process     = hand_process();
    HalfCellGoals goals = buffer_goals();
    process.vtp         = 0.9;
    goals.vrfp          = 0.0;
    CHECK_THROWS_AS(design_half_cell(process, goals), Error);
    process.vtp = 0.75;  // the fixed load back in triode
    CHECK_NOTHROW(design_half_cell(process, goals));
}

TEST_CASE("a headroom goal that leaves the tail no overdrive is refused") {
    HalfCellGoals goals = buffer_goals();
    goals.headroom      = 0.2;
    CHECK_THROWS_AS(design_half_cell(hand_process(), goals), Error);
}

// ---------------------------------------------------------------------------
// Pelgrom coefficient from the kit's file
// ---------------------------------------------------------------------------
TEST_CASE("the Pelgrom coefficient is read from the kit's mismatch file") {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    double avt = read_avt(std::string(root) + "/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib");
    CHECK(avt == Approx(3.9e-9));
}

TEST_CASE("a missing or garbled mismatch file fails") {
    CHECK_THROWS_AS(read_avt(scratch("absent.lib")), Error);
    std::string path = scratch("garbled.lib");
    std::ofstream(path) << ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n";
    CHECK_THROWS_AS(read_avt(path), Error);
}
