// ======================================================================
// template.cpp
// Derived template positions
// ======================================================================
#include "tech/template.hpp"

namespace decalsize::tech {

int track_y(int track) { return track_first + track_pitch * track; }

int column_x(int column) { return half_column * column; }

// li above the VGND li rail by one spacing
int n_strip_bottom() { return rail_li_half + li_space; }

int p_strip_top() { return row_height - rail_li_half - li_space; }

}  // namespace decalsize::tech
