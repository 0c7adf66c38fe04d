// ======================================================================
// test_size.cpp
// Sizer cases for ctest
// ======================================================================
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <mutex>
#include <sstream>
#include <string>

#include "cases.hpp"
#include "sim/ngspice.hpp"
#include "size/config.hpp"
#include "size/flow.hpp"
#include "size/report.hpp"
#include "size/search.hpp"

using namespace decalsize;
using decalsize::cases::throws;
using namespace decalsize::size;

namespace {

std::string root;

// ----------------------------------------------------------------------
// A made-up cell: two groups, every figure a function of the point
// ----------------------------------------------------------------------
const std::string objective_key = "sleep.objective_w@tt";
const std::string resolved_key  = "hold.resolve_ok_400mhz@tt";
const std::string delay_key     = "hold.resolve_delay_ps_400mhz@tt";
const std::string level_key     = "hold.held_low_max_v_400mhz@tt";

std::vector<GroupRange> two_groups() { return {{"pulldown", 420, 610, 2}, {"latch", 420, 770, 2}}; }

Point point(int pulldown_nm, int latch_nm) { return {{1, 1}, {pulldown_nm, latch_nm}}; }

Plan made_up_plan() {
  Plan plan;
  plan.objective_key = objective_key;
  plan.delay_pairs = {{resolved_key, delay_key}};
  plan.rows = {{"held_low_400mhz_tt", level_key, std::nullopt, 0.35}};
  return plan;
}

// Leakage grows with every width; delay falls with the pull-down width
Evaluation made_up(int index, Phase phase, const Point& at) {
  Evaluation evaluation;
  evaluation.index = index;
  evaluation.phase = phase;
  evaluation.point = at;
  evaluation.drc = evaluation.lvs = evaluation.logic = true;
  evaluation.sites = 12;
  evaluation.area_um2 = 13.0;
  evaluation.simulated = true;
  double total = 0;
  for (std::size_t g = 0; g < at.width_nm.size(); ++g) total += at.fingers[g] * at.width_nm[g];
  evaluation.figures[objective_key] = 1e-18 * total;
  evaluation.figures[resolved_key] = 1;
  evaluation.figures[delay_key] = 600.0 - 0.1 * (at.width_nm[0] - 420);
  evaluation.figures[level_key] = 0.30;
  return evaluation;
}

class FakeEvaluator : public Evaluator {
 public:
  std::function<Evaluation(int, Phase, const Point&)> make = made_up;
  Evaluation evaluate(int index, Phase phase, const Point& at, int) override {
    {
      std::lock_guard<std::mutex> lock(mutex_);
      ++calls;
    }
    return make(index, phase, at);
  }
  int calls = 0;

 private:
  std::mutex mutex_;
};

Bounds made_up_bounds() {
  Bounds bounds;
  bounds.area_um2 = 13.138;
  bounds.widest_sites = 12;
  bounds.delay_ps = 500.0;
  bounds.delay_pairs = {{resolved_key, delay_key}};
  return bounds;
}

// Judges a candidate against an incumbent that differs only where set
Verdict judge_made_up(const std::function<void(Evaluation&)>& change) {
  const Evaluation incumbent = made_up(0, Phase::leakage, point(520, 700));
  Evaluation candidate = made_up(1, Phase::leakage, point(510, 700));
  candidate.figures[delay_key] = 450;
  change(candidate);
  const Verdict verdict = judge(Phase::leakage, made_up_bounds(), made_up_plan().rows, made_up_plan(), incumbent, candidate);
  std::cout << (verdict.accepted ? "accepted" : "rejected") << ": " << verdict.reason << "\n";
  return verdict;
}

std::string run_to_csv(int workers, int evaluations) {
  FakeEvaluator evaluator;
  SearchOptions options;
  options.workers = workers;
  options.evaluations = evaluations;
  const Plan plan = made_up_plan();
  std::ostringstream csv;
  const Reported reported = {{"delay_ps", delay_key}};
  csv << csv_header(two_groups(), reported);
  pattern_search(evaluator, two_groups(), point(520, 700), plan, options,
                 [&](const Step& step) { csv << csv_row(two_groups(), reported, plan, step); });
  return csv.str();
}

// ----------------------------------------------------------------------
// Worst delay
// ----------------------------------------------------------------------
bool worst_delay_both_orders() {
  const auto first = worst_delay({{"tt", 548.7}, {"ss", 711.5}});
  const auto second = worst_delay({{"ss", 711.5}, {"tt", 548.7}});
  std::cout << "worst " << first->key << " and " << second->key << "\n";
  return first && second && first->key == "ss" && second->key == "ss" && first->delay_ps == 711.5;
}

bool worst_delay_empty() { return !worst_delay({}); }

// ----------------------------------------------------------------------
// Bounds just past and just within
// ----------------------------------------------------------------------
bool delay_past_bound_refused() {
  const Verdict verdict = judge_made_up([](Evaluation& e) { e.figures[delay_key] = 500.1; });
  return !verdict.accepted && verdict.reason.find("worst delay") != std::string::npos;
}

bool delay_within_bound_accepted() {
  return judge_made_up([](Evaluation& e) { e.figures[delay_key] = 499.9; }).accepted;
}

bool area_past_bound_refused() {
  const Verdict verdict = judge_made_up([](Evaluation& e) { e.area_um2 = 13.139; });
  return !verdict.accepted && verdict.reason.find("area") != std::string::npos;
}

bool area_within_bound_accepted() {
  return judge_made_up([](Evaluation& e) { e.area_um2 = 13.137; }).accepted;
}

bool objective_not_falling_refused() {
  const double before = made_up(0, Phase::leakage, point(520, 700)).figures[objective_key];
  const Verdict verdict = judge_made_up([&](Evaluation& e) { e.figures[objective_key] = before * 1.0001; });
  const Verdict equal = judge_made_up([&](Evaluation& e) { e.figures[objective_key] = before; });
  return !verdict.accepted && !equal.accepted && verdict.reason.find("objective") != std::string::npos;
}

bool objective_falling_accepted() {
  const double before = made_up(0, Phase::leakage, point(520, 700)).figures[objective_key];
  return judge_made_up([&](Evaluation& e) { e.figures[objective_key] = before * 0.9999; }).accepted;
}

bool row_broken_refused() {
  const Verdict verdict = judge_made_up([](Evaluation& e) { e.figures[level_key] = 0.351; });
  return !verdict.accepted && verdict.reason.find("held_low_400mhz_tt") != std::string::npos;
}

bool unresolved_refused() {
  const Verdict verdict = judge_made_up([](Evaluation& e) { e.figures[resolved_key] = 0; });
  return !verdict.accepted && verdict.reason.find("does not resolve") != std::string::npos;
}

// ----------------------------------------------------------------------
// Steps that are rejected and steps that end the run
// ----------------------------------------------------------------------
bool logic_failure_rejected() {
  const Verdict verdict = judge_made_up([](Evaluation& e) {
    e.logic = false;
    e.logic_failures = {{"dcs_cdcal_buf_1/tt/verilog/Y_N", 0.08}};
  });
  return !verdict.accepted && verdict.reason.find("logic fails") != std::string::npos;
}

bool drc_failure_rejected() {
  const Verdict verdict = judge_made_up([](Evaluation& e) { e.drc = false; });
  return !verdict.accepted && verdict.reason == "drc fails";
}

bool refuted_is_rejected_step() {
  const Verdict verdict = judge_made_up([](Evaluation& e) {
    e.refuted = true;
    e.simulated = false;
  });
  return !verdict.accepted && verdict.reason.find("refuted up to 12 sites") != std::string::npos;
}

bool unknown_layout_ends_run() {
  FakeEvaluator evaluator;
  evaluator.make = [](int index, Phase phase, const Point& at) -> Evaluation {
    if (at == point(440, 700)) throw SizeError("decalsize layout ended with status 1 (an unknown answer)");
    return made_up(index, phase, at);
  };
  SearchOptions options;
  options.workers = 2;
  std::vector<Step> steps;
  const bool ended = throws<SizeError>(
      [&] {
        pattern_search(evaluator, two_groups(), point(520, 700), made_up_plan(), options,
                       [&](const Step& step) { steps.push_back(step); });
      },
      "unknown answer");
  int errors = 0;
  bool counted_rejected = false;
  for (const Step& step : steps) {
    if (step.evaluation.point == point(440, 700)) {
      errors += !step.error.empty();
      counted_rejected = counted_rejected || (step.error.empty() && !step.verdict.accepted);
    }
  }
  std::cout << steps.size() << " steps, " << errors << " error step\n";
  return ended && errors == 1 && !counted_rejected;
}

bool missing_figure_fails() {
  return throws<SizeError>([] { judge_made_up([](Evaluation& e) { e.figures.erase(delay_key); }); }, "missing");
}

bool garbled_figure_fails() {
  const sim::Figures figures("resolve_ok_400mhz = 1\nresolve_delay_ps_400mhz = nan\nswing_v = 1.2x\n", "run.log");
  return figures.get("resolve_ok_400mhz") == 1 &&
         throws<sim::SimError>([&] { figures.get("resolve_delay_ps_400mhz"); }, "garbled") &&
         throws<sim::SimError>([&] { figures.get("swing_v"); }, "garbled") &&
         throws<sim::SimError>([&] { figures.get("held_low_max_v_400mhz"); }, "missing");
}

bool figure_twice_fails() {
  const sim::Figures figures("objective = 1e-15\nobjective = 2e-15\n", "post.log");
  return throws<sim::SimError>([&] { figures.get("objective"); }, "two values");
}

bool ngspice_error_line_found() {
  return sim::is_error_line("Error: no such vector v(y)") && sim::is_error_line("  Error on line 12") &&
         !sim::is_error_line("Warning: Dynamic gmin stepping failed") && !sim::is_error_line("errors = 0");
}

bool report_garbled_fails() {
  return throws<SizeError>([] { read_report(root + "/tests/cases/size_report_garbled.json"); }, "cannot be read") &&
         throws<SizeError>([] { read_report(root + "/tests/cases/size_report_not_run.json"); }, "ended") &&
         throws<SizeError>([] { read_report(root + "/tests/cases/size_report_missing.json"); }, "cannot be read");
}

bool report_logic_read() {
  const Judged judged = read_report(root + "/tests/cases/size_report_logic.json");
  std::cout << judged.logic_failures.size() << " failing items\n";
  if (judged.logic || !judged.drc || !judged.lvs || judged.logic_failures.size() != 2) return false;
  const double tt = *judged.logic_failures[0].deficit_v;
  const double ss = *judged.logic_failures[1].deficit_v;
  std::cout << "deficits " << tt << " and " << ss << "\n";
  return std::fabs(tt - 0.080) < 1e-9 && std::fabs(ss - 0.055) < 1e-9;
}

bool logic_deficit_levels() {
  const auto above = logic_item_deficit("1 of 48 steps differ; first at step 35: 0.730 V after 5.4 ns, and the model says 0 (at most 0.65 V)");
  const auto below = logic_item_deficit("3 of 48 steps differ; first at step 34: 1.095 V after 5.4 ns, and the model says 1 (at least 1.15 V)");
  const auto at_bound = logic_item_deficit("1 of 48 steps differ: 1.150 V after 5.4 ns, and the model says 1 (at least 1.15 V)");
  const auto none = logic_item_deficit("1 of 48 steps differ; the output floats");
  Evaluation evaluation;
  evaluation.logic_failures = {{"a", 0.01}, {"b", std::nullopt}};
  return above && std::fabs(*above - 0.080) < 1e-9 && below && std::fabs(*below - 0.055) < 1e-9 && at_bound &&
         std::fabs(*at_bound - 0.0005) < 1e-9 && !none && std::isinf(logic_deficit(evaluation));
}

bool lef_size_read() {
  const Size size = read_lef_size(root + "/lef/dcs_cdcal_buf_1.lef", "dcs_cdcal_buf_1");
  std::cout << size.width_um << " x " << size.height_um << "\n";
  return std::fabs(size.height_um - 2.38) < 1e-9 && size.width_um > 0 &&
         throws<SizeError>([] { read_lef_size(root + "/lef/dcs_cdcal_buf_1.lef", "nokit_cell"); }, "no SIZE");
}

bool config_read() {
  const Config config = read_config(root, "signoff/decalsize.toml");
  const SizingPlan plan = sizing_plan(config, {"cdcal_hold", "sleep_leakage"}, "sleep_leakage.buffer_leakage_z_w@tt");
  std::cout << config.corners.size() << " corners, " << plan.plan.rows.size() << " rows, "
            << plan.plan.delay_pairs.size() << " delay pairs\n";
  return config.corners.size() == 2 && plan.plan.delay_pairs.size() == 4 && plan.benches.size() == 2 &&
         plan.benches[0].runs.size() == 2 && plan.benches[1].runs.size() == 1 &&
         plan.benches[0].runs[0].at.empty() && plan.benches[1].runs[0].at.empty() &&
         config.cell_values.count("dcs_cdcal_buf_1");
}

bool config_garbled_fails() {
  return throws<ConfigError>([] { read_config(root, "tests/cases/size_config_garbled.toml"); }, "line not read") &&
         throws<ConfigError>([] { read_config(root, "tests/cases/size_config_missing.toml"); }, "cannot read") &&
         throws<ConfigError>([] { read_config(root, "tests/cases/size_config_nokit_corner.toml"); }, "no corner named");
}

// ----------------------------------------------------------------------
// Rows with at
// ----------------------------------------------------------------------
std::string run_names(const BenchRun& bench) {
  std::string names;
  for (const Run& run : bench.runs) names += (names.empty() ? "" : " ") + run_name(run);
  return names;
}

bool has_row(const SizingPlan& plan, const std::string& key) {
  for (const Row& row : plan.plan.rows)
    if (row.key == key) return true;
  return false;
}

bool config_at_runs() {
  // The block's study rows at 600 and 800 MHz, and at 1 GHz at ss, are
  // stretch rows and give no run
  const Config config = read_config(root, "signoff/decalsize.toml");
  const SizingPlan plan = sizing_plan(config, {"cdcal_hold", "block_function", "cdcal_chain"},
                                      "cdcal_hold.held_high_min_v_400mhz@tt");
  for (const BenchRun& bench : plan.benches) std::cout << bench.bench.name << ": " << run_names(bench) << "\n";
  return plan.benches.size() == 3 && run_names(plan.benches[0]) == "tt ss" &&
         run_names(plan.benches[1]) == "tt ss tt_freq_1e9" &&
         run_names(plan.benches[2]) == "tt ss tt_freq_1e9 ss_freq_1e9" &&
         has_row(plan, "block_function.function_errors_1ghz@tt") && has_row(plan, "cdcal_chain.chain_ok_1ghz@ss") &&
         !has_row(plan, "block_function.function_errors_1ghz@ss") &&
         !has_row(plan, "cdcal_chain.chain_errors_1ghz@tt");
}

bool config_at_read() {
  const std::vector<Parameter> at = parameter_table(R"({freq = 1e9, cload = "1p"})", "at");
  const std::vector<Parameter> list = parameter_table(R"({cload = ["1p", "4p"]})", "at");
  const Run run{"tt", at};
  std::cout << run_name(run) << ", list " << list[0].value << "\n";
  return at.size() == 2 && at[0].name == "cload" && at[0].value == "1p" && !at[0].list && at[1].name == "freq" &&
         at[1].value == "1e9" && run_name(run) == "tt_cload_1p_freq_1e9" && list.size() == 1 && list[0].list &&
         list[0].value == R"(["1p", "4p"])";
}

bool config_at_list_fails() {
  const Config config = read_config(root, "tests/cases/size_config_at_list.toml");
  const Config hot = read_config(root, "tests/cases/size_config_at_temp.toml");
  const std::string objective = "cdcal_hold.held_low_max_v_400mhz@tt";
  return throws<ConfigError>([&] { sizing_plan(config, {"cdcal_hold", "cdcal_load"}, objective); },
                             "row held_low_cload_nokit: at cload") &&
         throws<ConfigError>([&] { sizing_plan(hot, {"cdcal_hold"}, objective); }, "row held_low_hot_nokit: at temp");
}

bool config_at_stretch_no_run() {
  // The list of the stretch row is read and never run
  const Config config = read_config(root, "tests/cases/size_config_at_list.toml");
  const SizingPlan plan = sizing_plan(config, {"cdcal_hold"}, "cdcal_hold.held_low_max_v_400mhz@tt");
  std::cout << run_names(plan.benches[0]) << "\n";
  return plan.benches.size() == 1 && run_names(plan.benches[0]) == "tt" && plan.plan.rows.empty();
}

bool config_at_garbled_fails() {
  const std::string unbalanced = "[[spec]]\nname = \"nokit\"\nat   = {freq = 1e9\n";
  return throws<ConfigError>([] { read_config(root, "tests/cases/size_config_at_garbled.toml"); },
                             "held_low_garbled_nokit at: 'freq =' is no NAME = VALUE") &&
         throws<ConfigError>([] { parameter_table("freq = 1e9", "at"); }, "needs an inline table") &&
         throws<ConfigError>([] { parameter_table("{}", "at"); }, "names no parameter") &&
         throws<ConfigError>([] { parameter_table("{freq}", "at"); }, "is no NAME = VALUE") &&
         throws<ConfigError>([] { parameter_table("{freq = 1e9, freq = 2e9}", "at"); }, "freq twice") &&
         throws<ConfigError>([] { parameter_table("{freq = 1e9x}", "at"); }, "needs a number") &&
         throws<ConfigError>([] { parameter_table(R"({cload = "1 p"})", "at"); }, "needs one word") &&
         throws<ConfigError>([&] { parse_tables(unbalanced, "case"); }, "over several lines");
}

// ----------------------------------------------------------------------
// Search
// ----------------------------------------------------------------------
bool count_limit_exact() {
  for (int count : {1, 2, 7, 11}) {
    FakeEvaluator evaluator;
    SearchOptions options;
    options.workers = 3;
    options.evaluations = count;
    const SearchResult result = pattern_search(evaluator, two_groups(), point(520, 700), made_up_plan(), options, {});
    std::cout << "count " << count << ": " << result.steps.size() << " steps, " << evaluator.calls << " calls\n";
    if (static_cast<int>(result.steps.size()) != count || evaluator.calls != count) return false;
  }
  return true;
}

bool same_seed_same_csv() {
  const std::string first = run_to_csv(3, 20);
  const std::string second = run_to_csv(3, 20);
  const std::string one_worker = run_to_csv(1, 20);
  std::cout << first;
  return first == second && first == one_worker;
}

bool search_lowers_objective() {
  FakeEvaluator evaluator;
  SearchOptions options;
  options.evaluations = 40;
  const SearchResult result = pattern_search(evaluator, two_groups(), point(520, 700), made_up_plan(), options, {});
  const Point& best = result.steps[result.result].evaluation.point;
  std::cout << describe(two_groups(), best) << ", " << result.stopped << "\n";
  // The delay bound of 600 - 10 = 590 ps holds the pull-down at 520 nm
  return best == point(520, 420);
}

bool repair_then_leakage() {
  // Logic passes only where the latch is 600 nm or less; the deficit
  // falls with the latch width
  FakeEvaluator evaluator;
  evaluator.make = [](int index, Phase phase, const Point& at) {
    Evaluation evaluation = made_up(index, phase, at);
    if (at.width_nm[1] > 600) {
      evaluation.logic = false;
      evaluation.logic_failures = {{"cell/tt/verilog/Y_N", 0.001 * (at.width_nm[1] - 600)}};
    }
    return evaluation;
  };
  SearchOptions options;
  options.evaluations = 40;
  const SearchResult result = pattern_search(evaluator, two_groups(), point(520, 770), made_up_plan(), options, {});
  std::cout << "repaired at " << result.repaired << ", result " << describe(two_groups(), result.steps[result.result].evaluation.point)
            << "\n";
  return result.repair_needed && result.repaired > 0 && result.steps[result.repaired].evaluation.logic &&
         result.steps[result.repaired].evaluation.phase == Phase::repair &&
         result.steps[result.result].evaluation.point == point(520, 420);
}

bool repair_deficit_rising_rejected() {
  Evaluation incumbent = made_up(0, Phase::repair, point(520, 700));
  incumbent.logic = false;
  incumbent.logic_failures = {{"y", 0.05}};
  Evaluation falling = made_up(1, Phase::repair, point(510, 700));
  falling.figures[delay_key] = 450;
  falling.logic = false;
  falling.logic_failures = {{"y", 0.04}};
  Evaluation rising = falling;
  rising.logic_failures = {{"y", 0.06}};
  Evaluation broken = falling;
  broken.figures[level_key] = 0.36;
  const auto rows = made_up_plan().rows;
  const Verdict a = judge(Phase::repair, made_up_bounds(), rows, made_up_plan(), incumbent, falling);
  const Verdict b = judge(Phase::repair, made_up_bounds(), rows, made_up_plan(), incumbent, rising);
  const Verdict c = judge(Phase::repair, made_up_bounds(), rows, made_up_plan(), incumbent, broken);
  std::cout << a.reason << " | " << b.reason << " | " << c.reason << "\n";
  return a.accepted && !b.accepted && !c.accepted && c.reason.find("row") != std::string::npos;
}

bool repair_takes_no_delay_bound() {
  Evaluation incumbent = made_up(0, Phase::repair, point(520, 700));
  incumbent.logic = false;
  incumbent.logic_failures = {{"y", 0.05}};
  Evaluation slower = made_up(1, Phase::repair, point(440, 700));
  slower.logic = false;
  slower.logic_failures = {{"y", 0.04}};
  slower.figures[delay_key] = 800;
  slower.figures[resolved_key] = 0;
  const Verdict repair = judge(Phase::repair, made_up_bounds(), made_up_plan().rows, made_up_plan(), incumbent, slower);
  slower.logic = true;
  slower.logic_failures.clear();
  slower.figures[resolved_key] = 1;
  const Verdict leakage = judge(Phase::leakage, made_up_bounds(), made_up_plan().rows, made_up_plan(), incumbent, slower);
  std::cout << repair.reason << " | " << leakage.reason << "\n";
  return repair.accepted && !leakage.accepted && leakage.reason.find("worst delay") != std::string::npos;
}

bool repaired_cell_sets_bounds() {
  // Logic passes only at a pull-down of 440 nm or less, which is slower
  // than the start; the leakage search then takes the repaired delay
  FakeEvaluator evaluator;
  evaluator.make = [](int index, Phase phase, const Point& at) {
    Evaluation evaluation = made_up(index, phase, at);
    if (at.width_nm[0] > 440) {
      evaluation.logic = false;
      evaluation.logic_failures = {{"cell/tt/verilog/Y_N", 0.001 * (at.width_nm[0] - 440)}};
    }
    return evaluation;
  };
  SearchOptions options;
  options.evaluations = 40;
  const SearchResult result = pattern_search(evaluator, two_groups(), point(520, 700), made_up_plan(), options, {});
  const double repaired_delay = result.repaired > 0 ? figure(result.steps[result.repaired].evaluation, delay_key) : -1;
  std::cout << "repaired at " << result.repaired << ", delay bound " << result.bounds.delay_ps << " ps, repaired "
            << repaired_delay << " ps, result " << describe(two_groups(), result.steps[result.result].evaluation.point)
            << "\n";
  return result.repaired > 0 && result.bounds.delay_ps == repaired_delay && repaired_delay > 590 &&
         result.steps[result.result].evaluation.point.width_nm[0] == 440;
}

// ----------------------------------------------------------------------
// Block deficit of the repair phase
// ----------------------------------------------------------------------
const std::string margin_tt = "block.stage_level_margin_v_400mhz@tt";
const std::string margin_ss = "block.stage_level_margin_v_400mhz@ss";

Plan block_plan() {
  Plan plan = made_up_plan();
  plan.margin_keys = {margin_tt, margin_ss};
  return plan;
}

Evaluation with_margins(Evaluation evaluation, double tt, double ss) {
  evaluation.figures[margin_tt] = tt;
  evaluation.figures[margin_ss] = ss;
  return evaluation;
}

bool block_deficit_falls_accepted() {
  const Evaluation incumbent = with_margins(made_up(0, Phase::repair, point(520, 700)), 0.10, -0.50);
  Evaluation falling = with_margins(made_up(1, Phase::repair, point(510, 700)), 0.05, -0.40);
  Evaluation rising = with_margins(made_up(2, Phase::repair, point(530, 700)), 0.20, -0.60);
  const Verdict a = judge(Phase::repair, made_up_bounds(), made_up_plan().rows, block_plan(), incumbent, falling);
  const Verdict b = judge(Phase::repair, made_up_bounds(), made_up_plan().rows, block_plan(), incumbent, rising);
  std::cout << a.reason << " | " << b.reason << " | deficit " << repair_deficit(falling, block_plan().margin_keys)
            << "\n";
  return a.accepted && !b.accepted && b.reason.find("repair deficit") != std::string::npos &&
         std::fabs(repair_deficit(falling, block_plan().margin_keys) - 0.40) < 1e-12;
}

bool block_deficit_breaking_row_rejected() {
  const Evaluation incumbent = with_margins(made_up(0, Phase::repair, point(520, 700)), 0.10, -0.50);
  Evaluation falling = with_margins(made_up(1, Phase::repair, point(510, 700)), 0.10, -0.10);
  falling.figures[level_key] = 0.36;
  const Verdict verdict = judge(Phase::repair, made_up_bounds(), made_up_plan().rows, block_plan(), incumbent, falling);
  std::cout << verdict.reason << "\n";
  return !verdict.accepted && verdict.reason.find("row held_low_400mhz_tt") != std::string::npos;
}

bool block_figure_missing_fails() {
  const Evaluation incumbent = with_margins(made_up(0, Phase::repair, point(520, 700)), 0.10, -0.50);
  Evaluation missing = made_up(1, Phase::repair, point(510, 700));
  missing.figures[margin_tt] = 0.1;
  return throws<SizeError>(
      [&] { judge(Phase::repair, made_up_bounds(), made_up_plan().rows, block_plan(), incumbent, missing); },
      "missing");
}

bool block_repair_ends_at_zero() {
  // The ss margin rises with the latch width and reaches 0 at 740 nm;
  // the repair ends there, and the leakage search keeps the level's row
  FakeEvaluator evaluator;
  evaluator.make = [](int index, Phase phase, const Point& at) {
    return with_margins(made_up(index, phase, at), 0.1, std::min(0.0, 0.001 * (at.width_nm[1] - 740)));
  };
  SearchOptions options;
  options.evaluations = 40;
  Plan plan = block_plan();
  plan.rows.push_back({"stage_level_400mhz_ss", margin_ss, 0.0, std::nullopt});
  const SearchResult result = pattern_search(evaluator, two_groups(), point(520, 620), plan, options, {});
  std::cout << "repaired at " << result.repaired << ", result "
            << describe(two_groups(), result.steps[result.result].evaluation.point) << "\n";
  return result.repair_needed && result.repaired > 0 &&
         result.steps[result.repaired].evaluation.point.width_nm[1] >= 740 &&
         result.steps[result.result].evaluation.point.width_nm[1] >= 740;
}

bool deck_root_set() {
  const std::string deck = ".include $ROOT/build/block/dcs_block.spice\n.include $ROOT/build/block/load.spice\n";
  const std::string set = with_root(deck, "/runs/e03");
  std::cout << set;
  return reads_block(deck) && !reads_block(".include cells.spice\n") &&
         set == ".include /runs/e03/build/block/dcs_block.spice\n.include /runs/e03/build/block/load.spice\n";
}

// ----------------------------------------------------------------------
// Runs with at
// ----------------------------------------------------------------------
const std::string echo_deck =
    "* parameter echo\n"
    ".param freq = 400e6\n"
    ".param park = 0\n"
    ".param trin = {0.05/freq}\n"
    ".csparam clock_frequency = {freq}\n"
    ".csparam ramp = {trin}\n"
    "V1 a 0 {freq*1e-9 + park}\n"
    "R1 a 0 1k\n"
    ".control\n"
    "let fr = const.clock_frequency\n"
    "let tr = const.ramp\n"
    "echo \"frequency_hz = $&fr\"\n"
    "echo \"ramp_s = $&tr\"\n"
    "alterparam park = 4\n"
    "reset\n"
    "op\n"
    "let level = v(a)\n"
    "echo \"level_v = $&level\"\n"
    ".endc\n"
    ".end\n";

bool deck_parameters_placed() {
  const std::vector<Parameter> at = {{"cload", "1p", false}, {"freq", "1e9", false}};
  const std::string set = with_parameters(echo_deck, at);
  const std::string lines = "* Parameters of the run, set by decalsize size\n.param cload=1p\n.param freq=1e9\n";
  const std::string bare = with_parameters("* no end\n.param freq = 400e6", at);
  std::cout << set;
  return set == echo_deck.substr(0, echo_deck.size() - 5) + lines + ".end\n" &&
         bare == "* no end\n.param freq = 400e6\n" + lines && with_parameters(echo_deck, {}) == echo_deck;
}

bool deck_parameters_ngspice() {
  // The set value must reach a value derived from it and survive the
  // alterparam and reset that block_function.sp makes. The run folder is
  // a temporary one, so that a run from the source tree leaves nothing.
  const std::filesystem::path place = std::filesystem::temp_directory_path() / "decalsize_deck_parameters_ngspice";
  std::filesystem::remove_all(place);
  sim::write_text(place / ".spiceinit", sim::spice_init());
  sim::write_text(place / "run.sp", with_parameters(echo_deck, {{"freq", "1e9", false}}));
  const sim::Figures figures = sim::run_ngspice(place, "run.sp", "run.log");
  std::cout << "frequency " << figures.get("frequency_hz") << " Hz, ramp " << figures.get("ramp_s") << " s, level "
            << figures.get("level_v") << " V\n";
  return figures.get("frequency_hz") == 1e9 && std::fabs(figures.get("ramp_s") - 5e-11) < 1e-20 &&
         std::fabs(figures.get("level_v") - 5.0) < 1e-9;
}

bool figure_two_runs_fails() {
  const Run plain{"tt", {}};
  const Run fast{"tt", {{"freq", "1e9", false}}};
  const Run slow_fast{"ss", {{"freq", "1e9", false}}};
  const sim::Figures at_400("function_errors_400mhz = 0\nfrequency_hz = 4e8\n", "plain.log");
  const sim::Figures at_1g("function_errors_1ghz = 2\n", "fast.log");
  const sim::Figures twice("function_errors_1ghz = 2\nfrequency_hz = 1e9\n", "fast.log");
  std::map<std::string, double> figures;
  std::map<std::string, std::string> printed_by;
  take_figures(at_400, "block_function", plain, figures, printed_by);
  take_figures(at_1g, "block_function", fast, figures, printed_by);
  take_figures(twice, "block_function", slow_fast, figures, printed_by);
  const bool apart = figures.size() == 5 && figures.at("block_function.function_errors_1ghz@tt") == 2 &&
                     figures.at("block_function.frequency_hz@tt") == 4e8 &&
                     figures.at("block_function.frequency_hz@ss") == 1e9;
  std::map<std::string, double> again;
  std::map<std::string, std::string> again_by;
  take_figures(at_400, "block_function", plain, again, again_by);
  return apart && throws<SizeError>([&] { take_figures(twice, "block_function", fast, again, again_by); },
                                    "figure block_function.frequency_hz@tt is printed by both "
                                    "bench/block_function/tt and bench/block_function/tt_freq_1e9");
}

bool neighbours_in_order() {
  const auto found = neighbours(two_groups(), Point{{1, 2}, {610, 700}}, 80);
  // pulldown: fingers up, width down; latch: fingers down, width down and up
  std::vector<Point> expected = {{{2, 2}, {610, 700}}, {{1, 2}, {530, 700}}, {{1, 1}, {610, 700}},
                                 {{1, 2}, {610, 620}}};
  std::cout << found.size() << " neighbours\n";
  return found == expected;
}

}  // namespace

int main(int argc, char** argv) {
  const cases::Table table = {
      {"worst_delay_both_orders", worst_delay_both_orders},
      {"worst_delay_empty", worst_delay_empty},
      {"delay_past_bound_refused", delay_past_bound_refused},
      {"delay_within_bound_accepted", delay_within_bound_accepted},
      {"area_past_bound_refused", area_past_bound_refused},
      {"area_within_bound_accepted", area_within_bound_accepted},
      {"objective_not_falling_refused", objective_not_falling_refused},
      {"objective_falling_accepted", objective_falling_accepted},
      {"row_broken_refused", row_broken_refused},
      {"unresolved_refused", unresolved_refused},
      {"logic_failure_rejected", logic_failure_rejected},
      {"drc_failure_rejected", drc_failure_rejected},
      {"refuted_is_rejected_step", refuted_is_rejected_step},
      {"unknown_layout_ends_run", unknown_layout_ends_run},
      {"missing_figure_fails", missing_figure_fails},
      {"garbled_figure_fails", garbled_figure_fails},
      {"figure_twice_fails", figure_twice_fails},
      {"ngspice_error_line_found", ngspice_error_line_found},
      {"report_garbled_fails", report_garbled_fails},
      {"report_logic_read", report_logic_read},
      {"logic_deficit_levels", logic_deficit_levels},
      {"lef_size_read", lef_size_read},
      {"config_read", config_read},
      {"config_garbled_fails", config_garbled_fails},
      {"config_at_runs", config_at_runs},
      {"config_at_read", config_at_read},
      {"config_at_list_fails", config_at_list_fails},
      {"config_at_stretch_no_run", config_at_stretch_no_run},
      {"config_at_garbled_fails", config_at_garbled_fails},
      {"count_limit_exact", count_limit_exact},
      {"same_seed_same_csv", same_seed_same_csv},
      {"search_lowers_objective", search_lowers_objective},
      {"repair_then_leakage", repair_then_leakage},
      {"repair_deficit_rising_rejected", repair_deficit_rising_rejected},
      {"repair_takes_no_delay_bound", repair_takes_no_delay_bound},
      {"repaired_cell_sets_bounds", repaired_cell_sets_bounds},
      {"block_deficit_falls_accepted", block_deficit_falls_accepted},
      {"block_deficit_breaking_row_rejected", block_deficit_breaking_row_rejected},
      {"block_figure_missing_fails", block_figure_missing_fails},
      {"block_repair_ends_at_zero", block_repair_ends_at_zero},
      {"deck_root_set", deck_root_set},
      {"deck_parameters_placed", deck_parameters_placed},
      {"deck_parameters_ngspice", deck_parameters_ngspice},
      {"figure_two_runs_fails", figure_two_runs_fails},
      {"neighbours_in_order", neighbours_in_order},
  };
  return cases::run(argc, argv, "test_size", root, table);
}
