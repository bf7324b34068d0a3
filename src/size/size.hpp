// ---------------------------------------------------------------------------
// size.hpp: size search of a cell by bench runs
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "characterise/characterise.hpp"
#include "device/schematic.hpp"
#include "rules/rules.hpp"
#include "rules/template.hpp"

namespace efsteer::sizing {

using characterisation::Corner;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// No evaluated point meets every target; thrown after the report is written.
struct Unmet : Error {
    using Error::Error;
};

// ---------------------------------------------------------------------------
// Files
// ---------------------------------------------------------------------------
// The text of PATH; a missing file fails with WHAT named.
std::string read_file(const std::string& path, const std::string& what);

// PATH under ROOT unless it is absolute.
std::string from_root(const std::string& root, const std::string& path);

// ---------------------------------------------------------------------------
// Signoff configuration
// ---------------------------------------------------------------------------
struct AtKey {
    std::string key;
    std::vector<std::string> values;  // SPICE text
};

struct Row {
    std::string name;
    std::string figure;  // BENCH.FIGURE
    std::string unit;
    std::string statistic;
    std::optional<double> min, max;
    std::vector<AtKey> at;
    std::vector<std::string> corners;
    int samples = 0;
};

struct Config {
    characterisation::Setup setup;
    std::vector<std::string> library;            // [library] cells
    std::map<std::string, std::string> benches;  // bench -> deck, from the project root
    std::map<std::string, Row> rows;
};

Config read_config(const std::string& config, const std::string& root);

// ---------------------------------------------------------------------------
// Finger split
// ---------------------------------------------------------------------------
struct RowBounds {
    Coord least  = 0;  // narrowest finger
    Coord height = 0;  // Activ height
};

std::map<std::string, RowBounds> row_bounds(const Rules& rules, const Template& frame);

struct FingerUse {
    std::string cell;
    std::string device;
    std::string row;
    int units = 1;
};

// Whether COUNT fingers of WIDTH suit every use.
bool splits(Coord width, int count, const std::vector<FingerUse>& uses, const std::map<std::string, RowBounds>& bounds);

// Least finger count that splits WIDTH for every use, or 0 when none does.
int split_count(Coord width, const std::vector<FingerUse>& uses, const std::map<std::string, RowBounds>& bounds);

// ---------------------------------------------------------------------------
// The [size] table of a cell description
// ---------------------------------------------------------------------------
struct Also {
    std::string cell;
    std::string param;
    std::string fingers;  // finger default of CELL set with PARAM, or empty
};

// A .param of a bench deck that follows a size, e.g. the tail copy of buf_dc
struct BenchParam {
    std::string bench;
    std::string param;
    std::string fingers;  // the bench's finger count param, or empty
};

struct Param {
    std::string name;
    std::vector<std::string> values;  // ascending
    std::string fingers;
    std::vector<Also> also;
    std::vector<BenchParam> bench;
    std::vector<int> counts;  // finger count of each value, when fingers is set
};

struct Target {
    std::string name;
    std::string row;        // empty for a target of the step's own
    std::string bench;
    std::string figure;     // name printed by the bench
    std::string unit;
    std::string statistic;  // empty (every value) or sigma
    std::optional<double> min, max;  // margin applied
    double margin = 0;
    int samples   = 0;
    std::vector<std::string> corners;
    std::vector<AtKey> at;

    std::string bound_text() const;
};

struct SizeSpec {
    std::string cell;
    int runs       = 0;
    int samples    = 0;
    long long seed = 0;
    long long confirm_seed = 0;          // a second seed set for the pick's sampled targets, 0 for none
    std::map<std::string, std::string> first;  // [size.first]: inputs of the first point
    std::vector<std::string> objective;  // "area" or BENCH.FIGURE
    std::map<std::string, double> quantum;
    std::vector<std::string> write;
    std::vector<Param> params;
    std::vector<Target> targets;
};

// Reads [size] of CELLS_DIR/CELL.toml against the configuration and the schematics.
SizeSpec read_size_spec(const std::string& cells_dir, const std::string& cell, const Config& config,
                        const std::map<std::string, RowBounds>& bounds);

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------
using Point    = std::vector<int>;                                      // grid index of each param
using Defaults = std::map<std::string, std::map<std::string, std::string>>;  // cell -> param -> value

Defaults point_defaults(const SizeSpec& spec, const Point& point);

// Bench -> .param -> value of the params that benches follow
Defaults bench_values(const SizeSpec& spec, const Point& point);
std::string point_text(const SizeSpec& spec, const Point& point);

// The grid point nearest to VALUES (param -> SPICE text), lower value on a tie.
Point snap(const SizeSpec& spec, const std::map<std::string, std::string>& values);

// ---------------------------------------------------------------------------
// Runs and decks
// ---------------------------------------------------------------------------
struct RunKey {
    std::string bench;
    std::string corner;
    std::vector<std::pair<std::string, std::string>> at;
    int sample = -1;  // -1: no mismatch

    bool operator<(const RunKey& other) const;
    std::string folder() const;  // BENCH_CORNER[_KEY_VALUE...][_sample_K]
    std::string where() const;   // CORNER [KEY=VALUE ...] [sample K]
    std::string group() const;   // where() without the sample
};

std::vector<RunKey> target_runs(const Target& target);

// Models, temperature and supply of a corner, with KEY's at values applied.
std::string corner_header(const std::string& models, const Corner& corner, const RunKey& key, long long seed);

// One bench run: header, cells, the bench's body, the at params, the end marker.
std::string run_deck(const std::string& title, const std::string& header, const std::string& cells,
                     const std::string& body, const RunKey& key);

// check_log of the characterisation, less the singular-matrix warnings that ngspice recovers from in gmin
// stepping; signoff does not void a run for them either.
void check_run_log(const std::string& text, const std::string& where);

// The bench text without its title line and its .end.
std::string bench_body(const std::string& text, const std::string& where);

// Subcircuits that the X lines of TEXT name, outside .control blocks.
std::vector<std::string> instantiated(const std::string& text);

// Param -> (element, instance key) of every {param} in the .subckt of PATH.
std::map<std::string, std::vector<std::pair<std::string, std::string>>> param_uses(const std::string& path);

// ---------------------------------------------------------------------------
// Wiring allowance
// ---------------------------------------------------------------------------
struct WireCap {
    std::string name;
    std::string a, b;   // nets as the schematic spells them
    std::string value;  // as extracted
    double farads = 0;
};

struct CellWiring {
    std::vector<WireCap> caps;
    std::map<std::string, double> taken;    // net -> farads
    std::map<std::string, double> dropped;  // extracted net the schematic lacks -> farads
};

CellWiring read_wiring(const std::string& extracted, const Schematic& schematic);

// The schematic as .subckt text with resolved sizes and the wiring capacitors.
std::string subckt_text(const Schematic& schematic, const std::vector<WireCap>& caps);

// ---------------------------------------------------------------------------
// Schematic rewrite
// ---------------------------------------------------------------------------
extern const char* const kGeneratedPrefix;

// TEXT with VALUES as the .subckt defaults and LINE after the title line; every other character is kept.
std::string rewrite_defaults(const std::string& text, const std::map<std::string, std::string>& values,
                             const std::string& line, const std::string& where);

// TEXT with VALUES in the NAME=VALUE tokens of its .param lines; each name must be found once.
std::string rewrite_params(const std::string& text, const std::map<std::string, std::string>& values,
                           const std::string& where);

// ---------------------------------------------------------------------------
// Judging and order
// ---------------------------------------------------------------------------
struct Sample {
    double value = 0;
    std::string group;  // corner and at, for a statistic
    std::string where;
};

struct TargetResult {
    std::string name;
    bool evaluated = false;
    bool passed    = false;
    double worst   = 0;  // the value judged: a figure or its statistic
    std::string where;
    double margin    = 0;  // distance inside the nearer bound, negative when missed
    double shortfall = 0;  // miss over the bound's magnitude
};

struct Evaluation {
    Point point;
    int number = 0;  // candidate count, from 1
    std::vector<TargetResult> targets;
    bool passed      = false;
    double shortfall = 0;
    std::vector<double> objectives;  // passing points, in the order of the objective list
    int runs            = 0;         // ngspice runs this point added
    double core_seconds = 0;
};

// Sample standard deviation.
double sample_sigma(const std::vector<double>& values);

TargetResult judge(const Target& target, const std::vector<Sample>& samples);

// Shortfall charged for a target left unevaluated.
extern const double kFullMiss;

// Verdict and summed shortfall from the target results.
void settle(Evaluation& evaluation);

// Whether A is a better point than B.
bool beats(const Evaluation& a, const Evaluation& b, const SizeSpec& spec);

// ---------------------------------------------------------------------------
// Search
// ---------------------------------------------------------------------------
class Evaluator {
public:
    virtual ~Evaluator()                             = default;
    virtual int cost(const Point& point)             = 0;  // runs the point would add at most
    virtual Evaluation evaluate(const Point& point)  = 0;
};

struct SearchResult {
    std::vector<Evaluation> tried;  // in order
    std::size_t best = 0;
    bool limited     = false;       // stopped by the run limit
    int runs         = 0;           // used, first point included
};

SearchResult coordinate_search(const SizeSpec& spec, const Point& start, Evaluator& evaluator, int limit, int used,
                               const std::function<void(const Evaluation&)>& progress);

// ---------------------------------------------------------------------------
// First point
// ---------------------------------------------------------------------------
struct FirstPointInputs {
    std::string cell;
    std::string schematic;  // path of cells/CELL.sp
    std::string models;     // the kit's ngspice model folder
    std::vector<Corner> corners;
    std::function<std::string(const Corner&)> header;                               // models, .temp and vdd
    std::function<std::string(const std::string& name, const std::string& deck)> run;  // log; counts as a run
};

// Param -> SPICE value of the point where the search starts; it is snapped to the grid.
std::map<std::string, std::string> first_point(const SizeSpec& spec, const Schematic& schematic,
                                               const FirstPointInputs& inputs);

// ---------------------------------------------------------------------------
// Whole step
// ---------------------------------------------------------------------------
struct Options {
    std::string root      = ".";  // project root; the paths below are relative to it
    std::string cell;
    std::string cells     = "cells";
    std::string config    = "signoff/efsteer.toml";
    std::string extracted = "build/extracted";
    std::string out       = "build/size";
    std::string reports   = "doc/sizing";
    unsigned jobs         = 1;
    int runs              = 0;  // 0: the description's count; may only lower it
    bool write            = false;
    bool wire             = true;
    bool resume           = false;  // start from the schematic's defaults, not the first point
    bool write_best       = false;  // with write: write the best point even when it misses a target
    std::function<void(const std::string&)> print;  // progress lines
};

struct ReportInputs {
    const SizeSpec* spec = nullptr;
    const SearchResult* search = nullptr;
    std::map<std::string, CellWiring> wiring;
    bool wire           = true;
    bool met            = false;
    bool best_written   = false;  // a missed point written with --write-best
    int limit           = 0;
    double core_seconds = 0;
    std::string commit;
};

std::string report_text(const ReportInputs& inputs);

// Verdict, shortfall or objective values, and runs of one candidate.
std::string candidate_line(const SizeSpec& spec, const Evaluation& evaluation);

struct Outcome {
    SizeSpec spec;
    SearchResult search;
    Defaults chosen;
    std::string report;
    double core_seconds = 0;
};

// Searches, writes the report and, with Options::write, the schematics. Throws Unmet when no point meets every
// target.
Outcome size_cell(const Options& options);

}  // namespace efsteer::sizing
