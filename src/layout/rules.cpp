// ======================================================================
// rules.cpp
// Rule clauses and faults of the drawn layout
// ======================================================================
#include "layout/discrete.hpp"
#include "layout/model.hpp"

#include <set>

namespace decalsize::layout::discrete {

// ----------------------------------------------------------------------
// Rule clauses
// ----------------------------------------------------------------------
void Model::build_rules() {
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
std::vector<z3::expr> Model::drawn_clauses(const z3::model& model, const netlist::Cell& cell) const {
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

}  // namespace decalsize::layout::discrete
