// ======================================================================
// search.hpp
// Coordinate pattern search of the sizer
// ======================================================================
#pragma once

#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace decalsize::size {

// An error that ends the run: an unknown layout, a failed extraction, a
// crash of ngspice, a missing figure. It is never a rejected step.
struct SizeError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------
// Points
// ----------------------------------------------------------------------
// Coordinates of every width group, in the order of the CDL's .GROUP lines
struct Point {
  std::vector<int> fingers;
  std::vector<int> width_nm;   // one finger
  bool operator<(const Point& other) const;
  bool operator==(const Point& other) const;
};

struct GroupRange {
  std::string name;
  int width_least  = 420;
  int width_most   = 0;
  int fingers_most = 2;
};

// "pulldown 1x0.52 foot 1x0.61 ..."
std::string describe(const std::vector<GroupRange>& groups, const Point& point);

// ----------------------------------------------------------------------
// Evaluations
// ----------------------------------------------------------------------
enum class Phase { repair, leakage };

const char* phase_name(Phase phase);

struct LogicFailure {
  std::string item;
  std::optional<double> deficit_v;   // distance past the stated level, where the item states one
};

struct Evaluation {
  int index   = 0;
  Phase phase = Phase::leakage;
  Point point;
  bool refuted      = false;   // no layout up to the widest width
  int sites         = 0;
  double area_um2   = 0;
  bool drc          = false;
  bool lvs          = false;
  bool logic        = false;
  std::vector<LogicFailure> logic_failures;
  bool simulated    = false;
  std::map<std::string, double> figures;   // BENCH.FIGURE@CORNER
};

// Sum of the logic deficits; infinite where a failing item states no level
double logic_deficit(const Evaluation& evaluation);

// The repair phase's deficit: the logic deficit and, for each margin
// figure named, the distance by which it falls under 0
double repair_deficit(const Evaluation& evaluation, const std::vector<std::string>& margin_keys);

// Key of a figure at a corner
std::string figure_key(const std::string& bench, const std::string& figure, const std::string& corner);

// A figure of a simulated evaluation; a missing one throws SizeError
double figure(const Evaluation& evaluation, const std::string& key);

// ----------------------------------------------------------------------
// Rows, delay and bounds
// ----------------------------------------------------------------------
struct Row {
  std::string name;   // spec name
  std::string key;    // BENCH.FIGURE@CORNER
  std::optional<double> min;
  std::optional<double> max;
};

bool row_passes(const Row& row, const Evaluation& evaluation);

// Rows that an evaluation passes
std::vector<Row> passed_rows(const std::vector<Row>& rows, const Evaluation& evaluation);

// A corner and frequency pair of the resolve delay
struct DelayPair {
  std::string resolved_key;   // 1 when every checked evaluate resolves
  std::string delay_key;      // greatest resolve delay, ps
};

struct DelayFigure {
  std::string key;
  double delay_ps = 0;
};

// The greatest delay of the list; none for an empty list
std::optional<DelayFigure> worst_delay(const std::vector<DelayFigure>& delays);

// Delays at the pairs, or the first pair that does not resolve
struct DelayReading {
  std::vector<DelayFigure> delays;
  std::string unresolved;   // key of the first pair that does not resolve, "" for none
};
DelayReading read_delays(const std::vector<DelayPair>& pairs, const Evaluation& evaluation);

struct Bounds {
  double area_um2  = 0;
  int widest_sites = 0;
  double delay_ps  = 0;
  std::vector<DelayPair> delay_pairs;   // those at which the start resolves
};

// Bounds of section 5.1 from the start's own evaluation
Bounds start_bounds(const Evaluation& start, const std::vector<DelayPair>& pairs);

// ----------------------------------------------------------------------
// Judging a step
// ----------------------------------------------------------------------
struct Verdict {
  bool accepted = false;
  std::string reason;
};

struct Plan;

// Score that a step must lower: the repair deficit in repair, the
// objective in the leakage search
double score(Phase phase, const Evaluation& evaluation, const Plan& plan);

// The rules of architecture.md section 5.1. KEPT are the rows that must
// still pass: the start's in the leakage search, the incumbent's in repair.
// The repair phase judges rows, area and the deficit, and no delay.
Verdict judge(Phase phase, const Bounds& bounds, const std::vector<Row>& kept, const Plan& plan,
              const Evaluation& incumbent, const Evaluation& candidate);

// ----------------------------------------------------------------------
// Search
// ----------------------------------------------------------------------
class Evaluator {
 public:
  virtual ~Evaluator() = default;
  // Builds and measures one point; throws SizeError for what ends the run.
  // Called from several threads at once, each with its own index.
  virtual Evaluation evaluate(int index, Phase phase, const Point& point, int widest_sites) = 0;
};

struct SearchOptions {
  int evaluations      = 40;   // count, the start included
  int workers          = 1;
  int width_step_first = 80;   // nm
  int width_step_least = 10;   // nm
};

struct Plan {
  std::string objective_key;
  std::vector<DelayPair> delay_pairs;
  std::vector<Row> rows;
  std::vector<std::string> margin_keys;   // figures that the repair phase raises to 0
};

struct Step {
  Evaluation evaluation;
  Verdict verdict;
  double worst_delay_ps = -1;   // -1 where there is none
  std::string error;            // what ended the run at this step, "" for none
};

struct SearchResult {
  std::vector<Step> steps;   // in index order
  int start          = 0;
  int repaired       = -1;   // index where the repair phase ended, -1 where none ran or it did not end
                             // the bounds are the repaired cell's from there on
  int result         = 0;
  bool repair_needed = false;
  Bounds bounds;
  std::string stopped;   // why the search stopped
};

using Progress = std::function<void(const Step&)>;

// Evaluates the start, then repairs its logic where it fails, then lowers
// the objective. An error of an evaluation is reported as a step of its
// own and then thrown as SizeError, after the steps of its poll. Each poll evaluates every untried neighbour of the
// incumbent in a fixed order, WORKERS at a time, and moves to the accepted
// one of least score; with none, the width step halves.
SearchResult pattern_search(Evaluator& evaluator, const std::vector<GroupRange>& groups, const Point& start,
                            const Plan& plan, const SearchOptions& options, const Progress& progress);

// Neighbours of a point in the fixed order: each group in turn, fingers
// and then width, down and then up
std::vector<Point> neighbours(const std::vector<GroupRange>& groups, const Point& point, int width_step);

}  // namespace decalsize::size
