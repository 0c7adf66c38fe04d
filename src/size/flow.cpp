// ======================================================================
// flow.cpp
// One sizing evaluation through layout, signoff and ngspice
// ======================================================================
#include "size/flow.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>

#include "sim/ngspice.hpp"
#include "tech/template.hpp"

namespace fs = std::filesystem;

namespace decalsize::size {

namespace {

constexpr int refuted_status = 3;             // decalsize layout: no width up to the widest fits
constexpr double printed_level_step = 0.001;  // V, signoff prints levels to the millivolt

bool is_nfet(const std::string& model) { return model.find("nfet") != std::string::npos; }

// Paths in messages and in the CSV are given from the project's root, so
// that a report names no folder of the machine that ran it
std::string from_root(const std::string& text, const fs::path& root) {
  const std::string prefix = root.string() + "/";
  std::string shown = text;
  for (std::size_t at = shown.find(prefix); at != std::string::npos; at = shown.find(prefix, at))
    shown.erase(at, prefix.size());
  return shown;
}

}  // namespace

// ----------------------------------------------------------------------
// Plan
// ----------------------------------------------------------------------
bool reads_block(const std::string& deck) { return deck.find("$ROOT/build/block/") != std::string::npos; }

std::string with_root(const std::string& deck, const std::string& folder) {
  const std::string name = "$ROOT";
  std::string text = deck;
  for (std::size_t at = text.find(name); at != std::string::npos; at = text.find(name, at + folder.size()))
    text.replace(at, name.size(), folder);
  return text;
}

SizingPlan sizing_plan(const Config& config, const std::vector<std::string>& bench_names,
                       const std::string& objective_key, const std::vector<std::string>& margin_keys) {
  SizingPlan sizing;
  sizing.plan.objective_key = objective_key;
  sizing.plan.margin_keys = margin_keys;
  std::vector<std::string> all_corners;
  for (const auto& corner : config.corners) all_corners.push_back(corner.name);

  for (const std::string& name : bench_names) {
    auto bench = std::find_if(config.benches.begin(), config.benches.end(),
                              [&](const Bench& entry) { return entry.name == name; });
    if (bench == config.benches.end()) throw ConfigError("no [[bench]] named " + name);
    if (bench->deck.empty()) throw ConfigError("bench " + name + " has no deck");
    BenchRun bench_run{*bench, {}};
    std::set<std::string> plain_corners;
    std::vector<Run> at_runs;   // each distinct at, in order of its first row
    std::map<std::string, std::set<std::string>> at_corners;

    for (const Spec& spec : config.specs) {
      if (spec.bench != name) continue;

      // Stretch rows with at are left out to save evaluation time
      if (spec.stretch && !spec.at.empty()) continue;
      const std::vector<std::string>& corners = spec.corners.empty() ? all_corners : spec.corners;
      if (spec.at.empty()) {
        plain_corners.insert(corners.begin(), corners.end());
      } else {
        for (const Parameter& parameter : spec.at) {
          if (parameter.list)
            throw ConfigError("row " + spec.name + ": at " + parameter.name + " = " + parameter.value +
                              " is a list of runs, which the sizer does not make");
          // Refuse temp, since a .param line would set no temperature
          if (parameter.name == "temp")
            throw ConfigError("row " + spec.name + ": at temp is a temperature, which the sizer does not set");
        }
        const Run run{"", spec.at};
        const std::string key = run_name(run);
        if (!at_corners.count(key)) at_runs.push_back(run);
        at_corners[key].insert(corners.begin(), corners.end());
      }

      if (!spec.stretch && (spec.min || spec.max))
        for (const std::string& corner : corners)
          sizing.plan.rows.push_back({spec.name, figure_key(name, spec.figure, corner), spec.min, spec.max});
      const std::string resolved = "resolve_ok_";
      if (spec.figure.compare(0, resolved.size(), resolved) == 0) {
        const std::string tag = spec.figure.substr(resolved.size());
        for (const std::string& corner : corners)
          sizing.plan.delay_pairs.push_back(
              {figure_key(name, spec.figure, corner), figure_key(name, "resolve_delay_ps_" + tag, corner)});
      }
    }

    for (const auto& corner : config.corners)
      if (plain_corners.count(corner.name)) bench_run.runs.push_back({corner.name, {}});
    for (const Run& run : at_runs)
      for (const auto& corner : config.corners)
        if (at_corners[run_name(run)].count(corner.name)) bench_run.runs.push_back({corner.name, run.at});
    if (bench_run.runs.empty())
      throw ConfigError("bench " + name + " has no [[spec]] row that the sizer runs, so no corner to run at");
    sizing.benches.push_back(bench_run);
  }
  if (sizing.plan.delay_pairs.empty()) throw ConfigError("no resolve_ok_ row among the benches, so no delay");
  return sizing;
}

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------
std::string run_name(const Run& run) {
  std::string name = run.corner;
  for (const Parameter& parameter : run.at) name += "_" + parameter.name + "_" + parameter.value;
  return name;
}

std::string with_parameters(const std::string& deck, const std::vector<Parameter>& at) {
  if (at.empty()) return deck;

  // ngspice 45 takes the last definition of a .param, also across
  // alterparam and reset, so the lines go after the deck's own values
  std::string lines = "* Parameters of the run, set by decalsize size\n";
  for (const Parameter& parameter : at) lines += ".param " + parameter.name + "=" + parameter.value + "\n";

  // The last line that is .end, in any case
  std::size_t end = std::string::npos;
  for (std::size_t start = 0; start < deck.size();) {
    std::size_t stop = deck.find('\n', start);
    if (stop == std::string::npos) stop = deck.size();
    std::string line = deck.substr(start, stop - start);
    line.erase(0, std::min(line.size(), line.find_first_not_of(" \t")));
    line.erase(line.find_last_not_of(" \t\r") + 1);
    std::transform(line.begin(), line.end(), line.begin(), [](unsigned char c) { return std::tolower(c); });
    if (line == ".end") end = start;
    start = stop + 1;
  }
  if (end != std::string::npos) return deck.substr(0, end) + lines + deck.substr(end);
  return deck + (deck.empty() || deck.back() == '\n' ? "" : "\n") + lines;
}

void take_figures(const sim::Figures& figures, const std::string& bench, const Run& run,
                  std::map<std::string, double>& into, std::map<std::string, std::string>& printed_by) {
  const std::string name = "bench/" + bench + "/" + run_name(run);
  for (const auto& [figure, value] : figures.values()) {
    const std::string key = figure_key(bench, figure, run.corner);
    const auto [found, fresh] = printed_by.emplace(key, name);
    if (!fresh) throw SizeError("figure " + key + " is printed by both " + found->second + " and " + name);
    if (figures.has(figure)) into[key] = value;
  }
}

// ----------------------------------------------------------------------
// Groups and points
// ----------------------------------------------------------------------
namespace {

const netlist::Device& find_device(const netlist::Cell& cell, const std::string& name) {
  for (const auto& device : cell.devices)
    if (device.name == name) return device;
  throw SizeError(cell.name + ": no device " + name);
}

}  // namespace

std::vector<GroupRange> group_ranges(const netlist::Cell& cell, int fingers_most) {
  if (cell.groups.empty()) throw SizeError(cell.name + ": the CDL names no .GROUP");
  std::vector<GroupRange> ranges;
  for (const auto& group : cell.groups) {
    const netlist::Device& first = find_device(cell, group.devices.front());
    for (const auto& name : group.devices)
      if (is_nfet(find_device(cell, name).model) != is_nfet(first.model))
        throw SizeError(cell.name + ": group " + group.name + " mixes n and p devices");
    const int most = is_nfet(first.model) ? tech::n_finger_max : tech::p_finger_max;
    ranges.push_back({group.name, tech::finger_min, most / tech::size_step * tech::size_step, fingers_most});
  }
  return ranges;
}

Point start_point(const netlist::Cell& cell) {
  Point point;
  for (const auto& group : cell.groups) {
    const netlist::Device& first = find_device(cell, group.devices.front());
    for (const auto& name : group.devices) {
      const netlist::Device& device = find_device(cell, name);
      if (device.width_nm != first.width_nm || device.fingers != first.fingers)
        throw SizeError(cell.name + ": group " + group.name + " holds devices of unequal size");
    }
    point.fingers.push_back(first.fingers);
    point.width_nm.push_back(first.width_nm);
  }
  return point;
}

netlist::Cell resized(const netlist::Cell& cell, const Point& point) {
  netlist::Cell result = cell;
  for (std::size_t g = 0; g < cell.groups.size(); ++g)
    for (const auto& name : cell.groups[g].devices)
      for (auto& device : result.devices)
        if (device.name == name) {
          device.fingers = point.fingers[g];
          device.width_nm = point.width_nm[g];
        }
  return result;
}

// ----------------------------------------------------------------------
// signoff's report and the LEF
// ----------------------------------------------------------------------
std::optional<double> logic_item_deficit(const std::string& text) {
  static const std::regex level(R"(: (-?[0-9]+(\.[0-9]+)?) V after .*\(at (most|least) (-?[0-9]+(\.[0-9]+)?) V\)\s*$)");
  std::smatch match;
  if (!std::regex_search(text, match, level)) return std::nullopt;
  const double value = std::stod(match[1]);
  const double bound = std::stod(match[4]);
  const double distance = match[3] == "most" ? value - bound : bound - value;
  // A failing level printed at its bound lies within half a printed step past it
  return std::max(distance, printed_level_step / 2);
}

Judged read_report(const fs::path& report) {
  namespace pt = boost::property_tree;
  pt::ptree tree;
  try {
    pt::read_json(report.string(), tree);
  } catch (const std::exception& error) {
    throw SizeError(report.string() + ": cannot be read: " + error.what());
  }
  auto status = [&](const std::string& check) {
    const auto found = tree.get_optional<std::string>("checks." + check + ".status");
    if (!found) throw SizeError(report.string() + ": check " + check + " is missing");
    if (*found != "pass" && *found != "fail")
      throw SizeError(report.string() + ": check " + check + " ended '" + *found + "'");
    return *found == "pass";
  };
  Judged judged;
  judged.drc = status("drc");
  judged.lvs = status("lvs");
  judged.logic = status("logic");
  const auto items = tree.get_child_optional("checks.logic.items");
  if (!items) throw SizeError(report.string() + ": check logic lists no items");
  for (const auto& [key, item] : *items) {
    const std::string state = item.get<std::string>("status", "");
    if (state == "pass") continue;
    if (state != "fail") throw SizeError(report.string() + ": logic item with status '" + state + "'");
    judged.logic_failures.push_back({item.get<std::string>("name", "?"),
                                     logic_item_deficit(item.get<std::string>("text", ""))});
  }
  if (!judged.logic && judged.logic_failures.empty())
    throw SizeError(report.string() + ": logic fails with no failing item");
  return judged;
}

Size read_lef_size(const fs::path& lef, const std::string& cell) {
  std::string text;
  try {
    text = sim::read_text(lef);
  } catch (const sim::SimError& error) {
    throw SizeError(error.what());
  }
  const std::regex macro("MACRO\\s+" + cell + "\\b[\\s\\S]*?SIZE\\s+([0-9.]+)\\s+BY\\s+([0-9.]+)\\s*;");
  std::smatch match;
  if (!std::regex_search(text, match, macro)) throw SizeError(lef.string() + ": no SIZE for MACRO " + cell);
  return {std::stod(match[1]), std::stod(match[2])};
}

// ----------------------------------------------------------------------
// Evaluator
// ----------------------------------------------------------------------
FlowEvaluator::FlowEvaluator(netlist::Cell cell, Config config, SizingPlan plan, FlowOptions options)
    : cell_(std::move(cell)), config_(std::move(config)), plan_(std::move(plan)), options_(std::move(options)) {}

fs::path FlowEvaluator::folder(int index) const {
  char name[16];
  std::snprintf(name, sizeof name, "e%02d", index);
  return options_.out / name;
}

std::string FlowEvaluator::candidate_config() const {
  std::ostringstream out;
  out << "# Candidate configuration, written by decalsize size\n"
         "kind = \""
      << config_.kind << "\"\nkit  = \"" << config_.kit << "\"\n";
  for (const auto& corner : config_.corners)
    out << "\n[[corner]]\nname    = \"" << corner.name << "\"\nprocess = \"" << corner.process
        << "\"\nvdd     = " << corner.vdd << "\ntemp    = " << corner.temperature << "\n";
  out << "\n[library]\ncells     = [";
  for (std::size_t i = 0; i < config_.cells.size(); ++i) out << (i ? ", " : "") << "\"" << config_.cells[i] << "\"";
  out << "]\n"
         "layout    = \"build/layout/{cell}.mag\"\n"
         "schematic = \"cells/{cell}.cdl\"\n"
         "lef       = [\"build/lef/{cell}.lef\", \"build/lef/dcs_site.lef\"]\n"
         "verilog   = \"cells/{cell}.v\"\n";
  if (!config_.tap.empty()) out << "tap       = \"" << config_.tap << "\"\n";
  for (const auto& [name, values] : config_.cell_values) {
    out << "\n[[cell]]\nname = \"" << name << "\"\n";
    for (const auto& [key, text] : values) out << key << " = " << text << "\n";
  }
  return out.str();
}

Evaluation FlowEvaluator::evaluate(int index, Phase phase, const Point& point, int widest_sites) {
  using sim::shell_quote;
  Evaluation evaluation;
  evaluation.index = index;
  evaluation.phase = phase;
  evaluation.point = point;
  const fs::path run = folder(index);
  const std::string where = "evaluation " + std::to_string(index) + " (" + from_root(run.string(), options_.root) + ")";
  fs::remove_all(run);
  fs::create_directories(run / "cells");
  fs::create_directories(run / "build" / "layout");
  fs::create_directories(run / "build" / "lef");

  // ---- Cells -----------------------------------------------------------
  netlist::Cell candidate = resized(cell_, point);
  candidate.header.push_back("* Candidate  evaluation " + std::to_string(index) + " of decalsize size");
  sim::write_text(run / "cells" / (cell_.name + ".cdl"), netlist::write_cdl(candidate));
  fs::copy_file(options_.cells / (cell_.name + ".v"), run / "cells" / (cell_.name + ".v"));
  std::vector<std::string> with_devices;
  for (const auto& name : config_.cells) {
    const netlist::Cell library_cell =
        name == cell_.name ? candidate : netlist::read_cdl((options_.cells / (name + ".cdl")).string());
    if (!library_cell.devices.empty()) with_devices.push_back(name);
    if (name == cell_.name) continue;
    fs::copy_file(options_.cells / (name + ".cdl"), run / "cells" / (name + ".cdl"));
    fs::copy_file(options_.cells / (name + ".v"), run / "cells" / (name + ".v"));
    fs::copy_file(options_.views / "layout" / (name + ".mag"), run / "build" / "layout" / (name + ".mag"));
    fs::copy_file(options_.views / "lef" / (name + ".lef"), run / "build" / "lef" / (name + ".lef"));
  }

  // ---- Layout ----------------------------------------------------------
  std::string layout = shell_quote(options_.tool.string()) + " layout " + shell_quote(cell_.name) + " --cells " +
                       shell_quote((run / "cells").string()) + " --out " + shell_quote((run / "build").string()) +
                       " --seed " + std::to_string(options_.seed) + " --count " + std::to_string(options_.count) +
                       " --step-rlimit " + std::to_string(options_.step_rlimit);
  if (widest_sites > 0) layout += " --widest " + std::to_string(widest_sites);
  const int layout_status = sim::run_command(layout + " > " + shell_quote((run / "layout.log").string()) + " 2>&1");
  if (layout_status == refuted_status) {
    evaluation.refuted = true;
    return evaluation;
  }
  if (layout_status != 0)
    throw SizeError(where + ": decalsize layout ended with status " + std::to_string(layout_status) +
                    " (an unknown answer, a spent count or an error), see layout.log");
  const Size size = read_lef_size(run / "build" / "lef" / (cell_.name + ".lef"), cell_.name);
  evaluation.sites = static_cast<int>(size.width_um * 1000 / tech::site_width + 0.5);
  evaluation.area_um2 = size.width_um * size.height_um;

  // ---- signoff ---------------------------------------------------------
  sim::write_text(run / "signoff" / "candidate.toml", candidate_config());
  const std::string in_run = "cd " + shell_quote(run.string()) + " && ";
  if (sim::run_command(in_run + "signoff extract signoff/candidate.toml > extract.log 2>&1") != 0)
    throw SizeError(where + ": signoff extract failed, see extract.log");
  const int judged_status =
      sim::run_command(in_run + "signoff run signoff/candidate.toml --only drc,lvs,logic > signoff.log 2>&1");
  if (judged_status != 0 && judged_status != 1)
    throw SizeError(where + ": signoff run ended with status " + std::to_string(judged_status) + ", see signoff.log");
  const Judged judged = read_report(run / "build" / "signoff" / "candidate" / "report.json");
  evaluation.drc = judged.drc;
  evaluation.lvs = judged.lvs;
  evaluation.logic = judged.logic;
  evaluation.logic_failures = judged.logic_failures;

  // Benches run where the step can still be accepted, and always for the start
  const bool wanted = evaluation.drc && evaluation.lvs && (evaluation.logic || phase == Phase::repair || index == 0);
  if (!wanted) return evaluation;

  // ---- Block -----------------------------------------------------------
  // The Makefile's block rules on this folder's views. TOOL names no tool,
  // so that no view is drawn again here, and a view that make would draw
  // again fails the evaluation.
  if (options_.block) {
    const std::string block = "cd " + shell_quote(options_.root.string()) +
                              " && make --no-print-directory BUILD=" + shell_quote((run / "build").string()) +
                              " TOOL=false -o false " + shell_quote((run / "build/block/dcs_block.spice").string()) +
                              " " + shell_quote((run / "build/block/load.spice").string()) + " " +
                              shell_quote((run / "build/block/stage_nets.spice").string()) + " > " +
                              shell_quote((run / "block.log").string()) + " 2>&1";
    if (sim::run_command(block) != 0) throw SizeError(where + ": the block was not built, see block.log");
  }

  // ---- Benches ---------------------------------------------------------
  std::string netlists;
  for (const auto& name : with_devices) {
    try {
      netlists += sim::read_text(run / "build" / "extracted" / (name + ".spice"));
    } catch (const sim::SimError& error) {
      throw SizeError(where + ": " + from_root(error.what(), options_.root));
    }
  }
  std::map<std::string, std::string> printed_by;
  for (const BenchRun& bench : plan_.benches) {
    std::string deck;
    try {
      deck = sim::read_text(options_.root / bench.bench.deck);
    } catch (const sim::SimError& error) {
      throw SizeError(error.what());
    }
    for (const Run& deck_run : bench.runs) {
      const sim::Corner& corner = find_corner(config_, deck_run.corner);
      const std::string name = run_name(deck_run);
      const fs::path place = run / "bench" / bench.bench.name / name;
      sim::write_text(place / ".spiceinit", sim::spice_init());
      sim::write_text(place / "cells.spice", netlists);
      sim::write_text(place / "run.sp",
                      sim::compose_deck(corner, options_.kit_root,
                                        with_parameters(with_root(deck, run.string()), deck_run.at),
                                        bench.bench.name + " at " + name + ", " + where));
      sim::Figures figures;
      try {
        figures = sim::run_ngspice(place, "run.sp", "run.log");
        if (!bench.bench.post.empty()) {
          const std::string post = "cd " + shell_quote(options_.root.string()) + " && SIGNOFF_DIR=" +
                                   shell_quote(place.string()) + " " + bench.bench.post + " > " +
                                   shell_quote((place / "post.log").string()) + " 2> " +
                                   shell_quote((place / "post.err").string());
          const int status = sim::run_command(post);
          if (status != 0)
            throw SizeError(where + ": " + bench.bench.post + " ended with status " + std::to_string(status) +
                            ", see " + from_root((place / "post.err").string(), options_.root));
          figures.merge(sim::Figures(sim::read_text(place / "post.log"), (place / "post.log").string()));
        }
      } catch (const sim::SimError& error) {
        throw SizeError(where + ": " + from_root(error.what(), options_.root));
      }
      try {
        take_figures(figures, bench.bench.name, deck_run, evaluation.figures, printed_by);
      } catch (const SizeError& error) {
        throw SizeError(where + ": " + error.what());
      }
    }
  }
  evaluation.simulated = true;

  // Every figure that the search reads must be there
  std::vector<std::string> needed = {plan_.plan.objective_key};
  for (const std::string& key : plan_.plan.margin_keys) needed.push_back(key);
  for (const Row& row : plan_.plan.rows) needed.push_back(row.key);
  for (const DelayPair& pair : plan_.plan.delay_pairs) needed.push_back(pair.resolved_key);
  for (const std::string& key : needed)
    if (!evaluation.figures.count(key)) throw SizeError(where + ": figure " + key + " is missing or garbled");
  return evaluation;
}

}  // namespace decalsize::size
