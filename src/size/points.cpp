// ---------------------------------------------------------------------------
// points.cpp: finger split, grid points and run keys
// ---------------------------------------------------------------------------
#include <cmath>
#include <tuple>

#include <fmt/format.h>

#include "device/mos.hpp"
#include "size/size.hpp"

namespace efsteer::sizing {

// ---------------------------------------------------------------------------
// Finger split
// ---------------------------------------------------------------------------
std::map<std::string, RowBounds> row_bounds(const Rules& rules, const Template& frame) {
    std::map<std::string, RowBounds> bounds;
    for (const auto& row : frame.rows) bounds[row.name] = {least_finger(rules, frame, row.name), row.height()};
    return bounds;
}

bool splits(Coord width, int count, const std::vector<FingerUse>& uses, const std::map<std::string, RowBounds>& bounds) {
    if (count < 1 || width <= 0 || width % count != 0) return false;
    Coord finger = width / count;
    if (finger % kSizeStep != 0) return false;
    for (const auto& use : uses) {
        auto row = bounds.find(use.row);
        if (row == bounds.end())
            throw Error(fmt::format("{}:{} sits in row {}, which is no MOS row of the template", use.cell, use.device, use.row));
        if (finger < row->second.least || finger > row->second.height || count % use.units != 0) return false;
    }
    return true;
}

int split_count(Coord width, const std::vector<FingerUse>& uses, const std::map<std::string, RowBounds>& bounds) {
    for (Coord count = 1; count <= width / kSizeStep; ++count)
        if (splits(width, static_cast<int>(count), uses, bounds)) return static_cast<int>(count);
    return 0;
}

// ---------------------------------------------------------------------------
// Grid points
// ---------------------------------------------------------------------------
Defaults point_defaults(const SizeSpec& spec, const Point& point) {
    if (point.size() != spec.params.size()) throw Error("a point must give one grid index per param");
    Defaults defaults;
    for (std::size_t i = 0; i < spec.params.size(); ++i) {
        const Param& param = spec.params[i];
        const std::string& value = param.values.at(static_cast<std::size_t>(point[i]));
        defaults[spec.cell][param.name] = value;
        std::string count = param.fingers.empty() ? "" : std::to_string(param.counts.at(static_cast<std::size_t>(point[i])));
        if (!count.empty()) defaults[spec.cell][param.fingers] = count;
        for (const auto& also : param.also) {
            defaults[also.cell][also.param] = value;
            if (!count.empty() && !also.fingers.empty()) defaults[also.cell][also.fingers] = count;
        }
    }
    return defaults;
}

Defaults bench_values(const SizeSpec& spec, const Point& point) {
    if (point.size() != spec.params.size()) throw Error("a point must give one grid index per param");
    Defaults values;
    for (std::size_t i = 0; i < spec.params.size(); ++i) {
        const Param& param = spec.params[i];
        auto at            = static_cast<std::size_t>(point[i]);
        for (const auto& use : param.bench) {
            values[use.bench][use.param] = param.values.at(at);
            if (!use.fingers.empty()) {
                if (param.fingers.empty())
                    throw Error(fmt::format("{} gives {} a finger count, but the param counts no fingers", param.name, use.bench));
                values[use.bench][use.fingers] = std::to_string(param.counts.at(at));
            }
        }
    }
    return values;
}

std::string point_text(const SizeSpec& spec, const Point& point) {
    std::vector<std::string> parts;
    for (std::size_t i = 0; i < spec.params.size(); ++i) {
        const Param& param = spec.params[i];
        auto at            = static_cast<std::size_t>(point.at(i));
        parts.push_back(fmt::format("{}={}", param.name, param.values.at(at)));
        if (!param.fingers.empty()) parts.push_back(fmt::format("{}={}", param.fingers, param.counts.at(at)));
    }
    return fmt::format("{}", fmt::join(parts, " "));
}

Point snap(const SizeSpec& spec, const std::map<std::string, std::string>& values) {
    for (const auto& [name, value] : values) {
        bool known = false;
        for (const auto& param : spec.params) known = known || param.name == name;
        if (!known) throw Error(fmt::format("the first point sets {}, which is no param of the search", name));
    }
    Point point;
    for (const auto& param : spec.params) {
        auto given = values.find(param.name);
        if (given == values.end()) throw Error(fmt::format("the first point gives no value of {}", param.name));
        double wanted = 0;
        try {
            wanted = spice_number(given->second);
        } catch (const std::exception&) {
            throw Error(fmt::format("the first point gives {} = '{}', which is no SPICE number", param.name, given->second));
        }
        // a tie within rounding keeps the lower value
        int best       = 0;
        double nearest = std::fabs(spice_number(param.values[0]) - wanted);
        for (std::size_t i = 1; i < param.values.size(); ++i) {
            double distance = std::fabs(spice_number(param.values[i]) - wanted);
            if (distance < nearest * (1 - 1e-9)) {
                best    = static_cast<int>(i);
                nearest = distance;
            }
        }
        point.push_back(best);
    }
    return point;
}

// ---------------------------------------------------------------------------
// Run keys
// ---------------------------------------------------------------------------
bool RunKey::operator<(const RunKey& other) const {
    return std::tie(bench, corner, at, sample) < std::tie(other.bench, other.corner, other.at, other.sample);
}

std::string RunKey::folder() const {
    std::string name = bench + "_" + corner;
    for (const auto& [key, value] : at) name += "_" + key + "_" + value;
    if (sample >= 0) name += fmt::format("_sample_{}", sample);
    return name;
}

std::string RunKey::group() const {
    std::string text = corner;
    for (const auto& [key, value] : at) text += " " + key + "=" + value;
    return text;
}

std::string RunKey::where() const { return sample >= 0 ? fmt::format("{} sample {}", group(), sample) : group(); }

std::vector<RunKey> target_runs(const Target& target) {
    std::vector<std::vector<std::pair<std::string, std::string>>> combinations = {{}};
    for (const auto& key : target.at) {
        std::vector<std::vector<std::pair<std::string, std::string>>> grown;
        for (const auto& before : combinations)
            for (const auto& value : key.values) {
                auto one = before;
                one.emplace_back(key.key, value);
                grown.push_back(one);
            }
        combinations = grown;
    }

    std::vector<RunKey> runs;
    for (const auto& corner : target.corners)
        for (const auto& at : combinations) {
            if (target.samples == 0) {
                runs.push_back({target.bench, corner, at, -1});
                continue;
            }
            for (int k = 0; k < target.samples; ++k) runs.push_back({target.bench, corner, at, k});
        }
    return runs;
}

}  // namespace efsteer::sizing
