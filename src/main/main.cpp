// ======================================================================
// main.cpp
// decalsize command line
// ======================================================================
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include <algorithm>
#include <sched.h>
#include <thread>

#include "geom/writers.hpp"
#include "layout/model.hpp"
#include "netlist/cdl.hpp"
#include "sim/ngspice.hpp"
#include "size/config.hpp"
#include "size/flow.hpp"
#include "size/report.hpp"
#include "size/search.hpp"

namespace fs = std::filesystem;
using namespace decalsize;

namespace {

// ----------------------------------------------------------------------
// Exit status
// ----------------------------------------------------------------------
constexpr int error_status   = 1;   // an error, an unknown answer or a spent count
constexpr int usage_status   = 2;
constexpr int refuted_status = 3;   // no layout fits up to the widest width
constexpr int sites_most     = 1000;
constexpr int workers_most   = 256;
constexpr int count_most     = 10000;   // evaluations of one sizing run

// ----------------------------------------------------------------------
// Usage
// ----------------------------------------------------------------------
int usage() {
  std::cerr << "usage: decalsize layout CELL [--cells DIR] [--out DIR] [--count N] [--step-rlimit N]\n"
               "                             [--extra-sites N] [--first-sites N] [--widest N] [--seed N]\n"
               "  reads DIR/CELL.cdl (default cells/) and writes OUT/layout/CELL.mag,\n"
               "  OUT/lef/CELL.lef and OUT/lef/dcs_site.lef (default OUT build/)\n"
               "  exit 0 drawn, 1 error or unknown, 2 usage, 3 refuted at every width up to the widest\n"
               "usage: decalsize size CELL [--cells DIR] [--views DIR] [--out DIR] [--config FILE] [--csv FILE]\n"
               "                           [--evaluations N] [--workers N] [--seed N] [--count N]\n"
               "                           [--step-rlimit N] [--most-fingers N] [--bench NAME]... [--objective KEY]\n"
               "                           [--margin KEY|none]...\n"
               "  tunes the .GROUP widths of DIR/CELL.cdl against its sleep leakage; every evaluation is\n"
               "  a row of the CSV (default OUT/size-CELL.csv) and the result is OUT/result/CELL.cdl\n"
               "  exit 0 the search ended, 1 an error ended it, 2 usage\n";
  return usage_status;
}

void write_file(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream file(path);
  if (!file) throw std::runtime_error("cannot write " + path.string());
  file << text;
  if (!file) throw std::runtime_error("cannot write " + path.string());
}

// A whole number from 0 to most; anything else is refused, never cut
std::uint64_t parse_count(const std::string& option, const std::string& text, std::uint64_t most) {
  try {
    std::size_t used = 0;
    const unsigned long long value = std::stoull(text, &used);
    if (used == text.size() && !text.empty() && text[0] != '-' && value <= most) return value;
  } catch (const std::exception&) {
  }
  throw std::runtime_error(option + " needs a whole number from 0 to " + std::to_string(most) + ", not '" + text +
                           "'");
}

// ----------------------------------------------------------------------
// layout
// ----------------------------------------------------------------------
int run_layout(const std::vector<std::string>& words) {
  if (words.empty()) return usage();
  const std::string cell_name = words[0];
  fs::path cells = "cells";
  fs::path out = "build";
  layout::Options options;
  for (std::size_t i = 1; i < words.size(); ++i) {
    const std::string& option = words[i];
    if (i + 1 >= words.size()) return usage();
    const std::string& value = words[++i];
    if (option == "--cells") cells = value;
    else if (option == "--out") out = value;
    else if (option == "--count") options.count = parse_count(option, value, UINT64_MAX);
    else if (option == "--step-rlimit") options.step_rlimit = static_cast<unsigned>(parse_count(option, value, UINT32_MAX));
    else if (option == "--extra-sites") options.extra_sites = static_cast<int>(parse_count(option, value, sites_most));
    else if (option == "--first-sites") options.first_sites = static_cast<int>(parse_count(option, value, sites_most));
    else if (option == "--widest") options.widest = static_cast<int>(parse_count(option, value, sites_most));
    else if (option == "--seed") options.seed = static_cast<unsigned>(parse_count(option, value, UINT32_MAX));
    else return usage();
  }

  const netlist::Cell cell = netlist::read_cdl((cells / (cell_name + ".cdl")).string());
  if (cell.name != cell_name)
    throw std::runtime_error("cells/" + cell_name + ".cdl holds subcircuit " + cell.name);

  geom::CellGeometry geometry;
  if (cell.devices.empty()) {
    geometry = layout::tap_cell(cell);
    std::cout << cell_name << ": fixed geometry, " << geometry.width / 460 << " sites\n";
  } else {
    const layout::Result result = layout::place_and_route(cell, options);
    geometry = result.geometry;
    std::cout << cell_name << ": " << result.sites << " sites, lower bound " << result.lower_bound_sites
              << ", wire cost " << result.wire_cost << " nm after " << result.improvements << " steps, "
              << result.sharing_steps << " sharing steps, rlimit " << result.shorten_count << " in shortening\n";
    for (const auto& line : geometry.sharing) std::cout << cell_name << ": " << line << "\n";
  }
  write_file(out / "layout" / (cell_name + ".mag"), geom::write_mag(geometry));
  write_file(out / "lef" / (cell_name + ".lef"), geom::write_lef(geometry));
  write_file(out / "lef" / "dcs_site.lef", geom::write_site_lef());
  return 0;
}


// ----------------------------------------------------------------------
// size
// ----------------------------------------------------------------------
// Cores that this process may run on, as nproc counts them; the machine's
// count where the affinity can't be read
unsigned usable_cores() {
  cpu_set_t set;
  if (sched_getaffinity(0, sizeof set, &set) == 0) return static_cast<unsigned>(CPU_COUNT(&set));
  return std::thread::hardware_concurrency();
}

int run_size(const std::vector<std::string>& words, const std::string& command_line) {
  if (words.empty()) return usage();
  const std::string cell_name = words[0];
  fs::path cells = "cells";
  fs::path views = "build";
  fs::path out = "build/size";
  fs::path csv;
  std::string config_path = "signoff/decalsize.toml";
  std::vector<std::string> benches;
  std::vector<std::string> margins;
  bool margins_given = false;
  std::string objective = "sleep_leakage.buffer_leakage_z_w@tt";
  int fingers_most = 2;
  size::SearchOptions search;
  const unsigned cores = usable_cores();
  search.workers = cores > 1 ? static_cast<int>(cores) - 1 : 1;
  size::FlowOptions flow;
  for (std::size_t i = 1; i < words.size(); ++i) {
    const std::string& option = words[i];
    if (i + 1 >= words.size()) return usage();
    const std::string& value = words[++i];
    if (option == "--cells") cells = value;
    else if (option == "--views") views = value;
    else if (option == "--out") out = value;
    else if (option == "--csv") csv = value;
    else if (option == "--config") config_path = value;
    else if (option == "--bench") benches.push_back(value);
    else if (option == "--margin") {
      margins_given = true;
      if (value != "none") margins.push_back(value);
    }
    else if (option == "--objective") objective = value;
    else if (option == "--evaluations") search.evaluations = static_cast<int>(parse_count(option, value, count_most));
    else if (option == "--workers") search.workers = static_cast<int>(parse_count(option, value, workers_most));
    else if (option == "--seed") flow.seed = static_cast<unsigned>(parse_count(option, value, UINT32_MAX));
    else if (option == "--count") flow.count = parse_count(option, value, UINT64_MAX);
    else if (option == "--step-rlimit") flow.step_rlimit = static_cast<unsigned>(parse_count(option, value, UINT32_MAX));
    else if (option == "--most-fingers") fingers_most = static_cast<int>(parse_count(option, value, 16));
    else return usage();
  }
  if (search.evaluations < 1) throw std::runtime_error("--evaluations needs at least 1");
  if (search.workers < 1) throw std::runtime_error("--workers needs at least 1");
  if (fingers_most < 1) throw std::runtime_error("--most-fingers needs at least 1");
  if (benches.empty()) benches = {"cdcal_hold", "sleep_leakage", "block_function", "cdcal_load", "cdcal_chain"};
  const bool block_bench = std::find(benches.begin(), benches.end(), "block_function") != benches.end();
  if (!margins_given && block_bench)
    margins = {"block_function.stage_level_margin_v_400mhz@tt", "block_function.stage_level_margin_v_400mhz@ss"};
  const char* kit = std::getenv("PDK_ROOT");
  if (!kit || !*kit) throw std::runtime_error("PDK_ROOT is not set");

  const netlist::Cell cell = netlist::read_cdl((cells / (cell_name + ".cdl")).string());
  if (cell.name != cell_name) throw std::runtime_error((cells / (cell_name + ".cdl")).string() + " holds subcircuit " + cell.name);
  netlist::check_cell(cell);
  const fs::path root = fs::current_path();
  const size::Config config = size::read_config(root, config_path);
  const size::SizingPlan plan = size::sizing_plan(config, benches, objective, margins);
  const std::vector<size::GroupRange> groups = size::group_ranges(cell, fingers_most);
  const size::Point start = size::start_point(cell);
  for (std::size_t g = 0; g < groups.size(); ++g)
    if (start.fingers[g] > fingers_most)
      throw std::runtime_error("group " + groups[g].name + " starts with more fingers than --most-fingers");

  flow.root = root;
  flow.tool = fs::read_symlink("/proc/self/exe");
  flow.cells = fs::absolute(cells);
  flow.views = fs::absolute(views);
  flow.out = fs::absolute(out / cell_name);
  flow.kit_root = fs::path(kit) / "sky130A";
  for (const auto& bench : plan.benches)
    flow.block = flow.block || size::reads_block(sim::read_text(root / bench.bench.deck));
  if (csv.empty()) csv = out / ("size-" + cell_name + ".csv");
  size::FlowEvaluator evaluator(cell, config, plan, flow);

  const size::Reported reported = {
      {"leakage_e_w", "sleep_leakage.buffer_leakage_e_w@tt"},
      {"leakage_h_w", "sleep_leakage.buffer_leakage_h_w@tt"},
      {"energy_400mhz_tt_fj", "cdcal_hold.energy_steady_fj_400mhz@tt"},
      {"energy_1ghz_tt_fj", "cdcal_hold.energy_steady_fj_1ghz@tt"},
      {"energy_400mhz_ss_fj", "cdcal_hold.energy_steady_fj_400mhz@ss"},
      {"held_low_400mhz_tt_v", "cdcal_hold.held_low_max_v_400mhz@tt"},
      {"held_high_400mhz_ss_v", "cdcal_hold.held_high_min_v_400mhz@ss"},
      {"stage_level_tt_v", "block_function.stage_level_min_v_400mhz@tt"},
      {"stage_level_ss_v", "block_function.stage_level_min_v_400mhz@ss"},
      {"block_errors_tt", "block_function.function_errors_400mhz@tt"},
      {"block_errors_ss", "block_function.function_errors_400mhz@ss"},
      {"chain_errors_1ghz_tt", "cdcal_chain.chain_errors_1ghz@tt"},
      {"block_errors_1ghz_tt", "block_function.function_errors_1ghz@tt"}};
  write_file(csv, "# Generated by " + command_line + "\n" + size::csv_header(groups, reported));
  std::ofstream rows(csv, std::ios::app);
  const auto progress = [&](const size::Step& step) {
    rows << size::csv_row(groups, reported, plan.plan, step) << std::flush;
    std::cout << size::progress_line(groups, plan.plan, step) << std::endl;
  };

  std::cout << "size: " << cell_name << ", " << groups.size() << " groups, " << search.evaluations
            << " evaluations at most, " << search.workers << " workers, seed " << flow.seed << std::endl;
  const size::SearchResult result = size::pattern_search(evaluator, groups, start, plan.plan, search, progress);

  const size::Step& last = result.steps[result.result];
  std::string outcome;
  if (result.result == 0) outcome = "no step was accepted; the result is the start";
  else outcome = "result at evaluation " + std::to_string(result.result) + " of " + std::to_string(result.steps.size());
  if (result.repair_needed)
    outcome += result.repaired >= 0 ? ", repaired at evaluation " + std::to_string(result.repaired)
                                    : ", the repair did not end";
  const netlist::Cell tuned = size::tuned_cell(cell, groups, start, last.evaluation.point, command_line, outcome);
  write_file(out / "result" / (cell_name + ".cdl"), netlist::write_cdl(tuned));
  std::cout << "size: " << outcome << "; " << result.stopped << "\n";
  std::cout << "size: result " << size::describe(groups, last.evaluation.point) << ", written to "
            << (out / "result" / (cell_name + ".cdl")).string() << "\n";
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> words(argv + 1, argv + argc);
  if (words.empty()) return usage();
  const std::string command = words[0];
  words.erase(words.begin());
  try {
    if (command == "layout") return run_layout(words);
    if (command == "size") {
      std::string command_line = "decalsize size";
      for (const auto& word : words) command_line += " " + word;
      return run_size(words, command_line);
    }
    return usage();
  } catch (const layout::RefutedError& error) {
    std::cerr << "decalsize: " << error.what() << "\n";
    return refuted_status;
  } catch (const std::exception& error) {
    std::cerr << "decalsize: " << error.what() << "\n";
    return error_status;
  }
}
