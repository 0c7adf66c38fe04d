// ======================================================================
// draw.cpp
// Cell geometry from a discrete model
// ======================================================================
#include "layout/discrete.hpp"

#include <set>
#include <sstream>

namespace decalsize::layout::discrete {

// ----------------------------------------------------------------------
// Geometry from a model
// ----------------------------------------------------------------------
geom::CellGeometry Model::extract(const z3::model& model, const netlist::Cell& cell) const {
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

}  // namespace decalsize::layout::discrete
