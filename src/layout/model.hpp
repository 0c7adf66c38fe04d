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

// geometric: integer boxes; discrete: Booleans on the template's grid
enum class LayoutModel { geometric, discrete };

// whole: one solve of the whole model at each width
// staged: placement first, routing refusals sent back to placement
enum class Search { staged, whole };

struct Options {
  unsigned rlimit         = 1000000000; // z3 resource count, each width
  unsigned shorten_rlimit = 20000000;   // z3 resource count, each sharing or shortening step
  int shorten_steps       = 8;          // sharing steps and shortening steps, each at most
  unsigned seed           = 1;
  int extra_sites         = 12;         // widths tried past the lower bound
  int first_sites         = 0;          // start of the search; 0 is the lower bound
  int placement_trials    = 400;        // placements tried at one width at most
  unsigned core_rlimit    = 2000000;    // z3 resource count, each check that narrows a refusal
  Search search           = Search::whole;
  bool profile            = false;      // print the rlimit of each part at each width
  LayoutModel model       = LayoutModel::geometric;
  std::uint64_t count     = 3000000000; // discrete: z3 resource count of the whole call
  unsigned step_rlimit    = 8000000;    // discrete: z3 resource count, each reduction step
};

struct WidthTrial {
  int sites                     = 0;
  bool fits                     = false;
  int placements                = 0;
  std::uint64_t placement_count = 0;   // rlimit spent in placement
  std::uint64_t routing_count   = 0;   // rlimit spent in routing
};

struct Result {
  geom::CellGeometry geometry;
  int sites             = 0;
  int lower_bound_sites = 0;
  long wire_cost        = 0;
  int improvements      = 0;
  int sharing_steps     = 0;
  std::uint64_t shorten_count = 0;   // rlimit of the sharing and shortening steps
  std::vector<WidthTrial> widths;
};

// Least sites that the rows can fit, computed without z3
int lower_bound_sites(const netlist::Cell& cell);

// Places and routes; throws LayoutError on unknown or spent rlimit
Result place_and_route(const netlist::Cell& cell, const Options& options);

// The discrete model of architecture.md section 5.2: Booleans on the
// template's grid, one count for the whole call; throws LayoutError on
// unknown, a spent count or no width that fits
Result place_and_route_discrete(const netlist::Cell& cell, const Options& options);

// Fixed geometry of the tap cell
geom::CellGeometry tap_cell(const netlist::Cell& cell);

// Vertical stack: an n and a p gate contact in one column
bool column_may_stack(int n_width, int p_width);

// Pick helpers, exposed for tests
int least_of(const std::vector<int>& values);
int greatest_of(const std::vector<int>& values);

}  // namespace decalsize::layout
