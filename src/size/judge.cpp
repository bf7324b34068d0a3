// ---------------------------------------------------------------------------
// judge.cpp: target verdicts, point order and coordinate search
// ---------------------------------------------------------------------------
#include <cmath>
#include <optional>

#include <fmt/format.h>

#include "size/size.hpp"

namespace efsteer::sizing {

const double kFullMiss = 1.0;

// ---------------------------------------------------------------------------
// Targets
// ---------------------------------------------------------------------------
double sample_sigma(const std::vector<double>& values) {
    if (values.size() < 2) throw Error("a sigma needs two samples or more");
    double mean = 0;
    for (double value : values) mean += value;
    mean /= static_cast<double>(values.size());
    double sum = 0;
    for (double value : values) sum += (value - mean) * (value - mean);
    return std::sqrt(sum / static_cast<double>(values.size() - 1));
}

TargetResult judge(const Target& target, const std::vector<Sample>& samples) {
    if (samples.empty()) throw Error(fmt::format("target {} has no value to judge", target.name));

    // a statistic is taken over the samples of each corner and at combination
    std::vector<Sample> judged;
    if (target.statistic == "sigma") {
        std::vector<std::string> order;
        std::map<std::string, std::vector<double>> groups;
        for (const auto& sample : samples) {
            if (!groups.count(sample.group)) order.push_back(sample.group);
            groups[sample.group].push_back(sample.value);
        }
        for (const auto& group : order) judged.push_back({sample_sigma(groups[group]), group, group});
    } else {
        judged = samples;
    }

    TargetResult result;
    result.name      = target.name;
    result.evaluated = true;
    double bound     = 0;
    bool first       = true;
    for (const auto& one : judged) {
        double margin = INFINITY, nearer = 0;
        if (target.min && one.value - *target.min < margin) {
            margin = one.value - *target.min;
            nearer = *target.min;
        }
        if (target.max && *target.max - one.value < margin) {
            margin = *target.max - one.value;
            nearer = *target.max;
        }
        if (first || margin < result.margin) {
            result.margin = margin;
            result.worst  = one.value;
            result.where  = one.where;
            bound         = nearer;
            first         = false;
        }
    }
    result.passed    = result.margin >= 0;
    double scale     = bound == 0 ? 1 : std::fabs(bound);
    result.shortfall = result.passed ? 0 : -result.margin / scale;
    return result;
}

void settle(Evaluation& evaluation) {
    evaluation.passed    = !evaluation.targets.empty();
    evaluation.shortfall = 0;
    for (const auto& target : evaluation.targets) {
        evaluation.passed = evaluation.passed && target.evaluated && target.passed;
        evaluation.shortfall += target.evaluated ? target.shortfall : kFullMiss;
    }
}

// ---------------------------------------------------------------------------
// Order of points
// ---------------------------------------------------------------------------
bool beats(const Evaluation& a, const Evaluation& b, const SizeSpec& spec) {
    if (a.passed != b.passed) return a.passed;
    if (!a.passed) return a.shortfall < b.shortfall;
    if (a.objectives.size() != spec.objective.size() || b.objectives.size() != spec.objective.size())
        throw Error("a passing point lacks its objective values");
    for (std::size_t i = 0; i < spec.objective.size(); ++i) {
        auto quantum = spec.quantum.find(spec.objective[i]);
        double step  = quantum == spec.quantum.end() ? 0 : quantum->second;
        double diff  = a.objectives[i] - b.objectives[i];
        if (diff == 0 || std::fabs(diff) < step) continue;
        return diff < 0;
    }
    return false;
}

// ---------------------------------------------------------------------------
// Coordinate search
// ---------------------------------------------------------------------------
SearchResult coordinate_search(const SizeSpec& spec, const Point& start, Evaluator& evaluator, int limit, int used,
                               const std::function<void(const Evaluation&)>& progress) {
    SearchResult result;
    result.runs = used;
    std::map<Point, std::size_t> seen;

    // a point evaluated once is looked up, never run again
    auto visit = [&](const Point& point) -> std::optional<std::size_t> {
        auto known = seen.find(point);
        if (known != seen.end()) return known->second;
        if (result.runs + evaluator.cost(point) > limit) {
            result.limited = true;
            return std::nullopt;
        }
        Evaluation evaluation = evaluator.evaluate(point);
        result.runs += evaluation.runs;
        result.tried.push_back(evaluation);
        seen[point] = result.tried.size() - 1;
        if (progress) progress(evaluation);
        return result.tried.size() - 1;
    };

    auto first = visit(start);
    if (!first)
        throw Error(fmt::format("the first point {} needs {} runs, and {} of the limit of {} are left", point_text(spec, start),
                                evaluator.cost(start), limit - result.runs, limit));

    std::size_t current = *first;
    for (bool moving = true; moving;) {
        Point here = result.tried[current].point;
        std::optional<std::size_t> best;
        for (std::size_t i = 0; i < spec.params.size() && !result.limited; ++i)
            for (int step : {1, -1}) {
                Point next = here;
                next[i] += step;
                if (next[i] < 0 || next[i] >= static_cast<int>(spec.params[i].values.size())) continue;
                auto index = visit(next);
                if (!index) break;
                if (!best || beats(result.tried[*index], result.tried[*best], spec)) best = index;
            }
        moving = !result.limited && best && beats(result.tried[*best], result.tried[current], spec);
        if (moving) current = *best;
    }

    result.best = 0;
    for (std::size_t i = 1; i < result.tried.size(); ++i)
        if (beats(result.tried[i], result.tried[result.best], spec)) result.best = i;
    return result;
}

}  // namespace efsteer::sizing
