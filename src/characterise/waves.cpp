// ---------------------------------------------------------------------------
// waves.cpp: ngspice output and the measures taken on it
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "characterise/characterise.hpp"

namespace efsteer::characterisation {

const char* const kEndMarker = "efsteer-end";
const double kLeastSwing     = 0.25;
const double kSettled        = 0.005;

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

bool read_number(const std::string& word, double& value) {
    if (word.empty()) return false;
    char* end = nullptr;
    value     = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && std::isfinite(value);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& values, double at) {
    if (at <= time.front()) return values.front();
    if (at >= time.back()) return values.back();
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    double share  = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return values[i - 1] + share * (values[i] - values[i - 1]);
}

}  // namespace

// ---------------------------------------------------------------------------
// Grid and timing of a point
// ---------------------------------------------------------------------------
Grid make_grid(int points) {
    if (points < 2 || points > 9) throw Error(fmt::format("--points takes 2 to 9, not {}", points));

    // geometric steps, rounded to two digits
    auto steps = [&](double first, double last) {
        std::vector<double> values;
        for (int i = 0; i < points; ++i) {
            double value = first * std::pow(last / first, double(i) / (points - 1));
            double scale = std::pow(10.0, std::floor(std::log10(value)) - 1);
            values.push_back(std::round(value / scale) * scale);
        }
        return values;
    };
    return {steps(10e-12, 640e-12), steps(2e-15, 64e-15)};
}

double settle_time(double load) { return 2e-9 + 0.5e-9 * (load / 1e-15); }

// ---------------------------------------------------------------------------
// ngspice output
// ---------------------------------------------------------------------------
const std::vector<double>& Waves::column(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == lower(name)) return columns[i];
    throw Error(fmt::format("no column {} in the waveforms", name));
}

double Waves::at(const std::string& name, double when) const { return interpolate(time(), column(name), when); }

Waves parse_waves(const std::string& text, const std::string& where, const std::vector<std::string>& wanted, double end) {
    Waves waves;
    std::istringstream in(text);
    std::string line;
    int number = 0;

    // header
    while (waves.names.empty() && std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        for (std::string word; words >> word;) waves.names.push_back(lower(word));
    }
    std::vector<std::string> expected = {"time"};
    for (const auto& name : wanted) expected.push_back(lower(name));
    if (waves.names != expected)
        throw Error(fmt::format("{}: the columns are '{}', not '{}'", where, fmt::join(waves.names, " "), fmt::join(expected, " ")));
    waves.columns.assign(expected.size(), {});

    // rows
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream words(line);
        std::vector<double> row;
        for (std::string word; words >> word;) {
            double value = 0;
            if (!read_number(word, value)) throw Error(fmt::format("{}: line {} is garbled at '{}'", where, number, word));
            row.push_back(value);
        }
        if (row.size() != expected.size())
            throw Error(fmt::format("{}: line {} has {} values for {} columns", where, number, row.size(), expected.size()));
        if (!waves.columns[0].empty() && row[0] < waves.columns[0].back())
            throw Error(fmt::format("{}: time runs backwards at line {}", where, number));
        for (std::size_t i = 0; i < row.size(); ++i) waves.columns[i].push_back(row[i]);
    }
    if (waves.columns[0].size() < 2) throw Error(fmt::format("{}: holds no waveform", where));
    if (waves.time().back() < end * (1 - 1e-6))
        throw Error(fmt::format("{}: ends at {:.4g} ns, short of {:.4g} ns", where, waves.time().back() * 1e9, end * 1e9));
    return waves;
}

Waves read_waves(const std::string& path, const std::vector<std::string>& wanted, double end) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("ngspice wrote no waveform file {}", path));
    std::stringstream text;
    text << in.rdbuf();
    return parse_waves(text.str(), path, wanted, end);
}

void check_log(const std::string& text, const std::string& where) {
    static const std::regex fault(
        R"(^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|unable to open|could not find|)"
        R"(singular matrix|iteration limit reached|meas\S*\s.*failed|failed.*meas|is not a valid|undefined parameter|)"
        R"(no such vector|cannot compute|too (few|many) parameters)",
        std::regex::icase);
    std::istringstream in(text);
    bool ended = false;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (std::regex_search(line, fault)) throw Error(fmt::format("{}: line {}: {}", where, number, line));
        auto first = line.find_first_not_of(" \t");
        if (first != std::string::npos && line.compare(first, std::string(kEndMarker).size(), kEndMarker) == 0) ended = true;
    }
    if (!ended) throw Error(fmt::format("{}: ngspice stopped before the end of its deck", where));
}

std::map<std::string, double> parse_values(const std::string& text, const std::string& where,
                                           const std::vector<std::string>& wanted) {
    static const std::regex printed(R"(^\s*([A-Za-z_][\w.()]*)\s*=\s*(\S+)\s*$)");
    std::map<std::string, double> values;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        std::smatch match;
        if (!std::regex_match(line, match, printed)) continue;
        std::string name = lower(match[1].str());
        if (std::find_if(wanted.begin(), wanted.end(), [&](const auto& one) { return lower(one) == name; }) == wanted.end()) continue;
        double value = 0;
        if (!read_number(match[2].str(), value)) throw Error(fmt::format("{}: {} is garbled: '{}'", where, name, match[2].str()));
        values[name] = value;
    }
    for (const auto& name : wanted)
        if (!values.count(lower(name))) throw Error(fmt::format("{}: ngspice printed no value of {}", where, name));
    return values;
}

// ---------------------------------------------------------------------------
// Measures
// ---------------------------------------------------------------------------
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& volts, double level,
                              bool rising, double from, double to) {
    std::vector<double> found;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        if (time[i + 1] < from || time[i] > to) continue;
        double below = rising ? volts[i] - level : level - volts[i];
        double above = rising ? volts[i + 1] - level : level - volts[i + 1];
        if (!(below < 0 && above >= 0)) continue;
        double at = time[i] + (time[i + 1] - time[i]) * (-below) / (above - below);
        if (at >= from && at <= to) found.push_back(at);
    }
    return found;
}

EdgeMeasure measure_edge(const std::vector<double>& time, const std::vector<double>& volts, double cross, double from,
                         double to, double least, const Thresholds& thresholds, const std::string& what) {
    EdgeMeasure edge;
    edge.before = interpolate(time, volts, from);
    edge.after  = interpolate(time, volts, to);
    double swing = edge.after - edge.before;
    if (std::abs(swing) < least)
        throw Error(fmt::format("{}: moves {:.4g} mV, less than the {:.4g} mV an edge needs", what, swing * 1e3, least * 1e3));
    edge.rising = swing > 0;

    // settled by the end of its window
    double late = interpolate(time, volts, to - (to - from) / 5);
    if (std::abs(edge.after - late) > kSettled * std::abs(swing))
        throw Error(fmt::format("{}: still moves {:.3g}% of its swing in the last fifth of its window", what,
                                100 * std::abs(edge.after - late) / std::abs(swing)));

    double low  = std::min(edge.before, edge.after);
    double high = std::max(edge.before, edge.after);
    auto level  = [&](double share) { return low + share * (high - low); };
    auto last   = [&](double share, const char* name) {
        auto found = crossings(time, volts, level(share), edge.rising, from, to);
        if (found.empty())
            throw Error(fmt::format("{}: never crosses its {} threshold of {:.4g} V", what, name, level(share)));
        return found.back();
    };

    edge.delay      = last(thresholds.output, "output") - cross;
    edge.transition = std::abs(last(thresholds.slew_upper, "upper slew") - last(thresholds.slew_lower, "lower slew"));
    return edge;
}

double charge(const std::vector<double>& time, const std::vector<double>& current, double from, double to) {
    if (!(to > from)) throw Error("a charge needs a window that ends after it starts");
    double standing = interpolate(time, current, to);
    double total    = 0;
    double last_t   = from;
    double last_i   = interpolate(time, current, from) - standing;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from) continue;
        double t     = std::min(time[i], to);
        double value = (time[i] <= to ? current[i] : interpolate(time, current, to)) - standing;
        total += 0.5 * (value + last_i) * (t - last_t);
        last_t = t;
        last_i = value;
        if (time[i] >= to) break;
    }
    return total;
}

}  // namespace efsteer::characterisation
