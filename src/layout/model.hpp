// ======================================================================
// model.hpp
// z3 placement and routing of one cell
// ======================================================================
#pragma once

#include <stdexcept>
#include <string>

#include "geom/shapes.hpp"
#include "netlist/cdl.hpp"

namespace decalsize::layout {

struct LayoutError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Options {
  unsigned rlimit         = 1000000000; // z3 resource count, each width
  unsigned shorten_rlimit = 20000000;   // z3 resource count, each shortening step
  int shorten_steps       = 8;          // shortening steps at most
  unsigned seed           = 1;
  int extra_sites         = 12;         // widths tried past the lower bound
  int first_sites         = 0;          // start of the search; 0 is the lower bound
};

struct Result {
  geom::CellGeometry geometry;
  int sites             = 0;
  int lower_bound_sites = 0;
  long wire_cost        = 0;
  int improvements      = 0;
};

// Least sites that the rows can fit, computed without z3
int lower_bound_sites(const netlist::Cell& cell);

// Places and routes; throws LayoutError on unknown or spent rlimit
Result place_and_route(const netlist::Cell& cell, const Options& options);

// Fixed geometry of the tap cell
geom::CellGeometry tap_cell(const netlist::Cell& cell);

// Vertical stack: an n and a p gate contact in one column
bool column_may_stack(int n_width, int p_width);

// Pick helpers, exposed for tests
int least_of(const std::vector<int>& values);
int greatest_of(const std::vector<int>& values);

}  // namespace decalsize::layout
