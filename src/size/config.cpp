// ---------------------------------------------------------------------------
// config.cpp: signoff rows, benches and the [size] table
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <set>
#include <sstream>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "size/size.hpp"

namespace efsteer::sizing {

namespace fs = std::filesystem;

std::string read_file(const std::string& path, const std::string& what) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("{} {} is missing", what, path));
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string from_root(const std::string& root, const std::string& path) {
    return fs::path(path).is_absolute() ? path : (fs::path(root) / path).lexically_normal().string();
}

namespace {

toml::table parse(const std::string& path, const std::string& what) {
    try {
        return toml::parse(read_file(path, what), path);
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("cannot read {}: {}", path, error.description()));
    }
}

// A TOML scalar as SPICE text, or nothing for other nodes
std::optional<std::string> text_of(const toml::node& node) {
    if (auto text = node.value_exact<std::string>()) return *text;
    if (auto integer = node.value_exact<int64_t>()) return fmt::format("{}", *integer);
    if (auto number = node.value_exact<double>()) return fmt::format("{}", *number);
    return std::nullopt;
}

bool is_identifier(const std::string& text) {
    static const std::regex identifier(R"([A-Za-z_][A-Za-z0-9_]*)");
    return std::regex_match(text, identifier);
}

// ---- checked readers of one key
class Reader {
public:
    Reader(std::string path, std::string prefix) : path_(std::move(path)), prefix_(std::move(prefix)) {}

    [[noreturn]] void refuse(const std::string& key, const std::string& what) const {
        throw Error(fmt::format("{}: {}{} {}", path_, prefix_, key, what));
    }

    void known(const toml::table& table, const std::set<std::string>& keys) const {
        for (const auto& [key, node] : table)
            if (!keys.count(std::string(key.str()))) refuse(std::string(key.str()), "is an unknown key");
    }

    std::optional<std::string> text(const toml::table& table, const std::string& key) const {
        if (!table.contains(key)) return std::nullopt;
        auto value = table[key].value_exact<std::string>();
        if (!value || value->empty()) refuse(key, "must be a non-empty string");
        return *value;
    }

    std::optional<long long> integer(const toml::table& table, const std::string& key, long long least) const {
        if (!table.contains(key)) return std::nullopt;
        auto value = table[key].value_exact<int64_t>();
        if (!value || *value < least) refuse(key, fmt::format("must be an integer of {} or more", least));
        return *value;
    }

    std::optional<double> number(const toml::table& table, const std::string& key) const {
        if (!table.contains(key)) return std::nullopt;
        auto value = table[key].value<double>();
        if (!value || !std::isfinite(*value) || table[key].is_boolean()) refuse(key, "must be a number");
        return *value;
    }

    std::optional<std::vector<std::string>> texts(const toml::table& table, const std::string& key) const {
        if (!table.contains(key)) return std::nullopt;
        const auto* array = table[key].as_array();
        if (!array) refuse(key, "must be an array of strings");
        std::vector<std::string> out;
        for (const auto& item : *array) {
            auto value = item.value_exact<std::string>();
            if (!value || value->empty()) refuse(key, "must be an array of non-empty strings");
            out.push_back(*value);
        }
        return out;
    }

    std::vector<AtKey> at(const toml::table& table, const std::string& key) const {
        std::vector<AtKey> out;
        if (!table.contains(key)) return out;
        const auto* entries = table[key].as_table();
        if (!entries) refuse(key, "must be a table of values or arrays of values");
        for (const auto& [name, node] : *entries) {
            AtKey one;
            one.key = std::string(name.str());
            std::string where = fmt::format("{}.{}", key, one.key);
            if (const auto* array = node.as_array()) {
                for (const auto& item : *array) {
                    auto value = text_of(item);
                    if (!value) refuse(where, "must hold numbers or strings");
                    one.values.push_back(*value);
                }
            } else if (auto value = text_of(node)) {
                one.values.push_back(*value);
            } else {
                refuse(where, "must be a number, a string or an array of them");
            }
            if (one.values.empty()) refuse(where, "holds no value");
            if (!is_identifier(one.key)) refuse(where, "is no parameter name");
            for (const auto& value : one.values) {
                if (one.key == "res" || one.key == "cap") {
                    if (value != "typ" && value != "bcs" && value != "wcs") refuse(where, fmt::format("'{}' is not typ, bcs or wcs", value));
                } else if (one.key == "temp" || one.key == "vdd") {
                    try {
                        spice_number(value);
                    } catch (const std::exception&) {
                        refuse(where, fmt::format("'{}' is not a number", value));
                    }
                } else if (value.find_first_of(" \t\n") != std::string::npos) {
                    refuse(where, fmt::format("'{}' holds a space", value));
                }
            }
            out.push_back(one);
        }
        return out;
    }

private:
    std::string path_;
    std::string prefix_;
};

std::string format_number(double value) { return fmt::format("{:g}", value); }

}  // namespace

// ---------------------------------------------------------------------------
// Signoff configuration
// ---------------------------------------------------------------------------
Config read_config(const std::string& config, const std::string& root) {
    Config result;
    try {
        result.setup = characterisation::read_setup(config, root);
    } catch (const characterisation::Error& error) {
        throw Error(error.what());
    }

    std::set<std::string> seen;
    std::function<void(const std::string&)> read = [&](const std::string& path) {
        if (!seen.insert(path).second) return;
        std::string full  = from_root(root, path);
        toml::table table = parse(full, "signoff configuration");
        Reader reader(full, "");

        if (const auto* library = table["library"].as_table()) {
            Reader cells(full, "library.");
            if (auto names = cells.texts(*library, "cells"))
                for (const auto& name : *names)
                    if (std::find(result.library.begin(), result.library.end(), name) == result.library.end())
                        result.library.push_back(name);
        }

        if (const auto* benches = table["bench"].as_array())
            for (const auto& node : *benches) {
                const auto* entry = node.as_table();
                if (!entry) reader.refuse("bench", "entries must be tables");
                Reader bench(full, "bench.");
                auto name = bench.text(*entry, "name");
                auto deck = bench.text(*entry, "deck");
                if (!name || !deck) reader.refuse("bench", "entries need a name and a deck");
                if (result.benches.count(*name)) reader.refuse("bench", fmt::format("{} is given twice", *name));
                result.benches[*name] = *deck;
            }

        if (const auto* rows = table["spec"].as_array())
            for (const auto& node : *rows) {
                const auto* entry = node.as_table();
                if (!entry) reader.refuse("spec", "entries must be tables");
                auto name = Reader(full, "spec.").text(*entry, "name");
                if (!name) reader.refuse("spec", "entries need a name");
                Reader row_reader(full, fmt::format("spec {}: ", *name));
                Row row;
                row.name      = *name;
                auto figure   = row_reader.text(*entry, "figure");
                if (!figure) row_reader.refuse("figure", "is missing");
                row.figure    = *figure;
                row.unit      = row_reader.text(*entry, "unit").value_or("");
                row.statistic = row_reader.text(*entry, "statistic").value_or("");
                row.min       = row_reader.number(*entry, "min");
                row.max       = row_reader.number(*entry, "max");
                row.at        = row_reader.at(*entry, "at");
                row.corners   = row_reader.texts(*entry, "corners").value_or(std::vector<std::string>{});
                row.samples   = static_cast<int>(row_reader.integer(*entry, "samples", 0).value_or(0));
                if (result.rows.count(row.name)) reader.refuse("spec", fmt::format("row {} is given twice", row.name));
                result.rows[row.name] = row;
            }

        const auto& include = table["include"];
        if (auto one = include.value<std::string>()) read(*one);
        if (const auto* many = include.as_array())
            for (const auto& item : *many)
                if (auto one = item.value<std::string>()) read(*one);
    };
    read(config);
    return result;
}

// ---------------------------------------------------------------------------
// Bounds of a target
// ---------------------------------------------------------------------------
std::string Target::bound_text() const {
    std::string of = statistic.empty() ? "" : statistic + " ";
    if (min && max) return fmt::format("{}{} to {}", of, format_number(*min), format_number(*max));
    if (min) return fmt::format("{}>= {}", of, format_number(*min));
    return fmt::format("{}<= {}", of, format_number(*max));
}

// ---------------------------------------------------------------------------
// The [size] table
// ---------------------------------------------------------------------------
namespace {

struct CellSource {
    Schematic schematic;
    CellSpec spec;
    std::map<std::string, std::vector<std::pair<std::string, std::string>>> uses;
};

CellSource read_source(const std::string& cells_dir, const std::string& cell) {
    CellSource source;
    std::string sp   = fmt::format("{}/{}.sp", cells_dir, cell);
    std::string toml = fmt::format("{}/{}.toml", cells_dir, cell);
    try {
        source.schematic = read_schematic(sp);
        source.spec      = read_cell_spec(toml);
    } catch (const std::exception& error) {
        throw Error(error.what());
    }
    if (source.schematic.name != cell) throw Error(fmt::format("{} holds .subckt {}, not {}", sp, source.schematic.name, cell));
    source.uses = param_uses(sp);
    return source;
}

// Elements of SOURCE whose KEY is {PARAM}
std::vector<std::string> users(const CellSource& source, const std::string& param, const std::string& key) {
    std::vector<std::string> found;
    auto uses = source.uses.find(param);
    if (uses == source.uses.end()) return found;
    for (const auto& [element, used] : uses->second)
        if (used == key) found.push_back(element);
    return found;
}

// The device rows of the MOS elements named
std::vector<FingerUse> finger_uses(const CellSource& source, const std::string& cell, const std::vector<std::string>& names) {
    std::vector<FingerUse> out;
    for (const auto& name : names) {
        const Element& element = source.schematic.element(name);
        if (!element.is_mos()) continue;
        const DeviceSpec* device = source.spec.device(name);
        if (!device) throw Error(fmt::format("{}: device {} has no [[device]] entry", cell, name));
        out.push_back({cell, name, device->row, device->units});
    }
    return out;
}

std::string uses_text(const std::vector<FingerUse>& uses) {
    std::vector<std::string> parts;
    for (const auto& use : uses) parts.push_back(fmt::format("{} row ({}:{}, units {})", use.row, use.cell, use.device, use.units));
    return fmt::format("{}", fmt::join(parts, ", "));
}

Coord width_nm(const std::string& value) { return static_cast<Coord>(std::llround(spice_number(value) * 1e9)); }

}  // namespace

SizeSpec read_size_spec(const std::string& cells_dir, const std::string& cell, const Config& config,
                        const std::map<std::string, RowBounds>& bounds) {
    std::string path  = fmt::format("{}/{}.toml", cells_dir, cell);
    toml::table table = parse(path, "cell description");
    const auto* size  = table["size"].as_table();
    if (!size) throw Error(fmt::format("{} has no [size] table", path));

    SizeSpec spec;
    spec.cell = cell;
    Reader reader(path, "size.");
    reader.known(*size, {"runs", "samples", "seed", "confirm_seed", "objective", "quantum", "write", "first", "param", "target"});

    // counts and seed
    auto runs = reader.integer(*size, "runs", 1);
    if (!runs) reader.refuse("runs", "is missing");
    spec.runs    = static_cast<int>(*runs);
    spec.samples = static_cast<int>(reader.integer(*size, "samples", 2).value_or(0));
    auto seed    = reader.integer(*size, "seed", 0);
    spec.seed    = seed.value_or(0);
    spec.confirm_seed = reader.integer(*size, "confirm_seed", 1).value_or(0);
    if (spec.confirm_seed && spec.confirm_seed == spec.seed) reader.refuse("confirm_seed", "must differ from seed");

    // inputs of the first point, read by first_point
    if (size->contains("first")) {
        const auto* first = (*size)["first"].as_table();
        if (!first) reader.refuse("first", "must be a table");
        Reader item(path, "size.first.");
        for (const auto& [key, node] : *first) {
            auto value = node.value_exact<std::string>();
            if (!value || value->empty()) item.refuse(std::string(key.str()), "must be a non-empty string");
            spec.first[std::string(key.str())] = *value;
        }
    }

    // cells and params
    std::map<std::string, CellSource> sources;
    sources[cell] = read_source(cells_dir, cell);
    const CellSource& own = sources[cell];

    const auto* params = (*size)["param"].as_array();
    if (!params || params->empty()) reader.refuse("param", "must hold one [[size.param]] or more");
    std::set<std::pair<std::string, std::string>> set_by_search;
    for (std::size_t index = 0; index < params->size(); ++index) {
        const auto* entry = params->get(index)->as_table();
        if (!entry) reader.refuse("param", "entries must be tables");
        Reader item(path, fmt::format("size.param[{}].", index + 1));
        item.known(*entry, {"name", "values", "fingers", "also", "bench"});
        Param param;
        auto name = item.text(*entry, "name");
        if (!name) item.refuse("name", "is missing");
        param.name = *name;
        Reader named(path, fmt::format("size.param {}: ", param.name));
        if (!own.schematic.defaults.count(param.name))
            named.refuse("name", fmt::format("is no default of the .subckt line of {}", cell));

        auto values = named.texts(*entry, "values");
        if (!values || values->empty()) named.refuse("values", "must list one value or more");
        param.values = *values;
        double last  = -INFINITY;
        for (const auto& value : param.values) {
            double number = 0;
            try {
                number = spice_number(value);
            } catch (const std::exception&) {
                named.refuse("values", fmt::format("holds '{}', which is no SPICE number", value));
            }
            if (!(number > last)) named.refuse("values", fmt::format("must ascend, and {} does not", value));
            last = number;
        }

        param.fingers = named.text(*entry, "fingers").value_or("");
        if (!param.fingers.empty() && !own.schematic.defaults.count(param.fingers))
            named.refuse("fingers", fmt::format("{} is no default of the .subckt line of {}", param.fingers, cell));

        for (const auto& text : named.texts(*entry, "also").value_or(std::vector<std::string>{})) {
            auto colon = text.find(':');
            if (colon == std::string::npos || colon == 0 || colon + 1 == text.size())
                named.refuse("also", fmt::format("entry '{}' is not CELL:PARAM", text));
            Also also;
            also.cell  = text.substr(0, colon);
            also.param = text.substr(colon + 1);
            if (also.cell == cell) named.refuse("also", fmt::format("entry '{}' names the cell itself", text));
            if (!sources.count(also.cell)) sources[also.cell] = read_source(cells_dir, also.cell);
            if (!sources[also.cell].schematic.defaults.count(also.param))
                named.refuse("also", fmt::format("{} is no default of the .subckt line of {}", also.param, also.cell));
            param.also.push_back(also);
        }

        for (const auto& text : named.texts(*entry, "bench").value_or(std::vector<std::string>{})) {
            std::vector<std::string> parts;
            std::stringstream in(text);
            for (std::string part; std::getline(in, part, ':');) parts.push_back(part);
            bool empty = std::any_of(parts.begin(), parts.end(), [](const std::string& part) { return part.empty(); });
            if (parts.size() < 2 || parts.size() > 3 || empty || text.back() == ':')
                named.refuse("bench", fmt::format("entry '{}' is not BENCH:PARAM or BENCH:PARAM:FINGERS", text));
            if (!config.benches.count(parts[0])) named.refuse("bench", fmt::format("{} has no [[bench]] entry", parts[0]));
            if (parts.size() == 3 && param.fingers.empty())
                named.refuse("bench", fmt::format("entry '{}' names a finger count, but the param counts no fingers", text));
            param.bench.push_back({parts[0], parts[1], parts.size() == 3 ? parts[2] : ""});
        }

        // finger split of every device that takes the width
        auto check_users = [&](const CellSource& source, const std::string& owner, const std::string& width,
                               std::string& fingers, std::vector<FingerUse>& uses) {
            auto widths = users(source, width, "w");
            auto mos    = finger_uses(source, owner, widths);
            if (param.fingers.empty()) {
                // a fixed finger count must still split every grid value
                for (const auto& use : mos) {
                    const Element& element = source.schematic.element(use.device);
                    int count = element.params.count("ng") ? static_cast<int>(std::llround(element.param_si("ng"))) : 1;
                    for (const auto& value : param.values)
                        if (!splits(width_nm(value), count, {use}, bounds))
                            named.refuse("values", fmt::format("{} does not split into the {} fingers of {}:{} in the {} row (units {})",
                                                               value, count, owner, use.device, use.row, use.units));
                }
                return;
            }
            if (mos.empty()) named.refuse("fingers", fmt::format("no MOS device of {} takes its width from {}", owner, width));
            for (const auto& use : mos) {
                std::string counted;
                for (const auto& [used, list] : source.uses)
                    for (const auto& [element, key] : list)
                        if (element == use.device && key == "ng") counted = used;
                if (counted.empty())
                    named.refuse("fingers", fmt::format("{}:{} takes its width from {} but has a fixed finger count", owner, use.device, width));
                if (fingers.empty()) fingers = counted;
                if (counted != fingers)
                    named.refuse("fingers", fmt::format("{}:{} counts its fingers with {}, not {}", owner, use.device, counted, fingers));
            }
            for (const auto& element : users(source, fingers, "ng"))
                if (std::find(widths.begin(), widths.end(), element) == widths.end())
                    named.refuse("fingers", fmt::format("{}:{} counts its fingers with {} but takes its width elsewhere", owner, element, fingers));
            uses.insert(uses.end(), mos.begin(), mos.end());
        };

        std::vector<FingerUse> uses;
        std::string own_fingers = param.fingers;
        check_users(own, cell, param.name, own_fingers, uses);
        for (auto& also : param.also) {
            std::string derived;
            check_users(sources[also.cell], also.cell, also.param, derived, uses);
            also.fingers = derived;
        }
        if (!param.fingers.empty())
            for (const auto& value : param.values) {
                int count = split_count(width_nm(value), uses, bounds);
                if (count == 0)
                    named.refuse("values", fmt::format("{} splits into no finger count that suits the {}", value, uses_text(uses)));
                param.counts.push_back(count);
            }

        // every default is set by one param only
        auto claim = [&](const std::string& owner, const std::string& key) {
            if (key.empty()) return;
            if (!set_by_search.insert({owner, key}).second)
                named.refuse("name", fmt::format("sets {}:{}, which another param sets as well", owner, key));
        };
        claim(cell, param.name);
        claim(cell, param.fingers);
        for (const auto& also : param.also) {
            claim(also.cell, also.param);
            claim(also.cell, also.fingers);
        }
        spec.params.push_back(param);
    }

    // cells written
    auto write = reader.texts(*size, "write");
    if (!write || write->empty()) reader.refuse("write", "must list the cells whose defaults the search sets");
    spec.write = *write;
    std::set<std::string> changed;
    for (const auto& [owner, key] : set_by_search) changed.insert(owner);
    for (const auto& name : spec.write)
        if (!changed.count(name)) reader.refuse("write", fmt::format("names {}, whose defaults no param sets", name));
    for (const auto& name : changed)
        if (std::find(spec.write.begin(), spec.write.end(), name) == spec.write.end())
            reader.refuse("write", fmt::format("must name {}, whose defaults a param sets", name));

    // targets
    const auto* targets = (*size)["target"].as_array();
    if (!targets || targets->empty()) reader.refuse("target", "must hold one [[size.target]] or more");
    std::set<std::string> names;
    bool sampled = false;
    for (std::size_t index = 0; index < targets->size(); ++index) {
        const auto* entry = targets->get(index)->as_table();
        if (!entry) reader.refuse("target", "entries must be tables");
        Reader item(path, fmt::format("size.target[{}].", index + 1));
        Target target;
        std::string figure;
        if (entry->contains("row")) {
            item.known(*entry, {"row", "margin", "samples", "at"});
            target.row = *item.text(*entry, "row");
            auto found = config.rows.find(target.row);
            if (found == config.rows.end()) item.refuse("row", fmt::format("{} is no [[spec]] row of the configuration", target.row));
            const Row& row = found->second;
            target.name      = row.name;
            figure           = row.figure;
            target.unit      = row.unit;
            target.statistic = row.statistic;
            target.min       = row.min;
            target.max       = row.max;
            target.at        = row.at;
            for (auto& added : item.at(*entry, "at")) {
                bool taken = std::any_of(row.at.begin(), row.at.end(), [&](const AtKey& key) { return key.key == added.key; });
                if (taken) item.refuse("at", fmt::format("sets {}, which row {} sets already", added.key, row.name));
                target.at.push_back(added);
            }
            target.samples   = row.samples;
            auto samples     = item.integer(*entry, "samples", 0);
            if (samples && *samples < row.samples)
                item.refuse("samples", fmt::format("may raise the {} samples of row {}, not lower them", row.samples, row.name));
            if (samples) target.samples = static_cast<int>(*samples);
            if (!row.corners.empty()) target.corners = row.corners;
            else if (target.samples > 0) target.corners = {config.setup.typical().name};
        } else {
            item.known(*entry, {"name", "figure", "statistic", "min", "max", "samples", "corners", "at", "margin"});
            auto name = item.text(*entry, "name");
            if (!name) item.refuse("name", "is missing; a target names a row or a name of its own");
            target.name      = *name;
            auto given       = item.text(*entry, "figure");
            if (!given) item.refuse("figure", "is missing");
            figure           = *given;
            target.statistic = item.text(*entry, "statistic").value_or("");
            target.min       = item.number(*entry, "min");
            target.max       = item.number(*entry, "max");
            target.at        = item.at(*entry, "at");
            target.corners   = item.texts(*entry, "corners").value_or(std::vector<std::string>{});
            auto samples     = item.integer(*entry, "samples", 0);
            target.samples   = static_cast<int>(samples.value_or(target.statistic.empty() ? 0 : spec.samples));
        }
        Reader named(path, fmt::format("size.target {}: ", target.name));
        if (!names.insert(target.name).second) named.refuse("name", "is given twice");
        target.margin = item.number(*entry, "margin").value_or(0);
        if (target.margin < 0) named.refuse("margin", "must not be negative");

        // figure and bench
        auto dot = figure.find('.');
        if (dot == std::string::npos || dot == 0 || dot + 1 == figure.size())
            named.refuse("figure", fmt::format("'{}' is not BENCH.FIGURE", figure));
        target.bench  = figure.substr(0, dot);
        target.figure = figure.substr(dot + 1);
        if (!config.benches.count(target.bench))
            named.refuse("figure", fmt::format("{} names bench {}, which has no [[bench]] entry", figure, target.bench));

        // bounds with the margin
        if (!target.min && !target.max) named.refuse("min", "and max are both missing");
        if (target.min) *target.min += target.margin;
        if (target.max) *target.max -= target.margin;
        if (target.min && target.max && *target.min > *target.max)
            named.refuse("margin", "leaves no room between min and max");

        // statistic and samples
        if (!target.statistic.empty() && target.statistic != "sigma")
            named.refuse("statistic", fmt::format("'{}' is not sigma; efsteer size judges every value or the sigma", target.statistic));
        if (target.statistic == "sigma" && target.samples < 2)
            named.refuse("samples", "must be 2 or more for a sigma");
        sampled = sampled || target.samples > 0;

        // corners
        if (target.corners.empty())
            for (const auto& corner : config.setup.corners) target.corners.push_back(corner.name);
        for (const auto& corner : target.corners) {
            bool known = std::any_of(config.setup.corners.begin(), config.setup.corners.end(),
                                     [&](const Corner& one) { return one.name == corner; });
            if (!known) named.refuse("corners", fmt::format("{} is no corner of the configuration", corner));
        }
        spec.targets.push_back(target);
    }
    if (sampled && !seed) reader.refuse("seed", "is missing, and a target takes mismatch samples");

    // objective
    auto objective = reader.texts(*size, "objective");
    if (!objective || objective->empty()) reader.refuse("objective", "must list area, area:CELL or BENCH.FIGURE entries");
    spec.objective = *objective;
    for (const auto& entry : spec.objective) {
        if (entry == "area") continue;
        if (entry.rfind("area:", 0) == 0) {
            std::string owner = entry.substr(5);
            if (owner != cell && std::find(spec.write.begin(), spec.write.end(), owner) == spec.write.end())
                reader.refuse("objective", fmt::format("entry {} names a cell that the search does not write", entry));
            continue;
        }
        auto dot   = entry.find('.');
        bool found = dot != std::string::npos && std::any_of(spec.targets.begin(), spec.targets.end(), [&](const Target& target) {
                         return target.bench == entry.substr(0, dot);
                     });
        if (!found || dot + 1 == entry.size())
            reader.refuse("objective", fmt::format("entry {} is neither area, area:CELL nor the figure of a bench that a target runs", entry));
    }
    if (size->contains("quantum")) {
        const auto* quantum = (*size)["quantum"].as_table();
        if (!quantum) reader.refuse("quantum", "must be a table of objective entries");
        Reader item(path, "size.quantum.");
        for (const auto& [key, node] : *quantum) {
            std::string name(key.str());
            if (std::find(spec.objective.begin(), spec.objective.end(), name) == spec.objective.end())
                item.refuse(name, "is not in the objective");
            auto value = item.number(*quantum, name);
            if (*value <= 0) item.refuse(name, "must be above 0");
            spec.quantum[name] = *value;
        }
    }
    return spec;
}

}  // namespace efsteer::sizing
