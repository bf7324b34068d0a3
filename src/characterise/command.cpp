// ---------------------------------------------------------------------------
// command.cpp: characterise subcommand
// ---------------------------------------------------------------------------
#include <CLI/CLI.hpp>

#include "commands.hpp"

namespace efsteer {

void add_characterise_command(CLI::App& app) {
    app.add_subcommand("characterise", "Liberty and Verilog from the extracted netlists");
}

}  // namespace efsteer
