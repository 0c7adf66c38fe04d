// ======================================================================
// cdl.cpp
// CDL subcircuit reader and writer
// ======================================================================
#include "netlist/cdl.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "tech/template.hpp"

namespace decalsize::netlist {

namespace {

// ----------------------------------------------------------------------
// Text helpers
// ----------------------------------------------------------------------
std::vector<std::string> split_words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

std::string upper(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), ::toupper);
  return text;
}

[[noreturn]] void fail(const std::string& origin, int line, const std::string& what) {
  throw NetlistError(origin + ":" + std::to_string(line) + ": " + what);
}

// Micrometres, with an optional u suffix, to nanometres
int parse_micrometres(const std::string& text, const std::string& origin, int line) {
  std::string number = text;
  if (!number.empty() && (number.back() == 'u' || number.back() == 'U')) number.pop_back();
  std::size_t used = 0;
  double value = 0.0;
  try {
    value = std::stod(number, &used);
  } catch (const std::exception&) {
    fail(origin, line, "cannot read the size '" + text + "'");
  }
  if (used != number.size() || !(value > 0.0)) fail(origin, line, "cannot read the size '" + text + "'");
  return static_cast<int>(std::lround(value * 1000.0));
}

}  // namespace

// ----------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------
Cell parse_cdl(const std::string& text, const std::string& origin) {
  std::vector<std::pair<int, std::string>> lines;
  {
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
      ++number;
      if (!raw.empty() && raw.back() == '\r') raw.pop_back();
      if (!raw.empty() && raw[0] == '+') {
        if (lines.empty()) fail(origin, number, "continuation line with nothing to continue");
        lines.back().second += " " + raw.substr(1);
        continue;
      }
      lines.emplace_back(number, raw);
    }
  }

  Cell cell;
  bool inside = false;
  bool ended = false;
  for (const auto& [number, line] : lines) {
    std::vector<std::string> words = split_words(line);
    if (words.empty()) continue;
    const std::string first = upper(words[0]);

    if (first == "*.GROUP") {
      if (words.size() < 3) fail(origin, number, "a group needs a name and at least one device");
      cell.groups.push_back({words[1], {words.begin() + 2, words.end()}});
      continue;
    }
    if (first == "*.PININFO") {
      for (std::size_t i = 1; i < words.size(); ++i) {
        std::size_t colon = words[i].find(':');
        if (colon == std::string::npos || colon + 2 != words[i].size())
          fail(origin, number, "cannot read the pin entry '" + words[i] + "'");
        char direction = static_cast<char>(::toupper(words[i][colon + 1]));
        if (direction != 'I' && direction != 'O' && direction != 'B')
          fail(origin, number, "unknown pin direction in '" + words[i] + "'");
        cell.directions[words[i].substr(0, colon)] = direction;
      }
      continue;
    }
    if (line[0] == '*') {
      if (!inside && !ended) cell.header.push_back(line);
      continue;
    }
    if (first == ".SUBCKT") {
      if (inside || ended) fail(origin, number, "only one subcircuit is read per file");
      if (words.size() < 2) fail(origin, number, ".SUBCKT without a name");
      cell.name = words[1];
      cell.ports.assign(words.begin() + 2, words.end());
      inside = true;
      continue;
    }
    if (first == ".ENDS") {
      if (!inside) fail(origin, number, ".ENDS without .SUBCKT");
      inside = false;
      ended = true;
      continue;
    }
    if (!inside) fail(origin, number, "line outside the subcircuit: '" + line + "'");
    if (first[0] != 'X' && first[0] != 'M') fail(origin, number, "unknown element '" + words[0] + "'");

    // Instance: name drain gate source bulk model key=value ...
    if (words.size() < 6) fail(origin, number, "a device needs drain, gate, source, bulk and model");
    Device device;
    device.name   = words[0].substr(1);
    device.drain  = words[1];
    device.gate   = words[2];
    device.source = words[3];
    device.bulk   = words[4];
    device.model  = words[5];
    for (std::size_t i = 6; i < words.size(); ++i) {
      std::size_t equal = words[i].find('=');
      if (equal == std::string::npos) fail(origin, number, "cannot read the parameter '" + words[i] + "'");
      const std::string key = upper(words[i].substr(0, equal));
      const std::string value = words[i].substr(equal + 1);
      if (key == "W") {
        device.width_nm = parse_micrometres(value, origin, number);
      } else if (key == "L") {
        device.length_nm = parse_micrometres(value, origin, number);
      } else if (key == "M") {
        try {
          device.fingers = std::stoi(value);
        } catch (const std::exception&) {
          fail(origin, number, "cannot read m='" + value + "'");
        }
        if (device.fingers < 1) fail(origin, number, "m must be at least 1");
      } else {
        fail(origin, number, "unknown parameter '" + key + "'; only w, l and m are read");
      }
    }
    if (device.width_nm == 0 || device.length_nm == 0) fail(origin, number, "a device needs w and l");
    cell.devices.push_back(device);
  }
  if (cell.name.empty()) throw NetlistError(origin + ": no .SUBCKT found");
  if (inside) throw NetlistError(origin + ": .SUBCKT " + cell.name + " has no .ENDS");
  return cell;
}

Cell read_cdl(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw NetlistError(path + ": cannot open");
  std::stringstream text;
  text << file.rdbuf();
  return parse_cdl(text.str(), path);
}

// ----------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------
std::string write_cdl(const Cell& cell) {
  std::ostringstream out;
  for (const auto& line : cell.header) out << line << "\n";
  for (const auto& group : cell.groups) {
    out << "*.GROUP " << group.name;
    for (const auto& device : group.devices) out << " " << device;
    out << "\n";
  }
  out << ".SUBCKT " << cell.name;
  for (const auto& port : cell.ports) out << " " << port;
  out << "\n";
  if (!cell.directions.empty()) {
    out << "*.PININFO";
    for (const auto& port : cell.ports) {
      auto found = cell.directions.find(port);
      if (found != cell.directions.end()) out << " " << port << ":" << found->second;
    }
    out << "\n";
  }
  char buffer[64];
  for (const auto& device : cell.devices) {
    out << "X" << device.name << " " << device.drain << " " << device.gate << " " << device.source << " "
        << device.bulk << " " << device.model;
    std::snprintf(buffer, sizeof buffer, " w=%.2f l=%.2f m=%d", device.width_nm / 1000.0,
                  device.length_nm / 1000.0, device.fingers);
    out << buffer << "\n";
  }
  out << ".ENDS\n";
  return out.str();
}

// ----------------------------------------------------------------------
// Template checks
// ----------------------------------------------------------------------
void check_cell(const Cell& cell) {
  // No cell of the library may be taken for one of the kit's
  if (cell.name.rfind(kit_prefix, 0) == 0)
    throw NetlistError(cell.name + ": a cell name may not begin with the kit's prefix " + kit_prefix);
  const std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
  if (ports.size() != cell.ports.size()) throw NetlistError(cell.name + ": a port is listed twice");
  for (const auto& [port, direction] : cell.directions)
    if (!ports.count(port)) throw NetlistError(cell.name + ": PININFO names " + port + ", which is no port");

  const bool logic = !cell.devices.empty();
  const char* required[] = {"VPWR", "VGND", "VPB", "VNB"};
  for (const char* port : required)
    if ((logic || std::string(port) == "VPWR" || std::string(port) == "VGND") && !ports.count(port))
      throw NetlistError(cell.name + ": port " + port + " is missing");

  std::set<std::string> names;
  for (const auto& device : cell.devices) {
    if (!names.insert(device.name).second) throw NetlistError(cell.name + ": device " + device.name + " twice");
    const bool n_type = device.model == tech::nfet_model;
    const bool p_type = device.model == tech::pfet_model;
    if (!n_type && !p_type)
      throw NetlistError(cell.name + ": device " + device.name + " uses " + device.model +
                         "; the template allows " + tech::nfet_model + " and " + tech::pfet_model);
    if (device.bulk != (n_type ? "VNB" : "VPB"))
      throw NetlistError(cell.name + ": device " + device.name + " has bulk " + device.bulk);
    if (device.length_nm != tech::gate_length)
      throw NetlistError(cell.name + ": device " + device.name + " has l=" +
                         std::to_string(device.length_nm / 1000.0) + " um; the template draws 0.15 um");
    const int most = n_type ? tech::n_finger_max : tech::p_finger_max;
    if (device.width_nm < tech::finger_min)
      throw NetlistError(cell.name + ": device " + device.name + " finger width " +
                         std::to_string(device.width_nm) + " nm is under the 420 nm least finger");
    if (device.width_nm > most)
      throw NetlistError(cell.name + ": device " + device.name + " finger width " +
                         std::to_string(device.width_nm) + " nm exceeds the " + std::to_string(most) +
                         " nm finger of its half row; fold it with m");
    if (device.width_nm % 5 != 0)
      throw NetlistError(cell.name + ": device " + device.name + " width is off the 5 nm grid");
  }
  for (const auto& group : cell.groups)
    for (const auto& name : group.devices)
      if (!names.count(name)) throw NetlistError(cell.name + ": group " + group.name + " names no device " + name);
}

}  // namespace decalsize::netlist
