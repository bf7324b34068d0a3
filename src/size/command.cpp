// ---------------------------------------------------------------------------
// command.cpp: size subcommand
// ---------------------------------------------------------------------------
#include <CLI/CLI.hpp>

#include "commands.hpp"
#include "size/size.hpp"

namespace efsteer {

void add_size_command(CLI::App& app) {
    auto* command = app.add_subcommand("size", "search the sizes of a cell by bench runs against its targets");
    static sizing::Options options;
    command->add_option("cell", options.cell, "cell whose description holds a [size] table")->required();
    command->add_option("--cells", options.cells, "folder of the schematics and descriptions")->capture_default_str();
    command->add_option("--config", options.config, "signoff configuration")->capture_default_str();
    command->add_option("--extracted", options.extracted, "folder of the extracted netlists")->capture_default_str();
    command->add_option("--out", options.out, "folder of the runs and the report copy")->capture_default_str();
    command->add_option("-j,--jobs", options.jobs, "ngspice processes at once")->capture_default_str();
    command->add_option("--runs", options.runs, "count limit of ngspice runs, below the description's");
    command->add_flag("--write", options.write, "rewrite the .subckt defaults of the cells written");
    command->add_flag_callback("--no-wire", [] { options.wire = false; }, "use no wiring allowance");
    command->add_flag("--resume", options.resume, "start from the size defaults of the schematic instead of the first point");
    command->add_flag("--write-best", options.write_best, "with --write, write the best point even when it misses a target; the step still fails");
    command->callback([] { sizing::size_cell(options); });
}

}  // namespace efsteer
