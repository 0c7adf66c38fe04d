// ======================================================================
// model.cpp
// z3 placement and routing of one cell
// ======================================================================
#include "layout/model.hpp"

#include <z3++.h>

#include <algorithm>
#include <array>
#include <functional>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "layout/access.hpp"
#include "layout/facts.hpp"
#include "layout/rules.hpp"
#include "tech/template.hpp"

namespace decalsize::layout {

namespace t = decalsize::tech;
using geom::Layer;
using geom::Rect;

namespace {

// ----------------------------------------------------------------------
// z3 model at one width
// ----------------------------------------------------------------------
struct Box {
  z3::expr exists;
  z3::expr net;
  z3::expr x1, y1, x2, y2;
  int static_x1 = 0;   // widest reach, for pruning pairs
  int static_x2 = 0;
};

// Parts of the model, added and measured in this order
enum class Part { placement, sharing, gates, routing, access };
constexpr int part_count = 5;

struct LiObject {
  Box box;
  z3::expr column;
  bool can_mcon = false;
  z3::expr mcon;       // li branch, and its net has a trunk
  z3::expr mcon_y;
  z3::expr metal;      // branch on met1 from an mcon at the terminal
  z3::expr terminal_y;
  z3::expr terminal;   // exists with a metal branch
};

class Model {
 public:
  Model(z3::context& context, const Facts& facts, int sites)
      : c_(context), facts_(facts), sites_(sites), columns_(4 * sites) {}

  void build();
  const std::vector<z3::expr>& part(Part which) const { return parts_[static_cast<int>(which)]; }
  z3::expr cost() const { return cost_; }
  int sites() const { return sites_; }
  int fingers() const { return static_cast<int>(slot_.size()); }
  const z3::expr& slot(int finger) const { return slot_[finger]; }
  const z3::expr& flip(int finger) const { return flip_[finger]; }
  std::vector<z3::expr> placement_choices() const;
  z3::expr contacts() const;
  geom::CellGeometry extract(const z3::model& model, const netlist::Cell& cell) const;

 private:
  z3::expr integer(const std::string& name) { return c_.int_const(name.c_str()); }
  z3::expr boolean(const std::string& name) { return c_.bool_const(name.c_str()); }
  z3::expr value(int number) { return c_.int_val(number); }
  z3::expr of_net(const z3::expr& net, const std::vector<z3::expr>& table, const z3::expr& otherwise);
  void apart(Part which, const Box& a, const Box& b, int space, int width);
  void add(Part which, const z3::expr& fact) { parts_[static_cast<int>(which)].push_back(fact); }
  z3::expr named(Part which, const std::string& name, const z3::expr& term);
  void name_box(Part which, const std::string& name, Box& box);

  z3::context& c_;
  const Facts& facts_;
  int sites_;
  int columns_;
  std::array<std::vector<z3::expr>, part_count> parts_;

 public:
  std::vector<z3::expr> slot_, flip_;
  std::vector<std::vector<z3::expr>> occupied_, left_, right_, gate_, width_;   // [row][slot]
  std::vector<std::vector<z3::expr>> contact_;                        // [row][contact]
  std::vector<std::vector<z3::expr>> bridge_;                         // [row][slot]
  std::vector<std::vector<z3::expr>> routed_;                         // [row][contact], bridged ones 0
  std::vector<z3::expr> shared_;
  std::vector<std::vector<z3::expr>> upper_, shift_, level_, pad_x_, pad_exists_;
  std::vector<z3::expr> target_, trunk_, low_, high_, via_, pin_column_, pin_anchor_, pin_track_, pin_y_;
  std::vector<z3::expr> target_y_, has_trunk_, pin_via_;
  std::vector<LiObject> li_;
  std::vector<Box> poly_;
  std::vector<Box> met1_;
  std::vector<std::pair<std::size_t, z3::expr>> metal_branches_;   // box, and whether it is a branch
  std::set<std::size_t> landings_;   // met1 kept free for the router, not drawn
  z3::expr cost_{c_};
};

// A term given a name of its own, so that the many spacing facts that
// read it share one variable rather than copies of a deep ite
z3::expr Model::named(Part which, const std::string& name, const z3::expr& term) {
  if (term.is_numeral() || term.is_const()) return term;
  z3::expr constant = term.is_bool() ? boolean(name) : integer(name);
  add(which, constant == term);
  return constant;
}

void Model::name_box(Part which, const std::string& name, Box& box) {
  box.exists = named(which, name + "_exists", box.exists);
  box.net    = named(which, name + "_net", box.net);
  box.x1     = named(which, name + "_x1", box.x1);
  box.y1     = named(which, name + "_y1", box.y1);
  box.x2     = named(which, name + "_x2", box.x2);
  box.y2     = named(which, name + "_y2", box.y2);
}

z3::expr Model::of_net(const z3::expr& net, const std::vector<z3::expr>& table, const z3::expr& otherwise) {
  z3::expr result = otherwise;
  for (int id = static_cast<int>(table.size()) - 1; id >= 1; --id) result = z3::ite(net == id, table[id], result);
  return result;
}

// Boxes of two nets keep the spacing. Boxes of one net keep it too, or
// overlap across the gap by the least width, as the notch filling then
// merges them into one shape.
void Model::apart(Part which, const Box& a, const Box& b, int space, int width) {
  if (a.static_x2 + space <= b.static_x1 || b.static_x2 + space <= a.static_x1) return;
  z3::expr separated = b.x1 - a.x2 >= space || a.x1 - b.x2 >= space || b.y1 - a.y2 >= space || a.y1 - b.y2 >= space;
  z3::expr wide = overlap_holds(a.x1, a.x2, b.x1, b.x2, width) || overlap_holds(a.y1, a.y2, b.y1, b.y2, width);
  add(which, !(a.exists && b.exists) || separated || (a.net == b.net && wide));
}

void Model::build() {
  const int nets = static_cast<int>(facts_.nets.size());
  const int fingers = static_cast<int>(facts_.fingers.size());
  const int slots = sites_;   // slot g at x = 230 + 460 g, usable 1 .. sites-2
  const int first = 1;
  const int last = sites_ - 2;
  const int ground = facts_.ground;
  const int power = facts_.power;

  // ------------------------------------------------------------------
  // Placement of fingers
  // ------------------------------------------------------------------
  for (int f = 0; f < fingers; ++f) {
    slot_.push_back(integer("slot_" + std::to_string(f)));
    flip_.push_back(boolean("flip_" + std::to_string(f)));
    add(Part::placement, slot_[f] >= first && slot_[f] <= last);
  }
  // The model is symmetric under a left-right mirror of the cell, so
  // the first finger keeps to the left half
  if (fingers > 0) add(Part::placement, 2 * slot_[0] <= sites_ - 1);

  for (int f = 0; f < fingers; ++f)
    for (int h = f + 1; h < fingers; ++h) {
      if (facts_.fingers[f].row != facts_.fingers[h].row) continue;
      add(Part::placement, slot_[f] != slot_[h]);
      if (facts_.fingers[f].device == facts_.fingers[h].device) add(Part::placement, slot_[f] < slot_[h]);
      if (!fingers_may_abut(facts_.fingers[f].width, facts_.fingers[h].width))
        add(Part::placement, slot_[f] - slot_[h] != 1 && slot_[h] - slot_[f] != 1);
    }

  // Devices alike in row, width, gate and diffusion nets are
  // interchangeable, so their first fingers keep their CDL order
  for (int f = 0; f < fingers; ++f)
    for (int h = f + 1; h < fingers; ++h) {
      const Finger& a = facts_.fingers[f];
      const Finger& b = facts_.fingers[h];
      if (a.index != 0 || b.index != 0 || a.device == b.device) continue;
      const bool same_ends = (a.drain == b.drain && a.source == b.source) || (a.drain == b.source && a.source == b.drain);
      if (a.row == b.row && a.width == b.width && a.gate == b.gate && same_ends &&
          facts_.finger_counts[a.device] == facts_.finger_counts[b.device])
        add(Part::placement, slot_[f] < slot_[h]);
    }

  occupied_.assign(2, {});
  left_.assign(2, {});
  right_.assign(2, {});
  gate_.assign(2, {});
  width_.assign(2, {});
  for (int row = 0; row < 2; ++row)
    for (int g = 0; g < slots; ++g) {
      z3::expr here = c_.bool_val(false);
      z3::expr left = value(0), right = value(0), gate = value(0), width = value(0);
      for (int f = 0; f < fingers; ++f) {
        const Finger& finger = facts_.fingers[f];
        if (finger.row != row) continue;
        z3::expr at = slot_[f] == g;
        here = here || at;
        left  = z3::ite(at, z3::ite(flip_[f], value(finger.drain), value(finger.source)), left);
        right = z3::ite(at, z3::ite(flip_[f], value(finger.source), value(finger.drain)), right);
        gate  = z3::ite(at, value(finger.gate), gate);
        width = z3::ite(at, value(finger.width), width);
      }
      const std::string tag = std::to_string(row) + "_" + std::to_string(g);
      occupied_[row].push_back(named(Part::placement, "occupied_" + tag, here.simplify()));
      left_[row].push_back(named(Part::placement, "left_" + tag, left));
      right_[row].push_back(named(Part::placement, "right_" + tag, right));
      gate_[row].push_back(named(Part::placement, "gate_" + tag, gate));
      width_[row].push_back(named(Part::placement, "width_" + tag, width));
    }

  // Contact k sits between slots k-1 and k
  contact_.assign(2, {});
  bridge_.assign(2, {});
  routed_.assign(2, {});
  for (int row = 0; row < 2; ++row) {
    for (int k = 0; k <= slots; ++k) {
      z3::expr net = value(0);
      if (k - 1 >= 0 && k - 1 < slots) net = z3::ite(occupied_[row][k - 1], right_[row][k - 1], net);
      if (k < slots) net = z3::ite(occupied_[row][k], left_[row][k], net);
      contact_[row].push_back(named(Part::placement, "contact_" + std::to_string(row) + "_" + std::to_string(k), net));
    }
    for (int g = 0; g + 1 < slots; ++g)
      add(Part::sharing, z3::implies(occupied_[row][g] && occupied_[row][g + 1], right_[row][g] == left_[row][g + 1]));
    // Diffusion runs on through an empty slot between two contacts of
    // one net where the fingers' widths differ, as such fingers may not
    // abut; the right contact is then left out, as the diffusion joins
    // it to the left one
    bridge_[row].push_back(c_.bool_val(false));
    for (int g = 1; g + 1 < slots; ++g)
      bridge_[row].push_back(named(Part::placement, "bridge_" + std::to_string(row) + "_" + std::to_string(g),
                                   !occupied_[row][g] && contact_[row][g] != 0 &&
                                       contact_[row][g] == contact_[row][g + 1] &&
                                       width_[row][g - 1] != width_[row][g + 1]));
    bridge_[row].push_back(c_.bool_val(false));
    for (int g = 0; g < slots; ++g)
      add(Part::sharing, z3::implies(!occupied_[row][g] && !bridge_[row][g],
                                     !(contact_[row][g] != 0 && contact_[row][g + 1] != 0)));
    for (int k = 0; k <= slots; ++k)
      routed_[row].push_back(k == 0 ? contact_[row][k]
                                    : named(Part::placement, "routed_" + std::to_string(row) + "_" + std::to_string(k),
                                            z3::ite(bridge_[row][k - 1], value(0), contact_[row][k])));
    for (int k = 0; k <= slots; ++k) {
      if (row == row_n && power > 0) add(Part::sharing, contact_[row][k] != power);
      if (row == row_p && ground > 0) add(Part::sharing, contact_[row][k] != ground);
    }
  }

  // ------------------------------------------------------------------
  // Gate columns and contact pads
  // ------------------------------------------------------------------
  shared_.clear();
  upper_.assign(2, {});
  shift_.assign(2, {});
  level_.assign(2, {});
  pad_x_.assign(2, {});
  pad_exists_.assign(2, {});
  for (int g = 0; g < slots; ++g) {
    z3::expr both = occupied_[row_n][g] && occupied_[row_p][g];
    z3::expr shared = both && gate_[row_n][g] == gate_[row_p][g];
    shared_.push_back(shared);
    z3::expr split = both && gate_[row_n][g] != gate_[row_p][g];
    if (!facts_.stack_allowed) add(Part::placement, !split);
    for (int row = 0; row < 2; ++row) {
      const std::string tag = std::to_string(row) + "_" + std::to_string(g);
      upper_[row].push_back(boolean("upper_" + tag));
      shift_[row].push_back(integer("shift_" + tag));
      add(Part::gates, shift_[row][g] >= -2 && shift_[row][g] <= 2);
      level_[row].push_back(z3::ite(upper_[row][g], value(facts_.level_upper), value(facts_.level_lower)));
      pad_x_[row].push_back(value(t::column_x(2 * g + 1)) + t::grid_step * shift_[row][g]);
    }
    pad_exists_[row_n].push_back(occupied_[row_n][g]);
    pad_exists_[row_p].push_back(occupied_[row_p][g] && !shared);
    add(Part::gates, z3::implies(split, !upper_[row_n][g] && upper_[row_p][g]));
    add(Part::gates, z3::implies(upper_[row_n][g], !occupied_[row_p][g] || shared));
    add(Part::gates, z3::implies(!upper_[row_p][g], !occupied_[row_n][g] || shared));
    add(Part::gates, z3::implies(shared, upper_[row_n][g] == upper_[row_p][g] && shift_[row_n][g] == shift_[row_p][g]));
    for (int row = 0; row < 2; ++row) {
      if (g < first || g > last) add(Part::gates, shift_[row][g] == 0);
    }

    // Choices of absent pads are fixed, so that z3 need not try them
    add(Part::gates, z3::implies(!occupied_[row_n][g], !upper_[row_n][g] && shift_[row_n][g] == 0));
    add(Part::gates, z3::implies(!occupied_[row_p][g], upper_[row_p][g] && shift_[row_p][g] == 0));
  }

  // licon.2 between gate contacts of one or neighbouring columns, any net
  for (int g = first; g <= last; ++g)
    for (int h = g; h <= std::min(g + 1, last); ++h)
      for (int row = 0; row < 2; ++row)
        for (int other = 0; other < 2; ++other) {
          if (h == g && other <= row) continue;
          add(Part::gates, !(pad_exists_[row][g] && pad_exists_[other][h]) ||
                     gate_contacts_apart(pad_x_[row][g] - pad_x_[other][h], level_[row][g] - level_[other][h]));
        }

  // Where the levels cross, each gate contact clears the fingers near it
  if (facts_.levels_cross)
    for (int row = 0; row < 2; ++row)
      for (int g = first; g <= last; ++g)
        for (int f = 0; f < fingers; ++f) {
          const Finger& finger = facts_.fingers[f];
          const int reach = finger.row == row_n ? n_reach_slots : p_reach_slots;
          z3::expr near = pad_exists_[row][g] && slot_[f] >= g - reach && slot_[f] <= g + reach;
          if (finger.row == row_n && facts_.level_upper < lowest_level_over(finger.width))
            add(Part::gates, z3::implies(near, level_[row][g] >= lowest_level_over(finger.width)));
          if (finger.row == row_p && facts_.level_lower > highest_level_under(finger.width))
            add(Part::gates, z3::implies(near, level_[row][g] <= highest_level_under(finger.width)));
        }

  // ------------------------------------------------------------------
  // Nets: target track, trunk, pin
  // ------------------------------------------------------------------
  target_.assign(nets, value(0));
  trunk_.assign(nets, c_.bool_val(false));
  low_.assign(nets, value(0));
  high_.assign(nets, value(0));
  via_.assign(nets, value(0));
  pin_column_.assign(nets, value(0));
  pin_anchor_.assign(nets, value(0));
  pin_track_.assign(nets, value(0));
  pin_y_.assign(nets, value(0));
  target_y_.assign(nets, value(0));
  has_trunk_.assign(nets, c_.bool_val(false));
  for (int id = 1; id < nets; ++id) {
    const NetInfo& info = facts_.nets[id];
    if (info.ground || info.power) continue;
    const std::string tag = std::to_string(id);
    target_[id] = integer("target_" + tag);
    trunk_[id]  = boolean("trunk_" + tag);
    low_[id]    = integer("low_" + tag);
    high_[id]   = integer("high_" + tag);
    add(Part::routing, target_[id] >= 1 && target_[id] <= 5);
    add(Part::routing, low_[id] >= 2 && high_[id] <= columns_ - 2 && low_[id] <= high_[id]);
    add(Part::routing, z3::implies(trunk_[id], high_[id] - low_[id] >= 2));
    add(Part::routing, z3::implies(!trunk_[id], high_[id] == low_[id]));
    if (info.pc || info.pcbar) {
      add(Part::routing, target_[id] == (info.pc ? t::clock_pc_track : t::clock_pcbar_track));
      add(Part::routing, trunk_[id]);
      via_[id] = integer("via_" + tag);
      add(Part::routing, via_[id] >= low_[id] && via_[id] <= high_[id]);
    }
    if (info.pin) {
      pin_column_[id] = integer("pin_" + tag);
      pin_anchor_[id] = integer("anchor_" + tag);
      add(Part::access, pin_column_[id] >= 2 && pin_column_[id] <= columns_ - 2);
      add(Part::access, pin_column_[id] % 4 == 2);
      add(Part::access, pin_column_[id] - pin_anchor_[id] <= 2 && pin_anchor_[id] - pin_column_[id] <= 2);
      // The pin's bar may take a track other than the trunk's
      pin_track_[id] = integer("pin_track_" + tag);
      add(Part::access, pin_track_[id] >= 1 && pin_track_[id] <= 5);
      pin_y_[id] = t::track_first + t::track_pitch * pin_track_[id];
    }
    target_y_[id]  = t::track_first + t::track_pitch * target_[id];
    has_trunk_[id] = trunk_[id];
  }

  // ------------------------------------------------------------------
  // li1 objects
  // ------------------------------------------------------------------
  const z3::expr zero = value(0);
  for (int row = 0; row < 2; ++row)
    for (int k = 1; k < slots; ++k) {
      z3::expr net = routed_[row][k];
      const std::string tag = std::to_string(row) + "_" + std::to_string(k);
      z3::expr y_target = named(Part::routing, "contact_target_" + tag, of_net(net, target_y_, zero));
      z3::expr trunk = named(Part::routing, "contact_trunk_" + tag, of_net(net, has_trunk_, c_.bool_val(false)));
      const int x = t::column_x(2 * k);
      z3::expr metal = boolean("metal_" + std::to_string(row) + "_" + std::to_string(k));
      add(Part::routing, z3::implies(net == 0, !metal));
      LiObject object{Box{net != 0, net, value(x - t::li_half), zero, value(x + t::li_half), zero,
                          x - t::li_half, x + t::li_half},
                      value(4 * k), true, zero == 0, y_target, metal, zero, zero == 0};

      // A metal branch starts from an mcon on the strip's nearest track
      if (row == row_n) {
        const int bottom = t::n_strip_bottom();
        const int top = facts_.n_strip_top;
        const int mcon_y = t::track_y(t::clock_pcbar_track);
        z3::expr rail = ground > 0 ? net == ground : c_.bool_val(false);
        add(Part::routing, z3::implies(rail, !metal));
        object.box.y1 = z3::ite(rail, value(-t::rail_li_half),
                                z3::ite(metal, value(bottom), smaller(value(bottom), y_target - t::li_half)));
        object.box.y2 = z3::ite(rail, value(top),
                                z3::ite(metal, value(std::max(top, mcon_y + t::mcon / 2)),
                                        larger(value(top), y_target + t::li_half)));
        object.mcon = net != 0 && !rail && trunk && !metal;
        object.terminal_y = value(mcon_y);
      } else {
        const int bottom = facts_.p_strip_bottom;
        const int top = t::p_strip_top();
        const int mcon_y = t::track_y(t::clock_pc_track);
        z3::expr rail = power > 0 ? net == power : c_.bool_val(false);
        add(Part::routing, z3::implies(rail, !metal));
        object.box.y1 = z3::ite(rail, value(bottom),
                                z3::ite(metal, value(std::min(bottom, mcon_y - t::mcon / 2)),
                                        smaller(value(bottom), y_target - t::li_half)));
        object.box.y2 = z3::ite(rail, value(t::row_height + t::rail_li_half),
                                z3::ite(metal, value(top), larger(value(top), y_target + t::li_half)));
        object.mcon = net != 0 && !rail && trunk && !metal;
        object.terminal_y = value(mcon_y);
      }
      object.terminal = net != 0 && metal;
      li_.push_back(object);
    }

  for (int row = 0; row < 2; ++row)
    for (int g = first; g <= last; ++g) {
      z3::expr net = gate_[row][g];
      const std::string tag = std::to_string(row) + "_" + std::to_string(g);
      z3::expr y_target = named(Part::routing, "pad_target_" + tag, of_net(net, target_y_, zero));
      z3::expr trunk = named(Part::routing, "pad_trunk_" + tag, of_net(net, has_trunk_, c_.bool_val(false)));
      z3::expr level = level_[row][g];
      z3::expr x = pad_x_[row][g];
      const int centre = t::column_x(2 * g + 1);
      const int reach = t::half_column + t::li_pad_half_x;
      // li takes its 0.08 um licon end along x or along y
      z3::expr upright = boolean("upright_" + std::to_string(row) + "_" + std::to_string(g));
      add(Part::routing, z3::implies(!pad_exists_[row][g], !upright));
      z3::expr half_x = z3::ite(upright, value(t::li_half), value(t::li_pad_half_x));
      z3::expr half_y = z3::ite(upright, value(t::li_pad_half_x), value(t::li_half));
      const z3::expr no = c_.bool_val(false);
      LiObject pad{Box{pad_exists_[row][g], net, x - half_x, level - half_y, x + half_x, level + half_y,
                       centre - reach, centre + reach},
                   4 * g + 2 + shift_[row][g], false, no, zero, no, zero, no};
      li_.push_back(pad);
      z3::expr metal = boolean("metal_pad_" + std::to_string(row) + "_" + std::to_string(g));
      add(Part::routing, z3::implies(!pad_exists_[row][g], !metal));
      LiObject branch{Box{pad_exists_[row][g] && !metal, net, x - t::li_half, smaller(level, y_target) - t::li_half,
                          x + t::li_half, larger(level, y_target) + t::li_half, centre - t::half_column - t::li_half,
                          centre + t::half_column + t::li_half},
                      4 * g + 2 + shift_[row][g], true, pad_exists_[row][g] && trunk && !metal, y_target, metal,
                      level, pad_exists_[row][g] && metal};
      li_.push_back(branch);
    }

  // Pin anchors lie on a branch or contact column of the net, whose li1
  // crosses the track of the pin's bar
  const std::size_t terminal_objects = li_.size();
  for (int id = 1; id < nets; ++id) {
    if (!facts_.nets[id].pin) continue;
    z3::expr anchored = c_.bool_val(false);
    for (std::size_t i = 0; i < terminal_objects; ++i)
      if (li_[i].can_mcon)
        anchored = anchored || (li_[i].box.exists && !li_[i].metal && li_[i].box.net == id &&
                                li_[i].column == pin_anchor_[id] && li_[i].box.y1 <= pin_y_[id] - t::li_half &&
                                li_[i].box.y2 >= pin_y_[id] + t::li_half);
    add(Part::access, anchored);
    z3::expr a = t::grid_step * pin_anchor_[id];
    z3::expr p = t::grid_step * pin_column_[id];
    const z3::expr no = c_.bool_val(false);
    LiObject bar{Box{c_.bool_val(true), value(id), smaller(a, p) - t::li_half, pin_y_[id] - t::li_half,
                     larger(a, p) + t::li_half, pin_y_[id] + t::li_half, 0, t::column_x(columns_)},
                 pin_anchor_[id], false, no, zero, no, zero, no};
    li_.push_back(bar);
  }

  // Nets with no trunk keep every object in one column
  for (int id = 1; id < nets; ++id) {
    const NetInfo& info = facts_.nets[id];
    if (info.ground || info.power) continue;
    for (std::size_t i = 0; i < terminal_objects; ++i) {
      const LiObject& object = li_[i];
      if (!object.can_mcon) continue;
      z3::expr mine = (object.box.exists || object.terminal) && object.box.net == id;
      add(Part::routing, z3::implies(mine && !trunk_[id], object.column == low_[id] && !object.metal));
      add(Part::routing, z3::implies(mine && trunk_[id], object.column >= low_[id] && object.column <= high_[id]));
    }
  }

  // li spacing
  for (std::size_t i = 0; i < li_.size(); ++i)
    name_box(i >= terminal_objects ? Part::access : Part::routing, "li_" + std::to_string(i), li_[i].box);
  for (std::size_t i = 0; i < li_.size(); ++i)
    for (std::size_t j = i + 1; j < li_.size(); ++j)
      apart(j >= terminal_objects ? Part::access : Part::routing, li_[i].box, li_[j].box, t::li_space, t::li_width);

  // mcon spacing, same net too; an object has its mcon at the trunk
  // or at the terminal, never both
  struct Cut {
    std::size_t owner;
    z3::expr exists, x, y;
    int least_x, most_x;   // reach of x, for pruning pairs
  };
  std::vector<Cut> cuts;
  for (std::size_t i = 0; i < li_.size(); ++i) {
    if (!li_[i].can_mcon) continue;
    z3::expr x = t::grid_step * li_[i].column;
    const int least_x = li_[i].box.static_x1 + t::li_half;
    const int most_x = li_[i].box.static_x2 - t::li_half;
    cuts.push_back({i, li_[i].mcon || li_[i].terminal, x, z3::ite(li_[i].terminal, li_[i].terminal_y, li_[i].mcon_y),
                    least_x, most_x});
  }

  // Access point of each pin at the bar's end: on the net's own trunk,
  // or through the block router's mcon
  pin_via_.assign(nets, c_.bool_val(false));
  for (int id = 1; id < nets; ++id) {
    if (!facts_.nets[id].pin) continue;
    pin_via_[id] = !(trunk_[id] && pin_track_[id] == target_[id] && pin_column_[id] >= low_[id] &&
                     pin_column_[id] <= high_[id]);
    cuts.push_back({li_.size() + static_cast<std::size_t>(id), pin_via_[id], t::grid_step * pin_column_[id],
                    pin_y_[id], 0, t::column_x(columns_)});
  }
  const int cut_reach = t::mcon + t::mcon_space;
  for (std::size_t i = 0; i < cuts.size(); ++i)
    for (std::size_t j = i + 1; j < cuts.size(); ++j) {
      if (cuts[i].owner == cuts[j].owner) continue;
      const Cut& a = cuts[i];
      const Cut& b = cuts[j];
      if (a.most_x + cut_reach <= b.least_x || b.most_x + cut_reach <= a.least_x) continue;
      add(a.owner >= li_.size() || b.owner >= li_.size() ? Part::access : Part::routing,
          !(a.exists && b.exists) || (a.x == b.x && a.y == b.y) || b.x - a.x >= cut_reach ||
                 a.x - b.x >= cut_reach || b.y - a.y >= cut_reach || a.y - b.y >= cut_reach);
    }

  // ------------------------------------------------------------------
  // Poly objects
  // ------------------------------------------------------------------
  for (int g = first; g <= last; ++g) {
    const int x = t::column_x(2 * g + 1);
    const int reach = t::half_column + t::pad_poly_half_x;
    z3::expr n_top = z3::ite(shared_[g], value(t::pdiff_top + t::poly_endcap), level_[row_n][g]);
    poly_.push_back(Box{occupied_[row_n][g], gate_[row_n][g], value(x - t::poly_half),
                        value(t::ndiff_bottom - t::poly_endcap), value(x + t::poly_half), n_top, x - t::poly_half,
                        x + t::poly_half});
    poly_.push_back(Box{occupied_[row_p][g] && !shared_[g], gate_[row_p][g], value(x - t::poly_half),
                        level_[row_p][g], value(x + t::poly_half), value(t::pdiff_top + t::poly_endcap),
                        x - t::poly_half, x + t::poly_half});
    // A shifted pad reaches over the whole gate line, leaving no notch
    for (int row = 0; row < 2; ++row)
      poly_.push_back(Box{pad_exists_[row][g], gate_[row][g],
                          z3::ite(shift_[row][g] > 0, value(x - t::poly_half), pad_x_[row][g] - t::pad_poly_half_x),
                          level_[row][g] - t::pad_poly_half_y,
                          z3::ite(shift_[row][g] < 0, value(x + t::poly_half), pad_x_[row][g] + t::pad_poly_half_x),
                          level_[row][g] + t::pad_poly_half_y, x - reach, x + reach});
  }
  for (std::size_t i = 0; i < poly_.size(); ++i) name_box(Part::gates, "poly_" + std::to_string(i), poly_[i]);
  for (std::size_t i = 0; i < poly_.size(); ++i)
    for (std::size_t j = i + 1; j < poly_.size(); ++j)
      apart(Part::gates, poly_[i], poly_[j], t::poly_space, t::poly_width);

  // ------------------------------------------------------------------
  // met1 objects
  // ------------------------------------------------------------------
  for (int id = 1; id < nets; ++id) {
    const NetInfo& info = facts_.nets[id];
    if (info.ground || info.power) continue;
    z3::expr y = target_y_[id];
    met1_.push_back(Box{trunk_[id], value(id), t::grid_step * low_[id] - t::met1_pad_half_x,
                        y - t::met1_wire_half, t::grid_step * high_[id] + t::met1_pad_half_x,
                        y + t::met1_wire_half, 0, t::column_x(columns_)});
    if (info.pc || info.pcbar)
      met1_.push_back(Box{c_.bool_val(true), value(id), t::grid_step * via_[id] - t::via1_pad_half_x,
                          y - t::via1_pad_half_y, t::grid_step * via_[id] + t::via1_pad_half_x,
                          y + t::via1_pad_half_y, 0, t::column_x(columns_)});
  }
  for (const auto& object : li_) {
    if (!object.can_mcon) continue;
    z3::expr x = t::grid_step * object.column;

    // One box: the pad round the mcon at the trunk, or the metal branch,
    // whose mcon end carries the pad and whose trunk end is flush. An
    // object never has both, so one box halves the pairs to keep apart.
    const auto [branch_low, branch_high] = metal_branch_span(object.terminal_y, object.mcon_y);
    met1_.push_back(Box{object.mcon || object.terminal, object.box.net, x - t::met1_pad_half_x,
                        z3::ite(object.terminal, branch_low, object.mcon_y - t::met1_pad_half_y),
                        x + t::met1_pad_half_x,
                        z3::ite(object.terminal, branch_high, object.mcon_y + t::met1_pad_half_y),
                        object.box.static_x1 - t::met1_pad_half_x, object.box.static_x2 + t::met1_pad_half_x});
    metal_branches_.push_back({met1_.size() - 1, object.terminal});
  }

  // The router's met1 landing and a met1 lane from it to the left or
  // right cell edge keep clear of other nets and merge with their own
  const int width = sites_ * t::site_width;
  for (int id = 1; id < nets; ++id) {
    if (!facts_.nets[id].pin) continue;
    z3::expr x = t::grid_step * pin_column_[id];
    z3::expr y = pin_y_[id];
    met1_.push_back(Box{pin_via_[id], value(id), x - t::met1_pad_half_x, y - t::met1_pad_half_y,
                        x + t::met1_pad_half_x, y + t::met1_pad_half_y, 0, t::column_x(columns_)});
    landings_.insert(met1_.size() - 1);

    z3::expr left = boolean("lane_left_" + std::to_string(id));
    met1_.push_back(Box{c_.bool_val(true), value(id), z3::ite(left, value(0), x), y - t::access_lane_half,
                        z3::ite(left, x, value(width)), y + t::access_lane_half, 0, t::column_x(columns_)});
    landings_.insert(met1_.size() - 1);
  }
  for (std::size_t i = 0; i < met1_.size(); ++i)
    name_box(landings_.count(i) ? Part::access : Part::routing, "met1_" + std::to_string(i), met1_[i]);
  for (std::size_t i = 0; i < met1_.size(); ++i)
    for (std::size_t j = i + 1; j < met1_.size(); ++j)
      apart(landings_.count(i) || landings_.count(j) ? Part::access : Part::routing, met1_[i], met1_[j],
            t::met1_space, t::met1_width);

  // ------------------------------------------------------------------
  // Wire cost
  // ------------------------------------------------------------------
  z3::expr cost = value(0);
  for (int id = 1; id < nets; ++id) {
    const NetInfo& info = facts_.nets[id];
    if (info.ground || info.power) continue;
    cost = cost + z3::ite(trunk_[id], t::grid_step * (high_[id] - low_[id]), value(0));
  }
  for (const auto& object : li_) cost = cost + z3::ite(object.box.exists, object.box.y2 - object.box.y1, value(0));
  for (const auto& [index, branch] : metal_branches_)
    cost = cost + z3::ite(branch, met1_[index].y2 - met1_[index].y1, value(0));
  cost_ = cost;
}

// Diffusion contacts drawn; fewer is more shared diffusion
z3::expr Model::contacts() const {
  z3::expr count = c_.int_val(0);
  for (const auto& row : routed_)
    for (const auto& net : row) count = count + z3::ite(net != 0, c_.int_val(1), c_.int_val(0));
  return count;
}

// The choices that fix a placement: each finger's slot and flip
std::vector<z3::expr> Model::placement_choices() const {
  std::vector<z3::expr> choices;
  for (std::size_t f = 0; f < slot_.size(); ++f) {
    for (int g = 1; g <= sites_ - 2; ++g) choices.push_back(slot_[f] == g);
    choices.push_back(flip_[f]);
  }
  return choices;
}

// ----------------------------------------------------------------------
// Geometry from a model
// ----------------------------------------------------------------------
geom::CellGeometry Model::extract(const z3::model& model, const netlist::Cell& cell) const {
  auto number = [&](const z3::expr& expression) { return model.eval(expression, true).get_numeral_int(); };
  auto truth = [&](const z3::expr& expression) { return model.eval(expression, true).is_true(); };

  geom::CellGeometry out;
  out.name   = cell.name;
  out.width  = sites_ * t::site_width;
  out.height = t::row_height;
  const int width = out.width;
  auto net_name = [&](int id) { return facts_.nets[id].name; };
  auto add = [&](Layer layer, int x1, int y1, int x2, int y2, const std::string& net) {
    out.shapes.push_back({layer, Rect{x1, y1, x2, y2}, net});
  };

  // Diffusion
  const int fingers = static_cast<int>(facts_.fingers.size());
  for (int f = 0; f < fingers; ++f) {
    const Finger& finger = facts_.fingers[f];
    const int g = number(slot_[f]);
    const int x1 = t::column_x(2 * g) - t::diff_end;
    const int x2 = t::column_x(2 * g + 2) + t::diff_end;
    if (finger.row == row_n)
      add(Layer::ndiff, x1, t::ndiff_bottom, x2, t::ndiff_bottom + finger.width, "");
    else
      add(Layer::pdiff, x1, t::pdiff_top - finger.width, x2, t::pdiff_top, "");

    // Terminal places for reports and fault scripts
    out.places.push_back(place_line(cell, finger, g, truth(flip_[f])));
  }

  // Shareable nodes: diffusion nets of two or more fingers of one row
  std::set<std::pair<int, int>> shared;
  for (int row = 0; row < 2; ++row)
    for (int k = 1; k < sites_; ++k) {
      const int net = number(contact_[row][k]);
      const bool abutting = k < sites_ - 1 && truth(occupied_[row][k - 1]) && truth(occupied_[row][k]);
      if (net != 0 && (abutting || truth(bridge_[row][k - 1]) || (k + 1 < sites_ && truth(bridge_[row][k]))))
        shared.insert({row, net});
    }
  out.sharing = sharing_lines(facts_, shared);

  // Bridges at the narrower finger's width
  for (int row = 0; row < 2; ++row)
    for (int g = 1; g + 1 < sites_; ++g) {
      if (!truth(bridge_[row][g])) continue;
      const int width = least_of({number(width_[row][g - 1]), number(width_[row][g + 1])});
      const int x1 = t::column_x(2 * g);
      const int x2 = t::column_x(2 * g + 2);
      if (row == row_n)
        add(Layer::ndiff, x1, t::ndiff_bottom, x2, t::ndiff_bottom + width, "");
      else
        add(Layer::pdiff, x1, t::pdiff_top - width, x2, t::pdiff_top, "");
    }

  // Diffusion contacts
  for (int row = 0; row < 2; ++row)
    for (int k = 1; k < sites_; ++k) {
      const int net = number(routed_[row][k]);
      if (net == 0) continue;
      const int x = t::column_x(2 * k);
      const auto& licons = row == row_n ? facts_.n_licons : facts_.p_licons;
      for (int bottom : licons)
        add(row == row_n ? Layer::ndiff_contact : Layer::pdiff_contact, x - t::licon / 2, bottom,
            x + t::licon / 2, bottom + t::licon, net_name(net));
    }

  // Poly and gate contacts
  for (const auto& box : poly_) {
    if (!truth(box.exists)) continue;
    add(Layer::poly, number(box.x1), number(box.y1), number(box.x2), number(box.y2), net_name(number(box.net)));
  }
  for (int row = 0; row < 2; ++row)
    for (int g = 1; g <= sites_ - 2; ++g) {
      if (!truth(pad_exists_[row][g])) continue;
      const int x = number(pad_x_[row][g]);
      const int y = number(level_[row][g]);
      add(Layer::poly_contact, x - t::licon / 2, y - t::licon / 2, x + t::licon / 2, y + t::licon / 2,
          net_name(number(gate_[row][g])));
    }

  // li1, mcon, met1
  std::set<std::pair<int, int>> mcons;
  for (const auto& object : li_) {
    const std::string net = net_name(number(object.box.net));
    if (truth(object.box.exists))
      add(Layer::li, number(object.box.x1), number(object.box.y1), number(object.box.x2), number(object.box.y2),
          net);
    if (object.can_mcon && truth(object.terminal)) {
      const int x = t::grid_step * number(object.column);
      const int y = number(object.terminal_y);
      if (mcons.insert({x, y}).second)
        add(Layer::mcon, x - t::mcon / 2, y - t::mcon / 2, x + t::mcon / 2, y + t::mcon / 2, net);
    }
    if (object.can_mcon && truth(object.mcon)) {
      const int x = t::grid_step * number(object.column);
      const int y = number(object.mcon_y);
      if (mcons.insert({x, y}).second) {
        add(Layer::mcon, x - t::mcon / 2, y - t::mcon / 2, x + t::mcon / 2, y + t::mcon / 2, net);
        add(Layer::met1, x - t::met1_pad_half_x, y - t::met1_pad_half_y, x + t::met1_pad_half_x,
            y + t::met1_pad_half_y, net);
      }
    }
  }
  for (std::size_t index = 0; index < met1_.size(); ++index) {
    const Box& box = met1_[index];
    if (landings_.count(index) || !truth(box.exists)) continue;
    add(Layer::met1, number(box.x1), number(box.y1), number(box.x2), number(box.y2), net_name(number(box.net)));
  }

  // Notches between shapes of one net break spacing too
  geom::close_notches(out, Layer::poly, t::poly_space);
  geom::close_notches(out, Layer::li, t::li_space);
  geom::close_notches(out, Layer::met1, t::met1_space);

  // Power clocks: via1 and met2 bars
  const int nets = static_cast<int>(facts_.nets.size());
  for (int id = 1; id < nets; ++id) {
    const NetInfo& info = facts_.nets[id];
    if (!info.pc && !info.pcbar) continue;
    const int x = t::grid_step * number(via_[id]);
    const int y = info.pc ? t::clock_pc_y : t::clock_pcbar_y;
    add(Layer::via1, x - t::via1_tile / 2, y - t::via1_tile / 2, x + t::via1_tile / 2, y + t::via1_tile / 2,
        info.name);
    add(Layer::met2, t::clock_inset, y - t::clock_half, width - t::clock_inset, y + t::clock_half, info.name);
  }

  // Rails
  add(Layer::li, 0, -t::rail_li_half, width, t::rail_li_half, "VGND");
  add(Layer::li, 0, t::row_height - t::rail_li_half, width, t::row_height + t::rail_li_half, "VPWR");
  add(Layer::met1, 0, -t::rail_met1_half, width, t::rail_met1_half, "VGND");
  add(Layer::met1, 0, t::row_height - t::rail_met1_half, width, t::row_height + t::rail_met1_half, "VPWR");
  for (int x = t::half_column; x < width; x += t::site_width) {
    add(Layer::mcon, x - t::mcon / 2, -t::mcon / 2, x + t::mcon / 2, t::mcon / 2, "VGND");
    add(Layer::mcon, x - t::mcon / 2, t::row_height - t::mcon / 2, x + t::mcon / 2, t::row_height + t::mcon / 2,
        "VPWR");
  }

  add_frame(out, cell, facts_, [&](int id) {
    const int x = t::grid_step * number(pin_column_[id]);
    const int y = number(pin_y_[id]);
    return Rect{x - t::li_half, y - t::li_half, x + t::li_half, y + t::li_half};
  });
  return out;
}

// ----------------------------------------------------------------------
// Solver set-up
// ----------------------------------------------------------------------
void configure(z3::context& context, z3::solver& solver, unsigned rlimit, unsigned seed) {
  z3::params params(context);
  params.set("rlimit", rlimit);
  params.set("random_seed", seed);
  solver.set(params);
}

// Resource count that a solver has spent so far
std::uint64_t spent(const z3::solver& solver) {
  const z3::stats statistics = solver.statistics();
  for (unsigned i = 0; i < statistics.size(); ++i)
    if (statistics.key(i) == "rlimit count")
      return statistics.is_uint(i) ? statistics.uint_value(i) : static_cast<std::uint64_t>(statistics.double_value(i));
  throw LayoutError("z3 gave no rlimit count in its statistics");
}

void add_part(z3::solver& solver, const Model& model, Part which) {
  for (const auto& fact : model.part(which)) solver.add(fact);
}

[[noreturn]] void undecided(const std::string& cell, int sites, const std::string& what, const std::string& reason) {
  throw LayoutError(cell + ": z3 gave unknown at " + std::to_string(sites) + " sites in " + what + " (" + reason +
                    "); the width search stops");
}

// ----------------------------------------------------------------------
// One width
// ----------------------------------------------------------------------
// Placement and diffusion sharing are solved first. Each placement is
// then tried against the whole model with the placement as assumptions;
// a placement that cannot be routed is refused through the core of
// assumptions that z3 names, which the whole model refutes wherever it
// holds, so no width is refused that the whole model accepts.
struct Trial {
  z3::check_result answer = z3::unsat;
  std::optional<z3::model> model;
  int placements = 0;
  std::uint64_t placement_count = 0;
  std::uint64_t routing_count = 0;
};

Trial try_width(z3::context& context, z3::solver& whole, Model& model, const netlist::Cell& cell,
               const Options& options) {
  Trial trial;
  z3::solver placement(context);
  configure(context, placement, options.rlimit, options.seed);
  configure(context, whole, options.rlimit, options.seed);
  for (Part which : {Part::placement, Part::sharing, Part::gates}) {
    add_part(placement, model, which);
    add_part(whole, model, which);
  }
  for (Part which : {Part::routing, Part::access}) add_part(whole, model, which);

  // The placement with its gate contacts alone refutes many widths for
  // a small count, and a width that it refutes the whole model refutes
  {
    const std::uint64_t before = spent(placement);
    const z3::check_result answer = placement.check();
    trial.placement_count += spent(placement) - before;
    if (answer == z3::unknown) undecided(cell.name, model.sites(), "placement", placement.reason_unknown());
    if (answer == z3::unsat) return trial;
  }

  if (options.search == Search::whole) {
    const std::uint64_t before = spent(whole);
    trial.answer = whole.check();
    trial.routing_count = spent(whole) - before;
    if (trial.answer == z3::unknown) undecided(cell.name, model.sites(), "the whole model", whole.reason_unknown());
    if (trial.answer == z3::sat) trial.model = whole.get_model();
    return trial;
  }

  // A literal for each finger's slot, made when first used
  std::map<std::pair<int, int>, z3::expr> at_slot;
  std::vector<std::pair<z3::expr, z3::expr>> meaning;   // literal, the choice it stands for
  auto slot_literal = [&](int finger, int slot) {
    auto found = at_slot.find({finger, slot});
    if (found != at_slot.end()) return found->second;
    z3::expr literal = context.bool_const(("at_" + std::to_string(finger) + "_" + std::to_string(slot)).c_str());
    z3::expr choice = model.slot(finger) == slot;
    whole.add(literal == choice);
    at_slot.emplace(std::make_pair(finger, slot), literal);
    meaning.push_back({literal, choice});
    return literal;
  };
  auto choice_of = [&](const z3::expr& literal) {
    for (const auto& [known, choice] : meaning)
      if (z3::eq(known, literal)) return choice;
    return literal;
  };
  auto check = [&](const z3::expr_vector& assumptions, unsigned rlimit) {
    configure(context, whole, rlimit, options.seed);
    const std::uint64_t start = spent(whole);
    const z3::check_result answer = whole.check(assumptions);
    trial.routing_count += spent(whole) - start;
    return answer;
  };

  while (true) {
    const std::uint64_t before = spent(placement);
    const z3::check_result answer = placement.check();
    trial.placement_count += spent(placement) - before;
    if (answer == z3::unknown) undecided(cell.name, model.sites(), "placement", placement.reason_unknown());
    if (answer == z3::unsat) return trial;
    if (trial.placements == options.placement_trials)
      throw LayoutError(cell.name + ": " + std::to_string(options.placement_trials) + " placements at " +
                        std::to_string(model.sites()) + " sites were refused by routing and the count is spent; " +
                        "the width search stops");
    ++trial.placements;

    const z3::model found = placement.get_model();
    z3::expr_vector assumptions(context);
    for (int f = 0; f < model.fingers(); ++f) {
      assumptions.push_back(slot_literal(f, found.eval(model.slot(f), true).get_numeral_int()));
      assumptions.push_back(found.eval(model.flip(f), true).is_true() ? model.flip(f) : !model.flip(f));
    }
    const z3::check_result routed = check(assumptions, options.rlimit);
    if (routed == z3::unknown) undecided(cell.name, model.sites(), "routing", whole.reason_unknown());
    if (routed == z3::sat) {
      trial.answer = z3::sat;
      trial.model = whole.get_model();
      return trial;
    }

    // Drop each literal of the core that the rest refutes alone; a
    // check that ends unknown keeps the literal, which is always sound
    std::vector<z3::expr> core;
    {
      const z3::expr_vector named = whole.unsat_core();
      for (unsigned i = 0; i < named.size(); ++i) core.push_back(named[i]);
    }
    for (std::size_t i = 0; i < core.size();) {
      z3::expr_vector rest(context);
      for (std::size_t j = 0; j < core.size(); ++j)
        if (j != i) rest.push_back(core[j]);
      if (check(rest, options.core_rlimit) == z3::unsat) {
        const z3::expr_vector named = whole.unsat_core();
        core.clear();
        for (unsigned j = 0; j < named.size(); ++j) core.push_back(named[j]);
        continue;
      }
      ++i;
    }

    // Refuse every placement that holds the core
    z3::expr refused = context.bool_val(true);
    for (const auto& literal : core) refused = refused && choice_of(literal);
    placement.add(!refused);
  }
}

// Steps that each ask for a lower objective than the best so far, until
// one is not satisfiable within its count; returns the steps taken
int improve(z3::solver& solver, const z3::expr& objective, int steps, z3::model& best, long& best_value) {
  int taken = 0;
  while (taken < steps) {
    solver.push();
    solver.add(objective < static_cast<int>(best_value));
    const z3::check_result step = solver.check();
    if (step != z3::sat) {
      solver.pop();
      break;
    }
    z3::model found = solver.get_model();
    const long value = found.eval(objective, true).get_numeral_int64();
    solver.pop();
    if (value >= best_value) break;
    best_value = value;
    best = found;
    ++taken;
  }
  return taken;
}

// Rlimit spent by each part of the model, added one after another
void profile_width(z3::context& context, Model& model, const netlist::Cell& cell, const Options& options) {
  z3::solver solver(context);
  configure(context, solver, options.rlimit, options.seed);
  const char* names[] = {"placement", "sharing", "gates", "routing", "access"};
  for (int which = 0; which < part_count; ++which) {
    add_part(solver, model, static_cast<Part>(which));
    const std::uint64_t before = spent(solver);
    const z3::check_result answer = solver.check();
    std::cout << cell.name << ": profile sites " << model.sites() << " part " << names[which] << " answer "
              << (answer == z3::sat ? "sat" : answer == z3::unsat ? "unsat" : "unknown") << " rlimit "
              << spent(solver) - before << "\n";
    if (answer != z3::sat) return;
  }
}

}  // namespace

// ----------------------------------------------------------------------
// Width search and wire shortening
// ----------------------------------------------------------------------
Result place_and_route(const netlist::Cell& cell, const Options& options) {
  netlist::check_cell(cell);
  if (cell.devices.empty()) throw LayoutError(cell.name + ": no devices; draw it as a tap or fill");
  const Facts facts = gather(cell);
  Result result;
  result.lower_bound_sites = lower_bound_sites(cell);

  z3::set_param("parallel.enable", false);

  // Use z3's older arithmetic solver: on dcs_cdcal_buf_1 it fits 10 sites
  // in 31 s where the default solver takes 210 s to the same width
  z3::set_param("smt.arith.solver", 2);
  z3::set_param("smt.random_seed", static_cast<int>(options.seed));
  z3::set_param("sat.random_seed", static_cast<int>(options.seed));

  const int start = std::max(result.lower_bound_sites, options.first_sites);
  for (int sites = start; sites <= result.lower_bound_sites + options.extra_sites; ++sites) {
    z3::context context;
    Model model(context, facts, sites);
    model.build();
    if (options.profile) profile_width(context, model, cell, options);
    z3::solver whole(context);
    Trial trial = try_width(context, whole, model, cell, options);
    std::cout << cell.name << ": " << sites << " sites " << (trial.answer == z3::sat ? "fit" : "do not fit")
              << " after " << trial.placements << " placements, rlimit " << trial.placement_count
              << " in placement and " << trial.routing_count << " in routing\n";
    result.widths.push_back({sites, trial.answer == z3::sat, trial.placements, trial.placement_count,
                             trial.routing_count});
    if (trial.answer == z3::unsat) continue;

    // Share more diffusion, then shorten wire with that placement kept,
    // each step under its own count. Both go on in the solver that
    // fitted the width, so that what it learnt there carries over.
    z3::solver& solver = whole;
    configure(context, solver, options.shorten_rlimit, options.seed);
    z3::model best = *trial.model;
    const std::uint64_t shorten_start = spent(solver);
    long best_contacts = best.eval(model.contacts(), true).get_numeral_int64();
    const int sharing_steps = improve(solver, model.contacts(), options.shorten_steps, best, best_contacts);
    result.sharing_steps = sharing_steps;

    solver.push();
    for (const auto& choice : model.placement_choices()) solver.add(choice == best.eval(choice, true));
    long best_cost = best.eval(model.cost(), true).get_numeral_int64();
    const int improvements = improve(solver, model.cost(), options.shorten_steps, best, best_cost);
    solver.pop();
    result.shorten_count = spent(solver) - shorten_start;
    result.geometry = model.extract(best, cell);
    require_access(result.geometry);
    result.sites = sites;
    result.wire_cost = best_cost;
    result.improvements = improvements;
    std::ostringstream note;
    note << "width " << sites << " sites against a lower bound of " << result.lower_bound_sites << " sites";
    result.geometry.notes.push_back(note.str());
    note.str("");
    note << "wire cost " << best_cost << " nm after " << improvements << " shortening steps";
    result.geometry.notes.push_back(note.str());
    note.str("");
    note << "diffusion contacts " << best_contacts << " after " << sharing_steps << " sharing steps";
    result.geometry.notes.push_back(note.str());
    return result;
  }
  throw LayoutError(cell.name + ": no layout fits up to " +
                    std::to_string(result.lower_bound_sites + options.extra_sites) + " sites");
}

}  // namespace decalsize::layout
