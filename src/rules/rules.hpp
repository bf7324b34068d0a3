// ---------------------------------------------------------------------------
// rules.hpp: kit design rules and layer map
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>

namespace efsteer {

using Coord = std::int64_t;  // nanometres

struct KitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct GdsLayer {
    int layer    = 0;
    int datatype = 0;
    bool operator==(const GdsLayer& other) const { return layer == other.layer && datatype == other.datatype; }
    bool operator<(const GdsLayer& other) const {
        return layer != other.layer ? layer < other.layer : datatype < other.datatype;
    }
};

class Rules {
public:
    // Reads the deck values and the layer map of KIT under PDK_ROOT.
    static Rules load(const std::string& pdk_root, const std::string& kit);

    // Reads them from explicit files, for tests.
    static Rules from_files(const std::string& kit, const std::string& deck_json, const std::string& layer_map);

    // A rule as "Act.b" or "Act_b", in nanometres.
    Coord nm(const std::string& rule) const;
    double um(const std::string& rule) const;
    bool has(const std::string& rule) const;

    // A layer as "Activ.drawing", "Metal1.pin" or "Metal2.text".
    GdsLayer layer(const std::string& name) const;

    Coord grid() const { return nm("grid"); }
    const std::string& kit() const { return kit_; }
    const std::string& deck_path() const { return deck_path_; }

    // Replaces one value, for tests of the template check.
    void set_um(const std::string& rule, double value);

private:
    std::string kit_;
    std::string deck_path_;
    std::map<std::string, double> values_;
    std::map<std::string, GdsLayer> layers_;
};

std::string kit_root(const std::string& pdk_root, const std::string& kit);
Coord to_nm(double um);
double to_um(Coord nm);

}  // namespace efsteer
