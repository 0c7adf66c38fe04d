// ======================================================================
// ngspice.hpp
// ngspice decks, batch runs and figure reading
// ======================================================================
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace decalsize::sim {

struct SimError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Corner {
  std::string name;
  std::string process;   // tt, ss, ff, sf, fs
  double vdd         = 0;
  double temperature = 0;
};

// ----------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------
// Lines "name = number" of a log. A name printed twice with two values,
// or printed with a value that is no finite number, is kept as garbled,
// and asking for it throws, as asking for a missing name does.
class Figures {
 public:
  Figures() = default;
  Figures(const std::string& text, const std::string& origin);

  bool has(const std::string& name) const;
  double get(const std::string& name) const;
  void merge(const Figures& other);
  const std::map<std::string, double>& values() const { return values_; }

 private:
  std::string origin_;
  std::map<std::string, double> values_;
  std::map<std::string, std::string> garbled_;
};

// ----------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------
// The kit's models for one corner, from libs.tech/combined under the
// process kit's root, then the temperature, the supply and the cells
std::string deck_header(const Corner& corner, const std::filesystem::path& kit_root);

// A run deck: title, header, the bench deck as it stands
std::string compose_deck(const Corner& corner, const std::filesystem::path& kit_root, const std::string& bench,
                         const std::string& title);

// ngspice settings of every run folder: one thread, the kit's behaviour
std::string spice_init();

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------
// Runs ngspice -b DECK in FOLDER with its log in FOLDER/LOG. A non-zero
// exit, or an error line in the log, throws SimError naming the log.
Figures run_ngspice(const std::filesystem::path& folder, const std::string& deck, const std::string& log);

// An error line that ngspice writes when a run is void
bool is_error_line(const std::string& line);

// Runs a shell command and returns its exit status
int run_command(const std::string& command);

// Reads a whole file; throws SimError when it cannot be read
std::string read_text(const std::filesystem::path& path);

// Writes a whole file, making its folder
void write_text(const std::filesystem::path& path, const std::string& text);

// Quotes one word for the shell
std::string shell_quote(const std::string& word);

}  // namespace decalsize::sim
