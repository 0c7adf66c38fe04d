// ======================================================================
// flow.hpp
// One sizing evaluation through layout, signoff and ngspice
// ======================================================================
#pragma once

#include <cstdint>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "netlist/cdl.hpp"
#include "sim/ngspice.hpp"
#include "size/config.hpp"
#include "size/search.hpp"

namespace decalsize::size {

struct FlowOptions {
  std::filesystem::path root;       // the project's root, where signoff runs
  std::filesystem::path tool;       // the decalsize executable
  std::filesystem::path cells;      // CDL and Verilog of every library cell
  std::filesystem::path views;      // generated views of the other library cells
  std::filesystem::path out;        // one run folder an evaluation below it
  std::filesystem::path kit_root;   // $PDK_ROOT/sky130A
  bool block                = false;   // the benches read the block: place, route and extract it
  unsigned seed             = 1;
  std::uint64_t count       = 3000000000;
  unsigned step_rlimit      = 8000000;
};

// One run of a bench deck: a corner and the parameters set for it
struct Run {
  std::string corner;
  std::vector<Parameter> at;   // none for the deck as it stands
};

// Benches that each evaluation runs, at the corners of their rows
struct BenchRun {
  Bench bench;
  std::vector<Run> runs;
};

// ----------------------------------------------------------------------
// Plan
// ----------------------------------------------------------------------
// Benches, rows, delay pairs and objective for the benches named, from
// the configuration's [[bench]] and [[spec]] entries. A bench runs as it
// stands at the corners of its rows without at, and once more for each
// at and corner of its non-stretch rows. Stretch rows with at are not run.
struct SizingPlan {
  Plan plan;
  std::vector<BenchRun> benches;
};

SizingPlan sizing_plan(const Config& config, const std::vector<std::string>& bench_names,
                       const std::string& objective_key, const std::vector<std::string>& margin_keys = {});

// A deck that includes the routed block's files, under $ROOT/build/block
bool reads_block(const std::string& deck);

// The deck with $ROOT, signoff's name for the project's root, set to a
// folder, so that a bench reads the candidate's own block
std::string with_root(const std::string& deck, const std::string& folder);

// A run's folder under bench/NAME: CORNER, or CORNER_NAME_VALUE for
// each parameter of its at
std::string run_name(const Run& run);

// The deck with a .param line for each parameter of at, placed just
// before .end, so that it overrides the deck's own value
std::string with_parameters(const std::string& deck, const std::vector<Parameter>& at);

// Figures of one run into an evaluation's, as BENCH.FIGURE@CORNER. A
// name that another run of the bench and corner printed throws SizeError
// that names both runs. PRINTED_BY holds the run that printed each key.
void take_figures(const sim::Figures& figures, const std::string& bench, const Run& run,
                  std::map<std::string, double>& into, std::map<std::string, std::string>& printed_by);

// Width groups of the CDL and the start point; devices of a group must
// be of one kind and one size
std::vector<GroupRange> group_ranges(const netlist::Cell& cell, int fingers_most);
Point start_point(const netlist::Cell& cell);

// The cell at a point
netlist::Cell resized(const netlist::Cell& cell, const Point& point);

// Logic failures of signoff's report.json for the cells given; throws
// SizeError for a report that cannot be read or a check that did not run
struct Judged {
  bool drc   = false;
  bool lvs   = false;
  bool logic = false;
  std::vector<LogicFailure> logic_failures;
};
Judged read_report(const std::filesystem::path& report);

// The distance past the stated level in a failing logic item's text; none
// where the text states no level
std::optional<double> logic_item_deficit(const std::string& text);

// Cell area and width from a LEF's SIZE
struct Size {
  double width_um  = 0;
  double height_um = 0;
};
Size read_lef_size(const std::filesystem::path& lef, const std::string& cell);

// ----------------------------------------------------------------------
// Evaluator
// ----------------------------------------------------------------------
class FlowEvaluator : public Evaluator {
 public:
  FlowEvaluator(netlist::Cell cell, Config config, SizingPlan plan, FlowOptions options);
  Evaluation evaluate(int index, Phase phase, const Point& point, int widest_sites) override;

  // The run folder of an evaluation
  std::filesystem::path folder(int index) const;

 private:
  std::string candidate_config() const;

  netlist::Cell cell_;
  Config config_;
  SizingPlan plan_;
  FlowOptions options_;
};

}  // namespace decalsize::size
