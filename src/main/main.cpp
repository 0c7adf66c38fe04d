// ======================================================================
// main.cpp
// decalsize command line
// ======================================================================
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "geom/writers.hpp"
#include "layout/model.hpp"
#include "netlist/cdl.hpp"

namespace fs = std::filesystem;
using namespace decalsize;

namespace {

// ----------------------------------------------------------------------
// Usage
// ----------------------------------------------------------------------
int usage() {
  std::cerr << "usage: decalsize layout CELL [--cells DIR] [--out DIR] [--rlimit N] [--shorten-rlimit N]\n"
               "                             [--extra-sites N] [--seed N] [--first-sites N]\n"
               "                             [--placements N] [--core-rlimit N] [--search staged|whole]\n"
               "                             [--profile] [--model geometric|discrete] [--count N]\n"
               "                             [--step-rlimit N]\n"
               "  reads DIR/CELL.cdl (default cells/) and writes OUT/layout/CELL.mag,\n"
               "  OUT/lef/CELL.lef and OUT/lef/dcs_site.lef (default OUT build/)\n";
  return 2;
}

void write_file(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream file(path);
  if (!file) throw std::runtime_error("cannot write " + path.string());
  file << text;
  if (!file) throw std::runtime_error("cannot write " + path.string());
}

unsigned parse_count(const std::string& option, const std::string& text) {
  try {
    std::size_t used = 0;
    const long value = std::stol(text, &used);
    if (used == text.size() && value >= 0) return static_cast<unsigned>(value);
  } catch (const std::exception&) {
  }
  throw std::runtime_error(option + " needs a whole number, not '" + text + "'");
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
    if (option == "--profile") {
      options.profile = true;
      continue;
    }
    if (i + 1 >= words.size()) return usage();
    const std::string& value = words[++i];
    if (option == "--cells") cells = value;
    else if (option == "--out") out = value;
    else if (option == "--rlimit") options.rlimit = parse_count(option, value);
    else if (option == "--shorten-rlimit") options.shorten_rlimit = parse_count(option, value);
    else if (option == "--extra-sites") options.extra_sites = static_cast<int>(parse_count(option, value));
    else if (option == "--seed") options.seed = parse_count(option, value);
    else if (option == "--first-sites") options.first_sites = static_cast<int>(parse_count(option, value));
    else if (option == "--core-rlimit") options.core_rlimit = parse_count(option, value);
    else if (option == "--placements") options.placement_trials = static_cast<int>(parse_count(option, value));
    else if (option == "--count") options.count = parse_count(option, value);
    else if (option == "--step-rlimit") options.step_rlimit = parse_count(option, value);
    else if (option == "--model") {
      if (value == "geometric") options.model = layout::LayoutModel::geometric;
      else if (value == "discrete") options.model = layout::LayoutModel::discrete;
      else throw std::runtime_error("--model takes geometric or discrete, not '" + value + "'");
    }
    else if (option == "--search") {
      if (value == "whole") options.search = layout::Search::whole;
      else if (value == "staged") options.search = layout::Search::staged;
      else throw std::runtime_error("--search takes staged or whole, not '" + value + "'");
    }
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
    const layout::Result result = options.model == layout::LayoutModel::discrete
                                      ? layout::place_and_route_discrete(cell, options)
                                      : layout::place_and_route(cell, options);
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

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> words(argv + 1, argv + argc);
  if (words.empty()) return usage();
  const std::string command = words[0];
  words.erase(words.begin());
  try {
    if (command == "layout") return run_layout(words);
    return usage();
  } catch (const std::exception& error) {
    std::cerr << "decalsize: " << error.what() << "\n";
    return 1;
  }
}
