// ======================================================================
// model.hpp
// z3 placement and routing of one cell
// ======================================================================
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/shapes.hpp"
#include "netlist/cdl.hpp"

namespace decalsize::layout {

struct LayoutError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Refuted at every width tried: no layout fits up to the widest width.
// The sizer reads it as a rejected step, apart from an unknown answer.
struct RefutedError : LayoutError {
  using LayoutError::LayoutError;
};

struct Options {
  std::uint64_t count  = 3000000000;   // z3 resource count of the whole call
  unsigned step_rlimit = 8000000;      // z3 resource count, each reduction step
  int shorten_steps    = 8;            // sharing steps and shortening steps, each at most
  unsigned seed        = 1;
  int extra_sites      = 12;           // widths tried past the lower bound
  int first_sites      = 0;            // start of the search; 0 is the lower bound
  int widest           = 0;            // widest width tried; 0 is the bound and extra_sites
};

struct WidthTrial {
  int sites                     = 0;
  bool fits                     = false;
  std::uint64_t placement_count = 0;   // rlimit of placement alone
  std::uint64_t whole_count     = 0;   // rlimit of the whole model
};

struct Result {
  geom::CellGeometry geometry;
  int sites                   = 0;
  int lower_bound_sites       = 0;
  long wire_cost              = 0;
  int improvements            = 0;
  int sharing_steps           = 0;
  std::uint64_t shorten_count = 0;   // rlimit of the sharing and shortening steps
  std::vector<WidthTrial> widths;
};

// Least sites that the rows can fit, computed without z3
int lower_bound_sites(const netlist::Cell& cell);

// The discrete model of architecture.md section 5.2: Booleans on the
// template's grid under one count for the whole call. Throws
// RefutedError where no width up to the widest fits, and LayoutError on
// an unknown answer or a spent count.
Result place_and_route(const netlist::Cell& cell, const Options& options);

// Fixed geometry of the tap cell
geom::CellGeometry tap_cell(const netlist::Cell& cell);

// Vertical stack: an n and a p gate contact in one column
bool column_may_stack(int n_width, int p_width);

// Pick helpers, exposed for tests
int least_of(const std::vector<int>& values);
int greatest_of(const std::vector<int>& values);

}  // namespace decalsize::layout
