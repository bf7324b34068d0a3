// ---------------------------------------------------------------------------
// first_point.cpp: start of the size search from the paper's equations
// ---------------------------------------------------------------------------
#include "size/first_point.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "size/size.hpp"

namespace efsteer::sizing {

namespace {

// ---- probe voltages of the square-law fit
constexpr double kProbeLow  = 0.60;  // V of gate overdrive plus threshold
constexpr double kProbeHigh = 0.80;

double figure(const std::string& log, const std::string& name) {
    std::regex line("^\\s*" + name + "\\s*=\\s*(\\S+)\\s*$", std::regex::multiline);
    std::smatch match;
    if (!std::regex_search(log, match, line)) throw Error(fmt::format("the process probe printed no {}", name));
    try {
        std::size_t used = 0;
        double value     = std::stod(match[1].str(), &used);
        if (used != match[1].str().size() || !std::isfinite(value)) throw std::invalid_argument("garbled");
        return value;
    } catch (const std::exception&) {
        throw Error(fmt::format("the process probe printed {} = {}", name, match[1].str()));
    }
}

const std::string& first_key(const SizeSpec& spec, const std::string& key) {
    auto found = spec.first.find(key);
    if (found == spec.first.end()) throw Error(fmt::format("{}: [size.first] gives no {}", spec.cell, key));
    return found->second;
}

const Target& goal_target(const SizeSpec& spec, const std::string& key) {
    const std::string& name = first_key(spec, key);
    for (const auto& target : spec.targets)
        if (target.name == name) return target;
    throw Error(fmt::format("{}: [size.first] {} names no target {}", spec.cell, key, name));
}

double bound(const Target& target, bool lower) {
    const auto& value = lower ? target.min : target.max;
    if (!value) throw Error(fmt::format("target {} has no {} bound for the first point", target.name, lower ? "lower" : "upper"));
    return *value;
}

// Length of the device whose width is {PARAM}
double length_of(const Schematic& schematic, const std::string& path, const std::string& param) {
    auto uses = param_uses(path);
    auto found = uses.find(param);
    if (found != uses.end())
        for (const auto& [name, key] : found->second)
            if (key == "w") return schematic.element(name).param_si("l");
    throw Error(fmt::format("{}: no device takes its width from {}", path, param));
}

std::string micron_text(double metres) { return fmt::format("{:.2f}u", metres * 1e6); }

}  // namespace

// ---------------------------------------------------------------------------
// Equations
// ---------------------------------------------------------------------------
double noise_margin(double swing, double gain) {
    if (gain <= 1 / std::sqrt(2.0)) return 0;
    return swing * (1 - std::sqrt(2.0) / gain * std::sqrt(1 - 1 / (std::sqrt(2.0) * gain)));
}

double square_law_vsr(double gain) {
    if (gain >= std::sqrt(2.0)) return 1;
    return 0.5 * (1 + gain / 2 * std::sqrt(4 - gain * gain));
}

double square_law_current(double k, double ratio, double overdrive, double vds) {
    if (overdrive <= 0) return 0;
    if (vds < overdrive) return k * ratio * (overdrive * vds - vds * vds / 2);
    return k * ratio * overdrive * overdrive / 2;
}

void fit_square_law(double vgs1, double i1, double vgs2, double i2, double ratio, double& k, double& vt) {
    if (!(i1 > 0 && i2 > i1 && vgs2 > vgs1)) throw Error(fmt::format("cannot fit the square law to {} A and {} A", i1, i2));
    double slope = (std::sqrt(i2) - std::sqrt(i1)) / (vgs2 - vgs1);
    k  = 2 * slope * slope / ratio;
    vt = vgs1 - std::sqrt(i1) / slope;
}

double read_avt(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("the kit's mismatch file {} is missing", path));
    std::regex line(R"(^\s*\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)\s*$)");
    for (std::string text; std::getline(in, text);) {
        std::smatch match;
        if (std::regex_match(text, match, line)) return std::stod(match[1].str()) * 1e-6;
    }
    throw Error(fmt::format("{} gives no sg13g2_lv_nmos_delvto_mm", path));
}

HalfCell design_half_cell(const Process& process, const HalfCellGoals& goals) {
    HalfCell cell;
    const double current = goals.current, swing = goals.swing;

    // least gain that meets Eq. 1, Eq. 2 and Eq. 3
    double gain = goals.gain;
    while (square_law_vsr(gain) < goals.vsr || noise_margin(swing, gain) < goals.margin) {
        gain += 0.001;
        if (gain > 10) throw Error("no gain up to 10 meets the VSR and noise margin goals");
    }
    cell.gain         = gain;
    cell.vsr          = square_law_vsr(gain);
    cell.noise_margin = noise_margin(swing, gain);

    // pair, Eq. 1
    cell.pair_ratio = gain * gain * current / (process.kn * swing * swing);
    cell.pair_width = cell.pair_ratio * goals.pair_length;

    // loads at the full swing
    double fixed_overdrive = goals.vdd - process.vtp;
    double load_overdrive  = goals.vdd - goals.vrfp - process.vtp;
    if (load_overdrive <= 0) throw Error(fmt::format("a load gate at {:.3f} V leaves the trimmed load off", goals.vrfp));
    cell.fixed_ratio = goals.share * current / square_law_current(process.kp, 1, fixed_overdrive, swing);
    cell.load_ratio  = (1 - goals.share) * current / square_law_current(process.kp, 1, load_overdrive, swing);
    cell.fixed_width = cell.fixed_ratio * goals.fixed_length;
    cell.load_width  = cell.load_ratio * goals.load_length;
    double incremental = process.kp * (cell.fixed_ratio * std::max(0.0, fixed_overdrive - swing) +
                                       cell.load_ratio * std::max(0.0, load_overdrive - swing));
    if (incremental <= 0) throw Error("both loads are saturated at the full swing");
    cell.spread = current / swing / incremental;

    // tail drain: the on pair device and the lower device in triode, both gates at VDD
    double pair_vgs = process.vtn + std::sqrt(2 * current / (process.kn * cell.pair_ratio));
    double mid      = goals.vdd - pair_vgs;
    auto carried    = [&](double drain) {
        return square_law_current(process.kn, cell.pair_ratio, goals.vdd - drain - process.vtn, mid - drain);
    };
    if (mid <= 0 || carried(0) < current) throw Error("the lower device cannot carry the tail current above VSS");
    double low = 0, high = mid;
    for (int step = 0; step < 60; ++step) {
        double drain = (low + high) / 2;
        (carried(drain) >= current ? low : high) = drain;
    }
    double drain        = low;
    cell.tail_drain     = drain;
    cell.tail_overdrive = drain - goals.headroom;
    if (cell.tail_overdrive < 0.05) throw Error(fmt::format("the tail drain of {:.3f} V leaves no overdrive for the headroom goal", drain));
    cell.tail_ratio = 2 * current / (process.kn * cell.tail_overdrive * cell.tail_overdrive);

    // tail area: half of the swing-error variance, tail against replica, Pelgrom
    double share_sigma = goals.sigma / std::sqrt(2.0);
    double root_area   = cell.spread * 2 / cell.tail_overdrive * std::sqrt(2.0) * process.avt / share_sigma;
    cell.tail_area   = root_area * root_area;
    cell.tail_width  = std::sqrt(cell.tail_area * cell.tail_ratio);
    cell.tail_length = std::sqrt(cell.tail_area / cell.tail_ratio);
    return cell;
}

// ---------------------------------------------------------------------------
// Step
// ---------------------------------------------------------------------------
std::map<std::string, std::string> first_point(const SizeSpec& spec, const Schematic& schematic,
                                               const FirstPointInputs& inputs) {
    // without [size.first] the search starts from the middle of each grid, the lower of two middles
    if (spec.first.empty()) {
        std::map<std::string, std::string> middle;
        for (const auto& param : spec.params) middle[param.name] = param.values[(param.values.size() - 1) / 2];
        return middle;
    }
    const Corner& typical = inputs.corners.front();

    HalfCellGoals goals;
    goals.vdd      = typical.vdd;
    goals.current  = spice_number(first_key(spec, "current"));
    goals.swing    = typical.vdd / 3;
    goals.share    = std::stod(first_key(spec, "share"));
    goals.vrfp     = std::stod(first_key(spec, "vrfp"));
    goals.gain     = bound(goal_target(spec, "gain"), true);
    goals.vsr      = bound(goal_target(spec, "vsr"), true);
    goals.margin   = bound(goal_target(spec, "noise_margin"), true);
    goals.headroom = bound(goal_target(spec, "headroom"), true) * 1e-3;
    goals.sigma    = bound(goal_target(spec, "sigma"), false) * 1e-2;
    goals.pair_length  = length_of(schematic, inputs.schematic, first_key(spec, "pair"));
    goals.load_length  = length_of(schematic, inputs.schematic, first_key(spec, "load"));
    goals.fixed_length = length_of(schematic, inputs.schematic, first_key(spec, "fixed"));

    // square-law fit of each device kind at the typical corner
    std::string deck = fmt::format(
        "* process probe of the first point\n{}"
        "vdn dn 0 {{vdd/2}}\nvgn gn 0 {low}\nxn dn gn 0 0 sg13_lv_nmos w=1u l={ln} ng=1\n"
        "vsp sp 0 {{vdd}}\nvdp dp 0 {{vdd/2}}\nvgp gp 0 {gate_low}\nxp dp gp sp sp sg13_lv_pmos w=1u l={lp} ng=1\n"
        ".control\nset num_threads = 1\nop\necho probe_in1 = $&vdn#branch\necho probe_ip1 = $&vdp#branch\n"
        "alter vgn dc = {high}\nalter vgp dc = {gate_high}\nop\necho probe_in2 = $&vdn#branch\necho probe_ip2 = $&vdp#branch\n"
        "echo {end}\n.endc\n.end\n",
        inputs.header(typical), fmt::arg("low", kProbeLow), fmt::arg("high", kProbeHigh),
        fmt::arg("gate_low", typical.vdd - kProbeLow), fmt::arg("gate_high", typical.vdd - kProbeHigh),
        fmt::arg("end", characterisation::kEndMarker), fmt::arg("ln", micron_text(goals.pair_length)), fmt::arg("lp", micron_text(goals.load_length)));
    std::string log = inputs.run("process_probe", deck);

    Process process;
    fit_square_law(kProbeLow, -figure(log, "probe_in1"), kProbeHigh, -figure(log, "probe_in2"), 1e-6 / goals.pair_length,
                   process.kn, process.vtn);
    fit_square_law(kProbeLow, figure(log, "probe_ip1"), kProbeHigh, figure(log, "probe_ip2"), 1e-6 / goals.load_length,
                   process.kp, process.vtp);
    process.avt = read_avt(inputs.models + "/sg13g2_moslv_mismatch.lib");

    HalfCell cell = design_half_cell(process, goals);

    std::map<std::string, std::string> values;
    values[first_key(spec, "pair")]        = micron_text(cell.pair_width);
    values[first_key(spec, "lower")]       = micron_text(cell.pair_width);
    values[first_key(spec, "load")]        = micron_text(cell.load_width);
    values[first_key(spec, "fixed")]       = micron_text(cell.fixed_width);
    values[first_key(spec, "tail_width")]  = micron_text(cell.tail_width);
    values[first_key(spec, "tail_length")] = micron_text(cell.tail_length);

    // params the equations leave start from the schematic's defaults
    for (const auto& param : spec.params)
        if (!values.count(param.name)) values[param.name] = schematic.defaults.at(param.name);
    return values;
}

}  // namespace efsteer::sizing
