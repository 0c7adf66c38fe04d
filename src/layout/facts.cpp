// ======================================================================
// facts.cpp
// Netlist facts, lower bound and cell frame
// ======================================================================
#include "layout/facts.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

#include "layout/model.hpp"
#include "tech/template.hpp"

namespace decalsize::layout {

namespace t = decalsize::tech;

int lowest_level_over(int n_width) { return t::ndiff_bottom + n_width + t::pad_to_diff; }

int highest_level_under(int p_width) { return t::pdiff_top - p_width - t::pad_to_pdiff; }

bool levels_cross(int n_width, int p_width) { return highest_level_under(p_width) < lowest_level_over(n_width); }

Facts gather(const netlist::Cell& cell) {
  Facts facts;
  facts.nets.push_back({"", false, false, false, false, false});
  std::map<std::string, int> ids;
  auto net_id = [&](const std::string& name) {
    auto found = ids.find(name);
    if (found != ids.end()) return found->second;
    NetInfo info;
    info.name  = name;
    info.ground = name == "VGND";
    info.power  = name == "VPWR";
    info.pc     = name == "PC";
    info.pcbar  = name == "PCBAR";
    const bool port = std::find(cell.ports.begin(), cell.ports.end(), name) != cell.ports.end();
    info.pin = port && !info.ground && !info.power && !info.pc && !info.pcbar && name != "VPB" && name != "VNB";
    facts.nets.push_back(info);
    ids[name] = static_cast<int>(facts.nets.size()) - 1;
    return ids[name];
  };
  for (const auto& port : cell.ports) net_id(port);

  for (std::size_t d = 0; d < cell.devices.size(); ++d) {
    const auto& device = cell.devices[d];
    const Row row = device.model == t::nfet_model ? row_n : row_p;
    facts.finger_counts.push_back(device.fingers);
    for (int i = 0; i < device.fingers; ++i) {
      Finger finger;
      finger.device = static_cast<int>(d);
      finger.index  = i;
      finger.row    = row;
      finger.width  = device.width_nm;
      finger.drain  = net_id(device.drain);
      finger.gate   = net_id(device.gate);
      finger.source = net_id(device.source);
      facts.fingers.push_back(finger);
    }
  }
  if (ids.count("VGND")) facts.ground = ids["VGND"];
  if (ids.count("VPWR")) facts.power = ids["VPWR"];

  // A gate net that no port and no diffusion carries would be drawn
  // as a floating gate, so the netlist is refused
  std::set<int> driven;
  for (const auto& finger : facts.fingers) {
    driven.insert(finger.drain);
    driven.insert(finger.source);
  }
  for (const auto& finger : facts.fingers) {
    const NetInfo& gate = facts.nets[finger.gate];
    const bool port = std::find(cell.ports.begin(), cell.ports.end(), gate.name) != cell.ports.end();
    if (!port && !driven.count(finger.gate))
      throw LayoutError(cell.name + ": gate net " + gate.name + " of device " + cell.devices[finger.device].name +
                        " is neither a port nor a diffusion net");
  }

  for (const auto& finger : facts.fingers) {
    const NetInfo& gate = facts.nets[finger.gate];
    if (gate.ground || gate.power || gate.name == "VPB" || gate.name == "VNB")
      throw LayoutError(cell.name + ": a gate tied to a rail is not drawn by this generator");
    for (int net : {finger.drain, finger.source}) {
      const NetInfo& info = facts.nets[net];
      if ((finger.row == row_n && info.power) || (finger.row == row_p && info.ground))
        throw LayoutError(cell.name + ": " + info.name + " on a diffusion of the opposite half row");
      if (info.name == "VPB" || info.name == "VNB")
        throw LayoutError(cell.name + ": a well port on a diffusion is not drawn by this generator");
    }
  }

  // Widths of each half row
  std::vector<int> n_widths, p_widths;
  for (const auto& finger : facts.fingers) (finger.row == row_n ? n_widths : p_widths).push_back(finger.width);
  facts.n_width_most  = n_widths.empty() ? 0 : greatest_of(n_widths);
  facts.p_width_most  = p_widths.empty() ? 0 : greatest_of(p_widths);
  facts.n_width_least = n_widths.empty() ? t::finger_min : least_of(n_widths);
  facts.p_width_least = p_widths.empty() ? t::finger_min : least_of(p_widths);

  // Gate contact levels in the middle band
  facts.level_lower   = lowest_level_over(facts.n_width_most);
  facts.level_upper   = highest_level_under(facts.p_width_most);
  facts.levels_cross  = levels_cross(facts.n_width_most, facts.p_width_most);
  facts.stack_allowed = column_may_stack(facts.n_width_most, facts.p_width_most);

  // Diffusion contacts, stacked from the rail side
  const int n_limit = t::ndiff_bottom + facts.n_width_least - 40;
  for (int bottom = t::n_strip_bottom() + t::li_licon_end; bottom + t::licon <= n_limit; bottom += t::licon_pitch)
    facts.n_licons.push_back(bottom);
  const int p_limit = t::pdiff_top - facts.p_width_least + 40;
  for (int top = t::p_strip_top() - t::li_licon_end; top - t::licon >= p_limit; top -= t::licon_pitch)
    facts.p_licons.push_back(top - t::licon);
  if (facts.n_licons.empty() || facts.p_licons.empty())
    throw LayoutError(cell.name + ": a finger is too narrow for a diffusion contact");
  facts.n_strip_top    = facts.n_licons.back() + t::licon + t::li_licon_end;
  facts.p_strip_bottom = facts.p_licons.back() - t::li_licon_end;
  return facts;
}

namespace {

// ----------------------------------------------------------------------
// Lower bound on sites
// ----------------------------------------------------------------------
// Each diffusion chain is an Euler trail of fingers of one width, as
// only those abut; a row needs one chain per pair of odd-degree nets in
// each connected part of each width. Chains that meet at a net join
// through a bridge of one empty slot; chains of parts that share no net
// need a break of two.
struct Parts {
  std::map<int, int> parent;
  int root(int net) {
    if (!parent.count(net)) parent[net] = net;
    return parent[net] == net ? net : parent[net] = root(parent[net]);
  }
  void join(int a, int b) { parent[root(a)] = root(b); }
};

// Chains of one width, by the part of the whole row that holds them
std::map<int, int> width_chains(const Facts& facts, Row row, int width, Parts& row_parts) {
  std::map<int, int> degree;
  Parts parts;
  for (const auto& finger : facts.fingers) {
    if (finger.row != row || finger.width != width) continue;
    ++degree[finger.drain];
    ++degree[finger.source];
    parts.join(finger.drain, finger.source);
  }
  std::map<int, int> odd_per_part;
  std::map<int, int> row_part_of;
  for (const auto& [net, count] : degree) {
    row_part_of[parts.root(net)] = row_parts.root(net);
    if (count % 2) ++odd_per_part[parts.root(net)];
  }
  std::map<int, int> chains;
  for (const auto& [part, row_part] : row_part_of) chains[row_part] += std::max(1, odd_per_part[part] / 2);
  return chains;
}

int row_slots(const Facts& facts, Row row) {
  int fingers = 0;
  std::set<int> widths;
  Parts row_parts;
  for (const auto& finger : facts.fingers) {
    if (finger.row != row) continue;
    ++fingers;
    widths.insert(finger.width);
    row_parts.join(finger.drain, finger.source);
  }
  if (fingers == 0) return 0;
  std::map<int, int> chains;
  for (int width : widths)
    for (const auto& [part, count] : width_chains(facts, row, width, row_parts)) chains[part] += count;
  int slots = fingers + 2 * (static_cast<int>(chains.size()) - 1);
  for (const auto& [part, count] : chains) slots += count - 1;
  return slots;
}

// Where no column may stack, an n and a p finger share a column only
// through a shared gate net
int column_slots(const Facts& facts) {
  if (facts.stack_allowed) return 0;
  std::map<int, int> n_gates, p_gates;
  int fingers = 0;
  for (const auto& finger : facts.fingers) {
    ++(finger.row == row_n ? n_gates : p_gates)[finger.gate];
    ++fingers;
  }
  int shared = 0;
  for (const auto& [net, count] : n_gates)
    if (p_gates.count(net)) shared += std::min(count, p_gates[net]);
  return fingers - shared;
}

// Pads of two gate nets stand 540 nm apart, 575 nm on the routing grid,
// where the band levels sit under 480 nm apart; pad centres span 460 nm
// to the width less 460 nm
int pad_sites(const Facts& facts) {
  if (facts.level_upper - facts.level_lower >= 2 * t::pad_poly_half_y + t::poly_space) return 0;
  std::set<int> gates;
  for (const auto& finger : facts.fingers) gates.insert(finger.gate);
  const int least = 2 * t::pad_poly_half_x + t::poly_space;
  const int reach = (least + t::grid_step - 1) / t::grid_step * t::grid_step;
  const int span = reach * (static_cast<int>(gates.size()) - 1);
  return 2 + (span + t::site_width - 1) / t::site_width;
}

}  // namespace

bool column_may_stack(int n_width, int p_width) { return n_width + p_width <= t::stack_limit; }

int least_of(const std::vector<int>& values) {
  if (values.empty()) throw LayoutError("no value to pick the least of");
  return *std::min_element(values.begin(), values.end());
}

int greatest_of(const std::vector<int>& values) {
  if (values.empty()) throw LayoutError("no value to pick the greatest of");
  return *std::max_element(values.begin(), values.end());
}

int lower_bound_sites(const netlist::Cell& cell) {
  const Facts facts = gather(cell);
  const int slots = greatest_of({row_slots(facts, row_n), row_slots(facts, row_p), column_slots(facts), 1});
  return greatest_of({slots + 2, pad_sites(facts)});
}

// ----------------------------------------------------------------------
// Lines of the view headers
// ----------------------------------------------------------------------
std::string place_line(const netlist::Cell& cell, const Finger& finger, int slot, bool flipped) {
  const int left = t::column_x(2 * slot), right = t::column_x(2 * slot + 2);
  std::ostringstream line;
  line << cell.devices[finger.device].name << " finger " << finger.index << " row "
       << (finger.row == row_n ? "n" : "p") << " drain " << (flipped ? left : right) << " source "
       << (flipped ? right : left) << " gate " << t::column_x(2 * slot + 1);
  return line.str();
}

std::vector<std::string> sharing_lines(const Facts& facts, const std::set<std::pair<int, int>>& shared) {
  std::vector<std::string> lines;
  for (int row = 0; row < 2; ++row) {
    std::map<int, int> ends;
    for (const Finger& finger : facts.fingers)
      if (finger.row == row) {
        ++ends[finger.drain];
        if (finger.source != finger.drain) ++ends[finger.source];
      }
    for (const auto& [net, count] : ends) {
      if (count < 2) continue;
      std::ostringstream line;
      line << "node " << facts.nets[net].name << " row " << (row == row_n ? "n" : "p") << " fingers " << count
           << (shared.count({row, net}) ? " shared" : " not shared");
      lines.push_back(line.str());
    }
  }
  return lines;
}

// ----------------------------------------------------------------------
// Cell frame
// ----------------------------------------------------------------------
void add_frame(geom::CellGeometry& out, const netlist::Cell& cell, const Facts& facts,
               const std::function<geom::Rect(int)>& pin_label) {
  using geom::Layer;
  using geom::Rect;
  const int width = out.width;

  // Implants edge to edge, split at the well edge
  out.hints.push_back({"NSDM", Rect{0, 0, width, t::well_edge}});
  out.hints.push_back({"PSDM", Rect{0, t::well_edge, width, t::row_height}});
  out.hints.push_back({"HVTP", Rect{0, t::well_edge, width, t::row_height}});

  // Wells
  out.shapes.push_back({Layer::nwell, Rect{-t::nwell_overhang, t::well_edge, width + t::nwell_overhang,
                                           t::row_height + t::nwell_overhang}, "VPB"});
  out.shapes.push_back({Layer::pwell, Rect{0, 0, width, t::well_edge}, "VNB"});

  // Ports in the schematic's order
  for (const auto& port : cell.ports) {
    geom::Port entry;
    entry.name = port;
    const auto direction = cell.directions.find(port);
    const char mark = direction == cell.directions.end() ? 'B' : direction->second;
    entry.direction = mark == 'I' ? "input" : mark == 'O' ? "output" : "inout";
    if (port == "VGND") {
      entry.layer = Layer::met1;
      entry.label = {0, -t::rail_met1_half, width, t::rail_met1_half};
      entry.use = "ground";
    } else if (port == "VPWR") {
      entry.layer = Layer::met1;
      entry.label = {0, t::row_height - t::rail_met1_half, width, t::row_height + t::rail_met1_half};
      entry.use = "power";
    } else if (port == "VPB") {
      entry.layer = Layer::nwell;
      entry.label = {t::half_column - 85, t::row_height - 85, t::half_column + 85, t::row_height + 85};
      entry.use = "power";
    } else if (port == "VNB") {
      entry.layer = Layer::pwell;
      entry.label = {t::half_column - 85, 0, t::half_column + 85, 85};
      entry.use = "ground";
    } else if (port == "PC" || port == "PCBAR") {
      const int y = port == "PC" ? t::clock_pc_y : t::clock_pcbar_y;
      entry.layer = Layer::met2;
      entry.label = {t::clock_inset, y - t::clock_half, width - t::clock_inset, y + t::clock_half};
      entry.use = "signal";
    } else {
      int id = 0;
      for (int net = 1; net < static_cast<int>(facts.nets.size()); ++net)
        if (facts.nets[net].name == port) id = net;
      if (id == 0 || !facts.nets[id].pin) throw LayoutError(cell.name + ": port " + port + " has no pin");
      entry.layer = Layer::li;
      entry.label = pin_label(id);
      entry.use = "signal";
    }
    out.ports.push_back(entry);
  }
}

}  // namespace decalsize::layout
