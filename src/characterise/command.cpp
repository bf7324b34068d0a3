// ---------------------------------------------------------------------------
// command.cpp: characterise subcommand
// ---------------------------------------------------------------------------
#include <CLI/CLI.hpp>

#include "characterise/characterise.hpp"
#include "commands.hpp"
#include "device/schematic.hpp"

namespace efsteer {

void add_characterise_command(CLI::App& app) {
    auto* command = app.add_subcommand("characterise", "Liberty and Verilog from the extracted netlists");
    static characterisation::Options options;
    static std::string max_step;
    command->add_option("cells", options.cells, "cell names (default: every cells/*.toml)");
    command->add_option("--corner", options.corners, "corners of the signoff configuration (default: all)");
    command->add_option("--jobs", options.jobs, "ngspice processes at once (default: the core count)");
    command->add_option("--extracted", options.paths.extracted, "folder of the extracted netlists")->capture_default_str();
    command->add_option("--points", options.points, "slews and loads in each table, 2 to 9")->capture_default_str();
    command->add_option("--config", options.paths.config, "signoff configuration")->capture_default_str();
    command->add_option("--lib-dir", options.paths.lib, "folder of the Liberty files written")->capture_default_str();
    command->add_option("--verilog-dir", options.paths.verilog, "folder of the Verilog models written")->capture_default_str();
    command->add_option("--max-step", max_step, "largest ngspice time step, such as 1p (default: a twentieth of the settle time)");
    command->callback([] {
        options.max_step = max_step.empty() ? 0 : spice_number(max_step);
        characterisation::characterise(options);
    });
}

}  // namespace efsteer
