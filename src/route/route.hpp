// ---------------------------------------------------------------------------
// route.hpp: z3 track assignment inside a cell
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "device/mos.hpp"

namespace efsteer {

// Bounds on the z3 problem; each can make a routable cell unsat.
struct RouteOptions {
    unsigned rlimit         = 400000000;  // z3 resource count, never a time
    std::size_t landing_cap = 6;          // landings kept for one stub
    int stretch_sites       = 4;          // a gate bar's reach beyond its ends
    int riser_sites         = 4;          // a bias riser's reach beyond its net's landings
    int apart_tracks        = 2;          // least track distance between the wires of an [[apart]] group
    int gap_percent         = 5;          // the search stops this close to the least summed length
};

// A signal port drawn as a Metal2 pin on a Metal2 track.
struct PinRequest {
    std::string net;
    std::string direction;  // INPUT, OUTPUT
};

struct Routing {
    std::map<std::string, int> track;     // Metal3 trunk track of each net
    std::map<std::string, int> pin_column;
    unsigned long long rlimit_used = 0;
    Coord wirelength = 0;
};

struct RouteError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Merges terminals that the Metal1 of merged units already joins.
std::vector<Terminal> join_terminals(const std::vector<Terminal>& terminals);

// Routes TERMINALS in a cell of WIDTH and draws stubs, vias, trunks and pins into CELL.
// BLOCKS are Metal1 shapes that a stretched gate bar must keep clear of.
// APART holds pairs of nets whose trunks and stubs keep options.apart_tracks apart where they run side by side.
Routing route(const std::string& cell_name, const std::vector<Terminal>& terminals, const std::vector<PinRequest>& pins,
              const std::vector<Rect>& blocks, Coord width, const Rules& rules, const Template& frame,
              const RouteOptions& options, CellLayout& cell, const std::vector<std::vector<std::string>>& apart = {});

}  // namespace efsteer
