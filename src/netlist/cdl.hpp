// ======================================================================
// cdl.hpp
// CDL subcircuit reader and writer
// ======================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace decalsize::netlist {

struct NetlistError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Device {
  std::string name;
  std::string drain;
  std::string gate;
  std::string source;
  std::string bulk;
  std::string model;
  int width_nm  = 0;   // one finger
  int length_nm = 0;
  int fingers   = 1;   // m
};

struct Group {
  std::string name;
  std::vector<std::string> devices;
};

struct Cell {
  std::string name;
  std::vector<std::string> ports;
  std::map<std::string, char> directions;   // I, O, B
  std::vector<Device> devices;
  std::vector<Group> groups;
  std::vector<std::string> header;          // comment lines above .SUBCKT
};

// Reads one subcircuit; throws NetlistError with file and line
Cell read_cdl(const std::string& path);
Cell parse_cdl(const std::string& text, const std::string& origin);

// Writes the subcircuit back, header and groups included
std::string write_cdl(const Cell& cell);

// Names of the kit's own cells and devices begin with this
constexpr const char* kit_prefix = "sky130_";

// Checks the name, ports, devices and sizes against the template
void check_cell(const Cell& cell);

}  // namespace decalsize::netlist
