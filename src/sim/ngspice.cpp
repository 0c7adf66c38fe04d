// ======================================================================
// ngspice.cpp
// ngspice decks, batch runs and figure reading
// ======================================================================
#include "sim/ngspice.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <sys/wait.h>

namespace fs = std::filesystem;

namespace decalsize::sim {

// ----------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------
Figures::Figures(const std::string& text, const std::string& origin) : origin_(origin) {
  static const std::regex figure_line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$)");
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    std::smatch match;
    if (!std::regex_match(line, match, figure_line)) continue;
    const std::string name = match[1];
    const std::string word = match[2];
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    const bool number = end != word.c_str() && *end == '\0' && std::isfinite(value);
    if (!number) {
      garbled_[name] = "'" + word + "'";
      continue;
    }
    auto found = values_.find(name);
    if (found != values_.end() && found->second != value) {
      garbled_[name] = "printed twice with two values";
      continue;
    }
    values_[name] = value;
  }
}

bool Figures::has(const std::string& name) const { return values_.count(name) && !garbled_.count(name); }

double Figures::get(const std::string& name) const {
  auto garbled = garbled_.find(name);
  if (garbled != garbled_.end()) throw SimError(origin_ + ": figure " + name + " is garbled, " + garbled->second);
  auto found = values_.find(name);
  if (found == values_.end()) throw SimError(origin_ + ": figure " + name + " is missing");
  return found->second;
}

void Figures::merge(const Figures& other) {
  for (const auto& [name, value] : other.values_) {
    if (values_.count(name) && values_[name] != value) garbled_[name] = "printed by two runs with two values";
    values_[name] = value;
  }
  for (const auto& [name, why] : other.garbled_) garbled_[name] = other.origin_ + ": " + why;
  if (origin_.empty()) origin_ = other.origin_;
}

// ----------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------
std::string deck_header(const Corner& corner, const fs::path& kit_root) {
  const fs::path combined = kit_root / "libs.tech" / "combined";
  const fs::path continuous = combined / "continuous";
  std::ostringstream out;
  out << ".param MC_MM_SWITCH=0\n"
         ".param MC_PR_SWITCH=0\n"
         ".param corner_factor=1\n"
         ".param process_mc_factor=1\n"
         ".param mismatch_factor=1\n";
  for (const std::string& name : {"parameters_fet_" + corner.process + ".spice", std::string("parameters_res_nom.spice"),
                                  std::string("parameters_cap_nom.spice"), std::string("models_global.spice"),
                                  std::string("models_fet.spice"), std::string("models_bjt.spice"),
                                  std::string("models_diodes.spice"), std::string("models_resistors.spice"),
                                  std::string("models_capacitors.spice")})
    out << ".include " << (continuous / name).string() << "\n";
  out << ".include " << (combined / "corners" / (corner.process + ".spice")).string() << "\n";
  out << ".include " << (combined / "corners" / corner.process / "specialized_cells.spice").string() << "\n";
  out << ".include " << (combined / "rescap" / "res_typical__cap_typical.spice").string() << "\n";
  out << ".include " << (combined / "rescap" / "res_typical__cap_typical__lin.spice").string() << "\n";
  char line[96];
  std::snprintf(line, sizeof line, ".option seed=1\n.temp %g\n.param vdd=%g\n", corner.temperature, corner.vdd);
  out << line << ".include cells.spice\n";
  return out.str();
}

std::string compose_deck(const Corner& corner, const fs::path& kit_root, const std::string& bench,
                         const std::string& title) {
  return "* " + title + "\n" + deck_header(corner, kit_root) + bench;
}

std::string spice_init() {
  return "set num_threads=1\n"
         "set ng_nomodcheck\n"
         "set norefvalue\n"
         "set numdgt=10\n"
         "set ngbehavior=hsa\n";
}

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------
std::string shell_quote(const std::string& word) {
  std::string quoted = "'";
  for (char c : word) {
    if (c == '\'') quoted += "'\\''";
    else quoted += c;
  }
  return quoted + "'";
}

int run_command(const std::string& command) {
  const int status = std::system(command.c_str());
  if (status == -1) return -1;
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

std::string read_text(const fs::path& path) {
  std::ifstream file(path);
  if (!file) throw SimError(path.string() + ": cannot read");
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
  if (path.has_parent_path()) fs::create_directories(path.parent_path());
  std::ofstream file(path);
  if (!file) throw SimError(path.string() + ": cannot write");
  file << text;
  if (!file) throw SimError(path.string() + ": cannot write");
}

bool is_error_line(const std::string& line) {
  const std::size_t first = line.find_first_not_of(" \t");
  if (first == std::string::npos) return false;
  return line.compare(first, 5, "Error") == 0 || line.compare(first, 5, "ERROR") == 0 ||
         line.find("simulation(s) aborted") != std::string::npos;
}

Figures run_ngspice(const fs::path& folder, const std::string& deck, const std::string& log) {
  const std::string command = "cd " + shell_quote(folder.string()) + " && ngspice -b " + shell_quote(deck) + " > " +
                              shell_quote(log) + " 2>&1";
  const int status = run_command(command);
  const fs::path log_path = folder / log;
  if (status != 0) throw SimError("ngspice exited with status " + std::to_string(status) + ", " + log_path.string());
  const std::string text = read_text(log_path);
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line))
    if (is_error_line(line)) throw SimError(log_path.string() + ": " + line);
  return Figures(text, log_path.string());
}

}  // namespace decalsize::sim
