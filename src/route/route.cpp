// ---------------------------------------------------------------------------
// route.cpp: z3 track assignment inside a cell
// ---------------------------------------------------------------------------
#include "route/route.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>
#include <z3++.h>

namespace efsteer {

namespace {

struct Stub {
    std::string net;
    std::string owner;
    std::vector<Landing> landings;  // empty for a pin
    bool pin    = false;
    bool anchor = false;
    bool gate   = false;
    std::string row;
    Coord bar_x0 = 0, bar_x1 = 0;
};

int fixed_track(const std::string& net, const Template& frame) {
    if (net == "VBN") return frame.vbn_track;
    if (net == "VRFP") return frame.vrfp_track;
    return -1;
}

}  // namespace

std::vector<Terminal> join_terminals(const std::vector<Terminal>& terminals) {
    std::vector<Terminal> joined;
    for (const auto& terminal : terminals) {
        bool merged = false;
        for (auto& other : joined) {
            if (other.net != terminal.net || other.anchor != terminal.anchor) continue;
            if (other.landings.empty() || terminal.landings.empty()) continue;
            bool same_y = other.landings.front().y == terminal.landings.front().y;
            bool touch  = std::any_of(other.landings.begin(), other.landings.end(), [&](const Landing& a) {
                return std::any_of(terminal.landings.begin(), terminal.landings.end(),
                                   [&](const Landing& b) { return a.x == b.x && a.y == b.y; });
            });
            // rail anchors are joined by the rail itself
            if ((same_y && touch) || other.anchor) {
                other.bar_x0 = std::min(other.bar_x0, terminal.bar_x0);
                other.bar_x1 = std::max(other.bar_x1, terminal.bar_x1);
                for (const auto& landing : terminal.landings)
                    if (std::none_of(other.landings.begin(), other.landings.end(),
                                     [&](const Landing& a) { return a.x == landing.x && a.y == landing.y; }))
                        other.landings.push_back(landing);
                merged = true;
                break;
            }
        }
        if (!merged) joined.push_back(terminal);
    }
    return joined;
}

Routing route(const std::string& cell_name, const std::vector<Terminal>& all_terminals, const std::vector<PinRequest>& pins,
              const std::vector<Rect>& blocks, Coord width, const Rules& rules, const Template& frame, const RouteOptions& options, CellLayout& cell) {
    Coord grid       = rules.grid();
    Coord m2_width   = rules.nm("Mn.a");
    Coord m2_space   = rules.nm("Mn.b");
    Coord via1       = rules.nm("V1.a");
    Coord via2       = rules.nm("Vn.a");
    Coord reach      = std::max(via1, via2) / 2 + std::max(rules.nm("V1.c1"), rules.nm("Vn.c1"));
    Coord min_length = snap_up(static_cast<Coord>(std::ceil(rules.um("Mn.d") * 1e6 / m2_width)), grid);
    Coord pin_length = 840;
    Coord edge       = snap_up((m2_space + 1) / 2, grid);
    int first_track = 3, last_track = 13;

    // nets that need wiring
    std::vector<Terminal> terminals = join_terminals(all_terminals);
    std::map<std::string, std::vector<Stub>> by_net;
    for (const auto& terminal : terminals) {
        if (terminal.landings.empty())
            throw RouteError(fmt::format("{}: terminal of {} on {} has no landing", cell_name, terminal.net, terminal.owner));
        for (const auto& landing : terminal.landings)
            if (landing.y != terminal.landings.front().y)
                throw RouteError(fmt::format("{}: landings of {} differ in height", cell_name, terminal.owner));
        Stub stub{terminal.net, terminal.owner, terminal.landings, false, terminal.anchor, terminal.gate, terminal.row,
                  terminal.bar_x0, terminal.bar_x1};
        if (stub.gate) {
            // the bar may be stretched along its track to any Metal2 track
            Coord stretch = 8 * frame.site;
            for (Coord x = frame.site / 2; x + frame.site / 2 <= width; x += frame.site)
                if (x >= stub.bar_x0 - stretch && x <= stub.bar_x1 + stretch && std::none_of(stub.landings.begin(), stub.landings.end(), [&](const Landing& l) { return l.x == x; }))
                    stub.landings.push_back({x, stub.landings.empty() ? frame.row(stub.row).gate_track : stub.landings.front().y});
        }
        by_net[terminal.net].push_back(stub);
    }
    for (const auto& pin : pins) by_net[pin.net].push_back({pin.net, "pin", {}, true, false, false, "", 0, 0});

    // a net already whole in Metal1 needs nothing; its rail anchors serve as one terminal
    std::vector<Stub> stubs;
    std::vector<std::string> nets;
    for (const auto& [net, list] : by_net) {
        std::vector<Stub> kept, anchors;
        for (const auto& stub : list) (stub.anchor ? anchors : kept).push_back(stub);
        if (!anchors.empty()) {
            if (kept.empty()) continue;
            Stub anchor = anchors.front();
            for (std::size_t i = 1; i < anchors.size(); ++i)
                for (const auto& landing : anchors[i].landings)
                    if (landing.y == anchor.landings.front().y) anchor.landings.push_back(landing);
            kept.push_back(anchor);
        }
        if (kept.size() < 2 && fixed_track(net, frame) < 0)
            throw RouteError(fmt::format("{}: net {} has one terminal only ({})", cell_name, net, kept.front().owner));
        nets.push_back(net);
        stubs.insert(stubs.end(), kept.begin(), kept.end());
    }

    z3::context context;
    z3::optimize solver(context);
    z3::params params(context);
    params.set("rlimit", options.rlimit);
    solver.set(params);
    auto value = [&](Coord nm) { return context.int_val(static_cast<int64_t>(nm / grid)); };

    // trunk track and extent of each net
    std::map<std::string, z3::expr> track, low, high;
    for (const auto& net : nets) {
        int fixed = fixed_track(net, frame);
        z3::expr t = fixed >= 0 ? context.int_val(fixed) : context.int_const(("track_" + net).c_str());
        if (fixed < 0) solver.add(t >= first_track && t <= last_track);
        track.emplace(net, t);
        z3::expr lo = fixed >= 0 ? value(0) : context.int_const(("low_" + net).c_str());
        z3::expr hi = fixed >= 0 ? value(width) : context.int_const(("high_" + net).c_str());
        if (fixed < 0) {
            solver.add(lo >= value(edge) && hi <= value(width - edge));
            solver.add(hi - lo >= value(snap_up(static_cast<Coord>(std::ceil(rules.um("Mn.d") * 1e6 / frame.bias_width)), grid)));
        }
        low.emplace(net, lo);
        high.emplace(net, hi);
    }

    // stub geometry
    std::vector<z3::expr> xs, y0s, y1s;
    std::vector<z3::expr> ups;
    std::vector<int> choice_count;
    std::vector<z3::expr> choices;
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        const Stub& stub = stubs[k];
        z3::expr ty = track.at(stub.net) * value(frame.track_pitch);
        if (stub.pin) {
            z3::expr column = context.int_const(fmt::format("column_{}", stub.net).c_str());
            int columns     = static_cast<int>(width / frame.site);
            solver.add(column >= 0 && column < columns);
            z3::expr px = column * value(frame.site) + value(frame.site / 2);
            xs.push_back(px);
            y0s.push_back(ty - value(pin_length / 2));
            y1s.push_back(ty + value(pin_length / 2));
            ups.push_back(context.bool_const(fmt::format("up_{}", stub.net).c_str()));
            choices.push_back(column);
            continue;
        }
        z3::expr pick = context.int_const(fmt::format("pick_{}", k).c_str());
        solver.add(pick >= 0 && pick < static_cast<int>(stub.landings.size()));
        z3::expr px = value(stub.landings.back().x);
        for (int i = static_cast<int>(stub.landings.size()) - 2; i >= 0; --i)
            px = z3::ite(pick == i, value(stub.landings[i].x), px);
        Coord vy = stub.landings.front().y;
        z3::expr lo = z3::ite(ty < value(vy), ty, value(vy)) - value(reach);
        z3::expr hi = z3::ite(ty > value(vy), ty, value(vy)) + value(reach);
        z3::expr need = z3::ite(hi - lo < value(min_length), value(min_length) - (hi - lo), context.int_val(0));
        z3::expr half = need / 2;
        xs.push_back(px);
        y0s.push_back(lo - half);
        y1s.push_back(hi + (need - half));
        ups.push_back(context.bool_val(true));
        choices.push_back(pick);
    }

    // rail bands and trunk extent
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        solver.add(y0s[k] >= value(frame.band_low) && y1s[k] <= value(frame.band_vdd0));
        const std::string& net = stubs[k].net;
        if (fixed_track(net, frame) < 0) {
            solver.add(low.at(net) <= xs[k] - value(reach));
            solver.add(high.at(net) >= xs[k] + value(reach));
        }
    }

    // Metal2 spacing between stubs, and the free track above or below each pin
    Coord pitch_x = m2_width + m2_space;
    auto far_apart = [&](const Stub& a, const Stub& b) {
        if (a.pin || b.pin) return false;
        for (const auto& la : a.landings)
            for (const auto& lb : b.landings)
                if (std::llabs(la.x - lb.x) < pitch_x) return false;
        return true;
    };
    for (std::size_t i = 0; i < stubs.size(); ++i)
        for (std::size_t j = i + 1; j < stubs.size(); ++j) {
            if (far_apart(stubs[i], stubs[j])) continue;
            z3::expr clear = (xs[i] - xs[j] >= value(pitch_x)) || (xs[j] - xs[i] >= value(pitch_x)) ||
                             (y0s[j] >= y1s[i] + value(m2_space)) || (y0s[i] >= y1s[j] + value(m2_space));
            if (stubs[i].net == stubs[j].net) clear = clear || (xs[i] == xs[j]);
            solver.add(clear);
            for (auto [p, q] : {std::pair<std::size_t, std::size_t>{i, j}, {j, i}}) {
                if (!stubs[p].pin) continue;
                solver.add((xs[p] - xs[q] >= value(pitch_x)) || (xs[q] - xs[p] >= value(pitch_x)) ||
                           (ups[p] && y1s[q] + value(m2_space) <= y0s[p]) ||
                           (!ups[p] && y0s[q] >= y1s[p] + value(m2_space)));
            }
        }

    // stretched gate bars on one track keep Metal1 spacing
    std::vector<z3::expr> bar0s, bar1s;
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        bar0s.push_back(z3::ite(xs[k] - value(reach) < value(stubs[k].bar_x0), xs[k] - value(reach), value(stubs[k].bar_x0)));
        bar1s.push_back(z3::ite(xs[k] + value(reach) > value(stubs[k].bar_x1), xs[k] + value(reach), value(stubs[k].bar_x1)));
    }
    Coord m1_space = rules.nm("M1.b");
    for (std::size_t i = 0; i < stubs.size(); ++i)
        for (std::size_t j = i + 1; j < stubs.size(); ++j) {
            if (!stubs[i].gate || !stubs[j].gate || stubs[i].row != stubs[j].row || stubs[i].net == stubs[j].net) continue;
            solver.add(bar0s[j] >= bar1s[i] + value(m1_space) || bar0s[i] >= bar1s[j] + value(m1_space));
        }

    Coord bar_half = rules.nm("V1.a") / 2 + rules.nm("V1.c");
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        if (!stubs[k].gate) continue;
        Coord ty = stubs[k].landings.front().y;
        for (const auto& block : blocks) {
            if (block.y0 >= ty + bar_half + m1_space || block.y1 <= ty - bar_half - m1_space) continue;
            solver.add(bar0s[k] >= value(block.x1 + m1_space) || bar1s[k] <= value(block.x0 - m1_space));
        }
    }

    // Metal3 trunks that share a track
    for (std::size_t i = 0; i < nets.size(); ++i)
        for (std::size_t j = i + 1; j < nets.size(); ++j) {
            const auto &a = nets[i], &b = nets[j];
            if (fixed_track(a, frame) >= 0 && fixed_track(b, frame) >= 0) continue;
            solver.add(track.at(a) != track.at(b) || low.at(b) >= high.at(a) + value(m2_space) ||
                       low.at(a) >= high.at(b) + value(m2_space));
        }

    // wirelength
    z3::expr cost = context.int_val(0);
    for (const auto& net : nets)
        if (fixed_track(net, frame) < 0) cost = cost + (high.at(net) - low.at(net));
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        cost = cost + (y1s[k] - y0s[k]);
        if (stubs[k].gate) cost = cost + (bar1s[k] - bar0s[k]);
    }
    solver.minimize(cost);

    z3::check_result result = solver.check();
    auto statistics         = solver.statistics();
    Routing routing;
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            routing.rlimit_used = statistics.is_uint(i) ? statistics.uint_value(i)
                                                        : static_cast<unsigned long long>(statistics.double_value(i));
    if (result == z3::unsat) throw RouteError(fmt::format("{}: routing is unsat", cell_name));
    if (result == z3::unknown)
        throw RouteError(fmt::format("{}: routing undecided ({}) after rlimit {}", cell_name, Z3_optimize_get_reason_unknown(context, solver),
                                     options.rlimit));

    // draw
    z3::model model = solver.get_model();
    auto read = [&](const z3::expr& e) { return model.eval(e, true).get_numeral_int64() * grid; };
    Coord half_m2 = m2_width / 2, half_v1 = via1 / 2, half_v2 = via2 / 2, half_m3 = frame.bias_width / 2;
    for (const auto& net : nets) {
        int t = static_cast<int>(model.eval(track.at(net), true).get_numeral_int64());
        routing.track[net] = t;
        if (fixed_track(net, frame) >= 0) continue;
        Coord ty = frame.track(t);
        cell.add("Metal3.drawing", {read(low.at(net)), ty - half_m3, read(high.at(net)), ty + half_m3}, net);
    }
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        const Stub& stub = stubs[k];
        Coord x = read(xs[k]), y0 = read(y0s[k]), y1 = read(y1s[k]);
        Coord ty = frame.track(routing.track.at(stub.net));
        Rect m2{x - half_m2, y0, x + half_m2, y1};
        cell.add("Metal2.drawing", m2, stub.net);
        cell.add("Via2.drawing", {x - half_v2, ty - half_v2, x + half_v2, ty + half_v2}, stub.net);
        if (stub.pin) {
            routing.pin_column[stub.net] = static_cast<int>((x - frame.site / 2) / frame.site);
            std::string direction;
            for (const auto& pin : pins)
                if (pin.net == stub.net) direction = pin.direction;
            cell.pins.push_back({stub.net, "Metal2", {m2}, direction, "SIGNAL"});
            cell.labels.push_back({"Metal2.text", x, ty, stub.net});
            continue;
        }
        Coord vy = stub.landings.front().y;
        if (stub.gate) {
            Coord bar_half = rules.nm("V1.a") / 2 + rules.nm("V1.c");
            Coord b0 = read(bar0s[k]), b1 = read(bar1s[k]);
            if (b0 < stub.bar_x0 || b1 > stub.bar_x1) cell.add("Metal1.drawing", {b0, vy - bar_half, b1, vy + bar_half}, stub.net);
        }
        cell.add("Via1.drawing", {x - half_v1, vy - half_v1, x + half_v1, vy + half_v1}, stub.net);
    }
    routing.wirelength = read(cost);
    return routing;
}

}  // namespace efsteer
