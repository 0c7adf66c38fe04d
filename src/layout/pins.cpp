// ======================================================================
// pins.cpp
// Pin access of the discrete model
// ======================================================================
#include "layout/discrete.hpp"

#include <cstdlib>

namespace decalsize::layout::discrete {

// ----------------------------------------------------------------------
// Pin access
// ----------------------------------------------------------------------
// Each signal pin gets an li1 bar on a track from a column where a
// terminal's run of its net crosses that track to a pin column on the
// site grid. The router's mcon and met1 landing there, and a met1 lane
// from it to the left or right cell edge, keep clear of other nets.
void Model::build_pins() {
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

}  // namespace decalsize::layout::discrete
