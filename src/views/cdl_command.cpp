// ---------------------------------------------------------------------------
// cdl_command.cpp: cdl subcommand
// ---------------------------------------------------------------------------
#include <filesystem>
#include <fstream>
#include <stdexcept>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "commands.hpp"
#include "device/schematic.hpp"

namespace efsteer {

namespace fs = std::filesystem;

void add_views_commands(CLI::App& app) {
    auto* command = app.add_subcommand("cdl", "write cdl/CELL.cdl from the sized schematics cells/CELL.sp");
    static std::vector<std::string> cells;
    static std::string out_dir = "cdl";
    command->add_option("cells", cells, "cell names (default: every cells/*.sp)");
    command->add_option("--out", out_dir, "output folder");
    command->callback([] {
        std::vector<std::string> names = cells;
        if (names.empty())
            for (const auto& entry : fs::directory_iterator("cells"))
                if (entry.path().extension() == ".sp") names.push_back(entry.path().stem().string());
        std::sort(names.begin(), names.end());
        if (names.empty()) throw std::runtime_error("no schematic found in cells/");
        fs::create_directories(out_dir);
        for (const auto& name : names) {
            std::string source = fmt::format("cells/{}.sp", name);
            auto schematic     = read_schematic(source);
            if (schematic.name != name) throw std::runtime_error(fmt::format("{} defines {}, not {}", source, schematic.name, name));
            std::ofstream out(fmt::format("{}/{}.cdl", out_dir, name));
            out << write_cdl(schematic, source);
            if (!out) throw std::runtime_error(fmt::format("cannot write {}/{}.cdl", out_dir, name));
            fmt::print("cdl: {}/{}.cdl\n", out_dir, name);
        }
    });
}

}  // namespace efsteer
