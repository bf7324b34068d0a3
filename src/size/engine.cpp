// ---------------------------------------------------------------------------
// engine.cpp: bench runs of candidate points and the whole step
// ---------------------------------------------------------------------------
#include <algorithm>
#include <atomic>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <thread>

#include <sys/wait.h>

#include <fmt/format.h>

#include "place/place.hpp"
#include "size/size.hpp"
#include "views/build.hpp"

namespace efsteer::sizing {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

void spill(const std::string& path, const std::string& text) {
    fs::create_directories(fs::path(path).parent_path());
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out) throw Error(fmt::format("cannot write {}", path));
}

// Short hash of the project's HEAD, or "unknown" outside a repository
std::string commit_of(const std::string& root) {
    std::string command = fmt::format("git -C '{}' rev-parse --short HEAD 2>/dev/null", root);
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return "unknown";
    std::string text;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe)) text += buffer;
    int status = pclose(pipe);
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back()))) text.pop_back();
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0 || text.empty()) return "unknown";
    return text;
}

Schematic schematic_of(const std::string& cells_dir, const std::string& cell, const std::map<std::string, std::string>& overrides) {
    try {
        return read_schematic(fmt::format("{}/{}.sp", cells_dir, cell), overrides);
    } catch (const std::exception& error) {
        throw Error(error.what());
    }
}

// ---- what every candidate shares
struct Context {
    SizeSpec spec;
    Config config;
    std::string cells_dir;
    std::string folder;  // OUT/CELL
    std::string pdk_root;
    std::string models;
    std::string ngspice;
    unsigned jobs = 1;
    Rules rules;
    Template frame;
    CellSpec description;                                        // of the searched cell, for placement
    std::map<std::string, std::string> bodies;                   // bench -> body
    std::map<std::string, std::vector<std::string>> deck_cells;  // bench -> library cells its decks hold
    std::map<std::string, std::vector<std::string>> wanted;      // bench -> figures read from its logs
    std::map<std::string, CellWiring> wiring;
};

// ---------------------------------------------------------------------------
// Candidate evaluation
// ---------------------------------------------------------------------------
class Engine : public Evaluator {
public:
    explicit Engine(const Context& context) : context_(context) {}

    int cost(const Point& point) override {
        std::set<std::string> fresh;
        for (const auto& [key, deck] : plan(point))
            if (!cache_.count(deck)) fresh.insert(deck);
        return static_cast<int>(fresh.size());
    }

    Evaluation evaluate(const Point& point) override {
        const SizeSpec& spec = context_.spec;
        Evaluation evaluation;
        evaluation.point  = point;
        evaluation.number = ++count_;
        std::string folder = fmt::format("{}/cand_{:03}", context_.folder, evaluation.number);
        Plan runs          = plan(point);

        // stage 1: runs without mismatch, one bench at a time in the order the targets first name them, stopping
        // at the first bench with a missed target; stage 2: sampled runs, only once stage 1 passes
        std::vector<std::string> benches;
        for (const auto& target : spec.targets)
            if (target.samples == 0 && std::find(benches.begin(), benches.end(), target.bench) == benches.end())
                benches.push_back(target.bench);
        std::vector<RunKey> sampled;
        for (const auto& [key, deck] : runs)
            if (key.sample >= 0) sampled.push_back(key);
        evaluation.targets.resize(spec.targets.size());
        for (std::size_t i = 0; i < spec.targets.size(); ++i) evaluation.targets[i].name = spec.targets[i].name;
        bool stage_one = true;
        for (const auto& bench : benches) {
            if (!stage_one) break;
            std::vector<RunKey> fixed;
            for (const auto& [key, deck] : runs)
                if (key.sample < 0 && key.bench == bench) fixed.push_back(key);
            execute(runs, fixed, folder, evaluation);
            for (std::size_t i = 0; i < spec.targets.size(); ++i) {
                if (spec.targets[i].samples > 0 || spec.targets[i].bench != bench) continue;
                evaluation.targets[i] = judge(spec.targets[i], samples(runs, spec.targets[i]));
                stage_one             = stage_one && evaluation.targets[i].passed;
            }
        }
        if (stage_one) {
            execute(runs, sampled, folder, evaluation);
            for (std::size_t i = 0; i < spec.targets.size(); ++i)
                if (spec.targets[i].samples > 0) evaluation.targets[i] = judge(spec.targets[i], samples(runs, spec.targets[i]));
        }
        settle(evaluation);

        // objectives, a figure at its greatest over the runs of its bench
        if (evaluation.passed)
            for (const auto& entry : spec.objective) {
                if (entry == "area" || entry.rfind("area:", 0) == 0) {
                    evaluation.objectives.push_back(area(point, entry == "area" ? spec.cell : entry.substr(5)));
                    continue;
                }
                std::string bench = entry.substr(0, entry.find('.'));
                std::string name  = lower(entry.substr(entry.find('.') + 1));
                double greatest   = -INFINITY;
                for (const auto& [key, deck] : runs)
                    if (key.bench == bench) greatest = std::max(greatest, cache_.at(deck).at(name));
                evaluation.objectives.push_back(greatest);
            }
        return evaluation;
    }

    // A deck of the first-point hook, in OUT/CELL/first_point/NAME
    std::string run_single(const std::string& name, const std::string& deck) {
        std::string folder = fmt::format("{}/first_point/{}", context_.folder, name);
        try {
            auto run = characterisation::run_ngspice(context_.ngspice, folder, "run", deck, context_.pdk_root, check_run_log);
            ++used_;
            core_ += run.core_seconds;
            return run.log;
        } catch (const std::exception& error) {
            throw Error(fmt::format("run {} failed: {}", folder, error.what()));
        }
    }

    int used() const { return used_; }
    double core_seconds() const { return core_; }

private:
    using Plan = std::map<RunKey, std::string>;  // deduplicated across targets

    Plan plan(const Point& point) {
        if (point == last_point_ && !last_plan_.empty()) return last_plan_;
        const SizeSpec& spec = context_.spec;
        Defaults defaults    = point_defaults(spec, point);

        std::map<std::string, std::string> subckts;
        for (const auto& [bench, cells] : context_.deck_cells)
            for (const auto& cell : cells) {
                if (subckts.count(cell)) continue;
                auto values = defaults.find(cell);
                Schematic schematic = schematic_of(context_.cells_dir, cell, values == defaults.end() ? std::map<std::string, std::string>{} : values->second);
                auto wiring = context_.wiring.find(cell);
                subckts[cell] = subckt_text(schematic, wiring == context_.wiring.end() ? std::vector<WireCap>{} : wiring->second.caps);
            }

        std::map<std::string, std::string> followed;
        for (const auto& [bench, values] : bench_values(spec, point))
            for (const auto& [name, value] : values) followed[bench] += fmt::format(".param {}={}\n", name, value);

        Plan runs;
        for (const auto& target : spec.targets)
            for (const auto& key : target_runs(target)) {
                if (runs.count(key)) continue;
                std::string cells;
                for (const auto& cell : context_.deck_cells.at(key.bench)) cells += "* " + cell + "\n" + subckts.at(cell);
                std::string title  = fmt::format("* efsteer size {}: {} at {}", spec.cell, key.bench, key.where());
                std::string header = corner_header(context_.models, context_.config.setup.corner(key.corner), key, spec.seed);
                auto extra         = followed.find(key.bench);
                std::string body   = context_.bodies.at(key.bench) + (extra == followed.end() ? "" : extra->second);
                runs[key]          = run_deck(title, header, cells, body, key);
            }
        last_point_ = point;
        last_plan_  = runs;
        return runs;
    }

    std::vector<Sample> samples(const Plan& runs, const Target& target) const {
        std::vector<Sample> found;
        std::string name = lower(target.figure);
        for (const auto& key : target_runs(target)) found.push_back({cache_.at(runs.at(key)).at(name), key.group(), key.where()});
        return found;
    }

    // Runs the decks of KEYS that no earlier run of this search has run; any failure stops the step.
    void execute(const Plan& runs, const std::vector<RunKey>& keys, const std::string& folder, Evaluation& evaluation) {
        std::vector<std::pair<RunKey, std::string>> pending;
        std::set<std::string> queued;
        for (const auto& key : keys) {
            const std::string& deck = runs.at(key);
            if (!cache_.count(deck) && queued.insert(deck).second) pending.emplace_back(key, deck);
        }
        if (pending.empty()) return;

        struct Done {
            bool ran = false;
            std::map<std::string, double> figures;
            double seconds = 0;
            std::string error;
        };
        std::vector<Done> done(pending.size());
        std::atomic<std::size_t> next{0};
        std::atomic<bool> failed{false};
        auto work = [&] {
            for (std::size_t at; !failed && (at = next++) < pending.size();) {
                const auto& [key, deck] = pending[at];
                std::string place       = fmt::format("{}/{}", folder, key.folder());
                try {
                    auto run        = characterisation::run_ngspice(context_.ngspice, place, "run", deck, context_.pdk_root, check_run_log);
                    done[at].ran     = true;
                    done[at].seconds = run.core_seconds;
                    done[at].figures = characterisation::parse_values(run.log, place + "/run.log", context_.wanted.at(key.bench));
                } catch (const std::exception& error) {
                    done[at].error = fmt::format("run {} failed: {}", place, error.what());
                    failed         = true;
                }
            }
        };
        unsigned workers = std::min<unsigned>(std::max(1u, context_.jobs), static_cast<unsigned>(pending.size()));
        std::vector<std::thread> threads;
        for (unsigned worker = 0; worker < workers; ++worker) threads.emplace_back(work);
        for (auto& thread : threads) thread.join();

        for (const auto& one : done) {
            if (!one.ran && one.error.empty()) continue;
            ++used_;
            ++evaluation.runs;
            core_ += one.seconds;
            evaluation.core_seconds += one.seconds;
        }
        for (const auto& one : done)
            if (!one.error.empty()) throw Error(one.error);
        for (std::size_t i = 0; i < pending.size(); ++i) cache_[pending[i].second] = done[i].figures;
    }

    // Area of CELL from the generator's placement, in um2
    double area(const Point& point, const std::string& cell) {
        const SizeSpec& spec = context_.spec;
        Defaults defaults    = point_defaults(spec, point);
        Schematic schematic  = schematic_of(context_.cells_dir, cell, defaults[cell]);
        if (!descriptions_.count(cell)) descriptions_[cell] = read_cell_spec(fmt::format("{}/{}.toml", context_.cells_dir, cell));
        const CellSpec& description = descriptions_.at(cell);
        std::string geometry = cell + "\n";
        for (const auto& element : schematic.elements) {
            geometry += element.name + " " + element.model;
            for (const auto& [key, value] : element.params) geometry += fmt::format(" {}={}", key, spice_number(value));
            geometry += "\n";
        }
        auto known = areas_.find(geometry);
        if (known != areas_.end()) return known->second;
        try {
            auto units = cell_units(schematic, description, context_.rules, context_.frame);
            Placement placement = place(cell, units, description.pairs, context_.rules, context_.frame, PlaceOptions{},
                                        description.orders);
            double um2 = to_um(placement.width) * to_um(context_.frame.height);
            areas_[geometry] = um2;
            return um2;
        } catch (const std::exception& error) {
            throw Error(fmt::format("placement of {} at {} failed: {}", cell, point_text(spec, point), error.what()));
        }
    }

    const Context& context_;
    Point last_point_;
    Plan last_plan_;
    std::map<std::string, std::map<std::string, double>> cache_;  // deck text -> figures
    std::map<std::string, double> areas_;                         // cell and device geometry -> um2
    std::map<std::string, CellSpec> descriptions_;
    int count_   = 0;
    int used_    = 0;
    double core_ = 0;
};

std::string unmet_message(const SizeSpec& spec, const Evaluation& best) {
    std::vector<std::string> missed;
    for (std::size_t i = 0; i < spec.targets.size(); ++i) {
        const Target& target       = spec.targets[i];
        const TargetResult& result = best.targets[i];
        if (!result.evaluated)
            missed.push_back(fmt::format("{} (not run, as stage 1 failed)", target.name));
        else if (!result.passed)
            missed.push_back(fmt::format("{} ({:.4g} at {}, bound {})", target.name, result.worst, result.where, target.bound_text()));
    }
    return fmt::format("no evaluated point of {} meets every target; the best point, {}, misses {}", spec.cell,
                       point_text(spec, best.point), fmt::join(missed, ", "));
}

}  // namespace

// ---------------------------------------------------------------------------
// Whole step
// ---------------------------------------------------------------------------
Outcome size_cell(const Options& options) {
    auto print = [&](const std::string& line) {
        if (options.print) options.print(line);
        else {
            fmt::print("{}\n", line);
            std::fflush(stdout);
        }
    };
    if (options.cell.empty()) throw Error("name the cell to size");

    // kit and models
    const char* root_env = std::getenv("PDK_ROOT");
    if (!root_env || !*root_env) throw Error("PDK_ROOT is not set, so the kit's device models cannot be found");
    Context context;
    context.pdk_root = root_env;
    context.config   = read_config(options.config, options.root);
    if (context.config.setup.kit != "ihp-sg13g2")
        throw Error(fmt::format("the configuration names kit {}; efsteer size serves ihp-sg13g2", context.config.setup.kit));
    context.models = (fs::path(kit_root(context.pdk_root, context.config.setup.kit)) / "libs.tech/ngspice/models").string();
    for (const char* file : {"cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"})
        if (!fs::exists(fs::path(context.models) / file))
            throw Error(fmt::format("the kit's model file {}/{} is missing", context.models, file));
    context.ngspice = characterisation::find_ngspice();
    context.rules   = Rules::load(context.pdk_root, context.config.setup.kit);
    context.frame   = Template::derive(context.rules);

    // description
    context.cells_dir = from_root(options.root, options.cells);
    context.spec      = read_size_spec(context.cells_dir, options.cell, context.config, row_bounds(context.rules, context.frame));
    const SizeSpec& spec = context.spec;
    context.description  = read_cell_spec(fmt::format("{}/{}.toml", context.cells_dir, spec.cell));
    int limit = spec.runs;
    if (options.runs > 0) {
        if (options.runs > spec.runs)
            throw Error(fmt::format("--runs {} may only lower the count of {} that {} gives", options.runs, spec.runs, spec.cell));
        limit = options.runs;
    }
    context.jobs = std::max(1u, options.jobs);

    // benches, the library cells their decks hold, and the figures read
    auto library_name = [&](const std::string& name) -> std::string {
        for (const auto& cell : context.config.library)
            if (lower(cell) == lower(name)) return cell;
        return "";
    };
    std::map<std::string, Schematic> schematics;
    for (const auto& target : spec.targets) {
        if (context.bodies.count(target.bench)) continue;
        std::string deck              = from_root(options.root, context.config.benches.at(target.bench));
        context.bodies[target.bench]  = bench_body(read_file(deck, "bench deck"), deck);
        std::set<std::string> held;
        std::vector<std::string> todo = instantiated(context.bodies[target.bench]);
        while (!todo.empty()) {
            std::string cell = library_name(todo.back());
            todo.pop_back();
            if (cell.empty() || !held.insert(cell).second) continue;
            if (!schematics.count(cell)) schematics[cell] = schematic_of(context.cells_dir, cell, {});
            for (const auto& element : schematics[cell].elements) todo.push_back(element.model);
        }
        auto& cells = context.deck_cells[target.bench];
        for (const auto& cell : context.config.library)
            if (held.count(cell)) cells.push_back(cell);
    }
    for (const auto& target : spec.targets) {
        auto& wanted = context.wanted[target.bench];
        if (std::find(wanted.begin(), wanted.end(), target.figure) == wanted.end()) wanted.push_back(target.figure);
    }
    for (const auto& entry : spec.objective) {
        if (entry == "area" || entry.rfind("area:", 0) == 0) continue;
        auto& wanted = context.wanted[entry.substr(0, entry.find('.'))];
        std::string figure = entry.substr(entry.find('.') + 1);
        if (std::find(wanted.begin(), wanted.end(), figure) == wanted.end()) wanted.push_back(figure);
    }

    // wiring allowance of every cell in a deck or written
    std::set<std::string> wired(spec.write.begin(), spec.write.end());
    for (const auto& [bench, cells] : context.deck_cells) wired.insert(cells.begin(), cells.end());
    if (options.wire)
        for (const auto& cell : wired) {
            if (!schematics.count(cell)) schematics[cell] = schematic_of(context.cells_dir, cell, {});
            context.wiring[cell] = read_wiring(fmt::format("{}/{}.spice", from_root(options.root, options.extracted), cell), schematics[cell]);
        }

    context.folder = fmt::format("{}/{}", from_root(options.root, options.out), spec.cell);
    fs::remove_all(context.folder);
    fs::create_directories(context.folder);
    Engine engine(context);

    // first point
    FirstPointInputs inputs;
    inputs.cell      = spec.cell;
    inputs.schematic = fmt::format("{}/{}.sp", context.cells_dir, spec.cell);
    inputs.models    = context.models;
    inputs.corners = context.config.setup.corners;
    inputs.header  = [&](const Corner& corner) { return corner_header(context.models, corner, RunKey{}, spec.seed); };
    inputs.run     = [&](const std::string& name, const std::string& deck) { return engine.run_single(name, deck); };
    if (!schematics.count(spec.cell)) schematics[spec.cell] = schematic_of(context.cells_dir, spec.cell, {});
    std::map<std::string, std::string> begin;
    if (options.resume)
        for (const auto& param : spec.params) begin[param.name] = schematics[spec.cell].defaults.at(param.name);
    else
        begin = first_point(spec, schematics[spec.cell], inputs);
    Point start = snap(spec, begin);
    print(fmt::format("{}: {}", options.resume ? "start from the schematic" : "first point", point_text(spec, start)));

    // search
    Outcome outcome;
    outcome.search = coordinate_search(spec, start, engine, limit, engine.used(),
                                       [&](const Evaluation& evaluation) { print(candidate_line(spec, evaluation)); });
    const Evaluation& pick = outcome.search.tried[outcome.search.best];
    bool met               = pick.passed;
    outcome.spec           = spec;
    outcome.chosen         = point_defaults(spec, pick.point);
    outcome.core_seconds   = engine.core_seconds();

    // report
    std::string commit = commit_of(options.root);
    ReportInputs report;
    report.spec         = &outcome.spec;
    report.search       = &outcome.search;
    report.wiring       = context.wiring;
    report.wire         = options.wire;
    report.met          = met;
    report.best_written = !met && options.write && options.write_best;
    report.limit        = limit;
    report.core_seconds = outcome.core_seconds;
    report.commit       = commit;
    outcome.report      = report_text(report);
    spill(fmt::format("{}/{}.txt", from_root(options.root, options.reports), spec.cell), outcome.report);
    spill(fmt::format("{}/report.txt", context.folder), outcome.report);

    // schematics and benches, with a generated line that says what the point missed
    auto write_point = [&](const std::string& line) {
        for (const auto& cell : spec.write) {
            std::string path = fmt::format("{}/{}.sp", context.cells_dir, cell);
            spill(path, rewrite_defaults(read_file(path, "schematic"), outcome.chosen.at(cell), line, path));
            print(fmt::format("wrote {}", path));
        }
        for (const auto& [bench, values] : bench_values(spec, pick.point)) {
            std::string path = from_root(options.root, context.config.benches.at(bench));
            spill(path, rewrite_params(read_file(path, "bench deck"), values, path));
            print(fmt::format("wrote {}", path));
        }
    };

    if (!met) {
        if (options.write && options.write_best) {
            std::vector<std::string> missed, unrun;
            for (std::size_t i = 0; i < spec.targets.size(); ++i) {
                if (!pick.targets[i].evaluated) unrun.push_back(spec.targets[i].name);
                else if (!pick.targets[i].passed) missed.push_back(spec.targets[i].name);
            }
            std::string left = unrun.empty() ? "" : fmt::format(" and leaves {} unrun", fmt::join(unrun, ", "));
            write_point(fmt::format("{}{} at commit {}, its best point, which misses {}{}; the circuit below is hand-written.",
                                    kGeneratedPrefix, spec.cell, commit, fmt::join(missed, ", "), left));
        }
        throw Unmet(unmet_message(spec, pick));
    }
    print(fmt::format("pick: cand {:03}  {}", pick.number, point_text(spec, pick.point)));

    // the pick once more on a second seed set, for the report
    if (spec.confirm_seed) {
        Context again = context;
        again.spec.seed = spec.confirm_seed;
        again.folder    = fmt::format("{}/confirm", context.folder);
        Engine second(again);
        Evaluation confirmation = second.evaluate(pick.point);
        outcome.core_seconds += second.core_seconds();
        std::string lines = fmt::format("\nConfirmation of the pick on seeds from {} (not judged)\n", spec.confirm_seed);
        for (std::size_t i = 0; i < spec.targets.size(); ++i) {
            if (spec.targets[i].samples == 0) continue;
            const TargetResult& result = confirmation.targets[i];
            lines += fmt::format("  {:<24} {:>10.4g}  bound {}  {}\n", spec.targets[i].name, result.worst,
                                 spec.targets[i].bound_text(), !result.evaluated ? "not run" : result.passed ? "met" : "missed");
            print(fmt::format("confirmation {}: {:.4g} ({})", spec.targets[i].name, result.worst,
                              !result.evaluated ? "not run" : result.passed ? "met" : "missed"));
        }
        outcome.report += lines;
        spill(fmt::format("{}/{}.txt", from_root(options.root, options.reports), spec.cell), outcome.report);
        spill(fmt::format("{}/report.txt", context.folder), outcome.report);
    }

    // schematics
    if (options.write)
        write_point(fmt::format("{}{} at commit {}; the circuit below is hand-written.", kGeneratedPrefix, spec.cell, commit));
    return outcome;
}

}  // namespace efsteer::sizing
