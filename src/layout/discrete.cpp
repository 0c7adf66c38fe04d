// ======================================================================
// discrete.cpp
// Discrete z3 placement and routing of one cell
// ======================================================================
#include <z3++.h>

#include <algorithm>
#include <array>
#include <ctime>
#include <functional>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "layout/access.hpp"
#include "layout/clauses.hpp"
#include "layout/facts.hpp"
#include "layout/model.hpp"
#include "tech/template.hpp"

namespace decalsize::layout {

namespace t = decalsize::tech;
using geom::Layer;
using geom::Rect;

namespace {

// ----------------------------------------------------------------------
// Template grid
// ----------------------------------------------------------------------
// Columns every quarter site. li1 nodes stand on met1 tracks 1 to 5 and
// at the two gate contact levels; trunks run on tracks 1 to 5.
constexpr int first_track = 1;
constexpr int last_track  = 5;
constexpr int pad_shift   = 2;     // gate contact shift, columns either way
constexpr int no_net      = 0;     // diffusion and its contacts
constexpr int cost_unit   = 5;     // nm a unit of wire cost

enum Part { placement = 0, routing = 1 };

using Key2 = std::array<int, 2>;
using Key3 = std::array<int, 3>;
using Key4 = std::array<int, 4>;
using Key5 = std::array<int, 5>;

bool in(const std::vector<int>& list, int value) {
  return std::find(list.begin(), list.end(), value) != list.end();
}

// ----------------------------------------------------------------------
// Model at one width
// ----------------------------------------------------------------------
class Discrete {
 public:
  Discrete(z3::context& context, const Facts& facts, int sites)
      : c_(context), facts_(facts), sites_(sites), columns_(4 * sites) {}

  void build();
  const std::vector<z3::expr>& part(Part which) const { return parts_[which]; }
  z3::expr contacts_at_most(long count) const;
  z3::expr wire_at_most(long cost) const;
  long contacts(const z3::model& model) const;
  long wire(const z3::model& model) const;
  geom::CellGeometry extract(const z3::model& model, const netlist::Cell& cell) const;
  std::vector<z3::expr> drawn_clauses(const z3::model& model, const netlist::Cell& cell) const;

 private:
  // Literals and clauses
  z3::expr fresh(const char* stem) {
    return c_.bool_const((std::string(stem) + "_" + std::to_string(names_++)).c_str());
  }
  void clause(Part which, const std::vector<z3::expr>& literals);
  void when(Part which, const std::vector<z3::expr>& conditions, const z3::expr& consequence);
  z3::expr all_of(Part which, const std::vector<z3::expr>& terms);
  z3::expr any_of(Part which, const std::vector<z3::expr>& terms);
  void one_of(Part which, const std::vector<z3::expr>& choices, const z3::expr& present);

  // Positions
  std::size_t place(Part which, Kind kind, const Rect& rect, const std::vector<int>& nets, bool drawn = true);
  void place_fixed(Kind kind, const Rect& rect, int net);
  z3::expr held(std::size_t position, int net) const;
  void tie(Part which, std::size_t position, int net, const z3::expr& term);

  // Parts
  void build_grid();
  void build_placement();
  void build_gates();
  void build_wires();
  void build_branches();
  void build_trunks();
  void build_pins();
  void build_rules();

  int x_of(int column) const { return t::grid_step * column; }
  bool usable(int column) const { return column >= 2 && column <= columns_ - 2; }
  int row_track(int row) const { return row == row_n ? first_track : last_track; }
  void run(const std::vector<z3::expr>& conditions, int column, int from, int to, int net);
  z3::expr trunk_track(int net, int track) const { return trunk_track_.at({net, track}); }

  z3::expr yes() const { return c_.bool_val(true); }
  z3::expr no() const { return c_.bool_val(false); }

  z3::context& c_;
  const Facts& facts_;
  int sites_;
  int columns_;
  std::array<std::vector<z3::expr>, 2> parts_;
  int names_ = 0;

  // Grid and nets
  std::vector<int> node_y_;
  std::array<int, last_track + 1> track_node_{};
  std::array<int, 2> level_node_{};
  std::array<int, 2> level_y_{};
  std::vector<int> signal_;
  std::array<std::vector<int>, 2> diffusion_nets_, gate_nets_;
  std::vector<int> pins_;

  // Placement
  std::vector<std::vector<z3::expr>> at_, at_flipped_, at_plain_;   // [finger][slot]
  std::vector<z3::expr> flip_;
  std::map<Key2, z3::expr> occupied_slot_, bridge_, routed_, nonrail_;   // row, slot or contact
  std::map<Key3, z3::expr> width_at_, gate_at_, contact_net_, routed_net_, bridge_width_;
  std::map<int, z3::expr> shared_;

  // Gate contacts and branches
  std::map<Key5, z3::expr> pad_option_;                 // row, slot, level, shift, upright
  std::map<Key3, z3::expr> pad_column_, pad_level_;     // row, slot, shift or level
  std::map<Key2, z3::expr> pad_exists_;
  std::map<Key3, z3::expr> contact_li_, contact_metal_, pad_branch_;   // row, slot or contact, track

  // Nets: trunk track 0 is no trunk
  std::map<Key2, z3::expr> trunk_track_, trunk_covers_, via_at_;   // net, track or column
  std::map<Key3, z3::expr> terminal_node_;                          // net, column, node
  std::map<Key2, z3::expr> terminal_column_;                        // net, column

  // Pins: net, column or track
  std::map<Key2, z3::expr> pin_column_, pin_anchor_, pin_track_;
  std::map<int, z3::expr> pin_left_;

  // Positions
  std::vector<Position> positions_;
  std::vector<std::map<int, z3::expr>> held_;
  std::vector<z3::expr> occupied_;
  std::vector<Part> position_part_;
  std::map<Key2, std::size_t> li_node_, li_segment_, mcon_, met1_pad_, trunk_, vertical_;
  std::map<Key2, std::size_t> landing_, landing_cut_, lane_, strip_, rail_strip_, via_pad_;
  std::map<Key2, std::vector<std::size_t>> diffusion_licons_;
  std::map<Key5, std::size_t> pad_li_;
  std::map<Key4, std::size_t> pad_poly_, pad_licon_;
  std::map<Key3, std::size_t> line_, diffusion_, bridge_diffusion_;
};

// ----------------------------------------------------------------------
// Literals and clauses
// ----------------------------------------------------------------------
void Discrete::clause(Part which, const std::vector<z3::expr>& literals) {
  z3::expr_vector vector(c_);
  for (const auto& literal : literals) {
    if (literal.is_true()) return;
    if (!literal.is_false()) vector.push_back(literal);
  }
  parts_[which].push_back(vector.empty() ? c_.bool_val(false) : z3::mk_or(vector));
}

// conditions together imply the consequence
void Discrete::when(Part which, const std::vector<z3::expr>& conditions, const z3::expr& consequence) {
  std::vector<z3::expr> literals;
  for (const auto& condition : conditions) {
    if (condition.is_false()) return;
    if (!condition.is_true()) literals.push_back(!condition);
  }
  literals.push_back(consequence);
  clause(which, literals);
}

z3::expr Discrete::all_of(Part which, const std::vector<z3::expr>& terms) {
  std::vector<z3::expr> kept;
  for (const auto& term : terms) {
    if (term.is_false()) return no();
    if (!term.is_true()) kept.push_back(term);
  }
  if (kept.empty()) return yes();
  if (kept.size() == 1) return kept[0];
  z3::expr result = fresh("and");
  std::vector<z3::expr> back{result};
  for (const auto& term : kept) {
    clause(which, {!result, term});
    back.push_back(!term);
  }
  clause(which, back);
  return result;
}

z3::expr Discrete::any_of(Part which, const std::vector<z3::expr>& terms) {
  std::vector<z3::expr> kept;
  for (const auto& term : terms) {
    if (term.is_true()) return yes();
    if (!term.is_false()) kept.push_back(term);
  }
  if (kept.empty()) return no();
  if (kept.size() == 1) return kept[0];
  z3::expr result = fresh("or");
  std::vector<z3::expr> forward{!result};
  for (const auto& term : kept) {
    clause(which, {result, !term});
    forward.push_back(term);
  }
  clause(which, forward);
  return result;
}

// Exactly one choice when present, none otherwise
void Discrete::one_of(Part which, const std::vector<z3::expr>& choices, const z3::expr& present) {
  z3::expr_vector vector(c_);
  for (const auto& choice : choices) vector.push_back(choice);
  if (choices.size() > 1) parts_[which].push_back(z3::atmost(vector, 1));
  std::vector<z3::expr> some{!present};
  for (const auto& choice : choices) {
    some.push_back(choice);
    when(which, {choice}, present);
  }
  clause(which, some);
}

// ----------------------------------------------------------------------
// Positions
// ----------------------------------------------------------------------
std::size_t Discrete::place(Part which, Kind kind, const Rect& rect, const std::vector<int>& nets, bool drawn) {
  const std::size_t index = positions_.size();
  positions_.push_back({kind, rect, nets, drawn, false, ""});
  position_part_.push_back(which);
  std::map<int, z3::expr> holds;
  std::vector<z3::expr> list;
  for (int net : nets) {
    z3::expr literal = fresh("hold");
    holds.emplace(net, literal);
    list.push_back(literal);
  }
  held_.push_back(holds);
  if (list.size() > 1) {
    z3::expr_vector vector(c_);
    for (const auto& literal : list) vector.push_back(literal);
    parts_[which].push_back(z3::atmost(vector, 1));
  }
  occupied_.push_back(any_of(which, list));
  return index;
}

void Discrete::place_fixed(Kind kind, const Rect& rect, int net) {
  positions_.push_back({kind, rect, {net}, true, true, ""});
  position_part_.push_back(routing);
  held_.push_back({{net, yes()}});
  occupied_.push_back(yes());
}

z3::expr Discrete::held(std::size_t position, int net) const {
  const auto& holds = held_[position];
  const auto found = holds.find(net);
  return found == holds.end() ? no() : found->second;
}

// The position holds the net exactly where the term holds
void Discrete::tie(Part which, std::size_t position, int net, const z3::expr& term) {
  const z3::expr literal = held(position, net);
  when(which, {literal}, term);
  when(which, {term}, literal);
}

// Nodes and segments of a column between two nodes, for one net
void Discrete::run(const std::vector<z3::expr>& conditions, int column, int from, int to, int net) {
  const int low = std::min(from, to), high = std::max(from, to);
  for (int node = low; node <= high; ++node) when(routing, conditions, held(li_node_.at({column, node}), net));
  for (int node = low; node < high; ++node) when(routing, conditions, held(li_segment_.at({column, node}), net));
}

// ----------------------------------------------------------------------
// Grid and nets
// ----------------------------------------------------------------------
void Discrete::build_grid() {
  level_y_ = {facts_.level_lower, facts_.level_upper};
  std::set<int> levels;
  for (int track = first_track; track <= last_track; ++track) levels.insert(t::track_y(track));
  levels.insert(level_y_[0]);
  levels.insert(level_y_[1]);
  node_y_.assign(levels.begin(), levels.end());
  auto node_at = [&](int y) {
    return static_cast<int>(std::find(node_y_.begin(), node_y_.end(), y) - node_y_.begin());
  };
  for (int track = first_track; track <= last_track; ++track) track_node_[track] = node_at(t::track_y(track));
  level_node_ = {node_at(level_y_[0]), node_at(level_y_[1])};

  std::set<int> signal, pins;
  for (const auto& finger : facts_.fingers) {
    for (int net : {finger.drain, finger.source}) {
      if (!in(diffusion_nets_[finger.row], net)) diffusion_nets_[finger.row].push_back(net);
      if (!facts_.nets[net].ground && !facts_.nets[net].power) signal.insert(net);
    }
    if (!in(gate_nets_[finger.row], finger.gate)) gate_nets_[finger.row].push_back(finger.gate);
    signal.insert(finger.gate);
  }
  for (int net : signal)
    if (facts_.nets[net].pin) pins.insert(net);
  signal_.assign(signal.begin(), signal.end());
  pins_.assign(pins.begin(), pins.end());
}

// ----------------------------------------------------------------------
// Placement: slots, flips, contacts, bridges
// ----------------------------------------------------------------------
void Discrete::build_placement() {
  const int fingers = static_cast<int>(facts_.fingers.size());
  const int first = 1, last = sites_ - 2;

  at_.assign(fingers, {});
  at_flipped_.assign(fingers, {});
  at_plain_.assign(fingers, {});
  for (int f = 0; f < fingers; ++f) {
    flip_.push_back(fresh("flip"));
    for (int g = 0; g < sites_; ++g) at_[f].push_back(g < first || g > last ? no() : fresh("at"));
    std::vector<z3::expr> slots(at_[f].begin() + first, at_[f].begin() + last + 1);
    one_of(placement, slots, yes());
    for (int g = 0; g < sites_; ++g) {
      at_flipped_[f].push_back(all_of(placement, {at_[f][g], flip_[f]}));
      at_plain_[f].push_back(all_of(placement, {at_[f][g], !flip_[f]}));
    }
  }

  // The cell's mirror is the same problem, so the first finger keeps
  // to the left half
  if (fingers > 0)
    for (int g = first; g <= last; ++g)
      if (2 * g > sites_ - 1) clause(placement, {!at_[0][g]});

  // Fingers in slots no later than g, for ordering
  std::vector<std::vector<z3::expr>> by_slot(fingers);
  for (int f = 0; f < fingers; ++f) {
    z3::expr so_far = no();
    for (int g = 0; g < sites_; ++g) {
      so_far = any_of(placement, {so_far, at_[f][g]});
      by_slot[f].push_back(so_far);
    }
  }
  auto before = [&](int early, int late) {
    for (int g = first; g <= last; ++g) when(placement, {at_[late][g]}, g == 0 ? no() : by_slot[early][g - 1]);
  };
  for (int f = 0; f + 1 < fingers; ++f)
    if (facts_.fingers[f].device == facts_.fingers[f + 1].device) before(f, f + 1);

  // Devices alike in row, width, gate and diffusion nets keep their order
  for (int f = 0; f < fingers; ++f)
    for (int h = f + 1; h < fingers; ++h) {
      const Finger& a = facts_.fingers[f];
      const Finger& b = facts_.fingers[h];
      if (a.index != 0 || b.index != 0 || a.device == b.device) continue;
      const bool same_ends =
          (a.drain == b.drain && a.source == b.source) || (a.drain == b.source && a.source == b.drain);
      if (a.row == b.row && a.width == b.width && a.gate == b.gate && same_ends &&
          facts_.finger_counts[a.device] == facts_.finger_counts[b.device])
        before(f, h);
    }

  // Slots of each row: one finger, its width and its gate
  for (int row = 0; row < 2; ++row)
    for (int g = 0; g < sites_; ++g) {
      std::vector<z3::expr> here;
      std::map<int, std::vector<z3::expr>> widths, gates;
      for (int f = 0; f < fingers; ++f) {
        const Finger& finger = facts_.fingers[f];
        if (finger.row != row || at_[f][g].is_false()) continue;
        here.push_back(at_[f][g]);
        widths[finger.width].push_back(at_[f][g]);
        gates[finger.gate].push_back(at_[f][g]);
      }
      if (here.size() > 1) {
        z3::expr_vector vector(c_);
        for (const auto& literal : here) vector.push_back(literal);
        parts_[placement].push_back(z3::atmost(vector, 1));
      }
      occupied_slot_.emplace(Key2{row, g}, any_of(placement, here));
      for (const auto& [width, list] : widths) width_at_.emplace(Key3{row, g, width}, any_of(placement, list));
      for (const auto& [net, list] : gates) gate_at_.emplace(Key3{row, g, net}, any_of(placement, list));
    }
  auto width_at = [&](int row, int g, int width) {
    const auto found = width_at_.find({row, g, width});
    return found == width_at_.end() ? no() : found->second;
  };

  // Only fingers of one width abut
  std::array<std::set<int>, 2> row_widths;
  for (const auto& finger : facts_.fingers) row_widths[finger.row].insert(finger.width);
  for (int row = 0; row < 2; ++row)
    for (int g = first; g < last; ++g)
      for (int a : row_widths[row])
        for (int b : row_widths[row])
          if (a != b) clause(placement, {!width_at(row, g, a), !width_at(row, g + 1, b)});

  // Contact k stands between slots k-1 and k
  for (int row = 0; row < 2; ++row)
    for (int k = 1; k < sites_; ++k) {
      std::map<int, std::vector<z3::expr>> causes;
      for (int f = 0; f < fingers; ++f) {
        const Finger& finger = facts_.fingers[f];
        if (finger.row != row) continue;
        // Left end of the finger in slot k, right end of the one in k-1
        causes[finger.drain].push_back(at_flipped_[f][k]);
        causes[finger.source].push_back(at_plain_[f][k]);
        causes[finger.source].push_back(at_flipped_[f][k - 1]);
        causes[finger.drain].push_back(at_plain_[f][k - 1]);
      }
      std::vector<z3::expr> nets;
      for (const auto& [net, list] : causes) {
        z3::expr on = any_of(placement, list);
        contact_net_.emplace(Key3{row, k, net}, on);
        nets.push_back(on);
      }
      if (nets.size() > 1) {
        z3::expr_vector vector(c_);
        for (const auto& literal : nets) vector.push_back(literal);
        parts_[placement].push_back(z3::atmost(vector, 1));
      }
    }
  auto contact_net = [&](int row, int k, int net) {
    const auto found = contact_net_.find({row, k, net});
    return found == contact_net_.end() ? no() : found->second;
  };
  auto contact_present = [&](int row, int k) {
    std::vector<z3::expr> list;
    for (int net : diffusion_nets_[row]) list.push_back(contact_net(row, k, net));
    return list;
  };

  // An empty slot between two contacts is a bridge: one node, fingers
  // of unequal width, diffusion across at the narrower width
  for (int row = 0; row < 2; ++row) {
    for (int g = 0; g < sites_; ++g) bridge_.emplace(Key2{row, g}, no());
    for (int g = first; g <= last; ++g) {
      const z3::expr empty = !occupied_slot_.at({row, g});
      const z3::expr left = any_of(placement, contact_present(row, g));
      const z3::expr right = any_of(placement, contact_present(row, g + 1));
      if (g == first || g == last) {
        when(placement, {empty, left, right}, no());
        continue;
      }
      z3::expr bridge = fresh("bridge");
      bridge_.at({row, g}) = bridge;
      when(placement, {empty, left, right}, bridge);
      when(placement, {bridge}, empty);
      when(placement, {bridge}, occupied_slot_.at({row, g - 1}));
      when(placement, {bridge}, occupied_slot_.at({row, g + 1}));
      for (int net : diffusion_nets_[row]) {
        when(placement, {bridge, contact_net(row, g, net)}, contact_net(row, g + 1, net));
        when(placement, {bridge, contact_net(row, g + 1, net)}, contact_net(row, g, net));
      }
      for (int width : row_widths[row])
        when(placement, {bridge, width_at(row, g - 1, width)}, !width_at(row, g + 1, width));
      for (int width : row_widths[row]) {
        std::vector<z3::expr> ways;
        for (int wider : row_widths[row]) {
          if (wider <= width) continue;
          ways.push_back(all_of(placement, {bridge, width_at(row, g - 1, width), width_at(row, g + 1, wider)}));
          ways.push_back(all_of(placement, {bridge, width_at(row, g + 1, width), width_at(row, g - 1, wider)}));
        }
        bridge_width_.emplace(Key3{row, g, width}, any_of(placement, ways));
      }
    }
  }

  // The right contact of a bridge is left out
  for (int row = 0; row < 2; ++row)
    for (int k = 1; k < sites_; ++k) {
      const z3::expr kept = !bridge_.at({row, k - 1});
      std::vector<z3::expr> present, signal;
      for (int net : diffusion_nets_[row]) {
        z3::expr on = all_of(placement, {contact_net(row, k, net), kept});
        routed_net_.emplace(Key3{row, k, net}, on);
        present.push_back(on);
        if (in(signal_, net)) signal.push_back(on);
      }
      routed_.emplace(Key2{row, k}, any_of(placement, present));
      nonrail_.emplace(Key2{row, k}, any_of(placement, signal));
    }
}

// ----------------------------------------------------------------------
// Gate contacts
// ----------------------------------------------------------------------
// Each gate has one contact, at one of two levels, shifted up to two
// columns either way, lying or upright. Where an n and a p finger of
// one slot share their gate net, one contact serves both.
void Discrete::build_gates() {
  const int first = 1, last = sites_ - 2;
  for (int g = first; g <= last; ++g) {
    std::vector<z3::expr> ways;
    for (int net : gate_nets_[row_n])
      if (gate_at_.count({row_n, g, net}) && gate_at_.count({row_p, g, net}))
        ways.push_back(all_of(placement, {gate_at_.at({row_n, g, net}), gate_at_.at({row_p, g, net})}));
    shared_.emplace(g, any_of(placement, ways));
    const z3::expr both = all_of(placement, {occupied_slot_.at({row_n, g}), occupied_slot_.at({row_p, g})});
    if (!facts_.stack_allowed) when(placement, {both}, shared_.at(g));
    pad_exists_.emplace(Key2{row_n, g}, occupied_slot_.at({row_n, g}));
    pad_exists_.emplace(Key2{row_p, g}, all_of(placement, {occupied_slot_.at({row_p, g}), !shared_.at(g)}));

    for (int row = 0; row < 2; ++row) {
      std::vector<z3::expr> options;
      std::map<int, std::vector<z3::expr>> by_shift, by_level;
      for (int level = 0; level < 2; ++level)
        for (int shift = -pad_shift; shift <= pad_shift; ++shift)
          for (int upright = 0; upright < 2; ++upright) {
            z3::expr option = fresh("pad");
            pad_option_.emplace(Key5{row, g, level, shift, upright}, option);
            options.push_back(option);
            by_shift[shift].push_back(option);
            by_level[level].push_back(option);
          }
      one_of(placement, options, pad_exists_.at({row, g}));
      for (const auto& [shift, list] : by_shift) pad_column_.emplace(Key3{row, g, shift}, any_of(placement, list));
      for (const auto& [level, list] : by_level) pad_level_.emplace(Key3{row, g, level}, any_of(placement, list));
    }
  }
}

// ----------------------------------------------------------------------
// Positions of every shape the style can draw
// ----------------------------------------------------------------------
void Discrete::build_wires() {
  const int width = sites_ * t::site_width;
  const int first = 1, last = sites_ - 2;
  const int ground = facts_.ground, power = facts_.power;

  // Rails
  if (ground > 0) {
    place_fixed(Kind::li, {0, -t::rail_li_half, width, t::rail_li_half}, ground);
    place_fixed(Kind::met1, {0, -t::rail_met1_half, width, t::rail_met1_half}, ground);
  }
  if (power > 0) {
    place_fixed(Kind::li, {0, t::row_height - t::rail_li_half, width, t::row_height + t::rail_li_half}, power);
    place_fixed(Kind::met1, {0, t::row_height - t::rail_met1_half, width, t::row_height + t::rail_met1_half},
                power);
  }
  for (int x = t::half_column; x < width; x += t::site_width) {
    if (ground > 0) place_fixed(Kind::mcon, {x - t::mcon / 2, -t::mcon / 2, x + t::mcon / 2, t::mcon / 2}, ground);
    if (power > 0)
      place_fixed(Kind::mcon, {x - t::mcon / 2, t::row_height - t::mcon / 2, x + t::mcon / 2,
                               t::row_height + t::mcon / 2}, power);
  }

  // Diffusion of each width in each slot, and bridges
  for (int row = 0; row < 2; ++row)
    for (int g = first; g <= last; ++g)
      for (const auto& [key, literal] : width_at_) {
        if (key[0] != row || key[1] != g) continue;
        const int w = key[2];
        const int x1 = t::column_x(2 * g) - t::diff_end, x2 = t::column_x(2 * g + 2) + t::diff_end;
        const Rect rect = row == row_n ? Rect{x1, t::ndiff_bottom, x2, t::ndiff_bottom + w}
                                       : Rect{x1, t::pdiff_top - w, x2, t::pdiff_top};
        const std::size_t at = place(placement, row == row_n ? Kind::ndiff : Kind::pdiff, rect, {no_net});
        tie(placement, at, no_net, literal);
        diffusion_.emplace(Key3{row, g, w}, at);
      }
  for (const auto& [key, literal] : bridge_width_) {
    const auto [row, g, w] = key;
    const int x1 = t::column_x(2 * g), x2 = t::column_x(2 * g + 2);
    const Rect rect = row == row_n ? Rect{x1, t::ndiff_bottom, x2, t::ndiff_bottom + w}
                                   : Rect{x1, t::pdiff_top - w, x2, t::pdiff_top};
    const std::size_t at = place(placement, row == row_n ? Kind::ndiff : Kind::pdiff, rect, {no_net});
    tie(placement, at, no_net, literal);
    bridge_diffusion_.emplace(Key3{row, g, w}, at);
  }

  // Diffusion contacts with their li1 strips
  for (int row = 0; row < 2; ++row)
    for (int k = 1; k < sites_; ++k) {
      const int x = t::column_x(2 * k);
      const auto& licons = row == row_n ? facts_.n_licons : facts_.p_licons;
      for (int bottom : licons) {
        const std::size_t at = place(placement, Kind::diff_licon, {x - t::licon / 2, bottom, x + t::licon / 2,
                                                                     bottom + t::licon}, {no_net});
        tie(placement, at, no_net, routed_.at({row, k}));
        diffusion_licons_[{row, k}].push_back(at);
      }
      const Rect strip = row == row_n ? Rect{x - t::li_half, t::n_strip_bottom(), x + t::li_half, facts_.n_strip_top}
                                      : Rect{x - t::li_half, facts_.p_strip_bottom, x + t::li_half, t::p_strip_top()};
      const std::size_t at = place(routing, Kind::li, strip, diffusion_nets_[row]);
      for (int net : diffusion_nets_[row]) tie(routing, at, net, routed_net_.at({row, k, net}));
      strip_.emplace(Key2{row, k}, at);

      const int rail = row == row_n ? ground : power;
      if (rail > 0 && in(diffusion_nets_[row], rail)) {
        const Rect to_rail = row == row_n ? Rect{x - t::li_half, -t::rail_li_half, x + t::li_half, facts_.n_strip_top}
                                          : Rect{x - t::li_half, facts_.p_strip_bottom, x + t::li_half,
                                                 t::row_height + t::rail_li_half};
        const std::size_t rail_at = place(routing, Kind::li, to_rail, {rail});
        tie(routing, rail_at, rail, routed_net_.at({row, k, rail}));
        rail_strip_.emplace(Key2{row, k}, rail_at);
      }
    }

  // Gate contacts: poly line, poly pad, licon and li1 pad
  for (int g = first; g <= last; ++g) {
    const int x = t::column_x(2 * g + 1);
    std::vector<int> nets = gate_nets_[row_n];
    for (int net : gate_nets_[row_p])
      if (!in(nets, net)) nets.push_back(net);
    for (int level = 0; level < 2; ++level) {
      const int y = level_y_[level];
      const std::size_t n_line = place(placement, Kind::poly_line,
                                       {x - t::poly_half, t::ndiff_bottom - t::poly_endcap, x + t::poly_half, y},
                                       gate_nets_[row_n]);
      const std::size_t p_line = place(placement, Kind::poly_line,
                                       {x - t::poly_half, y, x + t::poly_half, t::pdiff_top + t::poly_endcap}, nets);
      line_.emplace(Key3{row_n, g, level}, n_line);
      line_.emplace(Key3{row_p, g, level}, p_line);
      for (int net : gate_nets_[row_n])
        tie(placement, n_line, net,
            all_of(placement, {pad_level_.at({row_n, g, level}), gate_at_.at({row_n, g, net})}));
      for (int net : nets) {
        std::vector<z3::expr> ways;
        if (gate_at_.count({row_p, g, net}))
          ways.push_back(all_of(placement, {pad_level_.at({row_p, g, level}), gate_at_.at({row_p, g, net})}));
        if (gate_at_.count({row_n, g, net}))
          ways.push_back(all_of(placement, {shared_.at(g), pad_level_.at({row_n, g, level}),
                                            gate_at_.at({row_n, g, net})}));
        tie(placement, p_line, net, any_of(placement, ways));
      }
    }

    for (int row = 0; row < 2; ++row)
      for (int level = 0; level < 2; ++level)
        for (int shift = -pad_shift; shift <= pad_shift; ++shift) {
          const int y = level_y_[level];
          const int px = x + t::grid_step * shift;
          const z3::expr chosen = any_of(placement, {pad_option_.at({row, g, level, shift, 0}),
                                                     pad_option_.at({row, g, level, shift, 1})});
          // A shifted pad reaches over the whole gate line, leaving no notch
          const Rect poly{shift > 0 ? x - t::poly_half : px - t::pad_poly_half_x, y - t::pad_poly_half_y,
                          shift < 0 ? x + t::poly_half : px + t::pad_poly_half_x, y + t::pad_poly_half_y};
          const std::size_t poly_at = place(placement, Kind::poly_pad, poly, gate_nets_[row]);
          const std::size_t licon_at = place(placement, Kind::gate_licon,
                                             {px - t::licon / 2, y - t::licon / 2, px + t::licon / 2,
                                              y + t::licon / 2}, gate_nets_[row]);
          pad_poly_.emplace(Key4{row, g, level, shift}, poly_at);
          pad_licon_.emplace(Key4{row, g, level, shift}, licon_at);
          for (int net : gate_nets_[row]) {
            const z3::expr on = all_of(placement, {chosen, gate_at_.at({row, g, net})});
            tie(placement, poly_at, net, on);
            tie(placement, licon_at, net, on);
          }
          for (int upright = 0; upright < 2; ++upright) {
            const Rect li = upright ? Rect{px - t::li_half, y - t::li_pad_half_x, px + t::li_half, y + t::li_pad_half_x}
                                    : Rect{px - t::li_pad_half_x, y - t::li_half, px + t::li_pad_half_x, y + t::li_half};
            const std::size_t li_at = place(routing, Kind::li, li, gate_nets_[row]);
            for (int net : gate_nets_[row])
              tie(routing, li_at, net,
                  all_of(routing, {pad_option_.at({row, g, level, shift, upright}), gate_at_.at({row, g, net})}));
            pad_li_.emplace(Key5{row, g, level, shift, upright}, li_at);
          }
        }
  }

  // li1 nodes and the segments between them
  for (int column = 2; column <= columns_ - 2; ++column) {
    const int x = x_of(column);
    for (int node = 0; node < static_cast<int>(node_y_.size()); ++node) {
      const int y = node_y_[node];
      li_node_.emplace(Key2{column, node},
                       place(routing, Kind::li, {x - t::li_half, y - t::li_half, x + t::li_half, y + t::li_half},
                             signal_));
    }
    for (int node = 0; node + 1 < static_cast<int>(node_y_.size()); ++node) {
      const std::size_t at = place(routing, Kind::li, {x - t::li_half, node_y_[node] - t::li_half, x + t::li_half,
                                                       node_y_[node + 1] + t::li_half}, signal_);
      li_segment_.emplace(Key2{column, node}, at);
      for (int net : signal_) {
        when(routing, {held(at, net)}, held(li_node_.at({column, node}), net));
        when(routing, {held(at, net)}, held(li_node_.at({column, node + 1}), net));
      }
    }

    // mcon with its met1 pad, and trunk pieces, on each track
    for (int track = first_track; track <= last_track; ++track) {
      const int y = t::track_y(track);
      const std::size_t cut = place(routing, Kind::mcon, {x - t::mcon / 2, y - t::mcon / 2, x + t::mcon / 2,
                                                          y + t::mcon / 2}, signal_);
      const std::size_t pad = place(routing, Kind::met1, {x - t::met1_pad_half_x, y - t::met1_pad_half_y,
                                                          x + t::met1_pad_half_x, y + t::met1_pad_half_y}, signal_);
      for (int net : signal_) {
        tie(routing, pad, net, held(cut, net));
        when(routing, {held(cut, net)}, held(li_node_.at({column, track_node_[track]}), net));
      }
      mcon_.emplace(Key2{column, track}, cut);
      met1_pad_.emplace(Key2{column, track}, pad);

      std::vector<int> trunk_nets;
      for (int net : signal_) {
        const NetInfo& info = facts_.nets[net];
        if ((info.pc && track != t::clock_pc_track) || (info.pcbar && track != t::clock_pcbar_track)) continue;
        trunk_nets.push_back(net);
      }
      trunk_.emplace(Key2{column, track},
                     place(routing, Kind::met1, {x - t::met1_pad_half_x, y - t::met1_wire_half,
                                                 x + t::met1_pad_half_x, y + t::met1_wire_half}, trunk_nets));
    }
  }

  // met1 branches rise from diffusion contacts between tracks
  for (int k = 1; k < sites_; ++k) {
    const int column = 4 * k;
    const int x = x_of(column);
    std::vector<int> nets;
    for (int row = 0; row < 2; ++row)
      for (int net : diffusion_nets_[row])
        if (in(signal_, net) && !in(nets, net)) nets.push_back(net);
    for (int track = first_track; track < last_track; ++track)
      vertical_.emplace(Key2{column, track},
                        place(routing, Kind::met1, {x - t::li_half, t::track_y(track) - t::met1_wire_half,
                                                    x + t::li_half, t::track_y(track + 1) + t::met1_wire_half},
                              nets));
  }

  // met1.6: an mcon pad alone is under the least met1 area, so each mcon
  // stands on its net's trunk or on a met1 branch
  for (const auto& [key, cut] : mcon_) {
    const auto [column, track] = key;
    for (int net : signal_) {
      std::vector<z3::expr> literals{!held(cut, net), held(trunk_.at({column, track}), net)};
      for (int step : {track - 1, track})
        if (vertical_.count({column, step})) literals.push_back(held(vertical_.at({column, step}), net));
      clause(routing, literals);
    }
  }
}

// ----------------------------------------------------------------------
// Branches from each terminal
// ----------------------------------------------------------------------
// A diffusion contact reaches its net's trunk by an li1 run up its
// column to an mcon on the trunk, or by an mcon on its strip and a met1
// branch to the trunk. A gate contact reaches it by an li1 run. A net
// without a trunk keeps every terminal in one column, joined by li1.
void Discrete::build_branches() {
  const int first = 1, last = sites_ - 2;

  for (int row = 0; row < 2; ++row)
    for (int k = 1; k < sites_; ++k) {
      const int column = 4 * k;
      const int home = row_track(row);
      std::vector<z3::expr> choices;
      for (int track = first_track; track <= last_track; ++track) {
        z3::expr by_li = fresh("branch");
        contact_li_.emplace(Key3{row, k, track}, by_li);
        choices.push_back(by_li);
        z3::expr by_metal = track == home ? no() : fresh("metal");
        contact_metal_.emplace(Key3{row, k, track}, by_metal);
        if (track != home) choices.push_back(by_metal);
      }
      one_of(routing, choices, nonrail_.at({row, k}));

      for (int net : diffusion_nets_[row]) {
        if (!in(signal_, net)) continue;
        const z3::expr on = routed_net_.at({row, k, net});
        when(routing, {on}, held(li_node_.at({column, track_node_[home]}), net));
        when(routing, {on}, terminal_column_.at({net, column}));
        when(routing, {on}, terminal_node_.at({net, column, track_node_[home]}));
        for (int track = first_track; track <= last_track; ++track) {
          const z3::expr by_li = contact_li_.at({row, k, track});
          run({by_li, on}, column, track_node_[home], track_node_[track], net);
          clause(routing, {!by_li, !on, trunk_track(net, track), trunk_track(net, 0)});
          when(routing, {by_li, on, trunk_track(net, track)}, held(mcon_.at({column, track}), net));
          when(routing, {by_li, on, trunk_track(net, track)}, held(trunk_.at({column, track}), net));
          if (track == home) continue;
          const z3::expr by_metal = contact_metal_.at({row, k, track});
          when(routing, {by_metal, on}, trunk_track(net, track));
          when(routing, {by_metal, on}, held(mcon_.at({column, home}), net));
          when(routing, {by_metal, on}, held(trunk_.at({column, track}), net));
          for (int step = std::min(home, track); step < std::max(home, track); ++step)
            when(routing, {by_metal, on}, held(vertical_.at({column, step}), net));
        }
      }
    }

  for (int row = 0; row < 2; ++row)
    for (int g = first; g <= last; ++g) {
      std::vector<z3::expr> choices;
      for (int track = first_track; track <= last_track; ++track) {
        z3::expr branch = fresh("gate_branch");
        pad_branch_.emplace(Key3{row, g, track}, branch);
        choices.push_back(branch);
      }
      one_of(routing, choices, pad_exists_.at({row, g}));

      for (int net : gate_nets_[row]) {
        const z3::expr gate = gate_at_.at({row, g, net});
        for (int shift = -pad_shift; shift <= pad_shift; ++shift) {
          const int column = 4 * g + 2 + shift;
          const z3::expr here = pad_column_.at({row, g, shift});
          when(routing, {here, gate, pad_exists_.at({row, g})}, terminal_column_.at({net, column}));
          for (int level = 0; level < 2; ++level)
            when(routing, {here, pad_level_.at({row, g, level}), gate, pad_exists_.at({row, g})},
                 terminal_node_.at({net, column, level_node_[level]}));
          for (int track = first_track; track <= last_track; ++track) {
            const z3::expr branch = pad_branch_.at({row, g, track});
            for (int level = 0; level < 2; ++level)
              run({here, pad_level_.at({row, g, level}), branch, gate}, column, level_node_[level],
                  track_node_[track], net);
            when(routing, {here, branch, gate, trunk_track(net, track)}, held(mcon_.at({column, track}), net));
            when(routing, {here, branch, gate, trunk_track(net, track)}, held(trunk_.at({column, track}), net));
          }
        }
        for (int track = first_track; track <= last_track; ++track)
          clause(routing, {!pad_branch_.at({row, g, track}), !gate, trunk_track(net, track), trunk_track(net, 0)});
      }
    }
}

// ----------------------------------------------------------------------
// Trunks
// ----------------------------------------------------------------------
// Each net has one trunk on one track, spanning one run of columns of
// at least three, or none; PC and PCBAR keep theirs on the tracks under
// their met2 bars, with one via1 on it
void Discrete::build_trunks() {
  const int nodes = static_cast<int>(node_y_.size());
  for (int net : signal_) {
    const NetInfo& info = facts_.nets[net];
    std::vector<z3::expr> tracks;
    for (int track = 0; track <= last_track; ++track) tracks.push_back(trunk_track(net, track));
    one_of(routing, tracks, yes());
    if (info.pc) clause(routing, {trunk_track(net, t::clock_pc_track)});
    if (info.pcbar) clause(routing, {trunk_track(net, t::clock_pcbar_track)});

    // Run of columns: started by each column, ended at or after it
    std::vector<z3::expr> started, ending;
    for (int column = 0; column <= columns_; ++column) {
      started.push_back(usable(column) ? fresh("started") : no());
      ending.push_back(usable(column) ? fresh("ending") : no());
    }
    for (int column = 2; column <= columns_ - 2; ++column) {
      const z3::expr covers = fresh("covers");
      trunk_covers_.emplace(Key2{net, column}, covers);
      when(routing, {covers}, started[column]);
      when(routing, {covers}, ending[column]);
      when(routing, {started[column], ending[column]}, covers);
      if (column + 1 <= columns_ - 2) when(routing, {started[column]}, started[column + 1]);
      if (column - 1 >= 2) when(routing, {ending[column]}, ending[column - 1]);
      when(routing, {covers}, !trunk_track(net, 0));
      for (int track = first_track; track <= last_track; ++track) {
        const std::size_t piece = trunk_.at({column, track});
        if (!held_[piece].count(net)) {
          when(routing, {covers, trunk_track(net, track)}, no());
          continue;
        }
        when(routing, {held(piece, net)}, covers);
        when(routing, {held(piece, net)}, trunk_track(net, track));
        when(routing, {covers, trunk_track(net, track)}, held(piece, net));
      }
    }
    // met1.6: a trunk of three columns holds the least met1 area
    for (int column = 2; column <= columns_ - 2; ++column) {
      const z3::expr begins = column == 2 ? trunk_covers_.at({net, column})
                                          : all_of(routing, {trunk_covers_.at({net, column}),
                                                             !trunk_covers_.at({net, column - 1})});
      for (int step = 1; step <= 2; ++step)
        when(routing, {begins}, column + step <= columns_ - 2 ? trunk_covers_.at({net, column + step}) : no());
    }

    // A net without a trunk keeps its terminals in one column, joined
    std::vector<z3::expr> columns;
    for (int column = 2; column <= columns_ - 2; ++column) columns.push_back(terminal_column_.at({net, column}));
    z3::expr_vector vector(c_);
    for (const auto& literal : columns) vector.push_back(literal);
    parts_[routing].push_back(z3::implies(trunk_track(net, 0), z3::atmost(vector, 1)));
    for (int column = 2; column <= columns_ - 2; ++column)
      for (int low = 0; low < nodes; ++low)
        for (int high = low + 1; high < nodes; ++high)
          run({trunk_track(net, 0), terminal_node_.at({net, column, low}), terminal_node_.at({net, column, high})},
              column, low, high, net);

    // via1 to the met2 bar
    if (info.pc || info.pcbar) {
      const int track = info.pc ? t::clock_pc_track : t::clock_pcbar_track;
      const int y = t::track_y(track);
      std::vector<z3::expr> places;
      for (int column = 2; column <= columns_ - 2; ++column) {
        const int x = x_of(column);
        const std::size_t pad = place(routing, Kind::met1, {x - t::via1_pad_half_x, y - t::via1_pad_half_y,
                                                            x + t::via1_pad_half_x, y + t::via1_pad_half_y}, {net});
        via_pad_.emplace(Key2{net, column}, pad);
        via_at_.emplace(Key2{net, column}, held(pad, net));
        places.push_back(held(pad, net));
        when(routing, {held(pad, net)}, trunk_covers_.at({net, column}));
      }
      one_of(routing, places, yes());
    }
  }
}

// ----------------------------------------------------------------------
// Pin access
// ----------------------------------------------------------------------
// Each signal pin gets an li1 bar on a track from a column where a
// terminal's run of its net crosses that track to a pin column on the
// site grid. The router's mcon and met1 landing there, and a met1 lane
// from it to the left or right cell edge, keep clear of other nets.
void Discrete::build_pins() {
  const int first = 1, last = sites_ - 2;
  for (int net : pins_) {
    std::vector<z3::expr> columns, anchors, tracks;
    for (int column = 2; column <= columns_ - 2; ++column) {
      if (column % 4 == 2) {
        z3::expr literal = fresh("pin");
        pin_column_.emplace(Key2{net, column}, literal);
        columns.push_back(literal);
      }
      z3::expr anchor = fresh("anchor");
      pin_anchor_.emplace(Key2{net, column}, anchor);
      anchors.push_back(anchor);
    }
    for (int track = first_track; track <= last_track; ++track) {
      z3::expr literal = fresh("pin_track");
      pin_track_.emplace(Key2{net, track}, literal);
      tracks.push_back(literal);
    }
    one_of(routing, columns, yes());
    one_of(routing, anchors, yes());
    one_of(routing, tracks, yes());
    const z3::expr left = fresh("lane_left");
    pin_left_.emplace(net, left);

    // Anchor within two columns of the pin; the bar between them
    for (const auto& [key, pin] : pin_column_) {
      if (key[0] != net) continue;
      const int p = key[1];
      for (int a = 2; a <= columns_ - 2; ++a) {
        const z3::expr anchor = pin_anchor_.at({net, a});
        if (std::abs(a - p) > pad_shift) {
          when(routing, {pin, anchor}, no());
          continue;
        }
        for (int track = first_track; track <= last_track; ++track)
          for (int column = std::min(a, p); column <= std::max(a, p); ++column)
            when(routing, {pin, anchor, pin_track_.at({net, track})},
                 held(li_node_.at({column, track_node_[track]}), net));
      }
    }

    // The anchor lies on a terminal's run: a contact's li1 branch, or a
    // gate contact's run, that covers the track in that column
    for (int a = 2; a <= columns_ - 2; ++a)
      for (int track = first_track; track <= last_track; ++track) {
        std::vector<z3::expr> ways;
        if (a % 4 == 0) {
          const int k = a / 4;
          for (int row = 0; row < 2; ++row) {
            if (!routed_net_.count({row, k, net})) continue;
            const int home = row_track(row);
            std::vector<z3::expr> reaching;
            for (int end = first_track; end <= last_track; ++end)
              if (std::min(home, end) <= track && track <= std::max(home, end))
                reaching.push_back(contact_li_.at({row, k, end}));
            if (track == home)
              for (int end = first_track; end <= last_track; ++end)
                if (end != home) reaching.push_back(contact_metal_.at({row, k, end}));
            ways.push_back(all_of(routing, {routed_net_.at({row, k, net}), any_of(routing, reaching)}));
          }
        }
        for (int row = 0; row < 2; ++row)
          for (int g = first; g <= last; ++g) {
            const int shift = a - (4 * g + 2);
            if (std::abs(shift) > pad_shift || !gate_at_.count({row, g, net})) continue;
            std::vector<z3::expr> reaching;
            for (int level = 0; level < 2; ++level)
              for (int end = first_track; end <= last_track; ++end) {
                const int low = std::min(level_node_[level], track_node_[end]);
                const int high = std::max(level_node_[level], track_node_[end]);
                if (low <= track_node_[track] && track_node_[track] <= high)
                  reaching.push_back(all_of(routing, {pad_level_.at({row, g, level}), pad_branch_.at({row, g, end})}));
              }
            ways.push_back(all_of(routing, {pad_column_.at({row, g, shift}), gate_at_.at({row, g, net}),
                                            pad_exists_.at({row, g}), any_of(routing, reaching)}));
          }
        std::vector<z3::expr> literals{!pin_anchor_.at({net, a}), !pin_track_.at({net, track})};
        for (const auto& way : ways) literals.push_back(way);
        clause(routing, literals);
      }

    // Landing, router's mcon and lane
    for (const auto& [key, pin] : pin_column_) {
      if (key[0] != net) continue;
      const int p = key[1];
      for (int track = first_track; track <= last_track; ++track) {
        const std::size_t landing = landing_.at({p, track});
        const std::size_t cut = landing_cut_.at({p, track});
        // The net's own trunk under the point serves as the landing
        const z3::expr own = held(trunk_.at({p, track}), net);
        clause(routing, {!pin, !pin_track_.at({net, track}), own, held(landing, net)});
        clause(routing, {!pin, !pin_track_.at({net, track}), own, held(cut, net)});
      }
    }
    // Pin column right of piece c, and at or left of it
    std::vector<z3::expr> beyond(columns_ + 1, no()), within(columns_ + 1, no());
    for (int column = columns_ - 1; column >= 0; --column) {
      z3::expr next = column + 1 <= columns_ && pin_column_.count({net, column + 1}) ? pin_column_.at({net, column + 1})
                                                                                   : no();
      beyond[column] = any_of(routing, {beyond[column + 1], next});
    }
    for (int column = 0; column < columns_; ++column) {
      z3::expr here = pin_column_.count({net, column}) ? pin_column_.at({net, column}) : no();
      within[column] = any_of(routing, {column > 0 ? within[column - 1] : no(), here});
    }
    for (int column = 0; column < columns_; ++column)
      for (int track = first_track; track <= last_track; ++track) {
        const std::size_t piece = lane_.at({column, track});
        when(routing, {left, beyond[column], pin_track_.at({net, track})}, held(piece, net));
        when(routing, {!left, within[column], pin_track_.at({net, track})}, held(piece, net));
      }
  }
}

// ----------------------------------------------------------------------
// Rule clauses
// ----------------------------------------------------------------------
void Discrete::build_rules() {
  const std::vector<Clause> pairs = rule_clauses(positions_);

  // Cliques: positions of a net-aware rule that all come within half the
  // spacing of one probe point conflict pairwise, so one net variable of
  // the clique stands for all their pairs
  std::vector<std::vector<std::size_t>> cliques_of(positions_.size());
  for (const Rule& rule : kit_rules()) {
    if (rule.blind || rule.first != rule.second) continue;
    std::vector<std::size_t> members;
    std::set<int> probe_y;
    for (std::size_t i = 0; i < positions_.size(); ++i) {
      if (positions_[i].kind != rule.first) continue;
      members.push_back(i);
      const Rect& r = positions_[i].rect;
      probe_y.insert(r.y1);
      probe_y.insert(r.y2);
      probe_y.insert((r.y1 + r.y2) / 2);
    }
    const int reach = rule.space / 2 - 1;
    std::set<std::vector<std::size_t>> seen;
    for (int column = 0; column <= columns_; ++column)
      for (int y : probe_y) {
        const int x = x_of(column);
        std::vector<std::size_t> clique;
        for (std::size_t i : members) {
          const Rect& r = positions_[i].rect;
          if (r.x1 - reach <= x && x <= r.x2 + reach && r.y1 - reach <= y && y <= r.y2 + reach) clique.push_back(i);
        }
        if (clique.size() < 2 || !seen.insert(clique).second) continue;
        std::map<int, z3::expr> net_of;
        for (std::size_t i : clique) {
          const Part which = position_part_[i];
          for (const auto& [net, literal] : held_[i]) {
            if (!net_of.count(net)) net_of.emplace(net, fresh("clique"));
            when(which, {literal}, net_of.at(net));
          }
        }
        bool placed = true;
        for (std::size_t i : clique) placed = placed && position_part_[i] == placement;
        z3::expr_vector vector(c_);
        for (const auto& [net, literal] : net_of) vector.push_back(literal);
        if (vector.size() > 1) parts_[placed ? placement : routing].push_back(z3::atmost(vector, 1));
        const std::size_t id = seen.size();
        for (std::size_t i : clique) cliques_of[i].push_back(id);
      }
  }
  auto in_clique = [&](std::size_t a, std::size_t b) {
    for (std::size_t id : cliques_of[a])
      if (std::find(cliques_of[b].begin(), cliques_of[b].end(), id) != cliques_of[b].end()) return true;
    return false;
  };

  for (const Clause& pair : pairs) {
    const Part which = position_part_[pair.first] == placement && position_part_[pair.second] == placement
                           ? placement
                           : routing;
    if (pair.conflict == Conflict::any_nets) {
      clause(which, {!occupied_[pair.first], !occupied_[pair.second]});
      continue;
    }
    if (!pair.rule->blind && in_clique(pair.first, pair.second)) continue;
    for (const auto& [net, literal] : held_[pair.first])
      clause(which, {!literal, !occupied_[pair.second], held(pair.second, net)});
  }
}

// ----------------------------------------------------------------------
// Rules of merged shapes, on the drawn layout
// ----------------------------------------------------------------------
// Shapes of one net merge, and the notch filling adds to them, so their
// least width, their least area and their spacing to other nets are
// judged on the drawn layout. Each fault becomes a clause over the
// positions near it: those nets may not hold the same ones there again.
// A layout that z3 offers is kept only when it has no fault.
std::vector<z3::expr> Discrete::drawn_clauses(const z3::model& model, const netlist::Cell& cell) const {
  const geom::CellGeometry drawn = extract(model, cell);
  std::map<std::string, int> id_of;
  for (int net = 1; net < static_cast<int>(facts_.nets.size()); ++net) id_of[facts_.nets[net].name] = net;
  auto layer_of = [](Kind kind) { return kind == Kind::poly_pad ? Kind::poly_line : kind; };
  auto drawn_layer = [](Kind kind) {
    return kind == Kind::li ? Layer::li : kind == Kind::met1 ? Layer::met1 : Layer::poly;
  };
  auto meets = [](const Rect& a, const Rect& b) { return a.x1 < b.x2 && b.x1 < a.x2 && a.y1 < b.y2 && b.y1 < a.y2; };

  std::vector<z3::expr> found;
  for (const WidthRule& rule : width_rules()) {
    std::map<int, std::vector<Rect>> by_net;
    for (const auto& shape : drawn.shapes)
      if (shape.layer == drawn_layer(rule.kind) && id_of.count(shape.net)) by_net[id_of.at(shape.net)].push_back(shape.rect);

    auto fault = [&](const std::string& what, const Rect& place, const std::vector<int>& nets) {
      const int reach = rule.width + rule.space;
      const Rect near{place.x1 - reach, place.y1 - reach, place.x2 + reach, place.y2 + reach};
      z3::expr_vector literals(c_);
      for (std::size_t i = 0; i < positions_.size(); ++i) {
        const Position& position = positions_[i];
        if (!position.drawn || position.fixed || layer_of(position.kind) != rule.kind) continue;
        if (!meets(position.rect, near)) continue;
        for (int net : nets) {
          if (!held_[i].count(net)) continue;
          const z3::expr literal = held_[i].at(net);
          literals.push_back(model.eval(literal, true).is_true() ? !literal : literal);
        }
      }
      if (literals.empty())
        throw LayoutError(cell.name + ": " + what + " at (" + std::to_string(place.x1) + ", " +
                          std::to_string(place.y1) + ") lies in fixed shapes");
      found.push_back(z3::mk_or(literals));
    };

    for (const auto& [net, shapes] : by_net) {
      for (const Rect& place : necks(shapes, rule)) fault(rule.name, place, {net});
      for (const Rect& place : small_parts(shapes, rule)) fault(rule.area_name, place, {net});
    }
    for (auto first = by_net.begin(); first != by_net.end(); ++first)
      for (auto second = std::next(first); second != by_net.end(); ++second)
        for (const Rect& place : too_close(first->second, second->second, rule.space))
          fault("spacing of " + rule.name, place, {first->first, second->first});
  }
  return found;
}

void Discrete::build() {
  build_grid();
  build_placement();
  build_gates();

  // Trunk tracks, and terminal columns and nodes for nets without one
  for (int net : signal_)
    for (int track = 0; track <= last_track; ++track) trunk_track_.emplace(Key2{net, track}, fresh("track"));
  for (int net : signal_)
    for (int column = 2; column <= columns_ - 2; ++column) {
      terminal_column_.emplace(Key2{net, column}, fresh("terminal_column"));
      for (int node = 0; node < static_cast<int>(node_y_.size()); ++node)
        terminal_node_.emplace(Key3{net, column, node}, fresh("terminal_node"));
    }

  build_wires();

  // Router landings and lanes, kept free and not drawn
  const int width = sites_ * t::site_width;
  for (int track = first_track; track <= last_track; ++track) {
    const int y = t::track_y(track);
    for (int column = 2; column <= columns_ - 2; column += 4) {
      const int x = x_of(column);
      landing_.emplace(Key2{column, track},
                       place(routing, Kind::met1, {x - t::met1_pad_half_x, y - t::met1_pad_half_y,
                                                   x + t::met1_pad_half_x, y + t::met1_pad_half_y}, pins_, false));
      landing_cut_.emplace(Key2{column, track},
                           place(routing, Kind::mcon, {x - t::mcon / 2, y - t::mcon / 2, x + t::mcon / 2,
                                                       y + t::mcon / 2}, pins_, false));
    }
    for (int column = 0; column < columns_; ++column)
      lane_.emplace(Key2{column, track},
                    place(routing, Kind::met1, {x_of(column), y - t::access_lane_half,
                                                std::min(x_of(column + 1), width), y + t::access_lane_half},
                          pins_, false));
  }

  build_branches();
  build_trunks();
  build_pins();
  build_rules();
}

// ----------------------------------------------------------------------
// Objectives
// ----------------------------------------------------------------------
z3::expr Discrete::contacts_at_most(long count) const {
  z3::expr_vector vector(c_);
  for (const auto& [key, literal] : routed_) vector.push_back(literal);
  return z3::atmost(vector, static_cast<unsigned>(std::max(0L, count)));
}

long Discrete::contacts(const z3::model& model) const {
  long count = 0;
  for (const auto& [key, literal] : routed_) count += model.eval(literal, true).is_true();
  return count;
}

// Wire cost: li1 and met1 length in units of 5 nm
z3::expr Discrete::wire_at_most(long cost) const {
  z3::expr_vector literals(c_);
  std::vector<int> weights;
  auto add = [&](std::size_t position, int weight) {
    for (const auto& [net, literal] : held_[position]) {
      literals.push_back(literal);
      weights.push_back(weight);
    }
  };
  for (const auto& [key, at] : li_node_) add(at, t::grid_step / cost_unit);
  for (const auto& [key, at] : li_segment_) add(at, (node_y_[key[1] + 1] - node_y_[key[1]]) / cost_unit);
  for (const auto& [key, at] : trunk_) add(at, t::grid_step / cost_unit);
  for (const auto& [key, at] : vertical_) add(at, t::track_pitch / cost_unit);
  return z3::pble(literals, weights.data(), static_cast<int>(cost));
}

long Discrete::wire(const z3::model& model) const {
  long cost = 0;
  auto add = [&](std::size_t position, int weight) {
    for (const auto& [net, literal] : held_[position])
      if (model.eval(literal, true).is_true()) cost += weight;
  };
  for (const auto& [key, at] : li_node_) add(at, t::grid_step / cost_unit);
  for (const auto& [key, at] : li_segment_) add(at, (node_y_[key[1] + 1] - node_y_[key[1]]) / cost_unit);
  for (const auto& [key, at] : trunk_) add(at, t::grid_step / cost_unit);
  for (const auto& [key, at] : vertical_) add(at, t::track_pitch / cost_unit);
  return cost;
}


// ----------------------------------------------------------------------
// Geometry from a model
// ----------------------------------------------------------------------
geom::CellGeometry Discrete::extract(const z3::model& model, const netlist::Cell& cell) const {
  auto truth = [&](const z3::expr& expression) { return model.eval(expression, true).is_true(); };
  geom::CellGeometry out;
  out.name   = cell.name;
  out.width  = sites_ * t::site_width;
  out.height = t::row_height;
  const int width = out.width;
  auto name_of = [&](int net) { return net == no_net ? std::string() : facts_.nets[net].name; };
  auto add = [&](Layer layer, const Rect& rect, const std::string& net) { out.shapes.push_back({layer, rect, net}); };

  // Net of each drawn position that is held
  std::vector<int> net_at(positions_.size(), -1);
  for (std::size_t i = 0; i < positions_.size(); ++i) {
    if (!positions_[i].drawn) continue;
    for (const auto& [net, literal] : held_[i])
      if (truth(literal)) net_at[i] = net;
  }

  // Diffusion contacts carry their net
  std::map<std::size_t, int> licon_net;
  for (const auto& [key, list] : diffusion_licons_)
    for (int net : diffusion_nets_[key[0]])
      if (truth(routed_net_.at({key[0], key[1], net})))
        for (std::size_t at : list) licon_net[at] = net;

  // Wiring kept only where it joins a terminal, a rail or a clock bar;
  // a held position that joins none would be a floating shape
  std::vector<std::size_t> wiring;
  std::set<std::size_t> seeds;
  for (std::size_t i = 0; i < positions_.size(); ++i) {
    if (net_at[i] < 0) continue;
    const Kind kind = positions_[i].kind;
    if (kind == Kind::li || kind == Kind::mcon || kind == Kind::met1) wiring.push_back(i);
    if (positions_[i].fixed) seeds.insert(i);
  }
  for (const auto& map : {&strip_, &rail_strip_})
    for (const auto& [key, at] : *map)
      if (net_at[at] >= 0) seeds.insert(at);
  for (const auto& [key, at] : pad_li_)
    if (net_at[at] >= 0) seeds.insert(at);
  for (const auto& [key, at] : via_pad_)
    if (net_at[at] >= 0) seeds.insert(at);
  auto touch = [](const Rect& a, const Rect& b) {
    return a.x1 <= b.x2 && b.x1 <= a.x2 && a.y1 <= b.y2 && b.y1 <= a.y2;
  };
  auto joins = [&](std::size_t a, std::size_t b) {
    if (net_at[a] != net_at[b]) return false;
    const Kind ka = positions_[a].kind, kb = positions_[b].kind;
    if (ka != kb && ka != Kind::mcon && kb != Kind::mcon) return false;
    return touch(positions_[a].rect, positions_[b].rect);
  };
  std::set<std::size_t> reached(seeds.begin(), seeds.end());
  std::vector<std::size_t> queue(seeds.begin(), seeds.end());
  while (!queue.empty()) {
    const std::size_t at = queue.back();
    queue.pop_back();
    for (std::size_t other : wiring)
      if (!reached.count(other) && joins(at, other)) {
        reached.insert(other);
        queue.push_back(other);
      }
  }

  // Shapes of every drawn position
  for (std::size_t i = 0; i < positions_.size(); ++i) {
    if (net_at[i] < 0) continue;
    const Position& position = positions_[i];
    const std::string net = name_of(net_at[i]);
    switch (position.kind) {
      case Kind::li:
      case Kind::mcon:
      case Kind::met1:
        if (!reached.count(i)) break;
        add(position.kind == Kind::li ? Layer::li : position.kind == Kind::mcon ? Layer::mcon : Layer::met1,
            position.rect, net);
        break;
      case Kind::poly_line:
      case Kind::poly_pad:   add(Layer::poly, position.rect, net); break;
      case Kind::gate_licon: add(Layer::poly_contact, position.rect, net); break;
      case Kind::diff_licon:
        add(position.rect.y1 < t::well_edge ? Layer::ndiff_contact : Layer::pdiff_contact, position.rect,
            name_of(licon_net.count(i) ? licon_net.at(i) : no_net));
        break;
      case Kind::ndiff: add(Layer::ndiff, position.rect, ""); break;
      case Kind::pdiff: add(Layer::pdiff, position.rect, ""); break;
    }
  }

  // Terminal places for reports and fault scripts
  const int fingers = static_cast<int>(facts_.fingers.size());
  for (int f = 0; f < fingers; ++f)
    for (int g = 1; g <= sites_ - 2; ++g)
      if (truth(at_[f][g])) out.places.push_back(place_line(cell, facts_.fingers[f], g, truth(flip_[f])));

  // Shareable nodes: shared where two fingers abut or a bridge joins
  std::set<std::pair<int, int>> shared;
  for (int row = 0; row < 2; ++row)
    for (int k = 1; k < sites_; ++k)
      for (int net : diffusion_nets_[row]) {
        const auto found = contact_net_.find({row, k, net});
        if (found == contact_net_.end() || !truth(found->second)) continue;
        const bool abutting = truth(occupied_slot_.at({row, k - 1})) && k < sites_ - 1 &&
                              truth(occupied_slot_.at({row, k}));
        if (abutting || truth(bridge_.at({row, k - 1})) || (k < sites_ && truth(bridge_.at({row, k}))))
          shared.insert({row, net});
      }
  out.sharing = sharing_lines(facts_, shared);

  // Notches between shapes of one net break spacing too
  geom::close_notches(out, Layer::poly, t::poly_space);
  geom::close_notches(out, Layer::li, t::li_space);
  geom::close_notches(out, Layer::met1, t::met1_space);

  // Power clocks: via1 and met2 bars
  for (const auto& [key, literal] : via_at_) {
    if (!truth(literal)) continue;
    const NetInfo& info = facts_.nets[key[0]];
    const int x = x_of(key[1]);
    const int y = info.pc ? t::clock_pc_y : t::clock_pcbar_y;
    add(Layer::via1, {x - t::via1_tile / 2, y - t::via1_tile / 2, x + t::via1_tile / 2, y + t::via1_tile / 2},
        info.name);
    add(Layer::met2, {t::clock_inset, y - t::clock_half, width - t::clock_inset, y + t::clock_half}, info.name);
  }

  add_frame(out, cell, facts_, [&](int id) {
    int x = -1, y = -1;
    for (const auto& [key, literal] : pin_column_)
      if (key[0] == id && truth(literal)) x = x_of(key[1]);
    for (const auto& [key, literal] : pin_track_)
      if (key[0] == id && truth(literal)) y = t::track_y(key[1]);
    return Rect{x - t::li_half, y - t::li_half, x + t::li_half, y + t::li_half};
  });
  return out;
}

// ----------------------------------------------------------------------
// Count of a solver's context
// ----------------------------------------------------------------------
// z3 reports the count of the whole context, and only once a check has
// run; the caller keeps the last figure of each context
std::uint64_t rlimit_count(const z3::solver& solver) {
  const z3::stats statistics = solver.statistics();
  for (unsigned i = 0; i < statistics.size(); ++i)
    if (statistics.key(i) == "rlimit count")
      return statistics.is_uint(i) ? statistics.uint_value(i) : static_cast<std::uint64_t>(statistics.double_value(i));
  throw LayoutError("z3 gave no rlimit count in its statistics");
}

}  // namespace

// ----------------------------------------------------------------------
// Width search and reduction steps
// ----------------------------------------------------------------------
// Widths are tried upward from the lower bound. Placement alone is
// checked first, and a width it refutes the whole model refutes. The
// whole call spends one count; an unknown or a spent count in the width
// search ends the call. After the first width that fits, diffusion
// contacts and then wire are reduced, each step under the rest of the
// count and at most step_rlimit, keeping the best layout found.
Result place_and_route_discrete(const netlist::Cell& cell, const Options& options) {
  netlist::check_cell(cell);
  if (cell.devices.empty()) throw LayoutError(cell.name + ": no devices; draw it as a tap or fill");
  if (options.profile) throw LayoutError("--profile measures the geometric model only");
  const Facts facts = gather(cell);
  Result result;
  result.lower_bound_sites = lower_bound_sites(cell);

  z3::set_param("parallel.enable", false);
  z3::set_param("sat.random_seed", static_cast<int>(options.seed));
  z3::set_param("smt.random_seed", static_cast<int>(options.seed));
  const std::clock_t start = std::clock();
  std::uint64_t spent = 0;

  auto seconds = [&] { return static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC; };
  std::uint64_t context_count = 0;
  auto check = [&](z3::context& context, z3::solver& solver, std::uint64_t cap) {
    const std::uint64_t left = options.count > spent ? options.count - spent : 0;
    const std::uint64_t limit = std::min<std::uint64_t>({left, cap, 0xffffffffULL});
    if (limit == 0) return z3::unknown;
    z3::params params(context);
    params.set("rlimit", static_cast<unsigned>(limit));
    solver.set(params);
    const z3::check_result answer = solver.check();
    const std::uint64_t now = rlimit_count(solver);
    spent += now - context_count;
    context_count = now;
    return answer;
  };
  // A check whose drawn layout breaks a rule of merged shapes learns a
  // clause for each fault and goes on
  int fault_rounds = 0;
  auto settle = [&](z3::context& context, z3::solver& solver, const Discrete& model, std::uint64_t cap,
                    std::vector<z3::expr>& learnt) {
    while (true) {
      const z3::check_result answer = check(context, solver, cap);
      if (answer != z3::sat) return answer;
      const std::vector<z3::expr> clauses = model.drawn_clauses(solver.get_model(), cell);
      if (clauses.empty()) return answer;
      for (const auto& fact : clauses) {
        solver.add(fact);
        learnt.push_back(fact);
      }
      ++fault_rounds;
    }
  };
  auto report = [&](const std::string& what) {
    std::ostringstream line;
    line << cell.name << ": rlimit " << spent << " spent of a count of " << options.count << " in " << seconds()
         << " s" << what;
    return line.str();
  };

  const int start_sites = std::max(result.lower_bound_sites, options.first_sites);
  const int widest = result.lower_bound_sites + options.extra_sites;
  for (int sites = start_sites; sites <= widest; ++sites) {
    z3::context context;
    context_count = 0;
    std::vector<z3::expr> learnt;
    Discrete model(context, facts, sites);
    model.build();

    // Placement alone
    z3::solver places(context, "QF_FD");
    for (const auto& fact : model.part(placement)) places.add(fact);
    std::uint64_t before = spent;
    z3::check_result answer = check(context, places, options.count);
    const std::uint64_t placement_count = spent - before;
    if (answer == z3::unknown) {
      std::cout << report("") << "\n";
      throw LayoutError(cell.name + ": z3 gave unknown at " + std::to_string(sites) + " sites in placement (" +
                        places.reason_unknown() + "); the width search stops");
    }
    std::uint64_t whole_count = 0;
    std::optional<z3::model> found;
    z3::solver whole(context, "QF_FD");
    if (answer == z3::sat) {
      for (const auto& fact : model.part(placement)) whole.add(fact);
      for (const auto& fact : model.part(routing)) whole.add(fact);
      before = spent;
      answer = settle(context, whole, model, options.count, learnt);
      whole_count = spent - before;
      if (answer == z3::unknown) {
        std::cout << report("") << "\n";
        throw LayoutError(cell.name + ": z3 gave unknown at " + std::to_string(sites) + " sites in the whole model (" +
                          whole.reason_unknown() + "); the width search stops");
      }
      if (answer == z3::sat) found = whole.get_model();
    }
    std::cout << cell.name << ": " << sites << " sites " << (found ? "fit" : "do not fit") << ", rlimit "
              << placement_count << " in placement and " << whole_count << " in the whole model\n";
    result.widths.push_back({sites, found.has_value(), 0, placement_count, whole_count});
    if (!found) continue;

    // Fewer diffusion contacts, then shorter wire: steps that each ask
    // for less than the best so far. Clauses learnt inside a step are
    // added again after it, as the step's pop drops them.
    z3::model best = *found;
    const std::uint64_t reduce_start = spent;
    auto reduce = [&](const std::function<z3::expr(long)>& at_most,
                      const std::function<long(const z3::model&)>& measure, long& best_value) {
      int steps = 0;
      while (steps < options.shorten_steps) {
        whole.push();
        whole.add(at_most(best_value - 1));
        const z3::check_result step = settle(context, whole, model, options.step_rlimit, learnt);
        if (step == z3::sat) {
          best = whole.get_model();
          best_value = measure(best);
        }
        whole.pop();
        for (const auto& fact : learnt) whole.add(fact);
        if (step != z3::sat) break;
        ++steps;
      }
      return steps;
    };
    long best_contacts = model.contacts(best);
    const int sharing_steps = reduce([&](long count) { return model.contacts_at_most(count); },
                                     [&](const z3::model& found) { return model.contacts(found); }, best_contacts);
    whole.add(model.contacts_at_most(best_contacts));
    long best_wire = model.wire(best);
    const int improvements = reduce([&](long cost) { return model.wire_at_most(cost); },
                                    [&](const z3::model& found) { return model.wire(found); }, best_wire);

    result.geometry = model.extract(best, cell);
    require_access(result.geometry);
    result.sites = sites;
    result.wire_cost = best_wire * cost_unit;
    result.improvements = improvements;
    result.sharing_steps = sharing_steps;
    result.shorten_count = spent - reduce_start;
    std::ostringstream note;
    note << "width " << sites << " sites against a lower bound of " << result.lower_bound_sites << " sites";
    result.geometry.notes.push_back(note.str());
    note.str("");
    note << "wire cost " << result.wire_cost << " nm after " << improvements << " shortening steps";
    result.geometry.notes.push_back(note.str());
    note.str("");
    note << "diffusion contacts " << best_contacts << " after " << sharing_steps << " sharing steps";
    result.geometry.notes.push_back(note.str());
    note.str("");
    note << "discrete model, rlimit " << spent << " of a count of " << options.count << ", "
         << fault_rounds << " checks sent back for faults of the drawn layout";
    result.geometry.notes.push_back(note.str());
    std::cout << report("") << "\n";
    return result;
  }
  std::cout << report("") << "\n";
  throw LayoutError(cell.name + ": no layout fits up to " + std::to_string(widest) + " sites");
}

}  // namespace decalsize::layout
