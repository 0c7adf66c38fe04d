// ======================================================================
// clauses.cpp
// Kit rules as forbidden pairs of grid positions
// ======================================================================
#include "layout/clauses.hpp"

#include <algorithm>
#include <cstdlib>
#include <map>
#include <set>
#include <utility>

#include <boost/polygon/polygon.hpp>

#include "tech/template.hpp"

namespace decalsize::layout {

namespace t = decalsize::tech;
namespace bp = boost::polygon;
using namespace boost::polygon::operators;
using PolygonSet = bp::polygon_90_set_data<int>;
using BoostRect = bp::rectangle_data<int>;

// ----------------------------------------------------------------------
// Rule tables
// ----------------------------------------------------------------------
// Figures from the sky130 periphery rules, as src/tech/template.hpp
// holds them. licon.9 with psdm.5a is Magic's poly contact to p
// diffusion, 235 nm, which a drawn cell once broke at 190 nm.
const std::vector<Rule>& kit_rules() {
  static const std::vector<Rule> rules = {
      {"li.3",            Kind::li,         Kind::li,         t::li_space,       false},
      {"met1.2",          Kind::met1,       Kind::met1,       t::met1_space,     false},
      {"poly.2",          Kind::poly_line,  Kind::poly_line,  t::poly_space,     false},
      {"poly.2",          Kind::poly_line,  Kind::poly_pad,   t::poly_space,     false},
      {"poly.2",          Kind::poly_pad,   Kind::poly_pad,   t::poly_space,     false},
      {"mcon.2",          Kind::mcon,       Kind::mcon,       t::mcon_space,     true},
      {"licon.2",         Kind::gate_licon, Kind::gate_licon, t::licon_space,    true},
      {"licon.2",         Kind::gate_licon, Kind::diff_licon, t::licon_space,    true},
      {"licon.2",         Kind::diff_licon, Kind::diff_licon, t::licon_space,    true},
      {"licon.14",        Kind::gate_licon, Kind::ndiff,      t::licon_to_diff,  true},
      {"licon.9 psdm.5a", Kind::gate_licon, Kind::pdiff,      t::licon_to_pdiff, true},
      {"poly.4",          Kind::poly_pad,   Kind::ndiff,      t::poly_to_diff,   true},
      {"poly.4",          Kind::poly_pad,   Kind::pdiff,      t::poly_to_diff,   true},
  };
  return rules;
}

const std::vector<WidthRule>& width_rules() {
  static const std::vector<WidthRule> rules = {
      {"li.1",    Kind::li,        t::li_width,   t::li_space,   "li.6",   t::li_area},
      {"met1.1",  Kind::met1,      t::met1_width, t::met1_space, "met1.6", t::met1_area},
      {"poly.1a", Kind::poly_line, t::poly_width, t::poly_space, "",       0},
  };
  return rules;
}

// ----------------------------------------------------------------------
// One pair
// ----------------------------------------------------------------------
// Two shapes keep a rule when the gap along either axis reaches its
// spacing
Conflict judge(const Rule& rule, const geom::Rect& a, const geom::Rect& b) {
  const int gap_x = std::max(b.x1 - a.x2, a.x1 - b.x2);
  const int gap_y = std::max(b.y1 - a.y2, a.y1 - b.y2);
  if (gap_x >= rule.space || gap_y >= rule.space) return Conflict::none;
  if (!rule.blind) return Conflict::different_nets;
  const bool coincide = a.x1 == b.x1 && a.y1 == b.y1 && a.x2 == b.x2 && a.y2 == b.y2;
  return coincide ? Conflict::different_nets : Conflict::any_nets;
}

// ----------------------------------------------------------------------
// Necks of one net
// ----------------------------------------------------------------------
std::vector<geom::Rect> necks(const std::vector<geom::Rect>& shapes, const WidthRule& rule) {
  // Close as geom::close_notches does for the drawn cell. Open by one
  // nanometre short of half the width, so that a wire of exactly the
  // least width survives and one 5 nm grid step narrower does not.
  PolygonSet merged;
  for (const auto& r : shapes) merged.insert(BoostRect(r.x1, r.y1, r.x2, r.y2));
  const int close = rule.space / 2;
  merged.bloat(close, close, close, close);
  merged.shrink(close, close, close, close);

  PolygonSet opened = merged;
  const int half = rule.width / 2 - 1;
  opened.shrink(half, half, half, half);
  opened.bloat(half, half, half, half);

  PolygonSet thin = merged - opened;
  std::vector<BoostRect> rectangles;
  thin.get_rectangles(rectangles);
  std::vector<geom::Rect> out;
  for (const auto& r : rectangles) out.push_back({bp::xl(r), bp::yl(r), bp::xh(r), bp::yh(r)});

  // A joint between two wide parts is a neck where two inner corners
  // face each other across it closer than the width along both axes.
  // The opening keeps such a joint, as each side holds a full square.
  std::vector<BoostRect> pieces;
  merged.get_rectangles(pieces);
  auto inside = [&](int x, int y) {
    for (const auto& r : pieces)
      if (bp::xl(r) < x && x < bp::xh(r) && bp::yl(r) < y && y < bp::yh(r)) return true;
    return false;
  };
  struct Corner {
    int x, y, sx, sy;   // empty quadrant towards (sx, sy)
  };
  std::vector<Corner> corners;
  std::set<std::pair<int, int>> seen;
  for (const auto& r : pieces)
    for (int x : {bp::xl(r), bp::xh(r)})
      for (int y : {bp::yl(r), bp::yh(r)}) {
        if (!seen.insert({x, y}).second) continue;
        int empty = 0, sx = 0, sy = 0;
        for (int dx : {-1, 1})
          for (int dy : {-1, 1})
            if (!inside(x + dx, y + dy)) {
              ++empty;
              sx = dx;
              sy = dy;
            }
        if (empty == 1) corners.push_back({x, y, sx, sy});
      }
  for (std::size_t i = 0; i < corners.size(); ++i)
    for (std::size_t j = i + 1; j < corners.size(); ++j) {
      const Corner& a = corners[i];
      const Corner& b = corners[j];
      if (b.sx != -a.sx || b.sy != -a.sy) continue;
      const int dx = b.x - a.x, dy = b.y - a.y;
      if (dx * -a.sx <= 0 || dy * -a.sy <= 0) continue;
      if (std::abs(dx) < rule.width && std::abs(dy) < rule.width)
        out.push_back({std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y)});
    }
  return out;
}

std::vector<geom::Rect> small_parts(const std::vector<geom::Rect>& shapes, const WidthRule& rule) {
  std::vector<geom::Rect> out;
  if (rule.area == 0) return out;
  PolygonSet merged;
  for (const auto& r : shapes) merged.insert(BoostRect(r.x1, r.y1, r.x2, r.y2));
  const int close = rule.space / 2;
  merged.bloat(close, close, close, close);
  merged.shrink(close, close, close, close);
  std::vector<bp::polygon_90_with_holes_data<int>> parts;
  merged.get(parts);
  for (const auto& part : parts) {
    if (static_cast<long>(bp::area(part)) >= rule.area) continue;
    BoostRect box;
    bp::extents(box, part);
    out.push_back({bp::xl(box), bp::yl(box), bp::xh(box), bp::yh(box)});
  }
  return out;
}

std::vector<geom::Rect> too_close(const std::vector<geom::Rect>& first, const std::vector<geom::Rect>& second,
                                  int space) {
  std::vector<geom::Rect> out;
  for (const auto& a : first)
    for (const auto& b : second) {
      const int gap_x = std::max(b.x1 - a.x2, a.x1 - b.x2);
      const int gap_y = std::max(b.y1 - a.y2, a.y1 - b.y2);
      if (gap_x < space && gap_y < space)
        out.push_back({std::min(a.x1, b.x1), std::min(a.y1, b.y1), std::max(a.x2, b.x2), std::max(a.y2, b.y2)});
    }
  return out;
}

// ----------------------------------------------------------------------
// Every pair
// ----------------------------------------------------------------------
std::vector<Clause> rule_clauses(const std::vector<Position>& positions) {
  // Positions of each kind, sorted by their left edge
  std::map<Kind, std::vector<std::size_t>> by_kind;
  for (std::size_t i = 0; i < positions.size(); ++i) by_kind[positions[i].kind].push_back(i);
  for (auto& [kind, list] : by_kind)
    std::sort(list.begin(), list.end(),
              [&](std::size_t a, std::size_t b) { return positions[a].rect.x1 < positions[b].rect.x1; });

  std::vector<Clause> clauses;
  for (const Rule& rule : kit_rules()) {
    const auto first = by_kind.find(rule.first);
    const auto second = by_kind.find(rule.second);
    if (first == by_kind.end() || second == by_kind.end()) continue;
    const bool same_kind = rule.first == rule.second;
    const auto& left = first->second;
    const auto& right = second->second;

    // Sweep in x; a pair of one kind is met once
    for (std::size_t i = 0; i < left.size(); ++i) {
      const Position& a = positions[left[i]];
      for (std::size_t j = same_kind ? i + 1 : 0; j < right.size(); ++j) {
        const Position& b = positions[right[j]];
        if (b.rect.x1 >= a.rect.x2 + rule.space) break;
        if (a.fixed && b.fixed) continue;
        if (b.rect.x2 + rule.space <= a.rect.x1) continue;
        const Conflict conflict = judge(rule, a.rect, b.rect);
        if (conflict == Conflict::none) continue;
        clauses.push_back({left[i], right[j], conflict, &rule});
      }
    }
  }
  return clauses;
}

}  // namespace decalsize::layout
