// ======================================================================
// writers.hpp
// Magic .mag and LEF writers
// ======================================================================
#pragma once

#include <string>

#include "geom/shapes.hpp"

namespace decalsize::geom {

std::string write_mag(const CellGeometry& cell);
std::string write_lef(const CellGeometry& cell);
std::string write_site_lef();

}  // namespace decalsize::geom
