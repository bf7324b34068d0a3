// ---------------------------------------------------------------------------
// decks.cpp: ngspice decks of a cell and their measures
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>

#include <fmt/format.h>

#include "characterise/characterise.hpp"
#include "rules/rules.hpp"

namespace efsteer::characterisation {

namespace fs = std::filesystem;

const double kSmallSignalHertz = 10e6;

namespace {

const char* const kOptions = ".option method=gear reltol=1e-4 chgtol=1e-16 trtol=0.5";
const double kLead         = 50e-12;  // operating point held before the edge

std::string number(double value) { return fmt::format("{:.9g}", value); }

const PinSpec& pin_of(const CellModel& cell, const std::string& name) {
    const auto* found = cell.spec.pin(name);
    if (!found) throw Error(fmt::format("{} has no pin {}", cell.name, name));
    return *found;
}

std::string describe(const std::map<std::string, int>& side) {
    if (side.empty()) return "-";
    std::vector<std::string> words;
    for (const auto& [pin, level] : side) words.push_back(fmt::format("{}={}", pin, level));
    return fmt::format("{}", fmt::join(words, " "));
}

std::vector<std::string> control_head() {
    return {".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"};
}

std::vector<std::string> control_tail() { return {fmt::format("echo {}", kEndMarker), "quit", ".endc", ".end"}; }

std::vector<double> delivered(const std::vector<double>& current) {
    std::vector<double> out(current.size());
    std::transform(current.begin(), current.end(), out.begin(), [](double amperes) { return -amperes; });
    return out;
}

// straight ramp between the levels, as PWL points
std::string ramp(const PinSwing& swing, bool rising, const PointTimes& times) {
    double first = rising ? swing.low : swing.high;
    double last  = rising ? swing.high : swing.low;
    return fmt::format("0 {0} {1} {0} {2} {3}", number(first), number(times.start), number(times.start + times.ramp), number(last));
}

}  // namespace

std::string node_of(const std::string& port) {
    std::string node = port;
    std::transform(node.begin(), node.end(), node.begin(), [](unsigned char c) { return std::tolower(c); });
    return node;
}

// ---------------------------------------------------------------------------
// Rig: the cell, its supplies, its fixture and a series source on each port
// ---------------------------------------------------------------------------
Rig make_rig(const CellModel& cell, const Corner& corner, const Setup& setup, const Paths& paths,
             const std::string& pdk_root) {
    Rig rig;
    rig.vdd     = corner.vdd;
    rig.outputs = cell.outputs;

    // models and temperature
    fs::path models = fs::path(kit_root(pdk_root, setup.kit)) / "libs.tech/ngspice/models";
    rig.lines.push_back(fmt::format(".lib \"{}\" mos_{}", (models / "cornerMOSlv.lib").string(), corner.process));
    rig.lines.push_back(fmt::format(".lib \"{}\" res_{}", (models / "cornerRES.lib").string(), corner.res));
    rig.lines.push_back(fmt::format(".lib \"{}\" cap_{}", (models / "cornerCAP.lib").string(), corner.cap));
    rig.lines.push_back(fmt::format(".temp {}", number(corner.temp)));
    rig.lines.push_back(kOptions);

    // netlists
    rig.lines.push_back(fmt::format(".include \"{}\"", fs::absolute(cell.netlist).string()));
    for (const auto& other : cell.fixture_cells) {
        auto path = fs::absolute(resolve(paths, fmt::format("{}/{}.spice", paths.extracted, other)));
        rig.lines.push_back(fmt::format(".include \"{}\"", path.string()));
    }

    // the cell behind a series source on each port
    std::string instance = "xdut";
    for (const auto& port : cell.spec.ports) instance += " d_" + node_of(port);
    rig.lines.push_back(instance + " " + cell.name);
    for (const auto& port : cell.spec.ports)
        rig.lines.push_back(fmt::format("vp_{0} {0} d_{0} 0", node_of(port)));

    // fixed supplies and biases
    for (const auto& port : cell.spec.ports) {
        const auto& pin = pin_of(cell, port);
        auto bias       = cell.entry.bias.find(port);
        std::string source;
        double volts = 0;
        if (bias != cell.entry.bias.end()) {
            if (bias->second == "open") continue;
            source = "vb_" + node_of(port);
            volts  = evaluate_volts(bias->second, corner.vdd);
        } else if (pin.use == "power") {
            source = "vs_" + node_of(port);
            volts  = corner.vdd;
        } else if (pin.use == "ground") {
            source = "vs_" + node_of(port);
            volts  = 0;
        } else {
            continue;
        }
        rig.lines.push_back(fmt::format("{} {} 0 {}", source, node_of(port), number(volts)));
        rig.supplies.push_back(source);
        rig.supply_volts[source] = volts;
    }
    if (rig.supplies.empty()) throw Error(fmt::format("{} has no power or ground port", cell.name));

    // fixture, with nodes named as the ports and {vdd} as the corner's supply
    rig.lines.push_back(fmt::format(".param vdd = {}", number(corner.vdd)));
    for (const auto& line : cell.fixture_lines) rig.lines.push_back(line);

    // levels of the signal inputs
    for (const auto& pin : cell.signal_inputs) {
        const auto& levels = cell.entry.levels.at(pin);
        PinSwing swing{evaluate_volts(levels[0], corner.vdd), evaluate_volts(levels[1], corner.vdd)};
        if (!(swing.high > swing.low))
            throw Error(fmt::format("levels of {} pin {} at corner {} do not rise", cell.name, pin, corner.name));
        rig.swings[pin] = swing;
    }
    return rig;
}

// ---------------------------------------------------------------------------
// Sweeps: one per true pin and side state
// ---------------------------------------------------------------------------
std::vector<SweepPlan> plan_sweeps(const CellModel& cell, const Grid& grid) {
    std::vector<SweepPlan> plans;
    for (const auto& pin : cell.true_pins) {
        std::vector<std::string> others;
        for (const auto& other : cell.true_pins)
            if (other != pin) others.push_back(other);
        for (std::size_t code = 0; code < (std::size_t(1) << others.size()); ++code) {
            SweepPlan plan;
            plan.pin        = pin;
            plan.complement = pin_of(cell, pin).complement;
            for (std::size_t i = 0; i < others.size(); ++i) plan.side[others[i]] = (code >> i) & 1;
            plan.standing = cell.levels_of(plan.side);
            auto low  = plan.side;
            auto high = plan.side;
            low[pin]  = 0;
            high[pin] = 1;
            if (!cell.is_legal(cell.levels_of(low)) || !cell.is_legal(cell.levels_of(high))) continue;
            for (const auto& [output, function] : cell.functions)
                if (function.evaluate(low) != function.evaluate(high)) plan.switching = true;

            // a quiet sweep is only needed for the input's own energy, at the lightest load
            for (double slew : grid.slews)
                if (plan.switching) {
                    for (double load : grid.loads) plan.points.emplace_back(slew, load);
                } else {
                    plan.points.emplace_back(slew, grid.loads.front());
                }
            plans.push_back(plan);
        }
    }
    return plans;
}

PointTimes point_times(double slew, double load, const Thresholds& thresholds) {
    PointTimes times;
    times.ramp   = thresholds.ramp(slew);
    times.settle = settle_time(load);
    times.start  = kLead;
    times.end    = times.start + times.ramp + times.settle;
    return times;
}

Deck sweep_deck(const Rig& rig, const SweepPlan& plan, const Thresholds& thresholds, const std::string& stem,
                double max_step) {
    Deck deck;
    std::vector<std::string> lines = {fmt::format("* efsteer characterise: sweep of {} with {}", plan.pin, describe(plan.side))};
    lines.insert(lines.end(), rig.lines.begin(), rig.lines.end());

    // inputs: the pair switches, the side pins stand
    auto first = point_times(plan.points.front().first, plan.points.front().second, thresholds);
    lines.push_back(fmt::format("vi_{0} {0} 0 pwl({1})", node_of(plan.pin), ramp(rig.swings.at(plan.pin), true, first)));
    lines.push_back(fmt::format("vi_{0} {0} 0 pwl({1})", node_of(plan.complement), ramp(rig.swings.at(plan.complement), false, first)));
    for (const auto& [pin, level] : plan.standing) {
        const auto& swing = rig.swings.at(pin);
        lines.push_back(fmt::format("vi_{0} {0} 0 {1}", node_of(pin), number(level ? swing.high : swing.low)));
    }
    for (const auto& output : rig.outputs) lines.push_back(fmt::format("cl_{0} {0} 0 1f", node_of(output)));

    // columns
    deck.columns = {fmt::format("v({})", node_of(plan.pin)), fmt::format("v({})", node_of(plan.complement))};
    for (const auto& output : rig.outputs) deck.columns.push_back(fmt::format("v({})", node_of(output)));
    for (const auto& source : rig.supplies) deck.columns.push_back(fmt::format("i({})", source));
    deck.columns.push_back(fmt::format("i(vi_{})", node_of(plan.pin)));
    deck.columns.push_back(fmt::format("i(vi_{})", node_of(plan.complement)));

    // one transient per point and edge, each from its own operating point
    auto control = control_head();
    lines.insert(lines.end(), control.begin(), control.end());
    for (std::size_t k = 0; k < plan.points.size(); ++k) {
        auto [slew, load] = plan.points[k];
        auto times        = point_times(slew, load, thresholds);
        double step       = max_step > 0 ? max_step : times.settle / 20;
        for (const auto& output : rig.outputs) lines.push_back(fmt::format("alter cl_{} = {}", node_of(output), number(load)));
        for (bool rising : {true, false}) {
            std::string file = fmt::format("{}.{}.{}.txt", stem, k, rising ? "rise" : "fall");
            lines.push_back(fmt::format("alter @vi_{}[pwl] = [ {} ]", node_of(plan.pin), ramp(rig.swings.at(plan.pin), rising, times)));
            lines.push_back(fmt::format("alter @vi_{}[pwl] = [ {} ]", node_of(plan.complement),
                                        ramp(rig.swings.at(plan.complement), !rising, times)));
            lines.push_back(fmt::format("tran {} {} 0 {}", number(std::min(step, times.ramp / 10)), number(times.end), number(step)));
            lines.push_back(fmt::format("wrdata {} {}", file, fmt::join(deck.columns, " ")));
            lines.push_back("destroy all");
            deck.files.push_back(file);
        }
    }
    auto tail = control_tail();
    lines.insert(lines.end(), tail.begin(), tail.end());
    deck.text = fmt::format("{}\n", fmt::join(lines, "\n"));
    return deck;
}

Sweep measure_sweep(const Rig& rig, const CellModel& cell, const SweepPlan& plan, const Thresholds& thresholds,
                    const std::vector<Waves>& waves) {
    if (waves.size() != 2 * plan.points.size())
        throw Error(fmt::format("{}: {} waveforms for {} points", cell.name, waves.size(), plan.points.size()));
    Sweep sweep;
    sweep.pin        = plan.pin;
    sweep.complement = plan.complement;
    sweep.side       = plan.side;
    sweep.switching  = plan.switching;

    auto low  = plan.side;
    auto high = plan.side;
    low[plan.pin]  = 0;
    high[plan.pin] = 1;
    const auto& swing = rig.swings.at(plan.pin);
    double least      = kLeastSwing * (swing.high - swing.low);

    for (std::size_t k = 0; k < plan.points.size(); ++k) {
        auto [slew, load] = plan.points[k];
        auto times        = point_times(slew, load, thresholds);

        // edge 1: the pin rises; edge 0: it falls
        for (int edge : {1, 0}) {
            const auto& wave = waves[2 * k + (edge ? 0 : 1)];
            double from      = times.start;
            double to        = times.end;
            double cross     = from + (edge ? thresholds.input : 1 - thresholds.input) * times.ramp;

            // energy from every fixed supply
            double joules = 0;
            for (const auto& source : rig.supplies)
                joules += rig.supply_volts.at(source) * charge(wave.time(), delivered(wave.column(fmt::format("i({})", source))), from, to);

            // charge over swing of both pins of the pair
            for (const auto& [pin, own_edge] : {std::pair{plan.pin, edge}, std::pair{plan.complement, 1 - edge}}) {
                const auto& pin_swing = rig.swings.at(pin);
                double coulombs       = charge(wave.time(), delivered(wave.column(fmt::format("i(vi_{})", node_of(pin)))), from, to);
                sweep.capacitance[pin][own_edge].push_back(std::abs(coulombs) / (pin_swing.high - pin_swing.low));
            }

            // outputs
            int switching = 0;
            for (const auto& [output, function] : cell.functions)
                if (function.evaluate(low) != function.evaluate(high)) ++switching;
            for (const auto& [output, function] : cell.functions) {
                const auto& volts = wave.column(fmt::format("v({})", node_of(output)));
                std::string what  = fmt::format("{} {} with {}, {} {}, slew {:.3g} ps, load {:.3g} fF", cell.name, output,
                                                describe(plan.side), plan.pin, edge ? "rising" : "falling", slew * 1e12, load * 1e15);
                bool before = function.evaluate(edge ? low : high);
                bool after  = function.evaluate(edge ? high : low);
                if (before == after) {
                    double moved = std::abs(wave.at(fmt::format("v({})", node_of(output)), to) - wave.at(fmt::format("v({})", node_of(output)), from));
                    if (moved >= least)
                        throw Error(fmt::format("{}: a quiet output moves {:.4g} mV, no less than the {:.4g} mV of an edge", what,
                                                moved * 1e3, least * 1e3));

                    // Coupling through the pair's gate-drain capacitance lifts a quiet output by a third of the
                    // swing or more on a fast edge, so a glitch counts only where the pair swaps its levels.
                    const auto& complement = cell.spec.pin(output)->complement;
                    if (!complement.empty() && cell.functions.count(complement)) {
                        const auto& other = wave.column(fmt::format("v({})", node_of(complement)));
                        for (std::size_t i = 0; i < volts.size(); ++i) {
                            double apart = before ? volts[i] - other[i] : other[i] - volts[i];
                            if (wave.time()[i] >= from && wave.time()[i] <= to && apart <= 0)
                                throw Error(fmt::format("{}: the quiet pair {} and {} swaps its levels {:.4g} ps into the window",
                                                        what, output, complement, (wave.time()[i] - from) * 1e12));
                        }
                    }
                    continue;
                }
                auto measured = measure_edge(wave.time(), volts, cross, from, to, least, thresholds, what);
                if (measured.rising != after)
                    throw Error(fmt::format("{}: {} where its function says it {}", what, measured.rising ? "rises" : "falls",
                                            after ? "rises" : "falls"));
                auto& entry        = sweep.outputs[output];
                entry.rises[edge]  = after;
                entry.delay[edge].push_back(measured.delay);
                entry.transition[edge].push_back(measured.transition);
                entry.energy[edge].push_back(joules / switching - 0.5 * load * rig.vdd * rig.vdd);
            }
            if (!switching) sweep.quiet_energy[edge].push_back(joules);
        }
    }
    return sweep;
}

// ---------------------------------------------------------------------------
// Leakage: the operating point of each legal input state
// ---------------------------------------------------------------------------
std::string leakage_deck(const Rig& rig, const CellModel& cell) {
    std::vector<std::string> lines = {fmt::format("* efsteer characterise: static power of {}", cell.name)};
    lines.insert(lines.end(), rig.lines.begin(), rig.lines.end());
    for (const auto& [pin, swing] : rig.swings) lines.push_back(fmt::format("vi_{0} {0} 0 {1}", node_of(pin), number(swing.low)));
    for (const auto& output : rig.outputs) lines.push_back(fmt::format("cl_{0} {0} 0 1f", node_of(output)));

    auto control = control_head();
    lines.insert(lines.end(), control.begin(), control.end());
    auto states = cell.logic ? cell.states() : std::vector<std::map<std::string, int>>{{}};
    for (std::size_t k = 0; k < states.size(); ++k) {
        for (const auto& [pin, level] : cell.levels_of(states[k])) {
            const auto& swing = rig.swings.at(pin);
            lines.push_back(fmt::format("alter @vi_{}[dc] = {}", node_of(pin), number(level ? swing.high : swing.low)));
        }
        lines.push_back("op");
        std::vector<std::string> terms;
        for (const auto& port : cell.spec.ports) terms.push_back(fmt::format("v({0})*i(vp_{0})", node_of(port)));
        lines.push_back(fmt::format("let s{}_watts = {}", k, fmt::join(terms, " + ")));
        lines.push_back(fmt::format("print s{}_watts", k));
        for (const auto& output : rig.outputs) {
            lines.push_back(fmt::format("let s{}_{} = v({})", k, node_of(output), node_of(output)));
            lines.push_back(fmt::format("print s{}_{}", k, node_of(output)));
        }
        lines.push_back("destroy all");
    }
    auto tail = control_tail();
    lines.insert(lines.end(), tail.begin(), tail.end());
    return fmt::format("{}\n", fmt::join(lines, "\n"));
}

std::vector<StateLeakage> measure_leakage(const Rig& rig, const CellModel& cell, const std::string& log) {
    auto states = cell.logic ? cell.states() : std::vector<std::map<std::string, int>>{{}};
    std::vector<std::string> wanted;
    for (std::size_t k = 0; k < states.size(); ++k) {
        wanted.push_back(fmt::format("s{}_watts", k));
        for (const auto& output : rig.outputs) wanted.push_back(fmt::format("s{}_{}", k, node_of(output)));
    }
    auto values = parse_values(log, fmt::format("static power of {}", cell.name), wanted);

    std::vector<StateLeakage> found;
    for (std::size_t k = 0; k < states.size(); ++k) {
        // the outputs must hold the levels that the function gives
        for (const auto& [output, function] : cell.functions) {
            double volts      = values.at(fmt::format("s{}_{}", k, node_of(output)));
            const auto& level = cell.entry.levels.at(output);
            double zero = evaluate_volts(level[0], rig.vdd), one = evaluate_volts(level[1], rig.vdd);
            bool wanted_one = function.evaluate(states[k]);
            bool held       = wanted_one ? volts >= one : volts <= zero;
            if (!held)
                throw Error(fmt::format("{} {} does not hold its level with {}: {:.6g} V, where a {} needs {} {:.6g} V", cell.name,
                                        output, describe(states[k]), volts, wanted_one ? 1 : 0, wanted_one ? "at least" : "at most",
                                        wanted_one ? one : zero));
        }
        found.push_back({cell.levels_of(states[k]), values.at(fmt::format("s{}_watts", k))});
    }
    return found;
}

// ---------------------------------------------------------------------------
// Small signal: capacitance of pins that do not switch
// ---------------------------------------------------------------------------
std::string small_signal_deck(const Rig& rig, const CellModel& cell) {
    std::vector<std::string> lines = {fmt::format("* efsteer characterise: small-signal capacitance of {}", cell.name)};
    lines.insert(lines.end(), rig.lines.begin(), rig.lines.end());
    auto state = cell.logic ? cell.levels_of(cell.states().front()) : std::map<std::string, int>{};
    for (const auto& [pin, swing] : rig.swings)
        lines.push_back(fmt::format("vi_{0} {0} 0 {1}", node_of(pin), number(state.at(pin) ? swing.high : swing.low)));
    for (const auto& output : rig.outputs) lines.push_back(fmt::format("cl_{0} {0} 0 1f", node_of(output)));
    for (const auto& pin : cell.small_signal) lines.push_back(fmt::format("ii_{0} 0 d_{0} dc 0 ac 0", node_of(pin)));

    // current into the pin over its voltage, one pin at a time
    auto control = control_head();
    lines.insert(lines.end(), control.begin(), control.end());
    for (const auto& pin : cell.small_signal) {
        std::string node = node_of(pin);
        lines.push_back(fmt::format("alter @ii_{}[acmag] = 1", node));
        lines.push_back(fmt::format("ac lin 1 {0} {0}", number(kSmallSignalHertz)));
        lines.push_back(fmt::format("let y_{0} = imag((1 + i(vp_{0})) / v(d_{0}))", node));
        lines.push_back(fmt::format("print y_{}", node));
        lines.push_back("destroy all");
        lines.push_back(fmt::format("alter @ii_{}[acmag] = 0", node));
    }
    auto tail = control_tail();
    lines.insert(lines.end(), tail.begin(), tail.end());
    return fmt::format("{}\n", fmt::join(lines, "\n"));
}

std::map<std::string, double> measure_small_signal(const CellModel& cell, const std::string& log) {
    std::vector<std::string> wanted;
    for (const auto& pin : cell.small_signal) wanted.push_back("y_" + node_of(pin));
    auto values = parse_values(log, fmt::format("small-signal capacitance of {}", cell.name), wanted);
    std::map<std::string, double> farads;
    for (const auto& pin : cell.small_signal) farads[pin] = values.at("y_" + node_of(pin)) / (2 * M_PI * kSmallSignalHertz);
    return farads;
}

}  // namespace efsteer::characterisation
