// ======================================================================
// routing.cpp
// Wires, branches and trunks of the discrete model
// ======================================================================
#include "layout/discrete.hpp"


namespace decalsize::layout::discrete {

// ----------------------------------------------------------------------
// Positions of every shape the style can draw
// ----------------------------------------------------------------------
void Model::build_wires() {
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
void Model::build_branches() {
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
void Model::build_trunks() {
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

}  // namespace decalsize::layout::discrete
