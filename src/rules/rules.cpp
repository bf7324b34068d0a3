// ---------------------------------------------------------------------------
// rules.cpp: kit design rules and layer map
// ---------------------------------------------------------------------------
#include "rules/rules.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

namespace efsteer {

namespace fs = std::filesystem;

namespace {

const char* const kSupportedKit = "ihp-sg13g2";
const char* const kDeckPath     = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const char* const kLayerMapPath = "libs.tech/klayout/tech/sg13g2.lyp";

std::string key_of(const std::string& rule) {
    std::string key = rule;
    for (char& c : key)
        if (c == '.') c = '_';
    return key;
}

std::string slurp(const std::string& path, const std::string& what) {
    std::ifstream in(path);
    if (!in) throw KitError(fmt::format("cannot read the kit's {} at {}", what, path));
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

Coord to_nm(double um) { return static_cast<Coord>(std::llround(um * 1000.0)); }
double to_um(Coord nm) { return static_cast<double>(nm) / 1000.0; }

std::string kit_root(const std::string& pdk_root, const std::string& kit) {
    if (pdk_root.empty()) throw KitError("PDK_ROOT is not set, so the kit cannot be found");
    fs::path root = fs::path(pdk_root) / kit;
    if (!fs::is_directory(root)) throw KitError(fmt::format("kit {} is not installed under {}", kit, pdk_root));
    if (kit != kSupportedKit) throw KitError(fmt::format("kit {} is not supported; efsteer draws for {}", kit, kSupportedKit));
    return root.string();
}

Rules Rules::load(const std::string& pdk_root, const std::string& kit) {
    fs::path root = kit_root(pdk_root, kit);
    return from_files(kit, (root / kDeckPath).string(), (root / kLayerMapPath).string());
}

Rules Rules::from_files(const std::string& kit, const std::string& deck_json, const std::string& layer_map) {
    Rules rules;
    rules.kit_       = kit;
    rules.deck_path_ = deck_json;

    // deck values
    nlohmann::json deck;
    try {
        deck = nlohmann::json::parse(slurp(deck_json, "DRC deck values"));
    } catch (const nlohmann::json::exception& error) {
        throw KitError(fmt::format("the DRC deck values in {} cannot be parsed: {}", deck_json, error.what()));
    }
    if (!deck.contains("drc_rules") || !deck["drc_rules"].is_object())
        throw KitError(fmt::format("{} has no drc_rules table", deck_json));
    for (const auto& [name, value] : deck["drc_rules"].items())
        if (value.is_number()) rules.values_[name] = value.get<double>();

    // layer map: <name>Activ.drawing</name> then <source>1/0</source>
    std::string text = slurp(layer_map, "layer map");
    std::regex entry(R"(<name>([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)</name>\s*<source>(\d+)/(\d+)(@\d+)?</source>)");
    for (std::sregex_iterator it(text.begin(), text.end(), entry), end; it != end; ++it) {
        const auto& match = *it;
        rules.layers_[match[1].str() + "." + match[2].str()] = {std::stoi(match[3].str()), std::stoi(match[4].str())};
    }
    if (rules.layers_.empty()) throw KitError(fmt::format("the layer map {} names no layer", layer_map));
    if (!rules.has("grid")) throw KitError(fmt::format("{} gives no grid", deck_json));
    return rules;
}

bool Rules::has(const std::string& rule) const { return values_.count(key_of(rule)) > 0; }

double Rules::um(const std::string& rule) const {
    auto found = values_.find(key_of(rule));
    if (found == values_.end())
        throw KitError(fmt::format("rule {} is missing from the kit's DRC deck values ({})", rule, deck_path_));
    return found->second;
}

Coord Rules::nm(const std::string& rule) const { return to_nm(um(rule)); }

void Rules::set_um(const std::string& rule, double value) { values_[key_of(rule)] = value; }

GdsLayer Rules::layer(const std::string& name) const {
    auto found = layers_.find(name);
    if (found == layers_.end()) throw KitError(fmt::format("layer {} is missing from the kit's layer map", name));
    return found->second;
}

}  // namespace efsteer
