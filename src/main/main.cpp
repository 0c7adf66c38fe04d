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

#include "geom/writers.hpp"
#include "layout/model.hpp"
#include "netlist/cdl.hpp"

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

// ----------------------------------------------------------------------
// Usage
// ----------------------------------------------------------------------
int usage() {
  std::cerr << "usage: decalsize layout CELL [--cells DIR] [--out DIR] [--count N] [--step-rlimit N]\n"
               "                             [--extra-sites N] [--first-sites N] [--widest N] [--seed N]\n"
               "  reads DIR/CELL.cdl (default cells/) and writes OUT/layout/CELL.mag,\n"
               "  OUT/lef/CELL.lef and OUT/lef/dcs_site.lef (default OUT build/)\n"
               "  exit 0 drawn, 1 error or unknown, 2 usage, 3 refuted at every width up to the widest\n";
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

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> words(argv + 1, argv + argc);
  if (words.empty()) return usage();
  const std::string command = words[0];
  words.erase(words.begin());
  try {
    if (command == "layout") return run_layout(words);
    return usage();
  } catch (const layout::RefutedError& error) {
    std::cerr << "decalsize: " << error.what() << "\n";
    return refuted_status;
  } catch (const std::exception& error) {
    std::cerr << "decalsize: " << error.what() << "\n";
    return error_status;
  }
}
