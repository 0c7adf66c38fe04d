// ======================================================================
// rules.hpp
// Kit rules that the model states on positions
// ======================================================================
#pragma once

#include <z3++.h>

#include <algorithm>
#include <utility>

#include "tech/template.hpp"

namespace decalsize::layout {

// ----------------------------------------------------------------------
// Least and greatest of numbers or z3 terms
// ----------------------------------------------------------------------
inline int smaller(int a, int b) { return std::min(a, b); }
inline int larger(int a, int b) { return std::max(a, b); }
inline z3::expr smaller(const z3::expr& a, const z3::expr& b) { return z3::ite(a < b, a, b); }
inline z3::expr larger(const z3::expr& a, const z3::expr& b) { return z3::ite(a > b, a, b); }

// ----------------------------------------------------------------------
// poly.4
// ----------------------------------------------------------------------
// Fingers in neighbouring slots share their diffusion contact. Where
// their widths differ, the wider diffusion runs 10 nm beside the
// narrower finger's gate poly against the 75 nm of poly.4, and a step
// in that diffusion would cut the 250 nm that poly.7 asks past the
// wider gate. Only fingers of one width abut.
inline bool fingers_may_abut(int width_a, int width_b) { return width_a == width_b; }

// ----------------------------------------------------------------------
// licon.14, licon.9 with psdm.5a
// ----------------------------------------------------------------------
// Gate contact centres stand 275 nm over n diffusion and 320 nm under
// p diffusion. The levels of the widest n and p fingers cross where
// Wn + Wp exceeds 1315 nm; a contact then keeps clear of the wide
// fingers near it alone.
inline int lowest_level_over(int n_width) { return tech::ndiff_bottom + n_width + tech::pad_to_diff; }
inline int highest_level_under(int p_width) { return tech::pdiff_top - p_width - tech::pad_to_pdiff; }
inline bool levels_cross(int n_width, int p_width) {
  return highest_level_under(p_width) < lowest_level_over(n_width);
}

// Slots either side of a gate contact whose diffusion it may come near.
// The licon reaches 315 nm from its gate and the diffusion two slots
// away starts 545 nm from it: 230 nm clears the 190 nm of licon.14 to
// n diffusion, not the 235 nm to p diffusion.
constexpr int n_reach_slots = 1;
constexpr int p_reach_slots = 2;

// ----------------------------------------------------------------------
// licon.2
// ----------------------------------------------------------------------
// Two gate contacts, of one net or of two, either coincide or keep the
// licon spacing; pads of one net may otherwise overlap on poly and li1
constexpr int gate_contact_reach = tech::licon + tech::licon_space;

template <typename Number>
auto gate_contacts_apart(const Number& dx, const Number& dy) {
  return (dx == 0 && dy == 0) || dx >= gate_contact_reach || dx <= -gate_contact_reach ||
         dy >= gate_contact_reach || dy <= -gate_contact_reach;
}

// ----------------------------------------------------------------------
// poly.1a, li.1, met1.1
// ----------------------------------------------------------------------
// Two shapes of one net that come closer than the spacing are merged by
// the notch filling, and the overlap of their spans across the gap
// becomes a neck. The overlap of spans low_a..high_a and low_b..high_b
// must hold the least width; each span holds it alone.
template <typename Number>
auto overlap_holds(const Number& low_a, const Number& high_a, const Number& low_b, const Number& high_b,
                   int width) {
  return high_a - low_b >= width && high_b - low_a >= width;
}

// ----------------------------------------------------------------------
// met1.4 and met1.5
// ----------------------------------------------------------------------
// A met1 branch from the mcon at terminal_y to its trunk at target_y:
// the mcon end keeps the full pad even where the trunk lies on the
// terminal's own track
template <typename Number>
std::pair<Number, Number> metal_branch_span(const Number& terminal_y, const Number& target_y) {
  return {smaller(terminal_y - tech::met1_pad_half_y, target_y - tech::met1_wire_half),
          larger(terminal_y + tech::met1_pad_half_y, target_y + tech::met1_wire_half)};
}

}  // namespace decalsize::layout
