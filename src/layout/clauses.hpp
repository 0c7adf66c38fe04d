// ======================================================================
// clauses.hpp
// Kit rules as forbidden pairs of grid positions
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "geom/shapes.hpp"

namespace decalsize::layout {

// ----------------------------------------------------------------------
// Kinds of shape that a grid position holds
// ----------------------------------------------------------------------
enum class Kind {
  li,            // local interconnect
  met1,          // metal 1, drawn or kept free for a router
  mcon,          // li to met1 cut, drawn or a router's
  poly_line,     // gate poly over the diffusion
  poly_pad,      // poly round a gate contact
  gate_licon,    // poly contact
  diff_licon,    // diffusion contact
  ndiff,
  pdiff,
};

// ----------------------------------------------------------------------
// Rules on pairs of shapes
// ----------------------------------------------------------------------
// A rule that is blind to nets forbids the pair for any nets, the same
// net included, unless the two shapes coincide. Any other rule forbids
// the pair for two nets; shapes of one net merge, and their least width
// is checked on the merged shape (necks below).
struct Rule {
  std::string name;   // the kit's rule, such as li.3
  Kind first;
  Kind second;
  int space = 0;      // nm
  bool blind = false;
};

const std::vector<Rule>& kit_rules();

enum class Conflict {
  none,              // the shapes keep the rule
  different_nets,    // forbidden when the nets differ
  any_nets,          // forbidden whatever the nets
};

// Verdict of one rule on two shapes
Conflict judge(const Rule& rule, const geom::Rect& a, const geom::Rect& b);

// ----------------------------------------------------------------------
// Least width of one net's merged shapes
// ----------------------------------------------------------------------
// Shapes of one net closer than the spacing merge through the notch
// filling; the merged shape must hold the least width everywhere. The
// check closes gaps under the spacing and then opens the shape by the
// least width; what the opening removes is a neck. The square opening
// is stricter than a Euclidean width check at inner corners.
struct WidthRule {
  std::string name;        // the kit's rule, such as li.1
  Kind kind;
  int width = 0;           // nm
  int space = 0;           // notch filling, nm
  std::string area_name;   // the least area rule, such as li.6
  long area = 0;           // nm squared, 0 for none
};

const std::vector<WidthRule>& width_rules();

std::vector<geom::Rect> necks(const std::vector<geom::Rect>& shapes, const WidthRule& rule);

// Bounding boxes of the merged parts of one net under the least area
std::vector<geom::Rect> small_parts(const std::vector<geom::Rect>& shapes, const WidthRule& rule);

// Places where shapes of two nets come closer than the spacing
std::vector<geom::Rect> too_close(const std::vector<geom::Rect>& first, const std::vector<geom::Rect>& second,
                                  int space);

// ----------------------------------------------------------------------
// Grid positions
// ----------------------------------------------------------------------
// A position is one shape on one layer. It is held by at most one of
// the nets that can reach it; a fixed position is always held by its
// one net. Positions that are not drawn keep room for a block router.
struct Position {
  Kind kind;
  geom::Rect rect;
  std::vector<int> nets;   // nets that can reach it; 0 for no net
  bool drawn = true;
  bool fixed = false;
  std::string name;        // for messages and tests
};

// One forbidden pair, named by the rule that forbids it
struct Clause {
  std::size_t first;
  std::size_t second;
  Conflict conflict;
  const Rule* rule;
};

// Every forbidden pair among the positions, each pair judged by the
// rule of its kinds
std::vector<Clause> rule_clauses(const std::vector<Position>& positions);

}  // namespace decalsize::layout
