// ======================================================================
// discrete.cpp
// Literals, positions and grid of the discrete model
// ======================================================================
#include "layout/discrete.hpp"

#include <set>

namespace decalsize::layout::discrete {

// ----------------------------------------------------------------------
// Literals and clauses
// ----------------------------------------------------------------------
void Model::clause(Part which, const std::vector<z3::expr>& literals) {
  z3::expr_vector vector(c_);
  for (const auto& literal : literals) {
    if (literal.is_true()) return;
    if (!literal.is_false()) vector.push_back(literal);
  }
  parts_[which].push_back(vector.empty() ? c_.bool_val(false) : z3::mk_or(vector));
}

// conditions together imply the consequence
void Model::when(Part which, const std::vector<z3::expr>& conditions, const z3::expr& consequence) {
  std::vector<z3::expr> literals;
  for (const auto& condition : conditions) {
    if (condition.is_false()) return;
    if (!condition.is_true()) literals.push_back(!condition);
  }
  literals.push_back(consequence);
  clause(which, literals);
}

z3::expr Model::all_of(Part which, const std::vector<z3::expr>& terms) {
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

z3::expr Model::any_of(Part which, const std::vector<z3::expr>& terms) {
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
void Model::one_of(Part which, const std::vector<z3::expr>& choices, const z3::expr& present) {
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
std::size_t Model::place(Part which, Kind kind, const Rect& rect, const std::vector<int>& nets, bool drawn) {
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

void Model::place_fixed(Kind kind, const Rect& rect, int net) {
  positions_.push_back({kind, rect, {net}, true, true, ""});
  position_part_.push_back(routing);
  held_.push_back({{net, yes()}});
  occupied_.push_back(yes());
}

z3::expr Model::held(std::size_t position, int net) const {
  const auto& holds = held_[position];
  const auto found = holds.find(net);
  return found == holds.end() ? no() : found->second;
}

// The position holds the net exactly where the term holds
void Model::tie(Part which, std::size_t position, int net, const z3::expr& term) {
  const z3::expr literal = held(position, net);
  when(which, {literal}, term);
  when(which, {term}, literal);
}

// Nodes and segments of a column between two nodes, for one net
void Model::run(const std::vector<z3::expr>& conditions, int column, int from, int to, int net) {
  const int low = std::min(from, to), high = std::max(from, to);
  for (int node = low; node <= high; ++node) when(routing, conditions, held(li_node_.at({column, node}), net));
  for (int node = low; node < high; ++node) when(routing, conditions, held(li_segment_.at({column, node}), net));
}

// ----------------------------------------------------------------------
// Grid and nets
// ----------------------------------------------------------------------
void Model::build_grid() {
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

void Model::build() {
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
z3::expr Model::contacts_at_most(long count) const {
  z3::expr_vector vector(c_);
  for (const auto& [key, literal] : routed_) vector.push_back(literal);
  return z3::atmost(vector, static_cast<unsigned>(std::max(0L, count)));
}

long Model::contacts(const z3::model& model) const {
  long count = 0;
  for (const auto& [key, literal] : routed_) count += model.eval(literal, true).is_true();
  return count;
}

// Wire cost: li1 and met1 length in units of 5 nm
z3::expr Model::wire_at_most(long cost) const {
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

long Model::wire(const z3::model& model) const {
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

}  // namespace decalsize::layout::discrete
