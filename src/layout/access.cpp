// ======================================================================
// access.cpp
// Router access points of a cell's signal pins
// ======================================================================
#include "layout/access.hpp"

#include <algorithm>

#include <boost/polygon/polygon.hpp>

#include "layout/model.hpp"
#include "tech/template.hpp"

namespace decalsize::layout {

namespace t = decalsize::tech;
namespace bp = boost::polygon;
using namespace boost::polygon::operators;
using geom::Layer;
using geom::Rect;

namespace {

// ----------------------------------------------------------------------
// Rectangle tests
// ----------------------------------------------------------------------
// Spacing is judged along one axis, as the generator's model states it
bool apart(const Rect& a, const Rect& b, int space) {
  return b.x1 - a.x2 >= space || a.x1 - b.x2 >= space || b.y1 - a.y2 >= space || a.y1 - b.y2 >= space;
}

// Two shapes of one net that come close merge; the neck holds the width
bool merge_well(const Rect& a, const Rect& b, int width) {
  const int overlap_x = std::min(a.x2, b.x2) - std::max(a.x1, b.x1);
  const int overlap_y = std::min(a.y2, b.y2) - std::max(a.y1, b.y1);
  return overlap_x >= width || overlap_y >= width;
}

bool same(const Rect& a, const Rect& b) { return a.x1 == b.x1 && a.y1 == b.y1 && a.x2 == b.x2 && a.y2 == b.y2; }

bool touch(const Rect& a, const Rect& b) { return a.x1 <= b.x2 && b.x1 <= a.x2 && a.y1 <= b.y2 && b.y1 <= a.y2; }

// Area of square covered by the union of rects equals its own
bool covered(const Rect& square, const std::vector<Rect>& rects) {
  bp::polygon_90_set_data<int> cover;
  for (const auto& r : rects) cover.insert(bp::rectangle_data<int>(r.x1, r.y1, r.x2, r.y2));
  bp::polygon_90_set_data<int> inside;
  inside.insert(bp::rectangle_data<int>(square.x1, square.y1, square.x2, square.y2));
  inside -= cover;
  return bp::area(inside) == 0;
}

// Other nets keep the spacing from box. Own shapes that join it, alone
// or through one another, make one polygon with it; other own shapes
// merge with it across their gap or keep the spacing.
bool clear_of_others(const geom::CellGeometry& cell, const std::string& pin, Layer layer, const Rect& box,
                     int space, int width) {
  const auto& shapes = cell.shapes;
  std::vector<bool> joined(shapes.size(), false);
  std::vector<Rect> reached = {box};
  for (std::size_t next = 0; next < reached.size(); ++next)
    for (std::size_t i = 0; i < shapes.size(); ++i)
      if (!joined[i] && shapes[i].layer == layer && shapes[i].net == pin && touch(shapes[i].rect, reached[next])) {
        joined[i] = true;
        reached.push_back(shapes[i].rect);
      }

  for (std::size_t i = 0; i < shapes.size(); ++i) {
    if (shapes[i].layer != layer || joined[i] || apart(shapes[i].rect, box, space)) continue;
    if (shapes[i].net != pin || !merge_well(shapes[i].rect, box, width)) return false;
  }
  return true;
}

// The pin's own li1 and met1
struct PinMetal {
  std::vector<Rect> li;
  std::vector<Rect> met1;
};

// The router lands on the pin's own met1, or on its li1 through a new
// mcon, whose own neighbours either coincide with it or keep the spacing
bool landed(const geom::CellGeometry& cell, const std::string& pin, const PinMetal& metal, int x, int y) {
  const Rect lane_start{x - t::access_lane_half, y - t::access_lane_half, x + t::access_lane_half,
                        y + t::access_lane_half};
  if (covered(lane_start, metal.met1)) return true;

  const Rect cut{x - t::mcon / 2, y - t::mcon / 2, x + t::mcon / 2, y + t::mcon / 2};
  const Rect landing{x - t::met1_pad_half_x, y - t::met1_pad_half_y, x + t::met1_pad_half_x,
                     y + t::met1_pad_half_y};
  if (!covered(cut, metal.li)) return false;
  if (!clear_of_others(cell, pin, Layer::met1, landing, t::met1_space, t::met1_width)) return false;
  for (const auto& shape : cell.shapes)
    if (shape.layer == Layer::mcon && !apart(shape.rect, cut, t::mcon_space) &&
        (shape.net != pin || !same(shape.rect, cut)))
      return false;
  return true;
}

// A met1 lane of the least width runs from the point to the left or the
// right cell edge clear of other nets; past the edge a block leaves room
// to rise, where the cell has no met2 bar
bool leaves(const geom::CellGeometry& cell, const std::string& pin, int x, int y) {
  const Rect lanes[] = {{0, y - t::access_lane_half, x, y + t::access_lane_half},
                        {x, y - t::access_lane_half, cell.width, y + t::access_lane_half}};
  for (const Rect& lane : lanes)
    if (clear_of_others(cell, pin, Layer::met1, lane, t::met1_space, t::met1_width)) return true;
  return false;
}

bool usable(const geom::CellGeometry& cell, const std::string& pin, const PinMetal& metal, int x, int y) {
  return landed(cell, pin, metal, x, y) && leaves(cell, pin, x, y);
}

}  // namespace

// ----------------------------------------------------------------------
// Orientations
// ----------------------------------------------------------------------
const std::vector<Orientation>& row_orientations() {
  static const std::vector<Orientation> all = {Orientation::north, Orientation::flipped_south,
                                               Orientation::flipped_north, Orientation::south};
  return all;
}

std::string orientation_name(Orientation orientation) {
  switch (orientation) {
    case Orientation::north:         return "N";
    case Orientation::flipped_south: return "FS";
    case Orientation::flipped_north: return "FN";
    case Orientation::south:         return "S";
  }
  return "";
}

geom::CellGeometry oriented(const geom::CellGeometry& cell, Orientation orientation) {
  const bool mirror_x = orientation == Orientation::flipped_north || orientation == Orientation::south;
  const bool mirror_y = orientation == Orientation::flipped_south || orientation == Orientation::south;
  auto place = [&](const Rect& r) {
    Rect out = r;
    if (mirror_x) out = Rect{cell.width - r.x2, out.y1, cell.width - r.x1, out.y2};
    if (mirror_y) out = Rect{out.x1, cell.height - r.y2, out.x2, cell.height - r.y1};
    return out;
  };
  geom::CellGeometry out = cell;
  for (auto& shape : out.shapes) shape.rect = place(shape.rect);
  for (auto& port : out.ports) port.label = place(port.label);
  for (auto& hint : out.hints) hint.rect = place(hint.rect);
  return out;
}

// ----------------------------------------------------------------------
// Access points
// ----------------------------------------------------------------------
std::vector<AccessPoint> access_points(const geom::CellGeometry& cell, const std::string& pin) {
  const bool listed = std::any_of(cell.ports.begin(), cell.ports.end(),
                                  [&](const geom::Port& port) { return port.name == pin; });
  if (!listed) throw LayoutError(cell.name + ": no port " + pin + " to find access points for");
  if (cell.width <= 0 || cell.width % t::site_width || cell.height != t::row_height)
    throw LayoutError(cell.name + ": " + std::to_string(cell.width) + " x " + std::to_string(cell.height) +
                      " nm is not a whole number of sites on the row");

  PinMetal metal;
  for (const auto& shape : cell.shapes) {
    if (shape.net != pin) continue;
    if (shape.layer == Layer::li) metal.li.push_back(shape.rect);
    if (shape.layer == Layer::met1) metal.met1.push_back(shape.rect);
  }

  std::vector<AccessPoint> points;
  for (int x = t::half_column; x < cell.width; x += t::site_width)
    for (int y = t::track_first; y < cell.height; y += t::track_pitch)
      if (usable(cell, pin, metal, x, y)) points.push_back({x, y});
  return points;
}

void require_access(const geom::CellGeometry& cell) {
  for (Orientation orientation : row_orientations()) {
    const geom::CellGeometry placed = oriented(cell, orientation);
    for (const auto& port : placed.ports) {
      if (port.layer != Layer::li) continue;
      if (access_points(placed, port.name).empty())
        throw LayoutError(cell.name + ": pin " + port.name + " has no access point in orientation " +
                          orientation_name(orientation));
    }
  }
}

}  // namespace decalsize::layout
