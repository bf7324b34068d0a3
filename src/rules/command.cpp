// ---------------------------------------------------------------------------
// command.cpp: rules subcommand
// ---------------------------------------------------------------------------
#include <cstdlib>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "commands.hpp"
#include "rules/rules.hpp"

namespace efsteer {

std::string env_or(const char* name, const std::string& fallback) {
    const char* value = std::getenv(name);
    return value ? std::string(value) : fallback;
}

void add_rules_commands(CLI::App& app) {
    auto* command = app.add_subcommand("rules", "print deck values read from the kit");
    static std::string kit = "ihp-sg13g2";
    static std::vector<std::string> names;
    command->add_option("--kit", kit, "process kit under PDK_ROOT");
    command->add_option("names", names, "rules such as Act.b");
    command->callback([] {
        auto rules = Rules::load(env_or("PDK_ROOT", ""), kit);
        for (const auto& name : names) fmt::print("{:<10} {:.3f}\n", name, rules.um(name));
    });
}

}  // namespace efsteer
