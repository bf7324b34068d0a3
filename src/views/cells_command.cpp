// ---------------------------------------------------------------------------
// cells_command.cpp: cells subcommand
// ---------------------------------------------------------------------------
#include <CLI/CLI.hpp>

#include "commands.hpp"

namespace efsteer {

void add_cells_command(CLI::App& app) {
    app.add_subcommand("cells", "place, route and write GDS and LEF of each cell");
}

}  // namespace efsteer
