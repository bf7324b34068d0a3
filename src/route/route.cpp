// ---------------------------------------------------------------------------
// route.cpp: z3 track assignment inside a cell
// ---------------------------------------------------------------------------
#include "route/route.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <set>

#include <fmt/format.h>
#include <z3++.h>

#include "place/count.hpp"

namespace efsteer {

namespace {

struct Stub {
    std::string net;
    std::string owner;
    std::vector<Landing> landings;  // empty for a pin
    bool pin    = false;
    bool anchor = false;
    bool gate   = false;
    bool riser  = false;            // from a bias track down or up to the net's own trunk
    std::string row;
    Coord bar_x0 = 0, bar_x1 = 0;
    bool bridged = false;
};

// At most LIMIT landings, spread evenly over the sorted list, to keep the problem small.
std::vector<Landing> thin(std::vector<Landing> landings, std::size_t limit) {
    std::sort(landings.begin(), landings.end(), [](const Landing& a, const Landing& b) { return a.x < b.x; });
    if (landings.size() <= limit) return landings;
    std::vector<Landing> kept;
    for (std::size_t i = 0; i < limit; ++i) kept.push_back(landings[i * (landings.size() - 1) / (limit - 1)]);
    return kept;
}

// The LIMIT landings nearest to X.
std::vector<Landing> nearest(std::vector<Landing> landings, Coord x, std::size_t limit) {
    std::sort(landings.begin(), landings.end(),
              [x](const Landing& a, const Landing& b) { return std::llabs(a.x - x) < std::llabs(b.x - x); });
    if (landings.size() > limit) landings.resize(limit);
    return landings;
}

}  // namespace

std::vector<Terminal> join_terminals(const std::vector<Terminal>& terminals) {
    std::vector<Terminal> joined;
    for (const auto& terminal : terminals) {
        bool merged = false;
        for (auto& other : joined) {
            if (other.net != terminal.net || other.anchor != terminal.anchor) continue;
            if (other.landings.empty() || terminal.landings.empty()) continue;
            bool touch = std::any_of(other.landings.begin(), other.landings.end(), [&](const Landing& a) {
                return std::any_of(terminal.landings.begin(), terminal.landings.end(),
                                   [&](const Landing& b) { return a.x == b.x && a.y == b.y; });
            });
            // rail anchors are joined by the rail itself
            if (touch || other.anchor) {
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
              const std::vector<Rect>& blocks, Coord width, const Rules& rules, const Template& frame,
              const RouteOptions& options, CellLayout& cell) {
    Coord grid       = rules.grid();
    Coord m1_space   = rules.nm("M1.b");
    Coord m2_width   = rules.nm("Mn.a");
    Coord m2_space   = rules.nm("Mn.b");
    Coord via1       = rules.nm("V1.a");
    Coord via2       = rules.nm("Vn.a");
    Coord reach      = std::max(via1, via2) / 2 + std::max(rules.nm("V1.c1"), rules.nm("Vn.c1"));
    Coord min_length = area_length(rules, "Mn.d", m2_width, grid);
    Coord trunk_min  = area_length(rules, "Mn.d", frame.bias_width, grid);
    Coord bar_half   = rules.nm("V1.a") / 2 + rules.nm("V1.c");
    Coord pin_length = frame.pin_length;
    Coord edge       = snap_up((m2_space + 1) / 2, grid);
    Coord pitch_x    = m2_width + m2_space;
    std::vector<int> trunk_tracks = frame.trunk_tracks();
    std::size_t landing_limit     = options.landing_cap;
    if (trunk_tracks.empty()) throw RouteError(fmt::format("{}: the template leaves no Metal3 track for a trunk", cell_name));

    // ---- stubs of every net
    std::vector<Terminal> terminals = join_terminals(all_terminals);
    std::map<std::string, std::vector<Stub>> by_net;
    for (const auto& terminal : terminals) {
        if (terminal.landings.empty())
            throw RouteError(fmt::format("{}: terminal of {} on {} has no landing", cell_name, terminal.net, terminal.owner));
        Stub stub{terminal.net, terminal.owner, terminal.landings, false, terminal.anchor, terminal.gate, false,
                  terminal.row, terminal.bar_x0, terminal.bar_x1, terminal.bridged};
        if (stub.gate) {
            // the bar may be stretched along its track to a nearby Metal2 track
            Coord stretch = options.stretch_sites * frame.site, y = stub.landings.front().y;
            std::vector<Landing> beyond;
            for (Coord x = frame.site / 2; x + frame.site / 2 <= width; x += frame.site)
                if ((x >= stub.bar_x0 - stretch && x < stub.bar_x0) || (x > stub.bar_x1 && x <= stub.bar_x1 + stretch))
                    beyond.push_back({x, y});
            stub.landings = thin(stub.landings, landing_limit);
            stub.landings.insert(stub.landings.end(), beyond.begin(), beyond.end());
        }
        by_net[terminal.net].push_back(stub);
    }
    for (const auto& pin : pins) by_net[pin.net].push_back({pin.net, "pin", {}, true, false, false, false, "", 0, 0, false});

    // a net already whole in Metal1 needs nothing; join_terminals made its rail anchors one terminal
    std::vector<Stub> stubs;
    std::vector<std::string> nets;
    for (const auto& [net, list] : by_net) {
        std::vector<Stub> kept, anchors;
        for (const auto& stub : list) (stub.anchor ? anchors : kept).push_back(stub);
        if (!anchors.empty()) {
            if (kept.empty()) continue;
            Stub anchor = anchors.front();
            Coord centre = 0;
            std::size_t count = 0;
            for (const auto& stub : kept)
                for (const auto& landing : stub.landings) {
                    centre += landing.x;
                    ++count;
                }
            if (count) anchor.landings = nearest(anchor.landings, centre / static_cast<Coord>(count), landing_limit);
            kept.push_back(anchor);
        }
        int fixed = frame.bias_track(net);
        if (kept.size() == 1 && fixed < 0 && !kept.front().pin && kept.front().bridged) continue;
        if (kept.size() < 2 && fixed < 0)
            throw RouteError(fmt::format("{}: net {} has one terminal only ({})", cell_name, net, kept.front().owner));
        if (fixed >= 0) {
            // a riser joins a trunk off the bias track to the bias track
            Stub riser{net, "riser", {}, false, false, false, true, "", 0, 0, false};
            Coord first = width, last = 0, reach_x = options.riser_sites * frame.site;
            for (const auto& stub : kept)
                for (const auto& landing : stub.landings) {
                    first = std::min(first, landing.x);
                    last  = std::max(last, landing.x);
                }
            for (Coord x = frame.site / 2; x + frame.site / 2 <= width; x += frame.site)
                if (x >= first - reach_x && x <= last + reach_x) riser.landings.push_back({x, frame.track(fixed)});
            riser.landings = thin(riser.landings, 2 * landing_limit);
            kept.push_back(riser);
        }
        nets.push_back(net);
        stubs.insert(stubs.end(), kept.begin(), kept.end());
    }

    z3::context context;
    z3::optimize solver(context);
    limit_count(context, solver, options.rlimit);
    auto value = [&](Coord nm) { return context.int_val(static_cast<int64_t>(nm / grid)); };
    std::vector<std::pair<z3::expr, std::string>> required;
    auto require = [&](const z3::expr& condition, const std::string& label) {
        solver.add(condition);
        required.emplace_back(condition, label);
    };

    // ---- trunk of each net: a Metal3 track, or the net's own bias track
    std::map<std::string, z3::expr> track, low, high, on_bias;
    for (const auto& net : nets) {
        int fixed   = frame.bias_track(net);
        z3::expr t  = context.int_const(("track_" + net).c_str());
        z3::expr lo = context.int_const(("low_" + net).c_str());
        z3::expr hi = context.int_const(("high_" + net).c_str());
        z3::expr own = fixed >= 0 ? (t == fixed) : context.bool_val(false);
        z3::expr free_track = t >= trunk_tracks.front() && t <= trunk_tracks.back();
        for (int k = trunk_tracks.front(); k < trunk_tracks.back(); ++k)
            if (std::find(trunk_tracks.begin(), trunk_tracks.end(), k) == trunk_tracks.end()) free_track = free_track && t != k;
        require(free_track || own, "track range of " + net);
        require(lo >= value(edge) && hi <= value(width - edge), "trunk inside the cell: " + net);
        require(own || hi - lo >= value(trunk_min), "trunk area: " + net);
        track.emplace(net, t);
        low.emplace(net, lo);
        high.emplace(net, hi);
        on_bias.emplace(net, own);
    }

    // ---- stub geometry; a riser exists only when its net leaves the bias track
    std::vector<z3::expr> xs, y0s, y1s, ups, choices, active;
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        const Stub& stub = stubs[k];
        z3::expr ty = track.at(stub.net) * value(frame.track_pitch);
        active.push_back(stub.riser ? !on_bias.at(stub.net) : context.bool_val(true));
        if (stub.pin) {
            z3::expr column = context.int_const(fmt::format("column_{}", stub.net).c_str());
            int columns     = static_cast<int>(width / frame.site);
            require(column >= 0 && column < columns, "pin column: " + stub.net);
            xs.push_back(column * value(frame.site) + value(frame.site / 2));
            y0s.push_back(ty - value(pin_length / 2));
            y1s.push_back(ty + value(pin_length / 2));
            ups.push_back(context.bool_const(fmt::format("up_{}", stub.net).c_str()));
            choices.push_back(column);
            continue;
        }
        z3::expr pick = context.int_const(fmt::format("pick_{}", k).c_str());
        require(pick >= 0 && pick < static_cast<int>(stub.landings.size()), "landing of " + stub.owner);
        z3::expr px = value(stub.landings.back().x);
        z3::expr vy = value(stub.landings.back().y);
        for (int i = static_cast<int>(stub.landings.size()) - 2; i >= 0; --i) {
            px = z3::ite(pick == i, value(stub.landings[i].x), px);
            vy = z3::ite(pick == i, value(stub.landings[i].y), vy);
        }
        z3::expr lo   = z3::ite(ty < vy, ty, vy) - value(reach);
        z3::expr hi   = z3::ite(ty > vy, ty, vy) + value(reach);
        z3::expr need = z3::ite(hi - lo < value(min_length), value(min_length) - (hi - lo), context.int_val(0));
        z3::expr half = need / 2;
        xs.push_back(px);
        y0s.push_back(lo - half);
        y1s.push_back(hi + (need - half));
        ups.push_back(context.bool_val(true));
        choices.push_back(pick);
    }

    // ---- rail bands and trunk reach
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        const std::string& net = stubs[k].net;
        std::string owner      = fmt::format("{} of {}", net, stubs[k].owner);
        require(z3::implies(active[k], y0s[k] >= value(frame.band_low) && y1s[k] <= value(frame.band_vdd0)),
                "rail bands: " + owner);
        require(z3::implies(active[k] && !on_bias.at(net),
                            low.at(net) <= xs[k] - value(reach) && high.at(net) >= xs[k] + value(reach)),
                "trunk reach: " + owner);
    }

    // ---- Metal2 spacing between stubs, and the free track above or below each pin
    auto far_apart = [&](const Stub& a, const Stub& b) {
        if (a.pin || b.pin || a.riser || b.riser) return false;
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
            // stubs of one net that overlap in height are bridged when drawn
            if (stubs[i].net == stubs[j].net) clear = clear || (y0s[j] <= y1s[i] && y0s[i] <= y1s[j]);
            require(z3::implies(active[i] && active[j], clear),
                    fmt::format("Metal2 spacing: {} of {} and {} of {}", stubs[i].net, stubs[i].owner, stubs[j].net,
                                stubs[j].owner));
            for (auto [p, q] : {std::pair<std::size_t, std::size_t>{i, j}, {j, i}}) {
                if (!stubs[p].pin) continue;
                require(z3::implies(active[q], (xs[p] - xs[q] >= value(pitch_x)) || (xs[q] - xs[p] >= value(pitch_x)) ||
                                                   (ups[p] && y1s[q] + value(m2_space) <= y0s[p]) ||
                                                   (!ups[p] && y0s[q] >= y1s[p] + value(m2_space))),
                        fmt::format("free track of pin {} against {} of {}", stubs[p].net, stubs[q].net, stubs[q].owner));
            }
        }

    // ---- stretched gate bars on one track keep Metal1 spacing
    std::vector<z3::expr> bar0s, bar1s;
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        bar0s.push_back(z3::ite(xs[k] - value(reach) < value(stubs[k].bar_x0), xs[k] - value(reach), value(stubs[k].bar_x0)));
        bar1s.push_back(z3::ite(xs[k] + value(reach) > value(stubs[k].bar_x1), xs[k] + value(reach), value(stubs[k].bar_x1)));
    }
    for (std::size_t i = 0; i < stubs.size(); ++i)
        for (std::size_t j = i + 1; j < stubs.size(); ++j) {
            if (!stubs[i].gate || !stubs[j].gate || stubs[i].row != stubs[j].row || stubs[i].net == stubs[j].net) continue;
            require(bar0s[j] >= bar1s[i] + value(m1_space) || bar0s[i] >= bar1s[j] + value(m1_space),
                    fmt::format("gate bars: {} of {} and {} of {}", stubs[i].net, stubs[i].owner, stubs[j].net,
                                stubs[j].owner));
        }
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        if (!stubs[k].gate) continue;
        Coord ty = stubs[k].landings.front().y;
        for (const auto& block : blocks) {
            if (block.y0 >= ty + bar_half + m1_space || block.y1 <= ty - bar_half - m1_space) continue;
            require(bar0s[k] >= value(block.x1 + m1_space) || bar1s[k] <= value(block.x0 - m1_space),
                    "gate bar against a resistor head: " + stubs[k].owner);
        }
    }

    // ---- Metal3 trunks that share a track
    for (std::size_t i = 0; i < nets.size(); ++i)
        for (std::size_t j = i + 1; j < nets.size(); ++j) {
            const auto &a = nets[i], &b = nets[j];
            require(on_bias.at(a) || on_bias.at(b) || track.at(a) != track.at(b) ||
                        low.at(b) >= high.at(a) + value(m2_space) || low.at(a) >= high.at(b) + value(m2_space),
                    fmt::format("trunks of {} and {}", a, b));
        }

    // ---- wirelength
    z3::expr cost = context.int_val(0);
    for (const auto& net : nets) cost = cost + z3::ite(on_bias.at(net), context.int_val(0), high.at(net) - low.at(net));
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        cost = cost + z3::ite(active[k], y1s[k] - y0s[k], context.int_val(0));
        if (stubs[k].gate) cost = cost + (bar1s[k] - bar0s[k]);
    }
    solver.minimize(cost);

    z3::check_result result = solver.check();
    Routing routing;
    routing.rlimit_used = count_used(solver);
    if (result == z3::unsat) {
        // name the constraints that clash, from a core of the same problem
        z3::solver core_solver(context);
        z3::params core_params(context);
        core_params.set("rlimit", options.rlimit);
        core_solver.set(core_params);
        z3::expr_vector assumptions(context);
        for (std::size_t i = 0; i < required.size(); ++i) {
            z3::expr flag = context.bool_const(fmt::format("c{}", i).c_str());
            core_solver.add(z3::implies(flag, required[i].first));
            assumptions.push_back(flag);
        }
        std::string clash;
        if (core_solver.check(assumptions) == z3::unsat) {
            auto core = core_solver.unsat_core();
            for (unsigned i = 0; i < core.size() && i < 12; ++i)
                clash += "\n  " + required.at(std::stoul(core[i].to_string().substr(1))).second;
        }
        throw RouteError(fmt::format("{}: routing is unsat, with at most {} landings a stub and bars stretched "
                                     "{} sites at most{}",
                                     cell_name, landing_limit, options.stretch_sites, clash));
    }
    if (result == z3::unknown)
        throw RouteError(fmt::format("{}: routing undecided ({}) after rlimit {}", cell_name,
                                     Z3_optimize_get_reason_unknown(context, solver), options.rlimit));

    // ---- draw
    z3::model model = solver.get_model();
    auto read    = [&](const z3::expr& e) { return model.eval(e, true).get_numeral_int64() * grid; };
    auto holds   = [&](const z3::expr& e) { return model.eval(e, true).is_true(); };
    Coord half_m2 = m2_width / 2, half_v1 = via1 / 2, half_v2 = via2 / 2, half_m3 = frame.bias_width / 2;
    for (const auto& net : nets) {
        int t = static_cast<int>(model.eval(track.at(net), true).get_numeral_int64());
        routing.track[net] = t;
        if (holds(on_bias.at(net))) continue;
        Coord ty = frame.track(t);
        cell.add("Metal3.drawing", {read(low.at(net)), ty - half_m3, read(high.at(net)), ty + half_m3}, net);
    }
    // a via beside one of its own net on a bridged stub is left out
    std::vector<std::pair<std::string, Landing>> placed;
    Coord via_room = std::max(via1 + rules.nm("V1.b"), via2 + rules.nm("Vn.b"));
    auto add_via = [&](const std::string& layer, const std::string& net, Coord x, Coord y, Coord half) {
        for (const auto& [key, at] : placed)
            if (key == layer + net && at.y == y && std::llabs(at.x - x) < via_room) return;
        placed.push_back({layer + net, {x, y}});
        cell.add(layer, {x - half, y - half, x + half, y + half}, net);
    };
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        const Stub& stub = stubs[k];
        if (!holds(active[k])) continue;
        Coord x = read(xs[k]), y0 = read(y0s[k]), y1 = read(y1s[k]);
        Coord ty = frame.track(routing.track.at(stub.net));
        Rect m2{x - half_m2, y0, x + half_m2, y1};
        cell.add("Metal2.drawing", m2, stub.net);
        add_via("Via2.drawing", stub.net, x, ty, half_v2);
        if (stub.pin) {
            routing.pin_column[stub.net] = static_cast<int>((x - frame.site / 2) / frame.site);
            std::string direction;
            for (const auto& pin : pins)
                if (pin.net == stub.net) direction = pin.direction;
            cell.pins.push_back({stub.net, "Metal2", {m2}, direction, "SIGNAL"});
            cell.labels.push_back({"Metal2.text", x, ty, stub.net});
            continue;
        }
        Coord vy = stub.landings.at(static_cast<std::size_t>(model.eval(choices[k], true).get_numeral_int64())).y;
        if (stub.riser) {
            add_via("Via2.drawing", stub.net, x, vy, half_v2);
            continue;
        }
        if (stub.gate) {
            Coord b0 = read(bar0s[k]), b1 = read(bar1s[k]);
            if (b0 < stub.bar_x0 || b1 > stub.bar_x1) cell.add("Metal1.drawing", {b0, vy - bar_half, b1, vy + bar_half}, stub.net);
        }
        add_via("Via1.drawing", stub.net, x, vy, half_v1);
    }
    for (std::size_t i = 0; i < stubs.size(); ++i)
        for (std::size_t j = i + 1; j < stubs.size(); ++j) {
            if (stubs[i].net != stubs[j].net || !holds(active[i]) || !holds(active[j])) continue;
            Coord xi = read(xs[i]), xj = read(xs[j]);
            Coord low_top = std::max(read(y0s[i]), read(y0s[j])), high_bottom = std::min(read(y1s[i]), read(y1s[j]));
            if (xi == xj || std::llabs(xi - xj) >= pitch_x || low_top > high_bottom) continue;
            cell.add("Metal2.drawing", {std::min(xi, xj) - half_m2, low_top, std::max(xi, xj) + half_m2, high_bottom}, stubs[i].net);
        }
    routing.wirelength = read(cost);
    return routing;
}

}  // namespace efsteer
