// ---------------------------------------------------------------------------
// cells_command.cpp: cells subcommand
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cstdlib>
#include <filesystem>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "commands.hpp"
#include "views/build.hpp"
#include "views/gds.hpp"
#include "views/lef.hpp"

namespace efsteer {

namespace fs = std::filesystem;

std::string env_or(const char* name, const std::string& fallback);

void add_cells_command(CLI::App& app) {
    auto* command = app.add_subcommand("cells", "place, route and write GDS and LEF of each cell");
    static std::vector<std::string> cells;
    static std::string out_dir = "build";
    static std::string kit     = "ihp-sg13g2";
    static BuildOptions options;
    command->add_option("cells", cells, "cell names (default: every cells/*.toml)");
    command->add_option("--out", out_dir, "folder that receives gds/ and lef/");
    command->add_option("--kit", kit, "process kit under PDK_ROOT");
    command->add_option("--place-rlimit", options.place.rlimit, "z3 resource count of each placement");
    command->add_option("--route-rlimit", options.route.rlimit, "z3 resource count of each routing");
    command->callback([] {
        Rules rules    = Rules::load(env_or("PDK_ROOT", ""), kit);
        Template frame = Template::derive(rules);
        std::vector<std::string> names = cells;
        if (names.empty())
            for (const auto& entry : fs::directory_iterator(options.cells_dir))
                if (entry.path().extension() == ".toml") names.push_back(entry.path().stem().string());
        std::sort(names.begin(), names.end());
        if (names.empty()) throw std::runtime_error("no cell description found in cells/");

        fs::create_directories(out_dir + "/gds");
        fs::create_directories(out_dir + "/lef");
        Site site{"efsteer_site", frame.site, frame.height};
        write_site_lef(site, out_dir + "/lef/efsteer_site.lef");
        for (const auto& name : names) {
            BuildResult result = build_cell(name, rules, frame, options);
            write_gds(result.layout, rules, fmt::format("{}/gds/{}.gds", out_dir, name));
            write_lef(result.layout, site, fmt::format("{}/lef/{}.lef", out_dir, name));
            fmt::print("cells: {:<12} {:>3} sites  {:>7.2f} um  place rlimit {:>10}  route rlimit {:>10}\n", name,
                       result.placement.sites, to_um(result.layout.width), result.placement.rlimit_used,
                       result.routing.rlimit_used);
        }
    });
}

}  // namespace efsteer
