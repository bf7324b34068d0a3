// ---------------------------------------------------------------------------
// route.cpp: z3 track assignment inside a cell
// ---------------------------------------------------------------------------
#include "route/route.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <optional>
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

namespace {

// LEAST holds a lower bound of each net's length, from the net routed alone.
Routing solve(const std::string& cell_name, const std::vector<Terminal>& all_terminals, const std::vector<PinRequest>& pins,
              const std::vector<Rect>& blocks, Coord width, const Rules& rules, const Template& frame,
              const RouteOptions& options, CellLayout& cell, const std::vector<std::vector<std::string>>& apart,
              const std::map<std::string, Coord>& least) {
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
    // Tracks and landings are chosen by one Boolean each: z3 searches these far faster than integers
    // compared for equality.
    std::map<std::string, std::vector<std::pair<int, z3::expr>>> on_track;
    std::map<std::string, z3::expr> track, low, high, on_bias;
    auto exactly_one = [&](const z3::expr_vector& flags) { return z3::mk_or(flags) && z3::atmost(flags, 1); };
    auto choose = [&](const std::vector<z3::expr>& flags, const std::vector<int64_t>& values) {
        z3::expr chosen = context.int_val(values.back());
        for (int i = static_cast<int>(flags.size()) - 2; i >= 0; --i) chosen = z3::ite(flags[i], context.int_val(values[i]), chosen);
        return chosen;
    };
    auto by_track = [&](const std::string& net, const std::function<int64_t(int)>& value_at) {
        std::vector<z3::expr> flags;
        std::vector<int64_t> values;
        for (const auto& [k, flag] : on_track.at(net)) {
            flags.push_back(flag);
            values.push_back(value_at(k));
        }
        return choose(flags, values);
    };
    for (const auto& net : nets) {
        int fixed = frame.bias_track(net);
        std::vector<int> candidates = trunk_tracks;
        if (fixed >= 0) candidates.push_back(fixed);
        z3::expr_vector flags(context);
        for (int k : candidates) {
            z3::expr flag = context.bool_const(fmt::format("track_{}_{}", net, k).c_str());
            flags.push_back(flag);
            on_track[net].push_back({k, flag});
        }
        z3::expr lo  = context.int_const(("low_" + net).c_str());
        z3::expr hi  = context.int_const(("high_" + net).c_str());
        z3::expr own = fixed >= 0 ? flags.back() : context.bool_val(false);
        require(exactly_one(flags), "track range of " + net);
        require(lo >= value(edge) && hi <= value(width - edge), "trunk inside the cell: " + net);
        require(own || hi - lo >= value(trunk_min), "trunk area: " + net);
        track.emplace(net, by_track(net, [](int k) { return k; }));
        low.emplace(net, lo);
        high.emplace(net, hi);
        on_bias.emplace(net, own);
    }
    auto same_track = [&](const std::string& a, const std::string& b, int within) {
        z3::expr_vector both(context);
        for (const auto& [ka, flag_a] : on_track.at(a))
            for (const auto& [kb, flag_b] : on_track.at(b))
                if (std::abs(ka - kb) < within) both.push_back(flag_a && flag_b);
        return both.empty() ? context.bool_val(false) : z3::mk_or(both);
    };

    // ---- stub geometry; a riser exists only when its net leaves the bias track
    Coord g_pitch = frame.track_pitch / grid, g_reach = reach / grid, g_min = min_length / grid;
    auto stub_span = [&](int k, Coord landing_y, bool top) -> int64_t {
        Coord ty = k * g_pitch, vy = landing_y / grid;
        Coord lo = std::min(ty, vy) - g_reach, hi = std::max(ty, vy) + g_reach;
        Coord need = std::max<Coord>(0, g_min - (hi - lo)), half = need / 2;
        return top ? hi + need - half : lo - half;
    };
    std::vector<z3::expr> xs, y0s, y1s, ups, choices, active;
    std::vector<std::vector<z3::expr>> picks_of(stubs.size());
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        const Stub& stub = stubs[k];
        active.push_back(stub.riser ? !on_bias.at(stub.net) : context.bool_val(true));
        if (stub.pin) {
            z3::expr column = context.int_const(fmt::format("column_{}", stub.net).c_str());
            int columns     = static_cast<int>(width / frame.site);
            require(column >= 0 && column < columns, "pin column: " + stub.net);
            xs.push_back(column * value(frame.site) + value(frame.site / 2));
            y0s.push_back(by_track(stub.net, [&](int t) { return t * g_pitch - pin_length / 2 / grid; }));
            y1s.push_back(by_track(stub.net, [&](int t) { return t * g_pitch + pin_length / 2 / grid; }));
            ups.push_back(context.bool_const(fmt::format("up_{}", stub.net).c_str()));
            choices.push_back(column);
            continue;
        }
        z3::expr_vector flags(context);
        std::vector<z3::expr> picks;
        std::vector<int64_t> landing_x, index;
        for (std::size_t i = 0; i < stub.landings.size(); ++i) {
            picks.push_back(context.bool_const(fmt::format("pick_{}_{}", k, i).c_str()));
            flags.push_back(picks.back());
            landing_x.push_back(stub.landings[i].x / grid);
            index.push_back(static_cast<int64_t>(i));
        }
        require(exactly_one(flags), "landing of " + stub.owner);

        // the span in y follows the trunk's track, and the landing's height where landings differ
        std::vector<Coord> heights;
        for (const auto& landing : stub.landings)
            if (std::find(heights.begin(), heights.end(), landing.y) == heights.end()) heights.push_back(landing.y);
        auto span = [&](bool top) {
            z3::expr chosen = by_track(stub.net, [&](int t) { return stub_span(t, heights.back(), top); });
            for (int h = static_cast<int>(heights.size()) - 2; h >= 0; --h) {
                z3::expr_vector at_height(context);
                for (std::size_t i = 0; i < stub.landings.size(); ++i)
                    if (stub.landings[i].y == heights[h]) at_height.push_back(picks[i]);
                chosen = z3::ite(z3::mk_or(at_height), by_track(stub.net, [&](int t) { return stub_span(t, heights[h], top); }),
                                 chosen);
            }
            return chosen;
        };
        picks_of[k] = picks;
        xs.push_back(choose(picks, landing_x));
        y0s.push_back(span(false));
        y1s.push_back(span(true));
        ups.push_back(context.bool_val(true));
        choices.push_back(choose(picks, index));
    }

    // ---- rail bands and trunk reach
    // Wherever a stub's extent is fixed by its landing and its net's track, a clash is ruled out as a
    // clause over those choices, with no arithmetic left for z3.
    Coord g_band_low = frame.band_low / grid, g_band_vdd0 = frame.band_vdd0 / grid;
    Coord g_m2_space = m2_space / grid, g_m1_space = m1_space / grid;
    auto live = [&](std::size_t k, int t) { return !(stubs[k].riser && t == frame.bias_track(stubs[k].net)); };
    auto pin_span = [&](int t, bool top) { return t * g_pitch + (top ? 1 : -1) * (pin_length / 2 / grid); };
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        const Stub& stub  = stubs[k];
        std::string owner = fmt::format("{} of {}", stub.net, stub.owner);
        z3::expr_vector banned(context);
        for (const auto& [t, flag] : on_track.at(stub.net)) {
            if (!live(k, t)) continue;
            if (stub.pin) {
                if (pin_span(t, false) < g_band_low || pin_span(t, true) > g_band_vdd0) banned.push_back(!flag);
                continue;
            }
            for (std::size_t a = 0; a < stub.landings.size(); ++a)
                if (stub_span(t, stub.landings[a].y, false) < g_band_low || stub_span(t, stub.landings[a].y, true) > g_band_vdd0)
                    banned.push_back(!(picks_of[k][a] && flag));
        }
        if (!banned.empty()) require(z3::mk_and(banned), "rail bands: " + owner);

        const std::string& net = stub.net;
        z3::expr reached = low.at(net) <= xs[k] - value(reach) && high.at(net) >= xs[k] + value(reach);
        if (!stub.pin) {
            z3::expr_vector each(context);
            for (std::size_t a = 0; a < stub.landings.size(); ++a)
                each.push_back(z3::implies(picks_of[k][a], low.at(net) <= value(stub.landings[a].x - reach) &&
                                                               high.at(net) >= value(stub.landings[a].x + reach)));
            reached = z3::mk_and(each);
        }
        require(z3::implies(active[k] && !on_bias.at(net), reached), "trunk reach: " + owner);
    }

    // Clauses that bar each choice of landings and tracks whose spans in y CLASH, for stubs closer than REACH_X.
    using Clash = std::function<bool(Coord y0_a, Coord y1_a, Coord y0_b, Coord y1_b)>;
    auto barred = [&](std::size_t i, std::size_t j, Coord reach_x, const Clash& clash) {
        z3::expr_vector banned(context);
        const Stub &p = stubs[i], &q = stubs[j];
        for (std::size_t a = 0; a < p.landings.size(); ++a)
            for (std::size_t b = 0; b < q.landings.size(); ++b) {
                if (std::llabs(p.landings[a].x - q.landings[b].x) >= reach_x) continue;
                for (const auto& [ti, fi] : on_track.at(p.net))
                    for (const auto& [tj, fj] : on_track.at(q.net)) {
                        if (!live(i, ti) || !live(j, tj) || (p.net == q.net && ti != tj)) continue;
                        Coord y = p.landings[a].y, z = q.landings[b].y;
                        if (clash(stub_span(ti, y, false), stub_span(ti, y, true), stub_span(tj, z, false), stub_span(tj, z, true)))
                            banned.push_back(!(picks_of[i][a] && picks_of[j][b] && fi && fj));
                    }
            }
        return banned;
    };

    // ---- Metal2 spacing between stubs, and the free track above or below each pin
    for (std::size_t i = 0; i < stubs.size(); ++i)
        for (std::size_t j = i + 1; j < stubs.size(); ++j) {
            std::string label = fmt::format("Metal2 spacing: {} of {} and {} of {}", stubs[i].net, stubs[i].owner,
                                            stubs[j].net, stubs[j].owner);
            bool same_net = stubs[i].net == stubs[j].net;
            if (!stubs[i].pin && !stubs[j].pin) {
                // stubs of one net that overlap in height are bridged when drawn
                auto banned = barred(i, j, pitch_x, [&](Coord y0_a, Coord y1_a, Coord y0_b, Coord y1_b) {
                    bool clear = y0_b >= y1_a + g_m2_space || y0_a >= y1_b + g_m2_space;
                    return !clear && !(same_net && y0_b <= y1_a && y0_a <= y1_b);
                });
                if (!banned.empty()) require(z3::mk_and(banned), label);
                continue;
            }
            z3::expr clear = (xs[i] - xs[j] >= value(pitch_x)) || (xs[j] - xs[i] >= value(pitch_x)) ||
                             (y0s[j] >= y1s[i] + value(m2_space)) || (y0s[i] >= y1s[j] + value(m2_space));
            if (same_net) clear = clear || (y0s[j] <= y1s[i] && y0s[i] <= y1s[j]);
            require(z3::implies(active[i] && active[j], clear), label);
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
    auto bar_of = [&](std::size_t k, std::size_t a) {
        Coord x = stubs[k].landings[a].x;
        return std::pair<Coord, Coord>{std::min(x - reach, stubs[k].bar_x0), std::max(x + reach, stubs[k].bar_x1)};
    };
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        if (stubs[k].pin) {
            bar0s.push_back(z3::ite(xs[k] - value(reach) < value(stubs[k].bar_x0), xs[k] - value(reach), value(stubs[k].bar_x0)));
            bar1s.push_back(z3::ite(xs[k] + value(reach) > value(stubs[k].bar_x1), xs[k] + value(reach), value(stubs[k].bar_x1)));
            continue;
        }
        std::vector<int64_t> left, right;
        for (std::size_t a = 0; a < stubs[k].landings.size(); ++a) {
            left.push_back(bar_of(k, a).first / grid);
            right.push_back(bar_of(k, a).second / grid);
        }
        bar0s.push_back(choose(picks_of[k], left));
        bar1s.push_back(choose(picks_of[k], right));
    }
    for (std::size_t i = 0; i < stubs.size(); ++i)
        for (std::size_t j = i + 1; j < stubs.size(); ++j) {
            if (!stubs[i].gate || !stubs[j].gate || stubs[i].row != stubs[j].row) continue;

            // bars of one net either keep M1.b or overlap, where a shared via joins them
            bool same_net = stubs[i].net == stubs[j].net;
            z3::expr_vector banned(context);
            for (std::size_t a = 0; a < stubs[i].landings.size(); ++a)
                for (std::size_t b = 0; b < stubs[j].landings.size(); ++b) {
                    auto [a0, a1] = bar_of(i, a);
                    auto [b0, b1] = bar_of(j, b);
                    bool clear = b0 / grid >= a1 / grid + g_m1_space || a0 / grid >= b1 / grid + g_m1_space;
                    if (!clear && !(same_net && b0 <= a1 && a0 <= b1)) banned.push_back(!(picks_of[i][a] && picks_of[j][b]));
                }
            if (!banned.empty())
                require(z3::mk_and(banned), fmt::format("gate bars: {} of {} and {} of {}", stubs[i].net, stubs[i].owner,
                                                        stubs[j].net, stubs[j].owner));
        }
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        if (!stubs[k].gate) continue;
        Coord ty = stubs[k].landings.front().y;
        z3::expr_vector banned(context);
        for (const auto& block : blocks) {
            if (block.y0 >= ty + bar_half + m1_space || block.y1 <= ty - bar_half - m1_space) continue;
            for (std::size_t a = 0; a < stubs[k].landings.size(); ++a) {
                auto [b0, b1] = bar_of(k, a);
                if (!(b0 / grid >= (block.x1 + m1_space) / grid || b1 / grid <= (block.x0 - m1_space) / grid))
                    banned.push_back(!picks_of[k][a]);
            }
        }
        if (!banned.empty()) require(z3::mk_and(banned), "gate bar against a resistor head: " + stubs[k].owner);
    }

    // ---- Metal3 trunks that share a track
    for (std::size_t i = 0; i < nets.size(); ++i)
        for (std::size_t j = i + 1; j < nets.size(); ++j) {
            const auto &a = nets[i], &b = nets[j];
            require(on_bias.at(a) || on_bias.at(b) || !same_track(a, b, 1) ||
                        low.at(b) >= high.at(a) + value(m2_space) || low.at(a) >= high.at(b) + value(m2_space),
                    fmt::format("trunks of {} and {}", a, b));
        }

    // ---- apart groups: a free track between the two nets where they run side by side
    Coord apart_x = options.apart_tracks * frame.site;
    for (const auto& group : apart) {
        if (group.size() != 2) throw RouteError(fmt::format("{}: an apart group must name two nets", cell_name));
        const std::string &a = group[0], &b = group[1];
        std::string name = fmt::format("apart {} {}", a, b);
        if (track.count(a) && track.count(b)) {
            auto span_low  = [&](const std::string& net) { return z3::ite(on_bias.at(net), context.int_val(0), low.at(net)); };
            auto span_high = [&](const std::string& net) { return z3::ite(on_bias.at(net), value(width), high.at(net)); };
            z3::expr side_by_side = span_low(a) < span_high(b) && span_low(b) < span_high(a);
            require(z3::implies(side_by_side, !same_track(a, b, options.apart_tracks)), name + ": trunks");
        }
        for (std::size_t i = 0; i < stubs.size(); ++i)
            for (std::size_t j = i + 1; j < stubs.size(); ++j) {
                bool pair = (stubs[i].net == a && stubs[j].net == b) || (stubs[i].net == b && stubs[j].net == a);
                if (!pair) continue;
                std::string label = fmt::format("{}: Metal2 of {} of {} and {} of {}", name, stubs[i].net, stubs[i].owner,
                                                stubs[j].net, stubs[j].owner);
                if (!stubs[i].pin && !stubs[j].pin) {
                    auto banned = barred(i, j, apart_x, [](Coord y0_a, Coord y1_a, Coord y0_b, Coord y1_b) {
                        return y0_b < y1_a && y0_a < y1_b;
                    });
                    if (!banned.empty()) require(z3::mk_and(banned), label);
                    continue;
                }
                z3::expr clear = (xs[i] - xs[j] >= value(apart_x)) || (xs[j] - xs[i] >= value(apart_x)) ||
                                 (y0s[j] >= y1s[i]) || (y0s[i] >= y1s[j]);
                require(z3::implies(active[i] && active[j], clear), label);
            }
    }

    // ---- wirelength, each net no shorter than when routed alone
    std::map<std::string, z3::expr> net_cost;
    for (const auto& net : nets) net_cost.emplace(net, z3::ite(on_bias.at(net), context.int_val(0), high.at(net) - low.at(net)));
    for (std::size_t k = 0; k < stubs.size(); ++k) {
        z3::expr& sum = net_cost.at(stubs[k].net);
        sum = sum + z3::ite(active[k], y1s[k] - y0s[k], context.int_val(0));
        if (stubs[k].gate) sum = sum + (bar1s[k] - bar0s[k]);
    }
    z3::expr cost = context.int_val(0);
    int64_t bound_sum = 0;
    for (const auto& [net, sum] : net_cost) {
        cost = cost + sum;
        auto bound = least.find(net);
        if (bound == least.end()) continue;
        solver.add(sum >= value(bound->second));
        bound_sum += bound->second / grid;
    }

    // ---- search: the summed length is bisected between a proven bound and the best routing found
    // An exact least length can cost z3 several times the count of a routing within a few percent of it,
    // so the cell stops at options.gap_percent. A net routed alone has no bound yet and is solved exactly.
    unsigned long long used = 0;
    auto check = [&]() {
        if (used >= options.rlimit) return z3::unknown;
        limit_count(context, solver, static_cast<unsigned>(options.rlimit - used));
        z3::check_result found = solver.check();
        used = count_used(solver);
        return found;
    };
    z3::check_result result = check();
    std::optional<z3::model> best;
    if (result == z3::sat) {
        best          = solver.get_model();
        int64_t upper = best->eval(cost, true).get_numeral_int64(), lower = bound_sum - 1;
        auto within   = [&] { return upper - lower <= std::max<int64_t>(1, least.empty() ? 0 : lower * options.gap_percent / 100); };
        while (!within()) {
            int64_t middle = lower + (upper - lower) / 2;
            solver.push();
            solver.add(cost <= context.int_val(middle));
            z3::check_result step = check();
            if (step == z3::sat) best = solver.get_model();
            solver.pop();
            if (step == z3::unknown) {
                result = step;
                break;
            }
            if (step == z3::sat) upper = best->eval(cost, true).get_numeral_int64();
            else lower = middle;
            solver.add(cost <= context.int_val(upper) && cost > context.int_val(lower));
        }
    }
    Routing routing;
    routing.rlimit_used = used;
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
            std::vector<std::string> labels;
            for (unsigned i = 0; i < core.size(); ++i) labels.push_back(required.at(std::stoul(core[i].to_string().substr(1))).second);

            // apart groups first, so that a long core still names them
            std::stable_partition(labels.begin(), labels.end(), [](const std::string& label) { return label.rfind("apart ", 0) == 0; });
            for (std::size_t i = 0; i < labels.size() && i < 12; ++i) clash += "\n  " + labels[i];
        }
        throw RouteError(fmt::format("{}: routing is unsat, with at most {} landings a stub and bars stretched "
                                     "{} sites at most{}",
                                     cell_name, landing_limit, options.stretch_sites, clash));
    }
    if (result == z3::unknown)
        throw RouteError(fmt::format("{}: routing undecided ({}) after rlimit {}", cell_name,
                                     Z3_optimize_get_reason_unknown(context, solver), options.rlimit));

    // ---- draw
    z3::model model = *best;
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

}  // namespace

Routing route(const std::string& cell_name, const std::vector<Terminal>& all_terminals, const std::vector<PinRequest>& pins,
              const std::vector<Rect>& blocks, Coord width, const Rules& rules, const Template& frame,
              const RouteOptions& options, CellLayout& cell, const std::vector<std::vector<std::string>>& apart) {
    // Each net is first routed alone. Its length there bounds it in the whole cell, which spares z3
    // most of the search that proves the least summed length.
    std::map<std::string, std::vector<Terminal>> by_net;
    std::map<std::string, std::vector<PinRequest>> pins_of;
    for (const auto& terminal : all_terminals) by_net[terminal.net].push_back(terminal);
    for (const auto& pin : pins) {
        by_net[pin.net];
        pins_of[pin.net].push_back(pin);
    }
    std::map<std::string, Coord> least;
    RouteOptions remaining = options;
    for (const auto& [net, terminals] : by_net) {
        CellLayout alone;
        Routing routing = solve(cell_name, terminals, pins_of[net], blocks, width, rules, frame, remaining, alone, {}, {});
        least[net] = routing.wirelength;
        remaining.rlimit -= static_cast<unsigned>(std::min<unsigned long long>(routing.rlimit_used, remaining.rlimit));
    }

    Routing routing = solve(cell_name, all_terminals, pins, blocks, width, rules, frame, remaining, cell, apart, least);
    routing.rlimit_used += options.rlimit - remaining.rlimit;
    return routing;
}

}  // namespace efsteer
