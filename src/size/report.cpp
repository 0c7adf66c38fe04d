// ======================================================================
// report.cpp
// Sizing CSV rows, progress lines and the tuned CDL
// ======================================================================
#include "size/report.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

#include "size/flow.hpp"

namespace decalsize::size {

namespace {

std::string format(const char* pattern, double value) {
  char buffer[48];
  std::snprintf(buffer, sizeof buffer, pattern, value);
  return buffer;
}

// A CSV field, quoted where it holds a comma or a quote
std::string field(const std::string& text) {
  if (text.find_first_of(",\"") == std::string::npos) return text;
  std::string quoted = "\"";
  for (char c : text) quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
  return quoted + "\"";
}

std::string verdict_word(const Step& step) {
  if (!step.error.empty()) return "error";
  if (step.verdict.reason == "start") return "start";
  return step.verdict.accepted ? "accepted" : "rejected";
}

std::string value_or_blank(const Evaluation& evaluation, const std::string& key, const char* pattern) {
  if (!evaluation.simulated) return "";
  auto found = evaluation.figures.find(key);
  return found == evaluation.figures.end() ? "" : format(pattern, found->second);
}

std::string failed_rows(const Plan& plan, const Evaluation& evaluation) {
  if (!evaluation.simulated) return "";
  std::string names;
  for (const Row& row : plan.rows) {
    auto found = evaluation.figures.find(row.key);
    if (found == evaluation.figures.end()) continue;
    if (!row_passes(row, evaluation)) names += (names.empty() ? "" : " ") + row.key;
  }
  return names;
}

std::string logic_items(const Evaluation& evaluation) {
  std::string names;
  for (const auto& failure : evaluation.logic_failures) names += (names.empty() ? "" : " ") + failure.item;
  return names;
}

}  // namespace

// ----------------------------------------------------------------------
// CSV
// ----------------------------------------------------------------------
std::string csv_header(const std::vector<GroupRange>& groups, const Reported& reported) {
  std::string header = "index,phase";
  for (const auto& group : groups) header += "," + group.name + "_fingers," + group.name + "_width_um";
  header += ",verdict,reason,sites,area_um2,drc,lvs,logic,logic_deficit_v,logic_failed,repair_deficit_v,worst_delay_ps,"
            "objective_w";
  for (const auto& [column, key] : reported) header += "," + column;
  return header + ",rows_failed\n";
}

std::string csv_row(const std::vector<GroupRange>& groups, const Reported& reported, const Plan& plan,
                    const Step& step) {
  const Evaluation& evaluation = step.evaluation;
  std::ostringstream row;
  row << evaluation.index << "," << phase_name(evaluation.phase);
  for (std::size_t g = 0; g < groups.size(); ++g)
    row << "," << evaluation.point.fingers[g] << "," << format("%.2f", evaluation.point.width_nm[g] / 1000.0);
  const bool built = step.error.empty() && !evaluation.refuted && evaluation.sites > 0;
  const bool judged = built && (evaluation.drc || evaluation.lvs || evaluation.logic || !evaluation.logic_failures.empty());
  const std::string reason = step.error.empty() ? step.verdict.reason : step.error;
  row << "," << verdict_word(step) << "," << field(reason);
  row << "," << (built ? std::to_string(evaluation.sites) : "") << ","
      << (built ? format("%.3f", evaluation.area_um2) : "");
  row << "," << (judged ? (evaluation.drc ? "pass" : "fail") : "") << ","
      << (judged ? (evaluation.lvs ? "pass" : "fail") : "") << ","
      << (judged ? (evaluation.logic ? "pass" : "fail") : "");
  const double deficit = logic_deficit(evaluation);
  row << "," << (judged ? (std::isinf(deficit) ? std::string("inf") : format("%.4f", deficit)) : "");
  row << "," << field(logic_items(evaluation));
  std::string repair;
  if (judged && evaluation.simulated) {
    bool present = true;
    for (const auto& key : plan.margin_keys) present = present && evaluation.figures.count(key);
    const double value = present ? repair_deficit(evaluation, plan.margin_keys) : 0;
    repair = present ? (std::isinf(value) ? std::string("inf") : format("%.4f", value)) : "";
  }
  row << "," << repair;
  row << "," << (step.worst_delay_ps >= 0 ? format("%.1f", step.worst_delay_ps) : "");
  row << "," << value_or_blank(evaluation, plan.objective_key, "%.4g");
  for (const auto& [column, key] : reported) row << "," << value_or_blank(evaluation, key, "%.4g");
  row << "," << field(failed_rows(plan, evaluation)) << "\n";
  return row.str();
}

// ----------------------------------------------------------------------
// Progress
// ----------------------------------------------------------------------
std::string progress_line(const std::vector<GroupRange>& groups, const Plan& plan, const Step& step) {
  const Evaluation& evaluation = step.evaluation;
  std::ostringstream line;
  line << "size: " << evaluation.index << " " << phase_name(evaluation.phase) << " " << describe(groups, evaluation.point)
       << ": " << verdict_word(step);
  if (step.verdict.reason != "start" && step.verdict.reason != "accepted")
    line << ", " << (step.error.empty() ? step.verdict.reason : step.error);
  if (evaluation.simulated && evaluation.figures.count(plan.objective_key))
    line << "; objective " << format("%.4g", evaluation.figures.at(plan.objective_key)) << " W";
  if (evaluation.phase == Phase::repair && evaluation.simulated) {
    bool present = true;
    for (const auto& key : plan.margin_keys) present = present && evaluation.figures.count(key);
    if (present) line << "; repair deficit " << format("%.4f", repair_deficit(evaluation, plan.margin_keys)) << " V";
  }
  if (step.worst_delay_ps >= 0) line << "; worst delay " << format("%.1f", step.worst_delay_ps) << " ps";
  if (evaluation.sites > 0) line << "; area " << format("%.3f", evaluation.area_um2) << " um2";
  return line.str();
}

// ----------------------------------------------------------------------
// Tuned cell
// ----------------------------------------------------------------------
netlist::Cell tuned_cell(const netlist::Cell& start, const std::vector<GroupRange>& groups, const Point& start_point,
                         const Point& result, const std::string& command, const std::string& outcome) {
  netlist::Cell cell = resized(start, result);
  cell.header.push_back("*");
  cell.header.push_back("* Tuned      written by decalsize size: " + command);
  cell.header.push_back("*            start " + describe(groups, start_point));
  cell.header.push_back("*            result " + describe(groups, result));
  cell.header.push_back("*            " + outcome);
  return cell;
}

}  // namespace decalsize::size
