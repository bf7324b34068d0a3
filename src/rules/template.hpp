// ---------------------------------------------------------------------------
// template.hpp: cell frame derived from the deck values
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "rules/rules.hpp"

namespace efsteer {

struct Row {
    std::string name;     // tail, lower, upper, load
    bool pmos    = false;
    Coord active0 = 0;    // Activ bottom
    Coord active1 = 0;    // Activ top
    Coord gate_track = 0; // centre of the gate contacts
    Coord height() const { return active1 - active0; }
    bool gate_above() const { return gate_track > active1; }
};

struct TemplateCheck {
    std::string rule;     // T-number and deck rule, e.g. "T6 NW.d"
    double have = 0;      // um
    double need = 0;      // um
    bool fits() const { return have >= need - 1e-9; }
};

// The frame of every cell. Fixed values are the template's own choices;
// row edges follow from the contact stack and the deck.
struct Template {
    // fixed frame
    Coord height       = 7560;
    Coord site         = 480;
    Coord track_pitch  = 420;
    int tracks         = 18;
    Coord vss_width    = 480;
    Coord vdd_width    = 300;
    int vdd_track      = 16;
    int vbn_track      = 2;
    int vrfp_track     = 14;
    Coord bias_width   = 200;
    Coord pin_length   = 840;
    Coord ring_width   = 300;
    Coord ring_psd     = 150;
    Coord nwell0       = 4620;
    Coord nwell1       = 7140;
    Coord nwell_margin = 420;
    int tail_gate_track  = 4;
    int lower_gate_track = 7;
    int upper_gate_track = 10;
    int load_gate_track  = 12;

    // contact stack
    Coord gate_offset  = 0;  // gate contact centre beyond its Activ
    Coord pad_half     = 0;  // GatPoly pad half height around a gate contact
    Coord stack_step   = 0;  // contact centre to the next row's Activ

    // derived edges
    std::vector<Row> rows;
    Coord band_low = 0, band_vdd0 = 0, band_vdd1 = 0, band_high = 0;  // rail bands of T13
    Coord ntap0 = 0, ntap1 = 0;          // ntap Activ under VDD
    Coord pmos_psd0 = 0, pmos_psd1 = 0;  // pSD of the load row, in y
    Coord pmos_psd_margin = 0;           // pSD of the load row, from each side
    Coord nmos_margin = 0;               // least x of NMOS Activ from a side
    Coord pmos_margin = 0;               // least x of PMOS Activ from a side
    Coord ntap_margin = 0;               // least x of ntap Activ from a side

    std::vector<TemplateCheck> checks;

    Coord track(int k) const { return track_pitch * k; }
    int bias_track(const std::string& net) const;  // VBN or VRFP, else -1
    std::vector<int> trunk_tracks() const;         // Metal3 tracks clear of the rail bands and bias tracks
    const Row& row(const std::string& name) const;
    bool in_band(Coord y0, Coord y1) const;

    // Throws KitError naming every template rule that no longer fits.
    static Template derive(const Rules& rules);

    // Derives without throwing, so a test can read the failed checks.
    static Template derive_unchecked(const Rules& rules);
};

}  // namespace efsteer
