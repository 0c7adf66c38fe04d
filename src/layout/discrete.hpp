// ======================================================================
// discrete.hpp
// Discrete z3 model of one cell at one width
// ======================================================================
#pragma once

#include <z3++.h>

#include <algorithm>
#include <array>
#include <map>
#include <string>
#include <vector>

#include "geom/shapes.hpp"
#include "layout/clauses.hpp"
#include "layout/facts.hpp"
#include "netlist/cdl.hpp"
#include "tech/template.hpp"

namespace decalsize::layout::discrete {

namespace t = decalsize::tech;
using geom::Layer;
using geom::Rect;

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

inline bool in(const std::vector<int>& list, int value) {
  return std::find(list.begin(), list.end(), value) != list.end();
}

// ----------------------------------------------------------------------
// Model at one width
// ----------------------------------------------------------------------
// Built part by part: literals and positions (discrete.cpp), placement
// and gate contacts (placement.cpp), wires, branches and trunks
// (routing.cpp), pin access (pins.cpp), rule clauses and faults of the
// drawn layout (rules.cpp), and geometry (draw.cpp). search.cpp tries
// the widths.
class Model {
 public:
  Model(z3::context& context, const Facts& facts, int sites)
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

}  // namespace decalsize::layout::discrete
