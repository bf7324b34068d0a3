// ---------------------------------------------------------------------------
// build.hpp: one cell from schematic to drawn layout
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "device/layout.hpp"
#include "device/schematic.hpp"
#include "place/place.hpp"
#include "route/route.hpp"

namespace efsteer {

struct BuildOptions {
    std::string cells_dir = "cells";
    PlaceOptions place;
    RouteOptions route;
};

struct BuildResult {
    CellLayout layout;
    Placement placement;
    Routing routing;
};

// Units of every device of a cell, in the rows its description names.
std::vector<Unit> cell_units(const Schematic& schematic, const CellSpec& spec, const Rules& rules, const Template& frame);

BuildResult build_cell(const std::string& name, const Rules& rules, const Template& frame, const BuildOptions& options);

}  // namespace efsteer
