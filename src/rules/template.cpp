// ---------------------------------------------------------------------------
// template.cpp: cell frame derived from the deck values
// ---------------------------------------------------------------------------
#include "rules/template.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

namespace efsteer {

const Row& Template::row(const std::string& name) const {
    for (const auto& one : rows)
        if (one.name == name) return one;
    throw KitError(fmt::format("the template has no row {}", name));
}

int Template::bias_track(const std::string& net) const {
    if (net == "VBN") return vbn_track;
    if (net == "VRFP") return vrfp_track;
    return -1;
}

std::vector<int> Template::trunk_tracks() const {
    std::vector<int> found;
    for (int k = 0; k <= tracks; ++k)
        if (k != vbn_track && k != vrfp_track && !in_band(track(k) - bias_width / 2, track(k) + bias_width / 2))
            found.push_back(k);
    return found;
}

bool Template::in_band(Coord y0, Coord y1) const {
    return y0 < band_low || y1 > band_high || (y1 > band_vdd0 && y0 < band_vdd1);
}

Template Template::derive_unchecked(const Rules& rules) {
    Template frame;

    // contact stack
    frame.gate_offset = rules.nm("Cnt.e") + rules.nm("Cnt.a") / 2;
    frame.pad_half    = rules.nm("Cnt.a") / 2 + rules.nm("Cnt.d");
    frame.stack_step  = frame.pad_half + rules.nm("Gat.b") + rules.nm("Gat.c");

    // rows
    Coord ring_psd_edge = frame.ring_width / 2 + frame.ring_psd;
    Coord tail_gate     = frame.track(frame.tail_gate_track);
    Coord lower_gate    = frame.track(frame.lower_gate_track);
    Coord upper_gate    = frame.track(frame.upper_gate_track);
    Coord load_gate     = frame.track(frame.load_gate_track);

    // rail bands: a strap's via pad may cover a whole rail, so in-cell metal keeps Mn.b from it
    Coord space     = rules.nm("Mn.b");
    frame.band_low  = frame.vss_width / 2 + space;
    frame.band_vdd0 = frame.track(frame.vdd_track) - frame.vdd_width / 2 - space;
    frame.band_vdd1 = frame.track(frame.vdd_track) + frame.vdd_width / 2 + space;
    frame.band_high = frame.height - frame.vss_width / 2 - space;

    frame.ntap0 = frame.track(frame.vdd_track) - frame.vdd_width / 2;
    frame.ntap1 = frame.track(frame.vdd_track) + frame.vdd_width / 2;
    frame.pmos_psd1 = frame.ntap0 - rules.nm("pSD.d");
    Coord load_top  = frame.pmos_psd1 - rules.nm("pSD.i");

    frame.rows = {
        {"tail", false, ring_psd_edge + rules.nm("pSD.j"), tail_gate - frame.gate_offset, tail_gate},
        {"lower", false, tail_gate + frame.stack_step, lower_gate - frame.gate_offset, lower_gate},
        {"upper", false, lower_gate + frame.stack_step, upper_gate - frame.gate_offset, upper_gate},
        {"load", true, load_gate + frame.gate_offset, load_top, load_gate},
    };
    frame.pmos_psd0 = frame.row("load").active0 - rules.nm("pSD.i");

    // side margins
    Coord ring_inner      = frame.ring_width / 2;
    Coord gate_inset      = rules.nm("Cnt.c") + rules.nm("Cnt.a") + rules.nm("Cnt.f");
    frame.nmos_margin     = std::max<Coord>({ring_inner + rules.nm("Act.b"), ring_psd_edge + rules.nm("pSD.d"),
                                      ring_psd_edge + rules.nm("pSD.j") - gate_inset});
    frame.pmos_psd_margin = ring_psd_edge + rules.nm("pSD.b");
    frame.pmos_margin     = std::max<Coord>({frame.nwell_margin + rules.nm("NW.c"), frame.pmos_psd_margin + rules.nm("pSD.c"),
                                      frame.pmos_psd_margin + rules.nm("pSD.i") - gate_inset});
    frame.ntap_margin     = frame.nwell_margin + rules.nm("NW.e");

    // checks of the fixed frame against the deck
    auto check = [&](const std::string& rule, Coord have, Coord need) {
        frame.checks.push_back({rule, to_um(have), to_um(need)});
    };
    const Row& tail  = frame.row("tail");
    const Row& lower = frame.row("lower");
    const Row& upper = frame.row("upper");
    const Row& load  = frame.row("load");
    Coord ring_top_inner = frame.height - frame.ring_width / 2;

    check("T10 Act.a tail row", tail.height(), rules.nm("Act.a"));
    check("T10 Act.a lower row", lower.height(), rules.nm("Act.a"));
    check("T10 Act.a upper row", upper.height(), rules.nm("Act.a"));
    check("T7 Act.a load row", load.height(), rules.nm("Act.a"));
    check("T10 Gat.d gate pad to Activ", frame.gate_offset - frame.pad_half, rules.nm("Gat.d"));
    check("T6 NW.d upper row to NWell", frame.nwell0 - upper.active1, rules.nm("NW.d"));
    check("T6 NW.c NWell around load row", load.active0 - frame.nwell0, rules.nm("NW.c"));
    check("T6 NW.c NWell above load row", frame.nwell1 - load.active1, rules.nm("NW.c"));
    check("T8 NW.e NWell above ntap", frame.nwell1 - frame.ntap1, rules.nm("NW.e"));
    check("T6 NW.f NWell to top ring", ring_top_inner - frame.nwell1, rules.nm("NW.f"));
    check("T6 NW.f NWell to side ring", frame.nwell_margin - ring_inner, rules.nm("NW.f"));
    check("T6 NW.a NWell height", frame.nwell1 - frame.nwell0, rules.nm("NW.a"));
    check("T7 pSD.j load pSD to upper gate", frame.pmos_psd0 - upper.active1, rules.nm("pSD.j"));
    check("T7 pSD.a load pSD height", frame.pmos_psd1 - frame.pmos_psd0, rules.nm("pSD.a"));
    check("T7 NW.c load row below gate pads", load.active0 - frame.nwell0, rules.nm("NW.c"));
    check("T5 pSD.c1 ring pSD beyond Activ", frame.ring_psd, rules.nm("pSD.c1"));
    check("T5 pSD.d ring pSD to ntap", (ring_top_inner - frame.ring_psd) - frame.ntap1, rules.nm("pSD.d"));
    check("T4 Cnt.c ring contact in Activ", (frame.ring_width - rules.nm("Cnt.a")) / 2, rules.nm("Cnt.c"));
    check("T8 Cnt.c ntap contact in Activ", (frame.ntap1 - frame.ntap0 - rules.nm("Cnt.a")) / 2, rules.nm("Cnt.c"));
    check("T8 M1.a VDD width", frame.vdd_width, rules.nm("M1.a"));
    check("T9 Mn.a bias track width", frame.bias_width, rules.nm("Mn.a"));
    check("T9 Mn.b bias track pitch", frame.track_pitch - frame.bias_width, rules.nm("Mn.b"));
    check("T11 Mn.d pin length", frame.pin_length, static_cast<Coord>(std::ceil(rules.um("Mn.d") * 1e6 / rules.nm("Mn.a"))));
    check("T2 Mn.b Metal2 track pitch", frame.site - rules.nm("Mn.a"), rules.nm("Mn.b"));
    check("T9 VBN clear of the low band", frame.track(frame.vbn_track) - frame.bias_width / 2, frame.band_low);
    check("T9 VRFP clear of the VDD band", frame.band_vdd0 - (frame.track(frame.vrfp_track) + frame.bias_width / 2), 0);
    check("T3 M1.b VSS rail to track 2", frame.track(2) - frame.vss_width / 2 - rules.nm("M1.a") / 2, rules.nm("M1.b"));
    check("T14 grid", frame.site % rules.grid() == 0 && frame.track_pitch % rules.grid() == 0 ? 1 : 0, 1);
    return frame;
}

Template Template::derive(const Rules& rules) {
    Template frame = derive_unchecked(rules);
    std::string failures;
    for (const auto& check : frame.checks)
        if (!check.fits())
            failures += fmt::format("\n  {}: {:.3f} um against {:.3f} um", check.rule, check.have, check.need);
    if (!failures.empty()) throw KitError("template rules no longer fit the deck values:" + failures);
    return frame;
}

}  // namespace efsteer
