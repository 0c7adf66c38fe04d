// ======================================================================
// facts.hpp
// Netlist facts and cell frame of both layout models
// ======================================================================
#pragma once

#include <functional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "geom/shapes.hpp"
#include "netlist/cdl.hpp"

namespace decalsize::layout {

// ----------------------------------------------------------------------
// Netlist facts
// ----------------------------------------------------------------------
enum Row { row_n = 0, row_p = 1 };

struct Finger {
  int device = 0;
  int index  = 0;
  Row row    = row_n;
  int width  = 0;
  int drain  = 0;
  int gate   = 0;
  int source = 0;
};

struct NetInfo {
  std::string name;
  bool ground = false;   // VGND
  bool power  = false;   // VPWR
  bool pc     = false;
  bool pcbar  = false;
  bool pin    = false;   // a signal port that needs an li1 pin
};

struct Facts {
  std::vector<NetInfo> nets;   // id 0 is no net
  std::vector<Finger> fingers;
  std::vector<int> finger_counts;   // by device
  int ground = -1;
  int power  = -1;
  int n_width_most  = 0;
  int n_width_least = 0;
  int p_width_most  = 0;
  int p_width_least = 0;
  bool stack_allowed = false;
  int level_lower  = 0;
  int level_upper  = 0;
  bool levels_cross = false;
  std::vector<int> n_licons;   // licon bottoms
  std::vector<int> p_licons;
  int n_strip_top    = 0;
  int p_strip_bottom = 0;
};

// ----------------------------------------------------------------------
// Template rules read from the netlist
// ----------------------------------------------------------------------
// poly.4: only fingers of one width abut. Where their widths differ, the
// wider diffusion would run 10 nm beside the narrower finger's gate
// against the 75 nm of poly.4, and a step in it would cut the 250 nm
// that poly.7 asks past the wider gate.
inline bool fingers_may_abut(int width_a, int width_b) { return width_a == width_b; }

// licon.14, licon.9 with psdm.5a: gate contact centres stand 275 nm over
// n diffusion and 320 nm under p diffusion. The levels of the widest n
// and p fingers cross where Wn + Wp exceeds 1315 nm.
int lowest_level_over(int n_width);
int highest_level_under(int p_width);
bool levels_cross(int n_width, int p_width);

// Nets, fingers, widths and contact stacks of one cell; throws
// LayoutError on a netlist the template cannot draw
Facts gather(const netlist::Cell& cell);

// Terminal places of one finger, for reports and fault scripts
std::string place_line(const netlist::Cell& cell, const Finger& finger, int slot, bool flipped);

// One line for each diffusion net of two or more fingers of a row,
// shared where the drawn cell holds the pair (row, net)
std::vector<std::string> sharing_lines(const Facts& facts, const std::set<std::pair<int, int>>& shared);

// Implants, wells and ports of a logic cell; pin_label gives the label
// of each signal pin on li1, by net
void add_frame(geom::CellGeometry& out, const netlist::Cell& cell, const Facts& facts,
               const std::function<geom::Rect(int)>& pin_label);

}  // namespace decalsize::layout
