// ======================================================================
// config.hpp
// Sign-off configuration reader for the sizer
// ======================================================================
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "sim/ngspice.hpp"

namespace decalsize::size {

struct ConfigError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One table of the file, its values kept as written
struct Table {
  std::string name;   // corner, spec, bench, cell, library, and "" for the top
  std::map<std::string, std::string> values;
  std::string origin;
};

// One deck parameter of a row's at, as signoff's .param sets it
struct Parameter {
  std::string name;
  std::string value;   // a number or a list as written, or a string without its quotes
  bool list = false;   // a list, which signoff runs value by value and the sizer does not
};

struct Spec {
  std::string name;
  std::string bench;    // first part of the figure
  std::string figure;   // second part
  std::optional<double> min;
  std::optional<double> max;
  bool stretch = false;
  std::vector<std::string> corners;
  std::vector<Parameter> at;   // in order of name, none for the deck as it stands
};

struct Bench {
  std::string name;
  std::string deck;
  std::string post;   // "" where the bench has none
};

struct Config {
  std::string kind;
  std::string kit;
  std::vector<sim::Corner> corners;
  std::vector<Spec> specs;
  std::vector<Bench> benches;
  std::vector<std::string> cells;                            // library cells
  std::string tap;
  std::map<std::string, std::map<std::string, std::string>> cell_values;   // [[cell]] keys as written
};

// ----------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------
// Reads the configuration at PATH, with its includes, paths taken from
// ROOT. Only the subset of TOML that signoff's files use here is read:
// one-line values, strings, numbers, booleans, lists of strings and
// inline tables kept as text, but a row's at read as parameters.
// Anything else throws ConfigError.
Config read_config(const std::filesystem::path& root, const std::string& path);

std::vector<Table> parse_tables(const std::string& text, const std::string& origin);

// A string value without its quotes; throws where it is none
std::string unquote(const std::string& value, const std::string& where);

// A list of strings
std::vector<std::string> string_list(const std::string& value, const std::string& where);

double number(const std::string& value, const std::string& where);

// The parameters of an inline table {NAME = VALUE, ...}, each value a
// number, a string or a list of those, in order of name
std::vector<Parameter> parameter_table(const std::string& value, const std::string& where);

const sim::Corner& find_corner(const Config& config, const std::string& name);

}  // namespace decalsize::size
