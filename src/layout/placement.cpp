// ======================================================================
// placement.cpp
// Placement and gate contacts of the discrete model
// ======================================================================
#include "layout/discrete.hpp"

#include <set>

namespace decalsize::layout::discrete {

// ----------------------------------------------------------------------
// Placement: slots, flips, contacts, bridges
// ----------------------------------------------------------------------
void Model::build_placement() {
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
void Model::build_gates() {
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

}  // namespace decalsize::layout::discrete
