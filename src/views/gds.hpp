// ---------------------------------------------------------------------------
// gds.hpp: GDSII stream writer for cell layouts
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "device/layout.hpp"
#include "rules/rules.hpp"

namespace efsteer {

// One structure per cell, 1 nm database unit. Throws std::runtime_error on
// an empty box, a duplicate cell or a file that cannot be written, and
// KitError on a layer missing from the layer map.
void write_gds(const std::vector<CellLayout>& cells, const Rules& rules, const std::string& path);
void write_gds(const CellLayout& cell, const Rules& rules, const std::string& path);

// The stream as bytes, as written to the file.
std::string gds_stream(const std::vector<CellLayout>& cells, const Rules& rules);

}  // namespace efsteer
