// ======================================================================
// test_layout.cpp
// Layout tool cases for ctest
// ======================================================================
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

#include "cases.hpp"
#include "geom/writers.hpp"
#include "layout/access.hpp"
#include "layout/clauses.hpp"
#include "layout/model.hpp"
#include "layout/facts.hpp"
#include "netlist/cdl.hpp"
#include "tech/template.hpp"

using namespace decalsize;
using decalsize::cases::throws;

namespace {

std::string root;

netlist::Cell read_cell(const std::string& name) { return netlist::read_cdl(root + "/cells/" + name + ".cdl"); }

netlist::Cell read_case(const std::string& name) { return netlist::read_cdl(root + "/tests/cases/" + name + ".cdl"); }

// ----------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------

bool garbled_cdl_fails() {
  return throws<netlist::NetlistError>([] { read_case("garbled"); }, "garbled.cdl:");
}

bool missing_port_fails() {
  const netlist::Cell cell = read_case("missing_port");
  return throws<netlist::NetlistError>([&] { netlist::check_cell(cell); }, "port VPB is missing");
}

bool undrawable_width_refused() {
  // No z3 call happens: check_cell throws before the model is built
  const netlist::Cell cell = read_case("undrawable_width");
  layout::Options options;
  options.count = 1;
  return throws<netlist::NetlistError>([&] { layout::place_and_route(cell, options); }, "exceeds the 615 nm");
}

bool undrawable_p_width_refused() {
  const netlist::Cell cell = read_case("undrawable_p_width");
  layout::Options options;
  options.count = 1;
  return throws<netlist::NetlistError>([&] { layout::place_and_route(cell, options); }, "exceeds the 775 nm");
}

bool narrow_finger_refused() {
  const netlist::Cell cell = read_case("narrow_finger");
  layout::Options options;
  options.count = 1;
  return throws<netlist::NetlistError>([&] { layout::place_and_route(cell, options); }, "under the 420 nm");
}

bool lower_bound_inverter() {
  const netlist::Cell cell = read_cell("dcs_inv_1");
  const layout::Result result = layout::place_and_route(cell, layout::Options{});
  std::cout << "inverter: bound " << result.lower_bound_sites << " sites, found " << result.sites << "\n";
  return result.lower_bound_sites == result.sites && result.sites == 3;
}

bool lower_bound_buffer() {
  const netlist::Cell cell = read_case("dcs_case_minimum");
  const int bound = layout::lower_bound_sites(cell);
  std::cout << "buffer bound " << bound << " sites\n";
  return bound == 9;
}

bool pick_least_width() {
  return layout::least_of({7, 5}) == 5 && layout::least_of({5, 7}) == 5 &&
         throws<layout::LayoutError>([] { layout::least_of({}); }, "no value");
}

bool pick_greatest_width() {
  return layout::greatest_of({7, 5}) == 7 && layout::greatest_of({5, 7}) == 7 &&
         throws<layout::LayoutError>([] { layout::greatest_of({}); }, "no value");
}

bool vertical_stack_limit() {
  // Just inside and just past the 835 nm sum, in both orders
  return layout::column_may_stack(415, 420) && layout::column_may_stack(420, 415) &&
         !layout::column_may_stack(420, 420) && !layout::column_may_stack(425, 415) &&
         !layout::column_may_stack(415, 425);
}

bool abut_equal_width() {
  // Just past the limit: 5 nm apart, the size grid, in both orders
  return layout::fingers_may_abut(420, 420) && layout::fingers_may_abut(615, 615) &&
         !layout::fingers_may_abut(420, 425) && !layout::fingers_may_abut(425, 420);
}

bool lower_bound_unequal_abut() {
  // An unequal pair in series joins through a bridge: one slot more
  const int equal  = layout::lower_bound_sites(read_case("equal_abut"));
  const int first  = layout::lower_bound_sites(read_case("unequal_abut_first"));
  const int second = layout::lower_bound_sites(read_case("unequal_abut_second"));
  std::cout << "bounds: equal " << equal << ", first wider " << first << ", second wider " << second << "\n";
  return first == equal + 1 && second == equal + 1;
}

bool gate_contact_levels() {
  // Wn + Wp of 1315 nm keeps the levels apart; 5 nm more crosses them
  return layout::lowest_level_over(610) == 1120 && layout::highest_level_under(705) == 1120 &&
         !layout::levels_cross(610, 705) && layout::levels_cross(615, 705) && layout::levels_cross(610, 710);
}

bool widest_inverter_drawn() {
  // Crossed levels: the n and p gate contacts take columns of their own
  const netlist::Cell cell = read_case("widest_inverter");
  const layout::Result result = layout::place_and_route(cell, layout::Options{});
  std::cout << "widest inverter: bound " << result.lower_bound_sites << " sites, found " << result.sites << "\n";
  return result.sites >= result.lower_bound_sites && result.geometry.width == result.sites * tech::site_width;
}




bool inverter_layout_clean_grid() {
  // The buffer's full search runs in make all; signoff judges its views
  const netlist::Cell cell = read_cell("dcs_inv_1");
  const layout::Result result = layout::place_and_route(cell, layout::Options{});
  for (const auto& shape : result.geometry.shapes)
    if (shape.rect.x1 % 5 || shape.rect.y1 % 5 || shape.rect.x2 % 5 || shape.rect.y2 % 5) return false;
  return result.geometry.width == result.sites * tech::site_width;
}

// ----------------------------------------------------------------------
// Pin access
// ----------------------------------------------------------------------
// A 4-site cell whose pin A is li1 over the crossing (690, 850) alone,
// with shapes of net B placed around the landing
geom::CellGeometry access_cell(const std::vector<geom::Shape>& others) {
  geom::CellGeometry cell;
  cell.name   = "access_case";
  cell.width  = 4 * tech::site_width;
  cell.height = tech::row_height;
  cell.shapes.push_back({geom::Layer::li, geom::Rect{605, 765, 775, 935}, "A"});
  for (const auto& shape : others) cell.shapes.push_back(shape);
  cell.ports.push_back({"A", geom::Layer::li, geom::Rect{605, 765, 775, 935}, "signal", "input"});
  return cell;
}

std::size_t points_with(const std::vector<geom::Shape>& others) {
  return layout::access_points(access_cell(others), "A").size();
}

// Every cut stands in the LEF's obstructions on its cut layer, a pin's own
// mcon among them, so that a router keeps the cut spacing from it; a cell
// without cuts writes no cut layer
bool lef_cut_obstructions() {
  using geom::Layer;
  geom::CellGeometry cell = access_cell({{Layer::mcon, {605, 765, 775, 935}, "A"},
                                         {Layer::met1, {545, 735, 835, 965}, "A"},
                                         {Layer::mcon, {1525, 765, 1695, 935}, "B"},
                                         {Layer::via1, {1540, 1500, 1690, 1650}, "B"}});
  const std::string lef = geom::write_lef(cell);
  std::cout << lef;
  const auto obstructions = lef.find("  OBS\n");
  const auto mcon = lef.find("    LAYER mcon ;\n"
                             "      RECT 0.605 0.765 0.775 0.935 ;\n"
                             "      RECT 1.525 0.765 1.695 0.935 ;\n");
  const auto via = lef.find("    LAYER via ;\n"
                            "      RECT 1.540 1.500 1.690 1.650 ;\n");
  const std::string bare = geom::write_lef(access_cell({}));
  return obstructions != std::string::npos && mcon != std::string::npos && via != std::string::npos &&
         obstructions < mcon && mcon < via && bare.find("LAYER mcon") == std::string::npos &&
         bare.find("LAYER via") == std::string::npos;
}

bool access_point_spacing() {
  // The met1 landing spans x 545..835 and y 735..965, the mcon 605..775
  // by 765..935; each other-net shape stands at the spacing, then 5 nm in
  using geom::Layer;
  bool passed = layout::access_points(access_cell({}), "A").size() == 1;
  const std::vector<std::pair<geom::Shape, geom::Shape>> pairs = {
      {{Layer::met1, {975, 700, 1200, 1000}, "B"}, {Layer::met1, {970, 700, 1200, 1000}, "B"}},
      {{Layer::met1, {200, 700, 405, 1000}, "B"}, {Layer::met1, {200, 700, 410, 1000}, "B"}},
      {{Layer::met1, {500, 1105, 900, 1300}, "B"}, {Layer::met1, {500, 1100, 900, 1300}, "B"}},
      {{Layer::met1, {500, 400, 900, 595}, "B"}, {Layer::met1, {500, 400, 900, 600}, "B"}},
      {{Layer::mcon, {965, 765, 1135, 935}, "B"}, {Layer::mcon, {960, 765, 1130, 935}, "B"}},
      {{Layer::mcon, {605, 1125, 775, 1295}, "B"}, {Layer::mcon, {605, 1120, 775, 1290}, "B"}},
  };
  for (const auto& [clear, near] : pairs) {
    const std::size_t at_space = points_with({clear});
    const std::size_t inside = points_with({near});
    std::cout << "at the spacing " << at_space << " points, 5 nm in " << inside << "\n";
    passed = passed && at_space == 1 && inside == 0;
  }

  // Own-net met1 over the landing joins it; own mcon off the crossing
  // by less than the spacing does not
  passed = passed && points_with({{Layer::met1, {400, 765, 1200, 935}, "A"}}) == 1;
  passed = passed && points_with({{Layer::mcon, {605, 765, 775, 935}, "A"}}) == 1;
  passed = passed && points_with({{Layer::mcon, {705, 765, 875, 935}, "A"}}) == 0;

  // li1 that stops 5 nm short of the mcon gives no point
  geom::CellGeometry short_li = access_cell({});
  short_li.shapes[0].rect.x2 = 770;
  return passed && layout::access_points(short_li, "A").empty();
}

bool access_point_lane() {
  // The left lane is cut; the right lane, y 780..920 from x 690 to the
  // edge, has other-net met1 above and below it at the spacing, then
  // 5 nm in, clear of the landing
  using geom::Layer;
  const geom::Shape cut_left{Layer::met1, {100, 700, 200, 1000}, "B"};
  const std::vector<std::pair<geom::Shape, geom::Shape>> pairs = {
      {{Layer::met1, {1000, 1060, 1700, 1300}, "B"}, {Layer::met1, {1000, 1055, 1700, 1300}, "B"}},
      {{Layer::met1, {1000, 400, 1700, 640}, "B"}, {Layer::met1, {1000, 400, 1700, 645}, "B"}},
  };
  bool passed = points_with({cut_left}) == 1;
  for (const auto& [clear, near] : pairs) {
    const std::size_t at_space = points_with({cut_left, clear});
    const std::size_t inside = points_with({cut_left, near});
    std::cout << "right lane: at the spacing " << at_space << " points, 5 nm in " << inside << "\n";
    passed = passed && at_space == 1 && inside == 0;
  }

  // Own met1 across the lane joins it
  return passed && points_with({cut_left, {Layer::met1, {1000, 600, 1200, 1300}, "A"}}) == 1;
}

bool access_point_own_metal() {
  // Own met1 10 nm above and 15 nm left of the landing leaves a notch
  // and gives no point; an own shape that joins it to the landing makes
  // one polygon of them
  using geom::Layer;
  const geom::Shape cut_left{Layer::met1, {100, 700, 200, 1000}, "B"};
  const geom::Shape corner{Layer::met1, {300, 975, 530, 1005}, "A"};
  const geom::Shape bridge{Layer::met1, {300, 700, 560, 975}, "A"};
  const std::size_t alone = points_with({cut_left, corner});
  const std::size_t joined = points_with({cut_left, corner, bridge});
  std::cout << "own corner alone " << alone << " points, joined " << joined << "\n";
  return alone == 0 && joined == 1;
}

bool access_point_orientations() {
  // The crossing moves with the cell and stays on the tracks
  const geom::CellGeometry cell = access_cell({});
  const std::map<layout::Orientation, std::pair<int, int>> expected = {
      {layout::Orientation::north, {690, 850}},
      {layout::Orientation::flipped_south, {690, 1530}},
      {layout::Orientation::flipped_north, {1150, 850}},
      {layout::Orientation::south, {1150, 1530}},
  };
  bool passed = true;
  for (layout::Orientation orientation : layout::row_orientations()) {
    const auto points = layout::access_points(layout::oriented(cell, orientation), "A");
    const auto [x, y] = expected.at(orientation);
    std::cout << layout::orientation_name(orientation) << ": " << points.size() << " points\n";
    passed = passed && points.size() == 1 && points[0].x == x && points[0].y == y;
  }
  return passed;
}

bool access_point_bad_input() {
  // An unknown pin, a width off the site grid and a pin with no point
  geom::CellGeometry odd = access_cell({});
  odd.width = 4 * tech::site_width + 5;
  geom::CellGeometry blocked = access_cell({{geom::Layer::met1, {0, 700, 1840, 1000}, "B"}});
  return throws<layout::LayoutError>([] { layout::access_points(access_cell({}), "Z"); }, "no port Z") &&
         throws<layout::LayoutError>([&] { layout::access_points(odd, "A"); }, "not a whole number of sites") &&
         throws<layout::LayoutError>([&] { layout::require_access(blocked); }, "pin A has no access point");
}

bool trial_pin_blocked() {
  // Pin A and the met1 over it as the trial block's LEF gave them (design
  // review S9): the detailed router found no access point, nor does this
  geom::CellGeometry cell;
  cell.name   = "trial_buffer";
  cell.width  = 9 * tech::site_width;
  cell.height = tech::row_height;
  cell.shapes = {{geom::Layer::li, {1755, 765, 1925, 1105}, "A"},
                 {geom::Layer::li, {1525, 1105, 1925, 1275}, "A"},
                 {geom::Layer::met1, {315, 1105, 3825, 1275}, "other"},
                 {geom::Layer::met1, {1695, 395, 1985, 1105}, "other"}};
  cell.ports.push_back({"A", geom::Layer::li, geom::Rect{1755, 1105, 1925, 1275}, "signal", "input"});
  return throws<layout::LayoutError>([&] { layout::require_access(cell); }, "pin A has no access point");
}

bool pin_access_minimum() {
  // The all-minimum buffer, whose pin A had no access point in the trial
  const netlist::Cell cell = read_case("dcs_case_minimum");
  const layout::Result result = layout::place_and_route(cell, layout::Options{});
  bool passed = true;
  for (layout::Orientation orientation : layout::row_orientations()) {
    const geom::CellGeometry placed = layout::oriented(result.geometry, orientation);
    for (const auto& port : placed.ports) {
      if (port.layer != geom::Layer::li) continue;
      const auto points = layout::access_points(placed, port.name);
      std::cout << layout::orientation_name(orientation) << " " << port.name << ": " << points.size()
                << " points\n";
      passed = passed && !points.empty();
    }
  }
  return passed;
}

// ----------------------------------------------------------------------
// Model speed and shape
// ----------------------------------------------------------------------
void print_widths(const layout::Result& result) {
  for (const auto& width : result.widths)
    std::cout << width.sites << " sites " << (width.fits ? "fit" : "refuted") << ", rlimit " << width.placement_count
              << " in placement and " << width.whole_count << " in the whole model\n";
  std::cout << "width " << result.sites << " sites against a bound of " << result.lower_bound_sites << "\n";
}

// Passes when the case is drawn within the count
bool solved(const std::string& name) {
  const layout::Result result = layout::place_and_route(read_case(name), layout::Options{});
  print_widths(result);
  return result.sites >= result.lower_bound_sites;
}

// Twelve fingers, two in every group
bool buffer_two_fingers_solved() { return solved("dcs_case_buf_two"); }

bool twelve_transistors_solved() { return solved("dcs_case_majority"); }



bool bridge_unequal_series() {
  // MN1 0.52 and MN2 0.61 um meet at node middle through a bridge
  const layout::Result result = layout::place_and_route(read_case("dcs_case_bridge"), layout::Options{});
  print_widths(result);
  bool bridged = false;
  for (const auto& line : result.geometry.sharing) {
    std::cout << line << "\n";
    if (line == "node middle row n fingers 2 shared") bridged = true;
  }
  return bridged;
}


}  // namespace

// ----------------------------------------------------------------------
// Rule clauses of the discrete model
// ----------------------------------------------------------------------
// Two shapes of one kind side by side with the given gap, judged in both
// orders by the clause generator; the conflict found, or none
layout::Conflict pair_conflict(layout::Kind kind, int width, int gap, bool same_place) {
  const geom::Rect left{0, 0, width, width};
  const geom::Rect right = same_place ? left : geom::Rect{width + gap, 0, 2 * width + gap, width};
  layout::Conflict found = layout::Conflict::none;
  for (int order = 0; order < 2; ++order) {
    std::vector<layout::Position> positions;
    positions.push_back({kind, order == 0 ? left : right, {1, 2}, true, false, ""});
    positions.push_back({kind, order == 0 ? right : left, {1, 2}, true, false, ""});
    const auto clauses = layout::rule_clauses(positions);
    const layout::Conflict here = clauses.empty() ? layout::Conflict::none : clauses[0].conflict;
    if (clauses.size() > 1) return layout::Conflict::any_nets;
    if (order == 1 && here != found) {
      std::cout << "the two orders disagree\n";
      return layout::Conflict::any_nets;
    }
    found = here;
  }
  return found;
}

// At the spacing the pair is free; one 5 nm grid step closer it is
// forbidden for two nets, and for one net too where the rule is blind
bool spacing_rule(layout::Kind kind, int width, int space, bool blind) {
  const layout::Conflict at = pair_conflict(kind, width, space, false);
  const layout::Conflict closer = pair_conflict(kind, width, space - 5, false);
  const layout::Conflict expected = blind ? layout::Conflict::any_nets : layout::Conflict::different_nets;
  std::cout << "at " << space << " nm: " << static_cast<int>(at) << ", at " << space - 5
            << " nm: " << static_cast<int>(closer) << "\n";
  return at == layout::Conflict::none && closer == expected;
}

bool rule_li_spacing() { return spacing_rule(layout::Kind::li, tech::li_width, tech::li_space, false); }

bool rule_met1_spacing() { return spacing_rule(layout::Kind::met1, tech::met1_width, tech::met1_space, false); }

bool rule_mcon_spacing() {
  // Two cuts that coincide are one cut of one net
  return spacing_rule(layout::Kind::mcon, tech::mcon, tech::mcon_space, true) &&
         pair_conflict(layout::Kind::mcon, tech::mcon, 0, true) == layout::Conflict::different_nets;
}

bool rule_licon_spacing() {
  return spacing_rule(layout::Kind::gate_licon, tech::licon, tech::licon_space, true) &&
         spacing_rule(layout::Kind::diff_licon, tech::licon, tech::licon_space, true);
}

bool rule_licon_to_diffusion() {
  // A gate contact beside n and p diffusion, at the rule and 5 nm closer
  auto conflict = [](layout::Kind diffusion, int gap) {
    std::vector<layout::Position> positions;
    positions.push_back({layout::Kind::gate_licon, {0, 0, tech::licon, tech::licon}, {1}, true, false, ""});
    positions.push_back({diffusion, {0, tech::licon + gap, 500, tech::licon + gap + 420}, {0}, true, false, ""});
    const auto clauses = layout::rule_clauses(positions);
    return clauses.empty() ? layout::Conflict::none : clauses[0].conflict;
  };
  return conflict(layout::Kind::ndiff, tech::licon_to_diff) == layout::Conflict::none &&
         conflict(layout::Kind::ndiff, tech::licon_to_diff - 5) == layout::Conflict::any_nets &&
         conflict(layout::Kind::pdiff, tech::licon_to_pdiff) == layout::Conflict::none &&
         conflict(layout::Kind::pdiff, tech::licon_to_pdiff - 5) == layout::Conflict::any_nets;
}

// ----------------------------------------------------------------------
// Necks of one net's merged shapes
// ----------------------------------------------------------------------
bool neck_found(const std::vector<geom::Rect>& shapes) {
  const layout::WidthRule& li = layout::width_rules()[0];
  const auto found = layout::necks(shapes, li);
  for (const auto& neck : found)
    std::cout << "neck " << neck.x1 << " " << neck.y1 << " " << neck.x2 << " " << neck.y2 << "\n";
  return !found.empty();
}

bool neck_least_width() {
  // A bar of the least width, and one 5 nm grid step narrower
  return !neck_found({{0, 0, 170, 1000}}) && neck_found({{0, 0, 165, 1000}});
}

bool neck_corner_overlap() {
  // Corner to corner with a 20 nm square overlap: the notch filling moves
  // the two inner corners but leaves a neck between them; an L of full
  // bars has none
  const bool corner = neck_found({{0, 0, 170, 170}, {150, 150, 320, 320}});
  const bool ell = neck_found({{0, 0, 170, 500}, {0, 330, 500, 500}});
  return corner && !ell;
}

bool neck_joint() {
  // A gate pad and an li1 node overlapping 20 nm by 105 nm, as a drawn
  // case once had: a neck across the joint; a cross of full bars: none
  const bool joint = neck_found({{6010, 1035, 6180, 1205}, {6160, 970, 6490, 1140}});
  const bool cross = neck_found({{-85, -300, 85, 300}, {-300, -85, 300, 85}});
  return joint && !cross;
}

bool neck_notch_fill() {
  // Two bars 165 nm apart merge through the notch filling: legal where
  // they run side by side the least width, a neck one grid step less
  const bool least = neck_found({{0, 0, 170, 500}, {335, 330, 505, 830}});
  const bool short_overlap = neck_found({{0, 0, 170, 500}, {335, 335, 505, 835}});
  return !least && short_overlap;
}

bool area_least() {
  // li1 of 0.17 by 0.33 um holds li.6's 0.0561 um2, 5 nm shorter does
  // not; met1 of 0.29 by 0.29 um and 0.29 by 0.285 um against met1.6
  const layout::WidthRule& li = layout::width_rules()[0];
  const layout::WidthRule& met1 = layout::width_rules()[1];
  const bool li_at = layout::small_parts({{0, 0, 170, 330}}, li).empty();
  const bool li_under = layout::small_parts({{0, 0, 170, 325}}, li).size() == 1;
  const bool met1_at = layout::small_parts({{0, 0, 290, 290}}, met1).empty();
  const bool met1_under = layout::small_parts({{0, 0, 290, 285}}, met1).size() == 1;
  // Two parts of one net, the small one found whichever comes first
  const bool order = layout::small_parts({{0, 0, 170, 170}, {1000, 0, 1170, 1000}}, li).size() == 1 &&
                     layout::small_parts({{1000, 0, 1170, 1000}, {0, 0, 170, 170}}, li).size() == 1;
  std::cout << li_at << li_under << met1_at << met1_under << order << "\n";
  return li_at && li_under && met1_at && met1_under && order;
}

bool spacing_drawn() {
  // Shapes of two nets at the spacing, and 5 nm closer, in both orders
  const geom::Rect a{0, 0, 170, 500};
  const geom::Rect at{340, 0, 510, 500};
  const geom::Rect near{335, 0, 505, 500};
  return layout::too_close({a}, {at}, tech::li_space).empty() &&
         layout::too_close({at}, {a}, tech::li_space).empty() &&
         layout::too_close({a}, {near}, tech::li_space).size() == 1 &&
         layout::too_close({near}, {a}, tech::li_space).size() == 1;
}

// ----------------------------------------------------------------------
// Discrete model
// ----------------------------------------------------------------------
bool discrete_inverter_at_bound() {
  const layout::Result result = layout::place_and_route(read_cell("dcs_inv_1"), layout::Options{});
  print_widths(result);
  return result.sites == result.lower_bound_sites && result.sites == 3;
}

bool discrete_unique_placement() {
  // Only one slot assignment fits at the bound; symmetry breaking keeps it
  layout::Options options;
  options.extra_sites = 0;
  const layout::Result result = layout::place_and_route(read_case("dcs_case_unique"), options);
  print_widths(result);
  return result.sites == result.lower_bound_sites && result.sites == 4;
}

bool discrete_refuted_then_wider() {
  const layout::Result result = layout::place_and_route(read_case("dcs_case_nand2_wide"), layout::Options{});
  print_widths(result);
  return result.lower_bound_sites == 5 && result.widths.size() == 2 && !result.widths[0].fits &&
         result.widths[0].sites == 5 && result.sites == 6;
}

bool discrete_count_one_fails() {
  layout::Options options;
  options.count = 1;
  return throws<layout::LayoutError>(
      [&] { layout::place_and_route(read_cell("dcs_inv_1"), options); }, "z3 gave unknown at 3 sites");
}

bool discrete_no_width_fits() {
  // Only the bound tried: placement alone refutes the buffer at 9 sites,
  // and the call fails with a message of its own
  layout::Options options;
  options.extra_sites = 0;
  return throws<layout::RefutedError>(
      [&] { layout::place_and_route(read_case("dcs_case_minimum"), options); },
      "no layout fits up to 9 sites");
}

// ----------------------------------------------------------------------
// Widest width
// ----------------------------------------------------------------------
// Refuted up to the widest width, drawn at exactly it, and unknown
// within it are three outcomes apart
bool widest_refuted() {
  layout::Options options;
  options.widest = 5;
  return throws<layout::RefutedError>(
      [&] { layout::place_and_route(read_case("dcs_case_nand2_wide"), options); }, "no layout fits up to 5 sites");
}

bool widest_drawn_at_widest() {
  layout::Options options;
  options.widest = 6;
  const layout::Result result = layout::place_and_route(read_case("dcs_case_nand2_wide"), options);
  print_widths(result);
  return result.sites == 6;
}

bool widest_unknown_within() {
  // The whole model at 9 sites does not end within a count of
  // 10,000,000, and that is no refutation
  layout::Options options;
  options.widest = 12;
  options.count = 10000000;
  const netlist::Cell cell = read_case("dcs_case_minimum");
  try {
    layout::place_and_route(cell, options);
  } catch (const layout::RefutedError& error) {
    std::cout << "refuted, which an unknown answer is not: " << error.what() << "\n";
    return false;
  } catch (const layout::LayoutError& error) {
    std::cout << "error as expected: " << error.what() << "\n";
    return std::string(error.what()).find("unknown at 9 sites") != std::string::npos;
  }
  std::cout << "drawn within a count that cannot decide it\n";
  return false;
}

// ----------------------------------------------------------------------
// Bad input
// ----------------------------------------------------------------------
bool floating_gate_refused() {
  const netlist::Cell cell = read_case("floating_gate");
  layout::Options options;
  options.count = 1;
  return throws<layout::LayoutError>([&] { layout::place_and_route(cell, options); },
                                     "gate net G of device MN is neither a port nor a diffusion net") &&
         throws<layout::LayoutError>([&] { layout::lower_bound_sites(cell); }, "gate net G");
}

bool kit_name_refused() {
  const netlist::Cell cell = read_case("sky130_fd_sc_hd__decalsize_inv");
  return throws<netlist::NetlistError>([&] { netlist::check_cell(cell); }, "the kit's prefix sky130_");
}

int main(int argc, char** argv) {
  const cases::Table table = {
      {"garbled_cdl_fails", garbled_cdl_fails},
      {"missing_port_fails", missing_port_fails},
      {"undrawable_width_refused", undrawable_width_refused},
      {"undrawable_p_width_refused", undrawable_p_width_refused},
      {"narrow_finger_refused", narrow_finger_refused},
      {"lower_bound_inverter", lower_bound_inverter},
      {"lower_bound_buffer", lower_bound_buffer},
      {"pick_least_width", pick_least_width},
      {"pick_greatest_width", pick_greatest_width},
      {"vertical_stack_limit", vertical_stack_limit},
      {"inverter_layout_clean_grid", inverter_layout_clean_grid},
      {"abut_equal_width", abut_equal_width},
      {"lower_bound_unequal_abut", lower_bound_unequal_abut},
      {"gate_contact_levels", gate_contact_levels},
      {"widest_inverter_drawn", widest_inverter_drawn},
      {"lef_cut_obstructions", lef_cut_obstructions},
      {"access_point_spacing", access_point_spacing},
      {"access_point_lane", access_point_lane},
      {"access_point_own_metal", access_point_own_metal},
      {"access_point_orientations", access_point_orientations},
      {"access_point_bad_input", access_point_bad_input},
      {"trial_pin_blocked", trial_pin_blocked},
      {"pin_access_minimum", pin_access_minimum},
      {"buffer_two_fingers_solved", buffer_two_fingers_solved},
      {"twelve_transistors_solved", twelve_transistors_solved},
      {"bridge_unequal_series", bridge_unequal_series},
      {"rule_li_spacing", rule_li_spacing},
      {"rule_met1_spacing", rule_met1_spacing},
      {"rule_mcon_spacing", rule_mcon_spacing},
      {"rule_licon_spacing", rule_licon_spacing},
      {"rule_licon_to_diffusion", rule_licon_to_diffusion},
      {"neck_least_width", neck_least_width},
      {"neck_corner_overlap", neck_corner_overlap},
      {"neck_joint", neck_joint},
      {"neck_notch_fill", neck_notch_fill},
      {"area_least", area_least},
      {"spacing_drawn", spacing_drawn},
      {"discrete_inverter_at_bound", discrete_inverter_at_bound},
      {"discrete_unique_placement", discrete_unique_placement},
      {"discrete_refuted_then_wider", discrete_refuted_then_wider},
      {"discrete_count_one_fails", discrete_count_one_fails},
      {"discrete_no_width_fits", discrete_no_width_fits},
      {"widest_refuted", widest_refuted},
      {"widest_drawn_at_widest", widest_drawn_at_widest},
      {"widest_unknown_within", widest_unknown_within},
      {"floating_gate_refused", floating_gate_refused},
      {"kit_name_refused", kit_name_refused},
  };
  return cases::run(argc, argv, "test_layout", root, table);
}
