// ---------------------------------------------------------------------------
// test_benches.cpp: buffer and bias benches on stand-in netlists
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <optional>
#include <regex>
#include <sstream>

#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include "characterise/characterise.hpp"
#include "device/schematic.hpp"

using namespace efsteer;
using namespace efsteer::characterisation;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace fs = std::filesystem;

namespace {

const std::string kRoot  = EFSTEER_SOURCE_DIR;
const std::string kCases = kRoot + "/tests/cases/benches/";
const double kPi         = 3.14159265358979323846;
const double kVdd        = 1.2;
const double kIref       = 50e-6;
const double kVbn        = 0.5;
const double kVrfp       = 0.35;

using Params  = std::vector<std::pair<std::string, double>>;
using Figures = std::map<std::string, double>;

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("cannot read {}", path));
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("PDK_ROOT is not set");
    return root;
}

std::string folder_of(const std::string& name) {
    return (fs::temp_directory_path() / fmt::format("efsteer-bench-{}-{}", name, getpid())).string();
}

std::string scratch(const std::string& name) {
    auto folder = folder_of(name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

// ---------------------------------------------------------------------------
// Tail device of the schematic and its copy in buf_dc
// ---------------------------------------------------------------------------
struct Device {
    std::string model;
    double width   = 0;
    double length  = 0;
    double fingers = 0;
};

Device tail_of_cell() {
    auto tail = read_schematic(kRoot + "/cells/efs_buf_1.sp").element("XNS");
    return {tail.model, tail.param_si("w"), tail.param_si("l"), tail.param_si("ng")};
}

Device tail_copy_of_bench() {
    std::string path = kRoot + "/benches/buf_dc.sp";
    std::vector<std::vector<std::string>> found;
    std::map<std::string, std::string> params;
    std::istringstream in(slurp(path));
    for (std::string line; std::getline(in, line);) {
        std::istringstream words_in(line);
        std::vector<std::string> words;
        for (std::string word; words_in >> word;) words.push_back(word);
        if (!words.empty() && lower(words[0]) == "xcopy") found.push_back(words);
        if (words.empty() || lower(words[0]) != ".param") continue;
        for (std::size_t i = 1; i < words.size(); ++i) {
            auto equals = words[i].find('=');
            if (equals == std::string::npos || equals == 0) throw Error(fmt::format("{}: cannot read '{}'", path, line));
            params[lower(words[i].substr(0, equals))] = words[i].substr(equals + 1);
        }
    }
    if (found.size() != 1) throw Error(fmt::format("{} has {} lines of xcopy, not one", path, found.size()));

    // xcopy drain gate source bulk model key=value ...
    const auto& words = found[0];
    if (words.size() < 6) throw Error(fmt::format("{}: xcopy names no model", path));
    std::map<std::string, double> given;
    for (std::size_t i = 6; i < words.size(); ++i) {
        auto equals = words[i].find('=');
        if (equals == std::string::npos) throw Error(fmt::format("{}: xcopy has '{}'", path, words[i]));
        std::string value = words[i].substr(equals + 1);
        if (value.size() > 2 && value.front() == '{' && value.back() == '}') {
            auto param = params.find(lower(value.substr(1, value.size() - 2)));
            if (param == params.end()) throw Error(fmt::format("{}: xcopy takes {} but no .param gives it", path, value));
            value = param->second;
        }
        given[lower(words[i].substr(0, equals))] = spice_number(value);
    }
    for (const char* key : {"w", "l", "ng"})
        if (!given.count(key)) throw Error(fmt::format("{}: xcopy gives no {}", path, key));
    return {words[5], given.at("w"), given.at("l"), given.at("ng")};
}

// ---------------------------------------------------------------------------
// Harness: the bench as signoff runs it, on stand-in cells
// ---------------------------------------------------------------------------
std::string compose(const std::string& bench, const Params& params, const std::vector<std::string>& netlists) {
    std::string text = slurp(kRoot + "/benches/" + bench + ".sp");
    static const std::regex end(R"(\n\.end\s*$)", std::regex::icase);
    text = std::regex_replace(text, end, "\n");

    std::string models = pdk_root() + "/ihp-sg13g2/libs.tech/ngspice/models/";
    std::vector<std::string> lines = {fmt::format(".param vdd={}", kVdd)};
    for (const auto& [name, value] : params) lines.push_back(fmt::format(".param {}={:.12g}", name, value));
    lines.push_back(fmt::format(".lib \"{}cornerMOSlv.lib\" mos_tt", models));
    lines.push_back(fmt::format(".lib \"{}cornerRES.lib\" res_typ", models));
    lines.push_back(fmt::format(".lib \"{}cornerCAP.lib\" cap_typ", models));
    lines.push_back(".temp 25");
    for (const auto& netlist : netlists) lines.push_back(fmt::format(".include \"{}{}\"", kCases, netlist));
    lines.insert(lines.end(), {".control", fmt::format("echo {}", kEndMarker), ".endc", ".end"});
    return fmt::format("{}{}\n", text, fmt::join(lines, "\n"));
}

struct BenchRun {
    std::string log;
    Figures values;
};

std::string log_of(const std::string& bench, const std::string& run) {
    return slurp(folder_of(bench + "-" + run) + "/" + bench + ".log");
}

BenchRun run_bench(const std::string& bench, const std::string& run, const Params& params,
                   const std::vector<std::string>& netlists, const std::vector<std::string>& wanted) {
    std::string folder = scratch(bench + "-" + run);
    auto result = run_ngspice(find_ngspice(), folder, bench, compose(bench, params, netlists), pdk_root());
    return {result.log, parse_values(result.log, folder + "/" + bench + ".log", wanted)};
}

// Every value printed under one name, in the order printed
std::vector<double> every_value(const std::string& log, const std::string& where, const std::string& name) {
    std::vector<double> values;
    std::istringstream in(log);
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || lower(first) != name) continue;
        values.push_back(parse_values(line, where, {name}).at(name));
    }
    return values;
}

std::vector<std::string> names_of(const Figures& figures) {
    std::vector<std::string> names;
    for (const auto& [name, value] : figures) names.push_back(name);
    return names;
}

// Figures are printed to six digits. Settling times also carry the integration error of the steps: near
// 0.1 ns for bias_startup, whose 2 ns steps meet stand-in poles as fast as 12 ns, and under 0.02 ns for
// bias_tran, whose 1 ns steps meet poles of 30 ns and slower.
double tolerance(const std::string& name) {
    if (name == "gain_a") return 0.002;
    if (name.find("_pct") != std::string::npos) return 0.005;
    if (name.find("_mv") != std::string::npos) return 0.01;
    if (name == "settle_ns") return 0.05;
    if (name.find("_ns") != std::string::npos) return 0.25;
    if (name.rfind("vsr", 0) == 0) return 2e-5;
    if (name.rfind("nm_", 0) == 0) return 0.5e-3;
    return 1e-5;
}

void check_figures(const Figures& printed, const Figures& hand) {
    for (const auto& [name, value] : hand) {
        INFO(name << " printed " << printed.at(name) << ", by hand " << value);
        CHECK_THAT(printed.at(name), WithinAbs(value, tolerance(name)));
    }
}

// The one whose magnitude is larger; the first on a tie, as the benches pick
double larger_error(double first, double second) { return std::abs(second) > std::abs(first) ? second : first; }

// ---------------------------------------------------------------------------
// VDSAT of the schematic's tail device at VBN, read from the kit's model
// ---------------------------------------------------------------------------
double tail_vdsat() {
    static double volts = [] {
        auto tail          = tail_of_cell();
        std::string models = pdk_root() + "/ihp-sg13g2/libs.tech/ngspice/models/";
        std::string deck   = fmt::format(
            "vdsat of the tail device\n"
            ".lib \"{}cornerMOSlv.lib\" mos_tt\n"
            ".temp 25\n"
            "vg  CG 0 {}\n"
            "vd  CD 0 0.3\n"
            "xref CD CG 0 0 {} w={:.9g} l={:.9g} ng={:.9g}\n"
            ".control\nop\necho vdsat_v = $&@n.xref.n{}[vdss]\necho {}\n.endc\n.end\n",
            models, kVbn, tail.model, tail.width, tail.length, tail.fingers, tail.model, kEndMarker);
        std::string folder = scratch("vdsat");
        auto result        = run_ngspice(find_ngspice(), folder, "vdsat", deck, pdk_root());
        return parse_values(result.log, folder + "/vdsat.log", {"vdsat_v"}).at("vdsat_v");
    }();
    return volts;
}

// ---------------------------------------------------------------------------
// buf_dc stand-in, tests/cases/benches/efs_buf_1_dc.sp, and its figures
// ---------------------------------------------------------------------------
struct DcStandIn {
    double steered      = 50e-6;
    double off_z        = 0;
    double off_zn       = 0;
    double load_z       = 8e3;
    double load_zn      = 8e3;
    double full_steer   = 0.3;
    double in_offset    = 0;
    double rail_z       = 0;
    double rail_zn      = 0;
    double tail_a1      = kIref;
    double tail_a0      = kIref;
    double tail_mid     = kIref;
    double headroom_a1  = 0.2;  // tail drain above VDSAT
    double headroom_a0  = 0.2;
    double headroom_mid = 0.2;

    double steer(double input) const {
        return std::sin(kPi / 2 * std::clamp((input - in_offset) / full_steer, -1.0, 1.0));
    }
    double current_z(double s) const { return (steered * (1 - s) + off_z * (1 + s) - off_zn * (1 - s)) / 2; }
    double current_zn(double s) const { return (steered * (1 + s) - off_z * (1 + s) + off_zn * (1 - s)) / 2; }
    double output_at(double s) const { return load_zn * current_zn(s) - load_z * current_z(s); }
    double output(double input) const { return output_at(steer(input)); }

    Params params() const {
        double vdsat = tail_vdsat();
        return {{"bias_vbn", kVbn},
                {"bias_vrfp", kVrfp},
                {"steered", steered},
                {"off_z", off_z},
                {"off_zn", off_zn},
                {"load_z", load_z},
                {"load_zn", load_zn},
                {"full_steer", full_steer},
                {"in_offset", in_offset},
                {"rail_z", rail_z},
                {"rail_zn", rail_zn},
                {"tail_a1", tail_a1},
                {"tail_a0", tail_a0},
                {"tail_mid", tail_mid},
                {"drain_a1", vdsat + headroom_a1},
                {"drain_a0", vdsat + headroom_a0},
                {"drain_mid", vdsat + headroom_mid}};
    }

    Figures figures() const {
        Figures f;

        // input levels from the two-stage driver chain
        double level = output(output(kVdd / 3));
        double high  = steer(level), low = steer(-level);

        // swing of each pin, at the rails and with the rails 10 mV closer
        double target   = kVdd / 3;
        double swing_z  = load_z * (current_z(low) - current_z(high));
        double swing_zn = load_zn * (current_zn(high) - current_zn(low));
        f["swing_z_v"]                 = swing_z;
        f["swing_zn_v"]                = swing_zn;
        f["swing_error_z_pct"]         = 100 * (swing_z / target - 1);
        f["swing_error_zn_pct"]        = 100 * (swing_zn / target - 1);
        f["swing_error_pct"]           = larger_error(f["swing_error_z_pct"], f["swing_error_zn_pct"]);
        f["swing_error_offset_z_pct"]  = 100 * ((1 + rail_z) * swing_z / target - 1);
        f["swing_error_offset_zn_pct"] = 100 * ((1 + rail_zn) * swing_zn / target - 1);
        f["swing_error_offset_pct"]    = larger_error(f["swing_error_offset_z_pct"], f["swing_error_offset_zn_pct"]);

        // off currents, searched from -1 to 25 uA
        f["vsr_a1"] = 1 - std::clamp(current_z(high), -1e-6, 25e-6) / tail_a1;
        f["vsr_a0"] = 1 - std::clamp(current_zn(low), -1e-6, 25e-6) / tail_a0;
        f["vsr"]    = std::min(f["vsr_a1"], f["vsr_a0"]);

        // gain where the output crosses zero, and the unity-gain points
        double offset = output_at(0), span = output_at(1) - offset;
        double peak   = span * kPi / (2 * full_steer);
        double cross  = -offset / span;
        f["gain_a"]   = peak * std::sqrt(1 - cross * cross);
        f["nm_v"]     = 0;
        if (peak > 1) {
            double reach   = full_steer * 2 / kPi * std::acos(1 / peak);
            f["nm_high_v"] = output(level) - (in_offset + reach);
            f["nm_low_v"]  = (in_offset - reach) - output(-level);
            f["nm_v"]      = std::min(f["nm_high_v"], f["nm_low_v"]);
        }

        // tail current and headroom in each state
        f["tail_error_a1_pct"]  = 100 * (tail_a1 / kIref - 1);
        f["tail_error_a0_pct"]  = 100 * (tail_a0 / kIref - 1);
        f["tail_error_mid_pct"] = 100 * (tail_mid / kIref - 1);
        f["tail_error_pct"]     = larger_error(f["tail_error_a1_pct"], f["tail_error_a0_pct"]);
        f["headroom_a1_mv"]     = 1000 * headroom_a1;
        f["headroom_a0_mv"]     = 1000 * headroom_a0;
        f["headroom_mid_mv"]    = 1000 * headroom_mid;
        f["headroom_mv"]        = std::min({f["headroom_a1_mv"], f["headroom_a0_mv"], f["headroom_mid_mv"]});
        f["tail_drain_mid_v"]   = tail_vdsat() + headroom_mid;
        f["vrfp_v"]             = kVrfp;
        return f;
    }
};

BenchRun run_dc(const std::string& run, const DcStandIn& standin, const std::vector<std::string>& wanted) {
    return run_bench("buf_dc", run, standin.params(), {"efs_buf_1_dc.sp", "efs_bias.sp"}, wanted);
}

// ---------------------------------------------------------------------------
// buf_tran stand-ins and their figures
// ---------------------------------------------------------------------------
// Unit step through N equal poles, at X time constants
double poles_step(int n, double x) {
    double term = 1, sum = 1;
    for (int k = 1; k < n; ++k) sum += term *= x / k;
    return 1 - std::exp(-x) * sum;
}

double poles_time(int n, double share) {
    double low = 0, high = 50;
    for (int i = 0; i < 200; ++i) {
        double middle = (low + high) / 2;
        (poles_step(n, middle) < share ? low : high) = middle;
    }
    return (low + high) / 2;
}

// The cell input is two poles behind the chain's source and the output three, so the 20 ps source ramp
// shifts both crossings alike to within 0.1 ps.
struct EdgesStandIn {
    double tau_rise = 100e-12;
    double tau_fall = 60e-12;

    Params params() const {
        return {{"bias_vbn", kVbn}, {"bias_vrfp", kVrfp}, {"swing", kVdd / 3}, {"edge_cap", 10e-15},
                {"tau_rise", tau_rise}, {"tau_fall", tau_fall}};
    }

    Figures figures() const {
        double delay      = poles_time(3, 0.5) - poles_time(2, 0.5);
        double transition = poles_time(3, 0.9) - poles_time(3, 0.1);
        Figures f;
        f["delay_rise_ps"]      = 1e12 * tau_rise * delay;
        f["delay_fall_ps"]      = 1e12 * tau_fall * delay;
        f["delay_fo4_ps"]       = std::max(f["delay_rise_ps"], f["delay_fall_ps"]);
        f["transition_rise_ps"] = 1e12 * tau_rise * transition;
        f["transition_fall_ps"] = 1e12 * tau_fall * transition;
        f["transition_fo4_ps"]  = std::max(f["transition_rise_ps"], f["transition_fall_ps"]);
        return f;
    }
};

void check_edges(const Figures& printed, const Figures& hand) {
    for (const auto& [name, value] : hand) {
        INFO(name << " printed " << printed.at(name) << ", by hand " << value);
        CHECK_THAT(printed.at(name), WithinRel(value, 0.01));
    }
}

// One pole on each pin; a single pole is down to 80 % at 0.75 of its frequency
struct PoleStandIn {
    double toggle_z  = 10e9;
    double toggle_zn = 10e9;

    Params params() const {
        const double load = 8e3;
        auto cap          = [&](double toggle) { return 1 / (2 * kPi * load * toggle / 0.75); };
        return {{"bias_vbn", kVbn}, {"bias_vrfp", kVrfp}, {"steered", 50e-6}, {"pole_load", load},
                {"pole_cap_z", cap(toggle_z)}, {"pole_cap_zn", cap(toggle_zn)}};
    }
};

// The last frequency that passes when every one of the 12 steps passes
double toggle_ceiling_ghz() { return 64 * std::pow(0.05 / 64, 1.0 / 4096); }

const std::vector<std::string> kTranFigures = {"delay_fo4_ps",  "transition_fo4_ps",  "toggle_ghz",        "delay_rise_ps",
                                               "delay_fall_ps", "transition_rise_ps", "transition_fall_ps"};

// ---------------------------------------------------------------------------
// Bias stand-in, tests/cases/benches/efs_bias_settling.sp, and its settling
// ---------------------------------------------------------------------------
const double kSourceR     = 100e3;
const double kHoldR       = 10;
const double kOnSupply    = 1e-3;
const double kBand        = 0.01;
const double kStartupRamp = 100e-9;
const double kStartupEnd  = 600e-9;
const double kTranRamp    = 1e-9;
const double kTranEnd     = 1e-6;
const double kHoldEnd     = 20.1e-9;

// The hold switch opens when its control falls through vt - vh = 0.4 V, 60 % into the 100 ps fall, so
// the lower copy starts 40 ps before bias_tran counts from.
const double kSwitchOpen = 20.06e-9;

// The last time a departure crosses the edge of the 1 % band, or NaN if it never does
double settle_time(const std::function<double(double)>& deviation, double end) {
    const double step = 0.01e-9;
    auto outside      = [&](double t) { return std::abs(deviation(t)) > kBand; };
    for (double late = end; late > step; late -= step) {
        double early = late - step;
        if (outside(late) == outside(early)) continue;
        for (int i = 0; i < 60; ++i) {
            double middle = (early + late) / 2;
            (outside(middle) == outside(early) ? early : late) = middle;
        }
        return (early + late) / 2;
    }
    return std::nan("");
}

// One output of the stand-in: its operating point, and its departure from it as a share
struct Output {
    double level     = 0;
    double tau       = 0;
    double drift     = 0;  // slow term as it appears at the output
    double drift_tau = 0;
    double onset     = 0;  // the supply detection, at the middle of its short rise
    double kick      = 0;
    double ramp      = 0;
    std::optional<double> release;
    double held = 0;  // share of the operating point while the hold switch is on

    double slow(double t) const { return drift * std::exp(-std::max(t - onset, 0.0) / drift_tau); }

    double deviation(double t) const {
        if (release) {
            if (t < *release) return held - 1;
            return slow(t) + (held - 1 - slow(*release)) * std::exp(-(t - *release) / tau);
        }
        double rate = kick * kVdd / ramp;
        double lift = t < ramp ? rate * tau * (1 - std::exp(-t / tau))
                               : rate * tau * (std::exp(ramp / tau) - 1) * std::exp(-t / tau);
        double rise = t < onset ? -1 : slow(t) - (1 + drift) * std::exp(-(t - onset) / tau);
        return rise + lift / level;
    }

    double at(double t) const { return level * (1 + deviation(t)); }
    double settle(double end) const { return settle_time([this](double t) { return deviation(t); }, end); }
};

struct BiasStandIn {
    double vbn_target  = 0.5;
    double vbn_tau     = 40e-9;
    double vbn_drift   = 0;
    double vrfp_target = 0.35;
    double vrfp_tau    = 60e-9;
    double vrfp_drift  = 0;
    double vrfp_kick   = 0;
    double drift_tau   = 1e-6;
    double iref_v      = 0.9;
    double vref_v      = 0.6;
    double load_r      = 1e12;
    double tails       = 1;

    Params params() const {
        return {{"tails", tails},
                {"on_supply", kOnSupply},
                {"source_r", kSourceR},
                {"load_r", load_r},
                {"drift_tau", drift_tau},
                {"vbn_target", vbn_target},
                {"vbn_tau", vbn_tau},
                {"vbn_drift", vbn_drift},
                {"vrfp_target", vrfp_target},
                {"vrfp_tau", vrfp_tau},
                {"vrfp_drift", vrfp_drift},
                {"vrfp_kick", vrfp_kick},
                {"iref_v", iref_v},
                {"vref_v", vref_v}};
    }

    // share of each target left at the output by the source resistance and the tails
    double share() const {
        double load = load_r / tails;
        return load / (load + kSourceR);
    }

    Output output(double target, double tau, double drift, double kick, double ramp) const {
        Output out;
        out.level     = target * share();
        out.tau       = tau * share();
        out.drift     = drift * drift_tau / (drift_tau - out.tau);
        out.drift_tau = drift_tau;
        out.onset     = ramp * kOnSupply / kVdd / 2;
        out.kick      = kick;
        out.ramp      = ramp;
        return out;
    }

    Output vbn(double ramp) const { return output(vbn_target, vbn_tau, vbn_drift, 0, ramp); }
    Output vrfp(double ramp) const { return output(vrfp_target, vrfp_tau, vrfp_drift, vrfp_kick, ramp); }

    Output vrfp_held() const {
        Output out    = vrfp(kTranRamp);
        double shunt  = 1 / (1 / kHoldR + tails / load_r);
        double target = 1 + vrfp_drift * std::exp(-(kSwitchOpen - out.onset) / drift_tau);
        out.release   = kSwitchOpen;
        out.held      = target * shunt / (shunt + kSourceR) / share();
        return out;
    }

    Figures startup() const {
        auto low  = vbn(kStartupRamp);
        auto high = vrfp(kStartupRamp);
        Figures f;
        f["vbn_startup_v"]      = low.at(kStartupEnd);
        f["vrfp_startup_v"]     = high.at(kStartupEnd);
        f["vbn_end_error_pct"]  = 100 * low.deviation(kStartupEnd);
        f["vrfp_end_error_pct"] = 100 * high.deviation(kStartupEnd);
        f["vbn_settle_ns"]      = 1e9 * low.settle(kStartupEnd);
        f["vrfp_settle_ns"]     = 1e9 * high.settle(kStartupEnd);
        f["startup_ns"]         = std::max(0.0, std::max(f["vbn_settle_ns"], f["vrfp_settle_ns"]) - 1e9 * kStartupRamp);
        f["feed_v"]             = iref_v - f["vbn_startup_v"];
        f["upper_v"]            = (kVdd - vref_v) / 2;
        f["lower_v"]            = vref_v / 4;
        f["rhigh_body_v"]       = std::max({std::abs(iref_v), std::abs(f["vbn_startup_v"]), kVdd, std::abs(vref_v)});
        return f;
    }

    // upper copy first, then the lower copy, as the bench prints them
    std::map<std::string, std::vector<double>> settling() const {
        auto upper = vrfp(kTranRamp);
        auto lower = vrfp_held();
        return {{"settle_ns", {1e9 * upper.settle(kTranEnd), 1e9 * (lower.settle(kTranEnd) - kHoldEnd)}},
                {"end_error_pct", {100 * upper.deviation(kTranEnd), 100 * lower.deviation(kTranEnd)}}};
    }
};

const std::vector<std::string> kBiasNetlists = {"efs_bias_settling.sp", "efs_buf_1_load.sp"};

BenchRun run_startup(const std::string& run, const BiasStandIn& standin,
                     const std::vector<std::string>& netlists = kBiasNetlists) {
    return run_bench("bias_startup", run, standin.params(), netlists, names_of(standin.startup()));
}

// bias_tran prints each figure once for each copy under one name, as signoff reads them
std::map<std::string, std::vector<double>> run_settling(const std::string& run, const BiasStandIn& standin,
                                                        const std::vector<std::string>& netlists = kBiasNetlists) {
    auto log   = run_bench("bias_tran", run, standin.params(), netlists, {"settle_ns", "end_error_pct"}).log;
    auto where = folder_of("bias_tran-" + run) + "/bias_tran.log";
    return {{"settle_ns", every_value(log, where, "settle_ns")}, {"end_error_pct", every_value(log, where, "end_error_pct")}};
}

void check_settling(const std::map<std::string, std::vector<double>>& printed,
                    const std::map<std::string, std::vector<double>>& hand) {
    for (const auto& [name, values] : hand) {
        REQUIRE(printed.at(name).size() == values.size());
        for (std::size_t i = 0; i < values.size(); ++i) {
            INFO(name << " of copy " << i + 1 << " printed " << printed.at(name)[i] << ", by hand " << values[i]);
            CHECK_THAT(printed.at(name)[i], WithinAbs(values[i], tolerance(name)));
        }
    }
}

}  // namespace

// ---------------------------------------------------------------------------
// Tail copy
// ---------------------------------------------------------------------------
TEST_CASE("the tail copy in buf_dc has the model and size of XNS in the schematic") {
    auto tail = tail_of_cell();
    auto copy = tail_copy_of_bench();
    CHECK(copy.model == tail.model);
    CHECK_THAT(copy.width, WithinRel(tail.width, 1e-9));
    CHECK_THAT(copy.length, WithinRel(tail.length, 1e-9));
    CHECK_THAT(copy.fingers, WithinRel(tail.fingers, 1e-9));
}

// ---------------------------------------------------------------------------
// buf_dc
// ---------------------------------------------------------------------------
TEST_CASE("buf_dc picks the Z pin and the A-high state where they are worst") {
    DcStandIn standin;
    standin.off_z       = 3e-6;
    standin.off_zn      = 1e-6;
    standin.load_z      = 7780;
    standin.load_zn     = 9220;
    standin.rail_z      = 0.1;
    standin.rail_zn     = 0.09;
    standin.in_offset   = 0.05;
    standin.tail_a1     = 55.25e-6;
    standin.tail_a0     = 48e-6;
    standin.tail_mid    = 51e-6;
    standin.headroom_a1 = 0.048;
    standin.headroom_a0 = 0.1;
    auto hand = standin.figures();

    // just past the limits of buf_swing, buf_swing_rail_offset, buf_vsr, buf_tail and buf_headroom
    CHECK(hand["swing_error_pct"] < -10);
    CHECK(hand["swing_error_offset_pct"] > 15);
    CHECK(hand["vsr"] < 0.95);
    CHECK(hand["tail_error_pct"] > 10);
    CHECK(hand["headroom_mv"] < 50);
    CHECK(hand["swing_error_offset_pct"] == hand["swing_error_offset_zn_pct"]);

    auto run = run_dc("a1", standin, names_of(hand));
    check_figures(run.values, hand);
    CHECK(run.values["swing_error_pct"] == run.values["swing_error_z_pct"]);
    CHECK(run.values["swing_error_offset_pct"] == run.values["swing_error_offset_zn_pct"]);
    CHECK(run.values["vsr"] == run.values["vsr_a1"]);
    CHECK(run.values["nm_v"] == run.values["nm_high_v"]);
    CHECK(run.values["tail_error_pct"] == run.values["tail_error_a1_pct"]);
    CHECK(run.values["headroom_mv"] == run.values["headroom_a1_mv"]);
}

TEST_CASE("buf_dc picks the ZN pin and the A-low state where they are worst") {
    DcStandIn standin;
    standin.off_z        = 1e-6;
    standin.off_zn       = 2.6e-6;
    standin.load_z       = 8879;
    standin.load_zn      = 9526;
    standin.rail_z       = -0.18;
    standin.rail_zn      = -0.05;
    standin.full_steer   = 0.28;
    standin.in_offset    = -0.098;
    standin.tail_a1      = 52e-6;
    standin.tail_a0      = 44.75e-6;
    standin.tail_mid     = 49e-6;
    standin.headroom_a1  = 0.15;
    standin.headroom_a0  = 0.12;
    standin.headroom_mid = 0.25;
    auto hand = standin.figures();

    // just past the other bounds of buf_swing, buf_swing_rail_offset and buf_tail, and past buf_vsr and
    // buf_noise_margin
    CHECK(hand["swing_error_pct"] > 10);
    CHECK(hand["swing_error_offset_pct"] < -15);
    CHECK(hand["vsr"] < 0.95);
    CHECK(hand["nm_v"] < 0.1);
    CHECK(hand["tail_error_pct"] < -10);

    auto run = run_dc("a0", standin, names_of(hand));
    check_figures(run.values, hand);
    CHECK(run.values["swing_error_pct"] == run.values["swing_error_zn_pct"]);
    CHECK(run.values["swing_error_offset_pct"] == run.values["swing_error_offset_z_pct"]);
    CHECK(run.values["vsr"] == run.values["vsr_a0"]);
    CHECK(run.values["nm_v"] == run.values["nm_low_v"]);
    CHECK(run.values["tail_error_pct"] == run.values["tail_error_a0_pct"]);
    CHECK(run.values["headroom_mv"] == run.values["headroom_a0_mv"]);
}

TEST_CASE("buf_dc takes the least headroom at the switching point and holds the off current to -1 to 25 uA") {
    DcStandIn standin;
    standin.steered      = 100e-6;
    standin.off_z        = 25.5e-6;
    standin.off_zn       = -0.9e-6;
    standin.load_z       = 5400;
    standin.load_zn      = 5400;
    standin.full_steer   = 0.2;
    standin.tail_a1      = 52.5e-6;
    standin.tail_a0      = 48.5e-6;
    standin.tail_mid     = 57.5e-6;
    standin.headroom_a1  = 0.09;
    standin.headroom_a0  = 0.075;
    standin.headroom_mid = 0.06;
    auto hand = standin.figures();

    // the off current of Z is 25.5 uA, read as 25 uA; that of ZN is -0.9 uA, inside the search and in the
    // first interval of its 1 uA sweep
    CHECK_THAT(hand["vsr_a1"], WithinAbs(1 - 25.0 / 52.5, 1e-12));
    CHECK_THAT(hand["vsr_a0"], WithinAbs(1 + 0.9 / 48.5, 1e-12));

    auto run = run_dc("mid", standin, names_of(hand));
    check_figures(run.values, hand);
    CHECK(run.values["headroom_mv"] == run.values["headroom_mid_mv"]);

    // the switching point is printed apart and is not part of tail_error_pct
    CHECK(std::abs(hand["tail_error_mid_pct"]) > std::abs(hand["tail_error_pct"]));
    CHECK(run.values["tail_error_pct"] == run.values["tail_error_a1_pct"]);
}

TEST_CASE("buf_dc prints a gain just below 1 and a zero noise margin without unity-gain points") {
    DcStandIn standin;
    standin.full_steer = 0.635;
    auto hand = standin.figures();
    CHECK(hand["gain_a"] < 1);
    CHECK(hand["gain_a"] > 0.98);
    CHECK_FALSE(hand.count("nm_high_v"));

    auto run = run_dc("soft", standin, names_of(hand));
    check_figures(run.values, hand);
    CHECK(run.values["nm_v"] == 0);
    CHECK_THROWS_WITH(parse_values(run.log, "soft", {"nm_high_v"}), ContainsSubstring("no value of nm_high_v"));
}

TEST_CASE("buf_dc reads an off current below its -1 uA search as -1 uA") {
    DcStandIn standin;
    standin.off_z = -1.1e-6;
    auto hand = standin.figures();
    CHECK_THAT(hand["vsr_a1"], WithinAbs(1 + 1.0 / 50, 1e-12));

    auto run = run_dc("negative", standin, names_of(hand));
    check_figures(run.values, hand);
}

TEST_CASE("buf_dc fails on a missing or garbled stand-in netlist") {
    DcStandIn standin;
    auto params = standin.params();
    CHECK_THROWS_AS(run_bench("buf_dc", "missing", params, {"efs_buf_1_none.sp", "efs_bias.sp"}, {"vsr"}), Error);
    CHECK_THAT(log_of("buf_dc", "missing"), ContainsSubstring("Could not find include file"));
    CHECK_THROWS_AS(run_bench("buf_dc", "garbled", params, {"efs_buf_1_garbled.sp", "efs_bias.sp"}, {"vsr"}), Error);
    CHECK_THAT(log_of("buf_dc", "garbled"), ContainsSubstring("Mismatch of .subckt"));
    CHECK_THROWS_AS(run_bench("buf_dc", "unbiased", params, {"efs_buf_1_dc.sp"}, {"vsr"}), Error);
    CHECK_THAT(log_of("buf_dc", "unbiased"), ContainsSubstring("unknown subckt"));
}

// ---------------------------------------------------------------------------
// buf_tran
// ---------------------------------------------------------------------------
TEST_CASE("buf_tran takes the rising edge for delay and transition when it is slower") {
    EdgesStandIn standin;
    standin.tau_rise = 100e-12;
    standin.tau_fall = 60e-12;
    auto run = run_bench("buf_tran", "rise", standin.params(), {"efs_buf_1_edges.sp", "efs_bias.sp"}, kTranFigures);
    check_edges(run.values, standin.figures());
    CHECK(run.values["delay_fo4_ps"] == run.values["delay_rise_ps"]);
    CHECK(run.values["transition_fo4_ps"] == run.values["transition_rise_ps"]);
}

TEST_CASE("buf_tran takes the falling edge for delay and transition when it is slower") {
    EdgesStandIn standin;
    standin.tau_rise = 50e-12;
    standin.tau_fall = 206e-12;
    auto hand = standin.figures();

    // just past buf_delay_bound
    CHECK(hand["delay_fo4_ps"] > 200);

    auto run = run_bench("buf_tran", "fall", standin.params(), {"efs_buf_1_edges.sp", "efs_bias.sp"}, kTranFigures);
    check_edges(run.values, hand);
    CHECK(run.values["delay_fo4_ps"] == run.values["delay_fall_ps"]);
    CHECK(run.values["transition_fo4_ps"] == run.values["transition_fall_ps"]);
}

TEST_CASE("buf_tran toggle rate meets the single-pole hand value just under 5 GHz with Z the slower pin") {
    PoleStandIn standin;
    standin.toggle_z  = 4.9e9;
    standin.toggle_zn = 8e9;
    auto run = run_bench("buf_tran", "pole_z", standin.params(), {"efs_buf_1_pole.sp", "efs_bias.sp"}, kTranFigures);
    CHECK_THAT(run.values["toggle_ghz"], WithinRel(4.9, 0.01));
    CHECK(run.values["toggle_ghz"] < 5);
}

TEST_CASE("buf_tran toggle rate follows ZN when it is the slower pin") {
    PoleStandIn standin;
    standin.toggle_z  = 10e9;
    standin.toggle_zn = 6e9;
    auto run = run_bench("buf_tran", "pole_zn", standin.params(), {"efs_buf_1_pole.sp", "efs_bias.sp"}, kTranFigures);
    CHECK_THAT(run.values["toggle_ghz"], WithinRel(6.0, 0.01));
}

TEST_CASE("buf_tran toggle rate stops just under 64 GHz for a cell beyond it") {
    PoleStandIn standin;
    standin.toggle_z  = 70e9;
    standin.toggle_zn = 75e9;
    auto run = run_bench("buf_tran", "pole_fast", standin.params(), {"efs_buf_1_pole.sp", "efs_bias.sp"}, kTranFigures);
    CHECK_THAT(run.values["toggle_ghz"], WithinRel(toggle_ceiling_ghz(), 1e-5));
}

// A cell this slow leaves the FO4 chain without its second edges, so the delay measures fail before the
// toggle search can print its floor of 0.
TEST_CASE("buf_tran fails for a cell below 50 MHz") {
    PoleStandIn standin;
    standin.toggle_z  = 45e6;
    standin.toggle_zn = 45e6;
    CHECK_THROWS_WITH(run_bench("buf_tran", "pole_slow", standin.params(), {"efs_buf_1_pole.sp", "efs_bias.sp"}, kTranFigures),
                      ContainsSubstring("delay_rise"));
}

TEST_CASE("buf_tran fails on a missing or garbled stand-in netlist") {
    EdgesStandIn standin;
    auto params = standin.params();
    CHECK_THROWS_AS(run_bench("buf_tran", "missing", params, {"efs_buf_1_none.sp", "efs_bias.sp"}, kTranFigures), Error);
    CHECK_THAT(log_of("buf_tran", "missing"), ContainsSubstring("Could not find include file"));
    CHECK_THROWS_AS(run_bench("buf_tran", "garbled", params, {"efs_buf_1_garbled.sp", "efs_bias.sp"}, kTranFigures), Error);
    CHECK_THAT(log_of("buf_tran", "garbled"), ContainsSubstring("Mismatch of .subckt"));
}

// ---------------------------------------------------------------------------
// bias_startup
// ---------------------------------------------------------------------------
TEST_CASE("bias_startup takes VBN for startup_ns when it settles later, just inside 200 ns") {
    BiasStandIn standin;
    standin.vbn_tau  = 65.03e-9;
    standin.vrfp_tau = 35e-9;
    auto hand = standin.startup();

    // just inside bias_startup_settle, with VDD the largest terminal
    CHECK(hand["startup_ns"] > 199);
    CHECK(hand["startup_ns"] < 200);
    CHECK(hand["vbn_settle_ns"] > hand["vrfp_settle_ns"] + 100);
    CHECK(hand["rhigh_body_v"] == kVdd);

    auto run = run_startup("vbn_later", standin);
    check_figures(run.values, hand);
    CHECK(run.values["startup_ns"] < 200);
    CHECK_THAT(run.values["startup_ns"], WithinAbs(run.values["vbn_settle_ns"] - 100, 1e-3));
}

TEST_CASE("bias_startup takes VRFP for startup_ns when it settles later, just past 200 ns with 64 tails") {
    BiasStandIn standin;
    standin.tails    = 64;
    standin.load_r   = 64 * 900e3;
    standin.vbn_tau  = 30e-9;
    standin.vrfp_tau = 72.5e-9;
    standin.iref_v   = 1.3;
    auto hand = standin.startup();

    // just past bias_startup_settle, with 64 tails taking a tenth of each target and IREF the largest terminal
    CHECK(hand["startup_ns"] > 200);
    CHECK(hand["startup_ns"] < 201);
    CHECK(hand["vrfp_settle_ns"] > hand["vbn_settle_ns"] + 100);
    CHECK_THAT(standin.share(), WithinAbs(0.9, 1e-12));
    CHECK(hand["rhigh_body_v"] == standin.iref_v);

    auto run = run_startup("vrfp_later", standin);
    check_figures(run.values, hand);
    CHECK(run.values["startup_ns"] > 200);
    CHECK_THAT(run.values["startup_ns"], WithinAbs(run.values["vrfp_settle_ns"] - 100, 1e-3));
}

// The divider tap sits below VSS here so that the largest terminal is only the largest in magnitude.
TEST_CASE("bias_startup prints startup_ns as 0 when both settle before the end of the ramp") {
    BiasStandIn standin;
    standin.vbn_tau  = 12e-9;
    standin.vrfp_tau = 18e-9;
    standin.vref_v   = -1.35;
    auto hand = standin.startup();
    CHECK(hand["vbn_settle_ns"] < hand["vrfp_settle_ns"]);
    CHECK(hand["vrfp_settle_ns"] < 90);
    CHECK(hand["rhigh_body_v"] == -standin.vref_v);

    auto run = run_startup("early", standin);
    check_figures(run.values, hand);
    CHECK(run.values["startup_ns"] == 0);
}

TEST_CASE("bias_startup prints a VBN drift just past 1 % at the end and a VRFP drift just inside it") {
    BiasStandIn standin;
    standin.vbn_target = 1.3;
    standin.vbn_drift  = 0.01767;
    standin.vrfp_drift = -0.01688;
    auto hand = standin.startup();

    // VBN leaves its band on the overshoot and does not come back, so its settling time is where it left;
    // VRFP climbs into its band just before the end. VBN is the largest terminal.
    CHECK(hand["vbn_end_error_pct"] > 1.005);
    CHECK(hand["vbn_end_error_pct"] < 1.02);
    CHECK(hand["vrfp_end_error_pct"] < -0.985);
    CHECK(hand["vrfp_end_error_pct"] > -0.995);
    CHECK(hand["vrfp_settle_ns"] > 550);
    CHECK(hand["rhigh_body_v"] == hand["vbn_startup_v"]);

    auto run = run_startup("vbn_drift", standin);
    check_figures(run.values, hand);
    CHECK(run.values["rhigh_body_v"] == run.values["vbn_startup_v"]);
}

TEST_CASE("bias_startup prints a VRFP drift just past -1 % at the end and settles VBN against the operating point") {
    BiasStandIn standin;
    standin.vbn_drift  = 0.01732;
    standin.vrfp_drift = -0.01757;
    standin.vrfp_kick  = 0.5;
    auto hand = standin.startup();

    // VRFP is lifted above its band by the ramp and falls through it to settle below
    CHECK(hand["vrfp_end_error_pct"] < -1.005);
    CHECK(hand["vrfp_end_error_pct"] > -1.02);
    CHECK(hand["vbn_end_error_pct"] > 0.985);
    CHECK(hand["vbn_end_error_pct"] < 0.995);

    // VBN is within 1 % of its value at the end some 400 ns before it is within 1 % of the operating point
    auto vbn        = standin.vbn(kStartupRamp);
    double end      = vbn.deviation(kStartupEnd);
    double near_end = 1e9 * settle_time([&](double t) { return (vbn.deviation(t) - end) / (1 + end); }, kStartupEnd);
    CHECK(hand["vbn_settle_ns"] - near_end > 400);

    auto run = run_startup("vrfp_drift", standin);
    check_figures(run.values, hand);
}

TEST_CASE("bias_startup prints VBN just below and VRFP just above their rows") {
    BiasStandIn standin;
    standin.vbn_target  = 0.349;
    standin.vrfp_target = 0.701;
    standin.vrfp_tau    = 35e-9;
    auto hand = standin.startup();
    CHECK(hand["vbn_startup_v"] < 0.35);
    CHECK(hand["vrfp_startup_v"] > 0.70);

    auto run = run_startup("rows_low", standin);
    check_figures(run.values, hand);
}

TEST_CASE("bias_startup prints VBN just above and VRFP just below their rows") {
    BiasStandIn standin;
    standin.vbn_target  = 0.651;
    standin.vrfp_target = 0.119;
    standin.vrfp_tau    = 35e-9;
    auto hand = standin.startup();
    CHECK(hand["vbn_startup_v"] > 0.65);
    CHECK(hand["vrfp_startup_v"] < 0.12);

    auto run = run_startup("rows_high", standin);
    check_figures(run.values, hand);
}

TEST_CASE("bias_startup fails when VRFP never enters its 1 % band") {
    BiasStandIn standin;
    standin.vrfp_drift = -0.03;
    CHECK(std::isnan(standin.startup()["vrfp_settle_ns"]));
    CHECK_THROWS_AS(run_startup("outside", standin), Error);
    CHECK_THAT(log_of("bias_startup", "outside"), ContainsSubstring("vrfp_s  when(WHEN) : out of interval"));
}

TEST_CASE("bias_startup fails on a missing or garbled stand-in, or one without the vref node") {
    BiasStandIn standin;
    CHECK_THROWS_AS(run_startup("missing", standin, {"efs_bias_none.sp", "efs_buf_1_load.sp"}), Error);
    CHECK_THAT(log_of("bias_startup", "missing"), ContainsSubstring("Could not find include file"));
    CHECK_THROWS_AS(run_startup("garbled", standin, {"efs_bias_garbled.sp", "efs_buf_1_load.sp"}), Error);
    CHECK_THAT(log_of("bias_startup", "garbled"), ContainsSubstring("Mismatch of .subckt"));
    CHECK_THROWS_AS(run_startup("unlabelled", standin, {"efs_bias_unlabelled.sp", "efs_buf_1_load.sp"}), Error);
    CHECK_THAT(log_of("bias_startup", "unlabelled"), ContainsSubstring("xdut.vref is not available"));
}

// ---------------------------------------------------------------------------
// bias_tran
// ---------------------------------------------------------------------------
TEST_CASE("bias_tran prints the upper copy first, here the slower to settle") {
    BiasStandIn standin;
    standin.vrfp_tau  = 30e-9;
    standin.vrfp_kick = 0.9;
    auto hand = standin.settling();
    CHECK(hand["settle_ns"][0] > hand["settle_ns"][1] + 20);

    check_settling(run_settling("upper_later", standin), hand);
}

TEST_CASE("bias_tran counts the lower copy from its release, here the slower to settle, with 64 tails") {
    BiasStandIn standin;
    standin.tails     = 64;
    standin.load_r    = 64 * 900e3;
    standin.vrfp_tau  = 30e-9 / 0.9;
    standin.vrfp_kick = 0.3;
    auto hand = standin.settling();
    CHECK(hand["settle_ns"][1] > hand["settle_ns"][0] + 40);

    check_settling(run_settling("lower_later", standin), hand);
}

TEST_CASE("bias_tran settles the lower copy just past 200 ns and the upper copy just inside") {
    BiasStandIn standin;
    standin.vrfp_tau  = 43.55e-9;
    standin.vrfp_kick = 0.5698;
    auto hand = standin.settling();
    CHECK(hand["settle_ns"][0] > 199);
    CHECK(hand["settle_ns"][0] < 200);
    CHECK(hand["settle_ns"][1] > 200);
    CHECK(hand["settle_ns"][1] < 201);

    auto printed = run_settling("limit", standin);
    check_settling(printed, hand);
    CHECK(printed["settle_ns"][0] < 200);
    CHECK(printed["settle_ns"][1] > 200);
}

// A slow VRFP pole leaves both copies below their drift at the end, the lower copy further, so the drift
// alone takes the upper copy past 1 % and not the lower. The upper copy rises out of its band late enough
// for the time steps to see it.
TEST_CASE("bias_tran prints each copy's end error under a slow drift, the upper just past 1 %") {
    BiasStandIn standin;
    standin.vrfp_tau   = 145e-9;
    standin.vrfp_kick  = 0.24;
    standin.vrfp_drift = 0.02487;
    auto hand = standin.settling();
    CHECK(hand["end_error_pct"][0] > 1.02);
    CHECK(hand["end_error_pct"][0] < 1.08);
    CHECK(hand["end_error_pct"][1] < 0.98);
    CHECK(hand["end_error_pct"][1] > 0.92);

    check_settling(run_settling("drift", standin), hand);
}

TEST_CASE("bias_tran fails when the lower copy never enters its 1 % band") {
    BiasStandIn standin;
    standin.vrfp_tau   = 30e-9;
    standin.vrfp_kick  = 0.9;
    standin.vrfp_drift = -0.05;
    auto hand = standin.settling();
    CHECK_FALSE(std::isnan(hand["settle_ns"][0]));
    CHECK(std::isnan(hand["settle_ns"][1]));
    CHECK_THROWS_AS(run_settling("outside", standin), Error);
    CHECK_THAT(log_of("bias_tran", "outside"), ContainsSubstring("lower_s  when(WHEN) : out of interval"));
}

TEST_CASE("bias_tran fails on a missing or garbled stand-in netlist") {
    BiasStandIn standin;
    CHECK_THROWS_AS(run_settling("missing", standin, {"efs_bias_none.sp", "efs_buf_1_load.sp"}), Error);
    CHECK_THAT(log_of("bias_tran", "missing"), ContainsSubstring("Could not find include file"));
    CHECK_THROWS_AS(run_settling("garbled", standin, {"efs_bias_garbled.sp", "efs_buf_1_load.sp"}), Error);
    CHECK_THAT(log_of("bias_tran", "garbled"), ContainsSubstring("Mismatch of .subckt"));
}

// ---------------------------------------------------------------------------
// Printed figures
// ---------------------------------------------------------------------------
TEST_CASE("a figure echoed from an unset variable or left empty is not read as a value") {
    CHECK_THROWS_WITH(parse_values("nm_v = $nmv\n", "inline", {"nm_v"}), ContainsSubstring("garbled"));
    CHECK_THROWS_WITH(parse_values("nm_high_v =\n", "inline", {"nm_high_v"}), ContainsSubstring("no value"));
    CHECK_THROWS_AS(check_log("Error: &nmh: no such variable.\nnm_high_v =\nefsteer-end\n", "inline"), Error);
}

TEST_CASE("a figure printed for each copy is read in order, and a garbled repeat is not read as a value") {
    std::string log = "settle_ns = 1.25e+02\nupper_s             =  1.4e-07\nsettle_ns = 7.0e+01\n";
    CHECK(every_value(log, "inline", "settle_ns") == std::vector<double>{125, 70});
    CHECK_THROWS_WITH(every_value("settle_ns = 1.25e+02\nsettle_ns = $lows\n", "inline", "settle_ns"), ContainsSubstring("garbled"));
}
