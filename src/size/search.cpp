// ======================================================================
// search.cpp
// Coordinate pattern search of the sizer
// ======================================================================
#include "size/search.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <limits>
#include <set>
#include <thread>

namespace decalsize::size {

// ----------------------------------------------------------------------
// Points
// ----------------------------------------------------------------------
bool Point::operator<(const Point& other) const {
  return std::tie(fingers, width_nm) < std::tie(other.fingers, other.width_nm);
}

bool Point::operator==(const Point& other) const {
  return fingers == other.fingers && width_nm == other.width_nm;
}

std::string describe(const std::vector<GroupRange>& groups, const Point& point) {
  std::string text;
  char buffer[64];
  for (std::size_t g = 0; g < groups.size(); ++g) {
    std::snprintf(buffer, sizeof buffer, "%s%s %dx%.2f", g ? " " : "", groups[g].name.c_str(), point.fingers[g],
                  point.width_nm[g] / 1000.0);
    text += buffer;
  }
  return text;
}

const char* phase_name(Phase phase) { return phase == Phase::repair ? "repair" : "leakage"; }

// ----------------------------------------------------------------------
// Evaluations
// ----------------------------------------------------------------------
double logic_deficit(const Evaluation& evaluation) {
  double deficit = 0;
  for (const auto& failure : evaluation.logic_failures) {
    if (!failure.deficit_v) return std::numeric_limits<double>::infinity();
    deficit += *failure.deficit_v;
  }
  return deficit;
}

double repair_deficit(const Evaluation& evaluation, const std::vector<std::string>& margin_keys) {
  double deficit = logic_deficit(evaluation);
  for (const std::string& key : margin_keys) deficit += std::max(0.0, -figure(evaluation, key));
  return deficit;
}

std::string figure_key(const std::string& bench, const std::string& figure, const std::string& corner) {
  return bench + "." + figure + "@" + corner;
}

double figure(const Evaluation& evaluation, const std::string& key) {
  if (!evaluation.simulated) throw SizeError("evaluation " + std::to_string(evaluation.index) + " was not simulated");
  auto found = evaluation.figures.find(key);
  if (found == evaluation.figures.end())
    throw SizeError("evaluation " + std::to_string(evaluation.index) + ": figure " + key + " is missing");
  return found->second;
}

// ----------------------------------------------------------------------
// Rows and delay
// ----------------------------------------------------------------------
bool row_passes(const Row& row, const Evaluation& evaluation) {
  const double value = figure(evaluation, row.key);
  if (row.min && value < *row.min) return false;
  if (row.max && value > *row.max) return false;
  return true;
}

std::vector<Row> passed_rows(const std::vector<Row>& rows, const Evaluation& evaluation) {
  std::vector<Row> passed;
  for (const Row& row : rows)
    if (row_passes(row, evaluation)) passed.push_back(row);
  return passed;
}

std::optional<DelayFigure> worst_delay(const std::vector<DelayFigure>& delays) {
  std::optional<DelayFigure> worst;
  for (const DelayFigure& delay : delays)
    if (!worst || delay.delay_ps > worst->delay_ps) worst = delay;
  return worst;
}

DelayReading read_delays(const std::vector<DelayPair>& pairs, const Evaluation& evaluation) {
  DelayReading reading;
  for (const DelayPair& pair : pairs) {
    const double resolved = figure(evaluation, pair.resolved_key);
    if (resolved != 0 && resolved != 1)
      throw SizeError("evaluation " + std::to_string(evaluation.index) + ": " + pair.resolved_key + " is neither 0 nor 1");
    if (resolved == 0) {
      if (reading.unresolved.empty()) reading.unresolved = pair.resolved_key;
      continue;
    }
    reading.delays.push_back({pair.delay_key, figure(evaluation, pair.delay_key)});
  }
  return reading;
}

Bounds start_bounds(const Evaluation& start, const std::vector<DelayPair>& pairs) {
  Bounds bounds;
  bounds.area_um2 = start.area_um2;
  bounds.widest_sites = start.sites;
  for (const DelayPair& pair : pairs)
    if (figure(start, pair.resolved_key) == 1) bounds.delay_pairs.push_back(pair);
  std::vector<DelayFigure> delays;
  for (const DelayPair& pair : bounds.delay_pairs) delays.push_back({pair.delay_key, figure(start, pair.delay_key)});
  const auto worst = worst_delay(delays);
  if (!worst) throw SizeError("the start resolves at no corner and frequency, so it sets no delay bound");
  bounds.delay_ps = worst->delay_ps;
  return bounds;
}

// ----------------------------------------------------------------------
// Judging a step
// ----------------------------------------------------------------------
double score(Phase phase, const Evaluation& evaluation, const Plan& plan) {
  if (phase == Phase::repair) return repair_deficit(evaluation, plan.margin_keys);
  return figure(evaluation, plan.objective_key);
}

Verdict judge(Phase phase, const Bounds& bounds, const std::vector<Row>& kept, const Plan& plan,
              const Evaluation& incumbent, const Evaluation& candidate) {
  char buffer[160];
  if (candidate.refuted) return {false, "refuted up to " + std::to_string(bounds.widest_sites) + " sites"};
  if (!candidate.drc) return {false, "drc fails"};
  if (!candidate.lvs) return {false, "lvs fails"};
  if (phase == Phase::leakage && !candidate.logic) {
    std::string items;
    for (const auto& failure : candidate.logic_failures) items += (items.empty() ? "" : " ") + failure.item;
    return {false, "logic fails: " + items};
  }
  if (candidate.area_um2 > bounds.area_um2) {
    std::snprintf(buffer, sizeof buffer, "area %.3f um2 over the bound %.3f um2", candidate.area_um2, bounds.area_um2);
    return {false, buffer};
  }
  if (!candidate.simulated) throw SizeError("evaluation " + std::to_string(candidate.index) + " was not simulated");

  // The repair phase keeps rows and area only; the delay bound belongs to
  // the leakage search, whose start is the repaired cell
  if (phase == Phase::leakage) {
    const DelayReading delays = read_delays(bounds.delay_pairs, candidate);
    if (!delays.unresolved.empty()) return {false, "does not resolve: " + delays.unresolved};
    const auto worst = worst_delay(delays.delays);
    if (worst && worst->delay_ps > bounds.delay_ps) {
      std::snprintf(buffer, sizeof buffer, "worst delay %.1f ps over the bound %.1f ps", worst->delay_ps,
                    bounds.delay_ps);
      return {false, buffer};
    }
  }

  for (const Row& row : kept)
    if (!row_passes(row, candidate)) return {false, "row " + row.name + " fails"};

  const double before = score(phase, incumbent, plan);
  const double after = score(phase, candidate, plan);
  if (!(after < before)) {
    std::snprintf(buffer, sizeof buffer, "%s does not fall (%.4g against %.4g)",
                  phase == Phase::repair ? "repair deficit" : "objective", after, before);
    return {false, buffer};
  }
  return {true, "accepted"};
}

// ----------------------------------------------------------------------
// Search
// ----------------------------------------------------------------------
std::vector<Point> neighbours(const std::vector<GroupRange>& groups, const Point& point, int width_step) {
  std::vector<Point> found;
  for (std::size_t g = 0; g < groups.size(); ++g) {
    for (int direction : {-1, 1}) {
      Point next = point;
      next.fingers[g] += direction;
      if (next.fingers[g] >= 1 && next.fingers[g] <= groups[g].fingers_most) found.push_back(next);
    }
    for (int direction : {-1, 1}) {
      Point next = point;
      next.width_nm[g] += direction * width_step;
      if (next.width_nm[g] >= groups[g].width_least && next.width_nm[g] <= groups[g].width_most) found.push_back(next);
    }
  }
  return found;
}

namespace {

// Evaluates the points side by side, WORKERS at a time, and returns them
// in index order with the error of each, if any
struct Batch {
  std::vector<Evaluation> evaluations;
  std::vector<std::string> errors;
};

Batch evaluate_batch(Evaluator& evaluator, const std::vector<Point>& points, int first_index, Phase phase,
                     int widest_sites, int workers) {
  Batch batch{std::vector<Evaluation>(points.size()), std::vector<std::string>(points.size())};
  for (std::size_t begin = 0; begin < points.size(); begin += workers) {
    const std::size_t end = std::min(points.size(), begin + static_cast<std::size_t>(workers));
    std::vector<std::thread> threads;
    for (std::size_t i = begin; i < end; ++i)
      threads.emplace_back([&, i] {
        const int index = first_index + static_cast<int>(i);
        try {
          batch.evaluations[i] = evaluator.evaluate(index, phase, points[i], widest_sites);
        } catch (const std::exception& error) {
          batch.errors[i] = error.what();
        } catch (...) {
          batch.errors[i] = "an unknown error";
        }
        if (!batch.errors[i].empty()) {
          batch.evaluations[i].index = index;
          batch.evaluations[i].phase = phase;
          batch.evaluations[i].point = points[i];
        }
      });
    for (auto& thread : threads) thread.join();
  }
  return batch;
}

// Reports an error step and ends the run
[[noreturn]] void fail_at(SearchResult& result, const Evaluation& evaluation, const std::string& error,
                          const Progress& progress) {
  Step step{evaluation, {false, "error"}, -1, error};
  result.steps.push_back(step);
  if (progress) progress(result.steps.back());
  throw SizeError("evaluation " + std::to_string(evaluation.index) + ": " + error);
}

}  // namespace

SearchResult pattern_search(Evaluator& evaluator, const std::vector<GroupRange>& groups, const Point& start,
                            const Plan& plan, const SearchOptions& options, const Progress& progress) {
  if (options.evaluations < 1) throw SizeError("the evaluation count must be at least 1");
  if (options.workers < 1) throw SizeError("the worker count must be at least 1");
  SearchResult result;

  // ---- Start -----------------------------------------------------------
  const Batch start_batch = evaluate_batch(evaluator, {start}, 0, Phase::leakage, 0, 1);
  Evaluation first = start_batch.evaluations[0];
  if (!start_batch.errors[0].empty()) fail_at(result, first, start_batch.errors[0], progress);
  if (first.refuted || !first.drc || !first.lvs)
    fail_at(result, first, "the start is not drawn drc- and lvs-clean, so it sets no bounds", progress);
  if (!first.simulated) fail_at(result, first, "the start was not simulated", progress);
  try {
    result.bounds = start_bounds(first, plan.delay_pairs);
    result.repair_needed = repair_deficit(first, plan.margin_keys) > 0;
    passed_rows(plan.rows, first);
  } catch (const SizeError& error) {
    fail_at(result, first, error.what(), progress);
  }
  Phase phase = result.repair_needed ? Phase::repair : Phase::leakage;
  first.phase = phase;
  result.steps.push_back({first, {true, "start"}, result.bounds.delay_ps, ""});
  if (progress) progress(result.steps.back());

  std::set<Point> tried = {start};
  int incumbent = 0;
  int width_step = options.width_step_first;
  std::vector<Row> kept = passed_rows(plan.rows, first);

  // ---- Polls -----------------------------------------------------------
  while (true) {
    if (static_cast<int>(result.steps.size()) >= options.evaluations) {
      result.stopped = "the count of " + std::to_string(options.evaluations) + " evaluations is spent";
      break;
    }
    std::vector<Point> poll;
    for (const Point& point : neighbours(groups, result.steps[incumbent].evaluation.point, width_step))
      if (!tried.count(point)) poll.push_back(point);
    const int room = options.evaluations - static_cast<int>(result.steps.size());
    if (static_cast<int>(poll.size()) > room) poll.resize(room);

    if (poll.empty()) {
      if (width_step > options.width_step_least) {
        width_step = std::max(options.width_step_least, width_step / 2);
        continue;
      }
      result.stopped = "no untried neighbour at the least step";
      break;
    }

    const int first_index = static_cast<int>(result.steps.size());
    const Batch batch = evaluate_batch(evaluator, poll, first_index, phase, result.bounds.widest_sites, options.workers);

    int best = -1;
    double best_score = 0;
    std::string error;
    int error_index = -1;
    for (std::size_t i = 0; i < poll.size(); ++i) {
      const Evaluation& evaluation = batch.evaluations[i];
      tried.insert(evaluation.point);
      Step step{evaluation, {}, -1, batch.errors[i]};
      try {
        if (step.error.empty()) {
          step.verdict = judge(phase, result.bounds, kept, plan, result.steps[incumbent].evaluation, evaluation);
          if (evaluation.simulated) {
            const auto worst = worst_delay(read_delays(result.bounds.delay_pairs, evaluation).delays);
            if (worst) step.worst_delay_ps = worst->delay_ps;
          }
        }
      } catch (const SizeError& judged) {
        step.error = judged.what();
      }
      if (!step.error.empty()) {
        step.verdict = {false, "error"};
        if (error_index < 0) {
          error = step.error;
          error_index = evaluation.index;
        }
      }
      result.steps.push_back(step);
      if (step.verdict.accepted) {
        const double value = score(phase, evaluation, plan);
        if (best < 0 || value < best_score) {
          best = static_cast<int>(result.steps.size()) - 1;
          best_score = value;
        }
      }
    }
    // Only the step moved to stays accepted; the others of the poll were
    // acceptable but not chosen
    for (int i = first_index; i < static_cast<int>(result.steps.size()); ++i)
      if (result.steps[i].verdict.accepted && i != best) result.steps[i].verdict = {false, "acceptable, not least"};
    for (int i = first_index; i < static_cast<int>(result.steps.size()); ++i)
      if (progress) progress(result.steps[i]);
    if (error_index >= 0) throw SizeError("evaluation " + std::to_string(error_index) + ": " + error);

    if (best < 0) {
      if (width_step > options.width_step_least) {
        width_step = std::max(options.width_step_least, width_step / 2);
        continue;
      }
      result.stopped = "no accepted step at the least width step";
      break;
    }

    incumbent = best;
    if (phase == Phase::repair) {
      kept = passed_rows(plan.rows, result.steps[incumbent].evaluation);
      if (repair_deficit(result.steps[incumbent].evaluation, plan.margin_keys) == 0) {
        // The repaired cell starts the leakage search at the first width
        // step, and its worst delay and area are the bounds from here on
        result.repaired = incumbent;
        phase = Phase::leakage;
        width_step = options.width_step_first;
        result.bounds = start_bounds(result.steps[incumbent].evaluation, plan.delay_pairs);
      }
    }
  }

  if (phase == Phase::repair) result.stopped += "; the repair phase did not end, so no leakage search ran";
  result.start = 0;
  result.result = incumbent;
  return result;
}

}  // namespace decalsize::size
