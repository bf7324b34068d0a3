// ---------------------------------------------------------------------------
// liberty.cpp: timing arcs and the Liberty library of a corner
// ---------------------------------------------------------------------------
#include <algorithm>
#include <numeric>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "characterise/characterise.hpp"

namespace efsteer::characterisation {

namespace {

// ---- units of the library
const double kTime   = 1e-9;   // ns
const double kLoad   = 1e-15;  // fF
const double kEnergy = 1e-15;  // fF times V squared
const double kPower  = 1e-9;   // nW

std::string number(double value) { return fmt::format("{:.6g}", value); }

std::string row(const std::vector<double>& values, double unit) {
    std::vector<std::string> words;
    for (double value : values) words.push_back(number(value / unit));
    return fmt::format("\"{}\"", fmt::join(words, ", "));
}

double mean(const std::vector<double>& values) {
    if (values.empty()) throw Error("a mean of no values");
    return std::accumulate(values.begin(), values.end(), 0.0) / values.size();
}

std::string when_of(const std::map<std::string, int>& levels, const std::vector<std::string>& order) {
    std::vector<std::string> terms;
    for (const auto& pin : order) {
        auto found = levels.find(pin);
        if (found != levels.end()) terms.push_back(found->second ? pin : "!" + pin);
    }
    return fmt::format("{}", fmt::join(terms, " & "));
}

class Writer {
public:
    void line(const std::string& text) { out_ << std::string(depth_ * 2, ' ') << text << "\n"; }
    void open(const std::string& text) {
        line(text + " {");
        ++depth_;
    }
    void close() {
        --depth_;
        line("}");
    }
    void table(const std::string& kind, const std::string& template_name, const std::vector<double>& values,
               std::size_t columns, double unit) {
        if (values.empty() || values.size() % columns)
            throw Error(fmt::format("{} holds {} values for rows of {}", kind, values.size(), columns));
        open(fmt::format("{} ({})", kind, template_name));
        std::vector<std::string> rows;
        for (std::size_t at = 0; at < values.size(); at += columns)
            rows.push_back(row(std::vector<double>(values.begin() + at, values.begin() + at + columns), unit));
        if (rows.size() == 1) {
            line(fmt::format("values ({});", rows.front()));
        } else {
            line("values ( \\");
            for (std::size_t i = 0; i < rows.size(); ++i) line(fmt::format("  {}{}", rows[i], i + 1 < rows.size() ? ", \\" : " \\"));
            line(");");
        }
        close();
    }
    std::string text() const { return out_.str(); }

private:
    std::ostringstream out_;
    int depth_ = 0;
};

void supply_pin(Writer& out, const PinSpec& pin) {
    out.open(fmt::format("pg_pin ({})", pin.name));
    out.line(fmt::format("pg_type : primary_{};", pin.use));
    out.line(fmt::format("voltage_name : {};", pin.name));
    out.close();
}

}  // namespace

// ---------------------------------------------------------------------------
// Arcs
// ---------------------------------------------------------------------------
std::vector<double> worst(const std::vector<std::vector<double>>& tables) {
    if (tables.empty()) throw Error("a worst case of no tables");
    std::vector<double> found = tables.front();
    for (const auto& table : tables) {
        if (table.size() != found.size()) throw Error("tables of different sizes cannot be merged");
        for (std::size_t i = 0; i < table.size(); ++i) found[i] = std::max(found[i], table[i]);
    }
    return found;
}

std::size_t middle_entry(const Grid& grid) { return (grid.slews.size() / 2) * grid.loads.size() + grid.loads.size() / 2; }

std::vector<Arc> build_arcs(const LibraryCell& cell) {
    std::vector<Arc> arcs;
    for (const auto& output : cell.model.outputs)
        for (const auto& pin : cell.model.true_pins) {
            std::array<std::vector<std::vector<double>>, 2> delays, transitions, energies;
            std::set<bool> senses;
            for (const auto& sweep : cell.result.sweeps) {
                if (sweep.pin != pin) continue;
                auto found = sweep.outputs.find(output);
                if (found == sweep.outputs.end()) continue;
                for (int edge : {0, 1}) {
                    if (found->second.delay[edge].empty()) continue;
                    int turned = found->second.rises[edge] ? 1 : 0;
                    delays[turned].push_back(found->second.delay[edge]);
                    transitions[turned].push_back(found->second.transition[edge]);
                    energies[turned].push_back(found->second.energy[edge]);
                    senses.insert(edge == turned);
                }
            }
            if (delays[0].empty() && delays[1].empty()) continue;
            if (delays[0].empty() || delays[1].empty())
                throw Error(fmt::format("{}: {} makes {} {} only", cell.model.name, pin, output, delays[0].empty() ? "rise" : "fall"));

            Arc arc;
            arc.output  = output;
            arc.related = pin;
            arc.sense   = senses.size() == 2 ? "non_unate" : *senses.begin() ? "positive_unate" : "negative_unate";
            for (int edge : {0, 1}) {
                arc.delay[edge]      = worst(delays[edge]);
                arc.transition[edge] = worst(transitions[edge]);
                arc.energy[edge]     = worst(energies[edge]);
            }
            arcs.push_back(arc);

            // in the rig the complement crosses its 50% level with its pin, so it takes the same tables in the other sense
            Arc twin    = arc;
            twin.related = cell.model.spec.pin(pin)->complement;
            twin.sense   = arc.sense == "positive_unate" ? "negative_unate" : arc.sense == "negative_unate" ? "positive_unate" : arc.sense;
            twin.energy  = {};
            arcs.push_back(twin);
        }
    return arcs;
}

// ---------------------------------------------------------------------------
// Library
// ---------------------------------------------------------------------------
std::string write_liberty(const Corner& corner, const Thresholds& thresholds, const std::vector<LibraryCell>& cells) {
    if (cells.empty()) throw Error(fmt::format("no cell to write at corner {}", corner.name));
    const Grid& grid = cells.front().result.grid;
    for (const auto& cell : cells)
        if (cell.result.grid.slews != grid.slews || cell.result.grid.loads != grid.loads)
            throw Error(fmt::format("{} was characterised on another grid than {}; run both with the same --points",
                                    cell.model.name, cells.front().model.name));

    Writer out;
    out.line("/* Generated by efsteer characterise from the extracted netlists; do not edit. */");
    out.open(fmt::format("library (efsteer_{})", corner.name));

    // header
    out.line("comment : \"MCML cells for IHP SG13G2, characterised with ngspice on extracted netlists\";");
    out.line("delay_model : table_lookup;");
    out.line("time_unit : \"1ns\";");
    out.line("voltage_unit : \"1V\";");
    out.line("current_unit : \"1uA\";");
    out.line("pulling_resistance_unit : \"1kohm\";");
    out.line("leakage_power_unit : \"1nW\";");
    out.line("capacitive_load_unit (1, ff);");
    out.line("nom_process : 1;");
    out.line(fmt::format("nom_voltage : {};", number(corner.vdd)));
    out.line(fmt::format("nom_temperature : {};", number(corner.temp)));
    out.open(fmt::format("operating_conditions ({})", corner.name));
    out.line("process : 1;");
    out.line(fmt::format("voltage : {};", number(corner.vdd)));
    out.line(fmt::format("temperature : {};", number(corner.temp)));
    out.close();
    out.line(fmt::format("default_operating_conditions : {};", corner.name));
    for (const char* edge : {"rise", "fall"}) {
        out.line(fmt::format("input_threshold_pct_{} : {};", edge, number(100 * thresholds.input)));
        out.line(fmt::format("output_threshold_pct_{} : {};", edge, number(100 * thresholds.output)));
        out.line(fmt::format("slew_lower_threshold_pct_{} : {};", edge, number(100 * thresholds.slew_lower)));
        out.line(fmt::format("slew_upper_threshold_pct_{} : {};", edge, number(100 * thresholds.slew_upper)));
    }
    out.line("slew_derate_from_library : 1;");

    // supplies
    std::map<std::string, double> supplies;
    for (const auto& cell : cells)
        for (const auto& pin : cell.model.spec.pins)
            if (pin.use == "power" || pin.use == "ground") supplies[pin.name] = pin.use == "power" ? corner.vdd : 0;
    for (const auto& [name, volts] : supplies) out.line(fmt::format("voltage_map ({}, {});", name, number(volts)));

    // templates
    std::size_t n = grid.slews.size(), m = grid.loads.size();
    std::string delay = fmt::format("delay_{}x{}", n, m), energy = fmt::format("energy_{}x{}", n, m),
                slew_energy = fmt::format("energy_{}", n);
    for (const auto& [kind, name] : {std::pair{"lu_table_template", delay}, std::pair{"power_lut_template", energy}}) {
        out.open(fmt::format("{} ({})", kind, name));
        out.line(fmt::format("variable_1 : {};", kind == std::string("lu_table_template") ? "input_net_transition" : "input_transition_time"));
        out.line("variable_2 : total_output_net_capacitance;");
        out.line(fmt::format("index_1 ({});", row(grid.slews, kTime)));
        out.line(fmt::format("index_2 ({});", row(grid.loads, kLoad)));
        out.close();
    }
    out.open(fmt::format("power_lut_template ({})", slew_energy));
    out.line("variable_1 : input_transition_time;");
    out.line(fmt::format("index_1 ({});", row(grid.slews, kTime)));
    out.close();

    // cells
    for (const auto& cell : cells) {
        const auto& model  = cell.model;
        const auto& result = cell.result;
        std::string power, ground;
        for (const auto& pin : model.spec.pins) {
            if (pin.use == "power" && power.empty()) power = pin.name;
            if (pin.use == "ground" && ground.empty()) ground = pin.name;
        }

        out.open(fmt::format("cell ({})", model.name));
        out.line(fmt::format("area : {};", number(cell.area)));
        out.line("dont_use : true;");

        // a cell with no device: area and supply pins only
        if (!model.devices) {
            out.line("dont_touch : true;");
            out.line("is_filler_cell : true;");
            for (const auto& port : model.spec.ports) {
                const auto& pin = *model.spec.pin(port);
                if (pin.use == "power" || pin.use == "ground") supply_pin(out, pin);
            }
            out.close();
            continue;
        }

        // static power
        std::vector<double> watts;
        for (const auto& state : result.leakage) watts.push_back(state.watts);
        if (watts.empty()) throw Error(fmt::format("{} at {} has no static power", model.name, corner.name));
        out.line(fmt::format("cell_leakage_power : {};", number(mean(watts) / kPower)));
        if (model.logic)
            for (const auto& state : result.leakage) {
                out.open("leakage_power ()");
                out.line(fmt::format("when : \"{}\";", when_of(state.inputs, model.signal_inputs)));
                out.line(fmt::format("value : {};", number(state.watts / kPower)));
                out.close();
            }

        // pins
        auto arcs = build_arcs(cell);
        for (const auto& port : model.spec.ports) {
            const auto& pin = *model.spec.pin(port);
            if (pin.use == "power" || pin.use == "ground") {
                supply_pin(out, pin);
                continue;
            }
            out.open(fmt::format("pin ({})", pin.name));
            out.line(fmt::format("direction : {};", pin.direction));
            if (!power.empty()) out.line(fmt::format("related_power_pin : {};", power));
            if (!ground.empty()) out.line(fmt::format("related_ground_pin : {};", ground));

            // input capacitance: charge over swing, or small signal
            std::array<std::vector<double>, 2> charged;
            for (const auto& sweep : result.sweeps) {
                auto found = sweep.capacitance.find(pin.name);
                if (found == sweep.capacitance.end()) continue;
                for (int edge : {0, 1}) charged[edge].insert(charged[edge].end(), found->second[edge].begin(), found->second[edge].end());
            }
            if (!charged[0].empty() && !charged[1].empty()) {
                std::vector<double> both = charged[0];
                both.insert(both.end(), charged[1].begin(), charged[1].end());
                out.line(fmt::format("capacitance : {};", number(mean(both) / kLoad)));
                out.line(fmt::format("rise_capacitance : {};", number(mean(charged[1]) / kLoad)));
                out.line(fmt::format("fall_capacitance : {};", number(mean(charged[0]) / kLoad)));
            } else if (result.capacitance.count(pin.name)) {
                out.line(fmt::format("capacitance : {};", number(result.capacitance.at(pin.name) / kLoad)));
            } else if (pin.direction == "input") {
                throw Error(fmt::format("{} at {} has no capacitance of input {}", model.name, corner.name, pin.name));
            }

            // energy of an input that switches no output
            for (const auto& sweep : result.sweeps) {
                if (sweep.pin != pin.name || sweep.switching) continue;
                out.open("internal_power ()");
                out.line(fmt::format("when : \"{}\";", when_of(model.levels_of(sweep.side), model.signal_inputs)));
                out.table("rise_power", slew_energy, sweep.quiet_energy[1], n, kEnergy);
                out.table("fall_power", slew_energy, sweep.quiet_energy[0], n, kEnergy);
                out.close();
            }

            // outputs: function, arcs and energy
            auto function = model.functions.find(pin.name);
            if (function != model.functions.end()) {
                out.line(fmt::format("function : \"{}\";", pin.function));
                out.line(fmt::format("max_capacitance : {};", number(grid.loads.back() / kLoad)));
                for (const auto& arc : arcs) {
                    if (arc.output != pin.name) continue;
                    out.open("timing ()");
                    out.line(fmt::format("related_pin : \"{}\";", arc.related));
                    out.line(fmt::format("timing_sense : {};", arc.sense));
                    out.line("timing_type : combinational;");
                    out.table("cell_rise", delay, arc.delay[1], m, kTime);
                    out.table("rise_transition", delay, arc.transition[1], m, kTime);
                    out.table("cell_fall", delay, arc.delay[0], m, kTime);
                    out.table("fall_transition", delay, arc.transition[0], m, kTime);
                    out.close();
                }
                for (const auto& arc : arcs) {
                    if (arc.output != pin.name || arc.energy[0].empty()) continue;
                    out.open("internal_power ()");
                    out.line(fmt::format("related_pin : \"{}\";", arc.related));
                    out.table("rise_power", energy, arc.energy[1], m, kEnergy);
                    out.table("fall_power", energy, arc.energy[0], m, kEnergy);
                    out.close();
                }
            }
            out.close();
        }
        out.close();
    }
    out.close();
    return out.text();
}

}  // namespace efsteer::characterisation
