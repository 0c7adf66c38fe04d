// ======================================================================
// access.hpp
// Router access points of a cell's signal pins
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "geom/shapes.hpp"

namespace decalsize::layout {

// ----------------------------------------------------------------------
// Row orientations
// ----------------------------------------------------------------------
// N and FS alternate by row; the placer may mirror either about the
// cell's vertical axis, giving FN and S
enum class Orientation { north, flipped_south, flipped_north, south };

const std::vector<Orientation>& row_orientations();
std::string orientation_name(Orientation orientation);

// The cell as it stands in a row of that orientation, origin at its
// lower left corner
geom::CellGeometry oriented(const geom::CellGeometry& cell, Orientation orientation);

// ----------------------------------------------------------------------
// Access points
// ----------------------------------------------------------------------
// An on-track crossing of the pin's net where a block router lands on
// the pin's own met1, or on its li1 through an mcon and met1 landing
// (the kit's L1M1_PR) clear of other nets, and leaves along a met1 lane
// to the left or right cell edge
struct AccessPoint {
  int x = 0;
  int y = 0;
};

std::vector<AccessPoint> access_points(const geom::CellGeometry& cell, const std::string& pin);

// Throws LayoutError naming the first signal pin on li1 that has no
// access point in some row orientation
void require_access(const geom::CellGeometry& cell);

}  // namespace decalsize::layout
