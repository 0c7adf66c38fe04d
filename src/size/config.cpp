// ======================================================================
// config.cpp
// Sign-off configuration reader for the sizer
// ======================================================================
#include "size/config.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace decalsize::size {

namespace {

std::string trim(const std::string& text) {
  const std::size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const std::size_t last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

// Drops a comment that starts outside a string
std::string strip_comment(const std::string& line) {
  bool quoted = false;
  for (std::size_t i = 0; i < line.size(); ++i) {
    if (line[i] == '"') quoted = !quoted;
    if (line[i] == '#' && !quoted) return line.substr(0, i);
  }
  return line;
}

bool balanced(const std::string& value) {
  int depth = 0;
  bool quoted = false;
  for (char c : value) {
    if (c == '"') quoted = !quoted;
    if (quoted) continue;
    if (c == '[' || c == '{') ++depth;
    if (c == ']' || c == '}') --depth;
  }
  return depth == 0 && !quoted;
}

// The items of a list's or a table's inner text, split at the commas
// outside strings and brackets
std::vector<std::string> split_items(const std::string& inner) {
  std::vector<std::string> items;
  std::string item;
  int depth = 0;
  bool quoted = false;
  for (char c : inner) {
    if (c == '"') quoted = !quoted;
    if (!quoted && (c == '[' || c == '{')) ++depth;
    if (!quoted && (c == ']' || c == '}')) --depth;
    if (c == ',' && !quoted && depth == 0) {
      items.push_back(trim(item));
      item.clear();
      continue;
    }
    item += c;
  }
  items.push_back(trim(item));
  return items;
}

// A number kept as written, or a string without its quotes. A string
// must be one SPICE word, since it becomes a .param value and part of a
// run folder's name.
std::string parameter_value(const std::string& text, const std::string& where) {
  static const std::regex spice_word(R"([A-Za-z0-9_.+\-]+)");
  if (!text.empty() && text.front() == '"') {
    const std::string word = unquote(text, where);
    if (!std::regex_match(word, spice_word))
      throw ConfigError(where + " needs one word of letters, digits and . + - _, not " + text);
    return word;
  }
  number(text, where);
  return text;
}

}  // namespace

// ----------------------------------------------------------------------
// Values
// ----------------------------------------------------------------------
std::string unquote(const std::string& value, const std::string& where) {
  if (value.size() < 2 || value.front() != '"' || value.back() != '"')
    throw ConfigError(where + " needs a string, not " + value);
  return value.substr(1, value.size() - 2);
}

std::vector<std::string> string_list(const std::string& value, const std::string& where) {
  if (value.size() < 2 || value.front() != '[' || value.back() != ']')
    throw ConfigError(where + " needs a list of strings, not " + value);
  std::vector<std::string> items;
  static const std::regex item(R"(\s*("[^"]*")\s*(,|$))");
  const std::string inner = value.substr(1, value.size() - 2);
  auto begin = std::sregex_iterator(inner.begin(), inner.end(), item);
  std::size_t covered = 0;
  for (auto it = begin; it != std::sregex_iterator(); ++it) {
    if (static_cast<std::size_t>(it->position()) != covered) throw ConfigError(where + " is no list of strings: " + value);
    items.push_back(unquote((*it)[1], where));
    covered = it->position() + it->length();
  }
  if (trim(inner.substr(covered)) != "") throw ConfigError(where + " is no list of strings: " + value);
  return items;
}

double number(const std::string& value, const std::string& where) {
  char* end = nullptr;
  const double result = std::strtod(value.c_str(), &end);
  if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(result))
    throw ConfigError(where + " needs a number, not " + value);
  return result;
}

std::vector<Parameter> parameter_table(const std::string& value, const std::string& where) {
  static const std::regex entry(R"(^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*)$)");
  if (value.size() < 2 || value.front() != '{' || value.back() != '}')
    throw ConfigError(where + " needs an inline table {NAME = VALUE, ...}, not " + value);
  const std::string inner = value.substr(1, value.size() - 2);
  if (trim(inner).empty()) throw ConfigError(where + " names no parameter");

  std::vector<Parameter> parameters;
  for (const std::string& item : split_items(inner)) {
    std::smatch match;
    if (!std::regex_match(item, match, entry)) throw ConfigError(where + ": '" + item + "' is no NAME = VALUE");
    Parameter parameter{match[1], match[2], false};
    const std::string named = where + " " + parameter.name;
    for (const Parameter& other : parameters)
      if (other.name == parameter.name) throw ConfigError(named + " twice");
    if (parameter.value.front() == '[') {
      if (parameter.value.back() != ']') throw ConfigError(named + " is no list: " + parameter.value);
      std::vector<std::string> values = split_items(parameter.value.substr(1, parameter.value.size() - 2));
      if (values.size() > 1 && values.back().empty()) values.pop_back();   // TOML's trailing comma
      for (const std::string& text : values) parameter_value(text, named);
      parameter.list = true;
    } else {
      parameter.value = parameter_value(parameter.value, named);
    }
    parameters.push_back(parameter);
  }

  std::sort(parameters.begin(), parameters.end(),
            [](const Parameter& a, const Parameter& b) { return a.name < b.name; });
  return parameters;
}

// ----------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------
std::vector<Table> parse_tables(const std::string& text, const std::string& origin) {
  static const std::regex array_header(R"(^\[\[\s*([A-Za-z_.]+)\s*\]\]$)");
  static const std::regex table_header(R"(^\[\s*([A-Za-z_.]+)\s*\]$)");
  static const std::regex key_value(R"(^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$)");
  std::vector<Table> tables(1);
  tables[0].origin = origin;
  std::istringstream lines(text);
  std::string line;
  int number_of_line = 0;
  while (std::getline(lines, line)) {
    ++number_of_line;
    const std::string where = origin + ":" + std::to_string(number_of_line);
    const std::string content = trim(strip_comment(line));
    if (content.empty()) continue;
    std::smatch match;
    if (std::regex_match(content, match, array_header) || std::regex_match(content, match, table_header)) {
      tables.push_back({match[1], {}, where});
      continue;
    }
    if (!std::regex_match(content, match, key_value)) throw ConfigError(where + ": line not read: " + content);
    const std::string value = trim(match[2]);
    if (!balanced(value)) throw ConfigError(where + ": a value over several lines is not read");
    if (tables.back().values.count(match[1])) throw ConfigError(where + ": key " + std::string(match[1]) + " twice");
    tables.back().values[match[1]] = value;
  }
  return tables;
}

// ----------------------------------------------------------------------
// Configuration
// ----------------------------------------------------------------------
namespace {

void read_file(const fs::path& root, const std::string& path, Config& config, int depth) {
  if (depth > 4) throw ConfigError(path + ": includes nest too deep");
  const fs::path full = root / path;
  std::string text;
  try {
    text = sim::read_text(full);
  } catch (const sim::SimError& error) {
    throw ConfigError(error.what());
  }
  for (const Table& table : parse_tables(text, path)) {
    auto value = [&](const std::string& key) -> const std::string* {
      auto found = table.values.find(key);
      return found == table.values.end() ? nullptr : &found->second;
    };
    auto needed = [&](const std::string& key) -> const std::string& {
      const std::string* found = value(key);
      if (!found) throw ConfigError(table.origin + ": [" + table.name + "] needs " + key);
      return *found;
    };
    const std::string where = table.origin;
    if (table.name.empty()) {
      if (const std::string* include = value("include")) {
        const std::vector<std::string> files =
            include->front() == '[' ? string_list(*include, where + " include")
                                    : std::vector<std::string>{unquote(*include, where + " include")};
        for (const auto& file : files) read_file(root, file, config, depth + 1);
      }
      if (const std::string* kind = value("kind")) config.kind = unquote(*kind, where + " kind");
      if (const std::string* kit = value("kit")) config.kit = unquote(*kit, where + " kit");
    } else if (table.name == "corner") {
      sim::Corner corner;
      corner.name = unquote(needed("name"), where + " name");
      corner.process = unquote(needed("process"), where + " process");
      corner.vdd = number(needed("vdd"), where + " vdd");
      corner.temperature = number(needed("temp"), where + " temp");
      config.corners.push_back(corner);
    } else if (table.name == "spec") {
      Spec spec;
      spec.name = unquote(needed("name"), where + " name");
      const std::string figure = unquote(needed("figure"), where + " figure");
      const std::size_t dot = figure.find('.');
      if (dot == std::string::npos || dot == 0 || dot + 1 == figure.size())
        throw ConfigError(where + ": figure " + figure + " is not BENCH.NAME");
      spec.bench = figure.substr(0, dot);
      spec.figure = figure.substr(dot + 1);
      if (const std::string* min = value("min")) spec.min = number(*min, where + " min");
      if (const std::string* max = value("max")) spec.max = number(*max, where + " max");
      if (const std::string* stretch = value("stretch")) {
        if (*stretch != "true" && *stretch != "false") throw ConfigError(where + ": stretch needs true or false");
        spec.stretch = *stretch == "true";
      }
      if (const std::string* corners = value("corners")) spec.corners = string_list(*corners, where + " corners");
      if (const std::string* at = value("at")) spec.at = parameter_table(*at, where + " " + spec.name + " at");
      config.specs.push_back(spec);
    } else if (table.name == "bench") {
      Bench bench;
      bench.name = unquote(needed("name"), where + " name");
      if (const std::string* deck = value("deck")) bench.deck = unquote(*deck, where + " deck");
      if (const std::string* post = value("post")) bench.post = unquote(*post, where + " post");
      config.benches.push_back(bench);
    } else if (table.name == "library") {
      if (const std::string* cells = value("cells")) config.cells = string_list(*cells, where + " cells");
      if (const std::string* tap = value("tap")) config.tap = unquote(*tap, where + " tap");
    } else if (table.name == "cell") {
      const std::string name = unquote(needed("name"), where + " name");
      for (const auto& [key, text] : table.values)
        if (key != "name") config.cell_values[name][key] = text;
    }
  }
}

}  // namespace

Config read_config(const fs::path& root, const std::string& path) {
  Config config;
  read_file(root, path, config, 0);
  if (config.corners.empty()) throw ConfigError(path + ": no [[corner]]");
  if (config.cells.empty()) throw ConfigError(path + ": [library] names no cells");
  for (const Spec& spec : config.specs)
    for (const std::string& corner : spec.corners) find_corner(config, corner);
  return config;
}

const sim::Corner& find_corner(const Config& config, const std::string& name) {
  for (const auto& corner : config.corners)
    if (corner.name == name) return corner;
  throw ConfigError("no corner named " + name);
}

}  // namespace decalsize::size
