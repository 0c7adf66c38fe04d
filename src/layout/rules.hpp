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
