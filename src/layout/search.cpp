// ======================================================================
// search.cpp
// Width search and reduction steps under one count
// ======================================================================
#include <z3++.h>

#include <algorithm>
#include <ctime>
#include <functional>
#include <iostream>
#include <optional>
#include <sstream>

#include "layout/access.hpp"
#include "layout/discrete.hpp"
#include "layout/facts.hpp"
#include "layout/model.hpp"

namespace decalsize::layout {

namespace {

// ----------------------------------------------------------------------
// Count of a solver's context
// ----------------------------------------------------------------------
// z3 reports the count of the whole context, and only once a check has
// run; the caller keeps the last figure of each context
std::uint64_t rlimit_count(const z3::solver& solver) {
  const z3::stats statistics = solver.statistics();
  for (unsigned i = 0; i < statistics.size(); ++i)
    if (statistics.key(i) == "rlimit count")
      return statistics.is_uint(i) ? statistics.uint_value(i) : static_cast<std::uint64_t>(statistics.double_value(i));
  throw LayoutError("z3 gave no rlimit count in its statistics");
}

// ----------------------------------------------------------------------
// One call's count
// ----------------------------------------------------------------------
// The whole call spends one count. A check whose drawn layout breaks a
// rule of merged shapes learns a clause for each fault and goes on.
class Search {
 public:
  Search(const netlist::Cell& cell, const Options& options)
      : cell_(cell), options_(options), start_(std::clock()) {}

  // A new context counts from zero
  void new_context() { context_count_ = 0; }

  z3::check_result check(z3::context& context, z3::solver& solver, std::uint64_t cap) {
    const std::uint64_t left = options_.count > spent_ ? options_.count - spent_ : 0;
    const std::uint64_t limit = std::min<std::uint64_t>({left, cap, 0xffffffffULL});
    if (limit == 0) return z3::unknown;
    z3::params params(context);
    params.set("rlimit", static_cast<unsigned>(limit));
    solver.set(params);
    const z3::check_result answer = solver.check();
    const std::uint64_t now = rlimit_count(solver);
    spent_ += now - context_count_;
    context_count_ = now;
    return answer;
  }

  z3::check_result settle(z3::context& context, z3::solver& solver, const discrete::Model& model, std::uint64_t cap,
                          std::vector<z3::expr>& learnt) {
    while (true) {
      const z3::check_result answer = check(context, solver, cap);
      if (answer != z3::sat) return answer;
      const std::vector<z3::expr> clauses = model.drawn_clauses(solver.get_model(), cell_);
      if (clauses.empty()) return answer;
      for (const auto& fact : clauses) {
        solver.add(fact);
        learnt.push_back(fact);
      }
      ++fault_rounds_;
    }
  }

  // Prints the count line and ends the call
  [[noreturn]] void undecided(int sites, const std::string& part, const std::string& reason) const {
    print();
    throw LayoutError(cell_.name + ": z3 gave unknown at " + std::to_string(sites) + " sites in " + part + " (" +
                      reason + "); the width search stops");
  }

  void print() const {
    std::cout << cell_.name << ": rlimit " << spent_ << " spent of a count of " << options_.count << " in "
              << static_cast<double>(std::clock() - start_) / CLOCKS_PER_SEC << " s\n";
  }

  std::uint64_t spent() const { return spent_; }
  int fault_rounds() const { return fault_rounds_; }

 private:
  const netlist::Cell& cell_;
  const Options& options_;
  std::clock_t start_;
  std::uint64_t spent_         = 0;
  std::uint64_t context_count_ = 0;
  int fault_rounds_            = 0;
};

// ----------------------------------------------------------------------
// One width
// ----------------------------------------------------------------------
// Placement alone is checked first, and a width it refutes the whole
// model refutes; otherwise one check of the whole model decides it
std::optional<z3::model> try_width(Search& search, z3::context& context, discrete::Model& model, z3::solver& whole,
                                   std::vector<z3::expr>& learnt, const Options& options, WidthTrial& trial) {
  z3::solver places(context, "QF_FD");
  for (const auto& fact : model.part(discrete::placement)) places.add(fact);
  std::uint64_t before = search.spent();
  z3::check_result answer = search.check(context, places, options.count);
  trial.placement_count = search.spent() - before;
  if (answer == z3::unknown) search.undecided(trial.sites, "placement", places.reason_unknown());
  if (answer == z3::unsat) return std::nullopt;

  for (const auto& fact : model.part(discrete::placement)) whole.add(fact);
  for (const auto& fact : model.part(discrete::routing)) whole.add(fact);
  before = search.spent();
  answer = search.settle(context, whole, model, options.count, learnt);
  trial.whole_count = search.spent() - before;
  if (answer == z3::unknown) search.undecided(trial.sites, "the whole model", whole.reason_unknown());
  if (answer == z3::unsat) return std::nullopt;
  return whole.get_model();
}

// ----------------------------------------------------------------------
// Reduction steps
// ----------------------------------------------------------------------
// Steps that each ask for less than the best so far, until one is not
// satisfiable within its rlimit. Clauses learnt inside a step are added
// again after it, as the step's pop drops them.
int reduce(Search& search, z3::context& context, const discrete::Model& model, z3::solver& whole,
           std::vector<z3::expr>& learnt, const Options& options, const std::function<z3::expr(long)>& at_most,
           const std::function<long(const z3::model&)>& measure, z3::model& best, long& best_value) {
  int steps = 0;
  while (steps < options.shorten_steps) {
    whole.push();
    whole.add(at_most(best_value - 1));
    const z3::check_result step = search.settle(context, whole, model, options.step_rlimit, learnt);
    if (step == z3::sat) {
      best = whole.get_model();
      best_value = measure(best);
    }
    whole.pop();
    for (const auto& fact : learnt) whole.add(fact);
    if (step != z3::sat) break;
    ++steps;
  }
  return steps;
}

}  // namespace

// ----------------------------------------------------------------------
// Width search
// ----------------------------------------------------------------------
// Widths are tried upward from the lower bound. An unknown or a spent
// count in the width search ends the call. After the first width that
// fits, diffusion contacts and then wire are reduced, each step under
// the rest of the count and at most step_rlimit, keeping the best
// layout found.
Result place_and_route(const netlist::Cell& cell, const Options& options) {
  netlist::check_cell(cell);
  if (cell.devices.empty()) throw LayoutError(cell.name + ": no devices; draw it as a tap or fill");
  const Facts facts = gather(cell);
  Result result;
  result.lower_bound_sites = lower_bound_sites(cell);

  z3::set_param("parallel.enable", false);
  z3::set_param("sat.random_seed", static_cast<int>(options.seed));
  z3::set_param("smt.random_seed", static_cast<int>(options.seed));
  Search search(cell, options);

  const int start_sites = std::max(result.lower_bound_sites, options.first_sites);
  const int widest = options.widest > 0 ? options.widest : result.lower_bound_sites + options.extra_sites;
  for (int sites = start_sites; sites <= widest; ++sites) {
    z3::context context;
    search.new_context();
    std::vector<z3::expr> learnt;
    discrete::Model model(context, facts, sites);
    model.build();

    WidthTrial trial;
    trial.sites = sites;
    z3::solver whole(context, "QF_FD");
    const std::optional<z3::model> found = try_width(search, context, model, whole, learnt, options, trial);
    trial.fits = found.has_value();
    std::cout << cell.name << ": " << sites << " sites " << (found ? "fit" : "do not fit") << ", rlimit "
              << trial.placement_count << " in placement and " << trial.whole_count << " in the whole model\n";
    result.widths.push_back(trial);
    if (!found) continue;

    // Fewer diffusion contacts, then shorter wire
    z3::model best = *found;
    const std::uint64_t reduce_start = search.spent();
    long best_contacts = model.contacts(best);
    const int sharing_steps =
        reduce(search, context, model, whole, learnt, options, [&](long count) { return model.contacts_at_most(count); },
               [&](const z3::model& layout) { return model.contacts(layout); }, best, best_contacts);
    whole.add(model.contacts_at_most(best_contacts));
    long best_wire = model.wire(best);
    const int improvements =
        reduce(search, context, model, whole, learnt, options, [&](long cost) { return model.wire_at_most(cost); },
               [&](const z3::model& layout) { return model.wire(layout); }, best, best_wire);

    result.geometry = model.extract(best, cell);
    require_access(result.geometry);
    result.sites = sites;
    result.wire_cost = best_wire * discrete::cost_unit;
    result.improvements = improvements;
    result.sharing_steps = sharing_steps;
    result.shorten_count = search.spent() - reduce_start;
    std::ostringstream note;
    note << "width " << sites << " sites against a lower bound of " << result.lower_bound_sites << " sites";
    result.geometry.notes.push_back(note.str());
    note.str("");
    note << "wire cost " << result.wire_cost << " nm after " << improvements << " shortening steps";
    result.geometry.notes.push_back(note.str());
    note.str("");
    note << "diffusion contacts " << best_contacts << " after " << sharing_steps << " sharing steps";
    result.geometry.notes.push_back(note.str());
    note.str("");
    note << "rlimit " << search.spent() << " of a count of " << options.count << ", " << search.fault_rounds()
         << " checks sent back for faults of the drawn layout";
    result.geometry.notes.push_back(note.str());
    search.print();
    return result;
  }
  search.print();
  throw RefutedError(cell.name + ": no layout fits up to " + std::to_string(widest) + " sites");
}

}  // namespace decalsize::layout
