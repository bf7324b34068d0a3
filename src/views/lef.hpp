// ---------------------------------------------------------------------------
// lef.hpp: LEF abstracts of cells and their site
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "device/layout.hpp"
#include "rules/rules.hpp"

namespace efsteer {

struct Site {
    std::string name;
    Coord width  = 0;
    Coord height = 0;
};

std::string site_lef_text(const Site& site);

// The cell must be one site tall and a whole number of sites wide. Metal
// outside the pin boxes of its layer becomes the obstruction.
std::string lef_text(const CellLayout& cell, const Site& site);

void write_site_lef(const Site& site, const std::string& path);
void write_lef(const CellLayout& cell, const Site& site, const std::string& path);

// Parts of BOX outside every box of CUTS.
std::vector<Rect> subtract(const Rect& box, const std::vector<Rect>& cuts);

}  // namespace efsteer
