// ======================================================================
// shapes.cpp
// Magic tile types from drawn layers
// ======================================================================
#include "geom/shapes.hpp"

#include <algorithm>

#include <boost/polygon/polygon.hpp>

namespace decalsize::geom {

namespace bp = boost::polygon;
using namespace boost::polygon::operators;
using PolygonSet = bp::polygon_90_set_data<int>;
using BoostRect = bp::rectangle_data<int>;

namespace {

PolygonSet layer_set(const CellGeometry& cell, Layer layer) {
  PolygonSet set;
  for (const auto& shape : cell.shapes)
    if (shape.layer == layer)
      set.insert(BoostRect(shape.rect.x1, shape.rect.y1, shape.rect.x2, shape.rect.y2));
  return set;
}

void emit(std::vector<MagicTile>& tiles, const std::string& type, const PolygonSet& set) {
  std::vector<BoostRect> rectangles;
  set.get_rectangles(rectangles);
  for (const auto& r : rectangles)
    tiles.push_back({type, Rect{bp::xl(r), bp::yl(r), bp::xh(r), bp::yh(r)}});
}

}  // namespace

std::string lef_layer(Layer layer) {
  switch (layer) {
    case Layer::li:    return "li1";
    case Layer::met1:  return "met1";
    case Layer::met2:  return "met2";
    case Layer::nwell: return "nwell";
    case Layer::pwell: return "pwell";
    default:           return "";
  }
}

std::vector<Rect> merged(const CellGeometry& cell, Layer layer, const std::string& net) {
  PolygonSet set;
  for (const auto& shape : cell.shapes)
    if (shape.layer == layer && shape.net == net)
      set.insert(BoostRect(shape.rect.x1, shape.rect.y1, shape.rect.x2, shape.rect.y2));
  std::vector<BoostRect> rectangles;
  set.get_rectangles(rectangles);
  std::vector<Rect> out;
  for (const auto& r : rectangles) out.push_back(Rect{bp::xl(r), bp::yl(r), bp::xh(r), bp::yh(r)});
  return out;
}

void close_notches(CellGeometry& cell, Layer layer, int space) {
  std::vector<std::string> nets;
  std::vector<Shape> kept;
  for (const auto& shape : cell.shapes) {
    if (shape.layer != layer) {
      kept.push_back(shape);
      continue;
    }
    if (std::find(nets.begin(), nets.end(), shape.net) == nets.end()) nets.push_back(shape.net);
  }
  for (const auto& net : nets) {
    PolygonSet set;
    for (const auto& shape : cell.shapes)
      if (shape.layer == layer && shape.net == net)
        set.insert(BoostRect(shape.rect.x1, shape.rect.y1, shape.rect.x2, shape.rect.y2));
    set.bloat(space / 2, space / 2, space / 2, space / 2);
    set.shrink(space / 2, space / 2, space / 2, space / 2);
    std::vector<BoostRect> rectangles;
    set.get_rectangles(rectangles);
    for (const auto& r : rectangles) kept.push_back({layer, Rect{bp::xl(r), bp::yl(r), bp::xh(r), bp::yh(r)}, net});
  }
  cell.shapes = kept;
}

// ----------------------------------------------------------------------
// Tiles, one plane at a time, never overlapping within a plane
// ----------------------------------------------------------------------
std::vector<MagicTile> magic_tiles(const CellGeometry& cell) {
  const PolygonSet ndiff         = layer_set(cell, Layer::ndiff);
  const PolygonSet pdiff         = layer_set(cell, Layer::pdiff);
  const PolygonSet poly          = layer_set(cell, Layer::poly);
  const PolygonSet ndiff_contact = layer_set(cell, Layer::ndiff_contact);
  const PolygonSet pdiff_contact = layer_set(cell, Layer::pdiff_contact);
  const PolygonSet poly_contact  = layer_set(cell, Layer::poly_contact);
  const PolygonSet ptap          = layer_set(cell, Layer::ptap);
  const PolygonSet ntap          = layer_set(cell, Layer::ntap);
  const PolygonSet ptap_contact  = layer_set(cell, Layer::ptap_contact);
  const PolygonSet ntap_contact  = layer_set(cell, Layer::ntap_contact);
  const PolygonSet li            = layer_set(cell, Layer::li);
  const PolygonSet mcon          = layer_set(cell, Layer::mcon);
  const PolygonSet met1          = layer_set(cell, Layer::met1);
  const PolygonSet via1          = layer_set(cell, Layer::via1);
  const PolygonSet met2          = layer_set(cell, Layer::met2);
  const PolygonSet nwell         = layer_set(cell, Layer::nwell);
  const PolygonSet pwell         = layer_set(cell, Layer::pwell);

  std::vector<MagicTile> tiles;

  // Wells
  emit(tiles, "nwell", nwell);
  emit(tiles, "pwell", pwell - nwell);

  // Active plane
  emit(tiles, "nmos", poly & ndiff);
  emit(tiles, "pmoshvt", poly & pdiff);
  emit(tiles, "ndiff", ndiff - poly - ndiff_contact);
  emit(tiles, "pdiff", pdiff - poly - pdiff_contact);
  emit(tiles, "psubdiff", ptap - ptap_contact);
  emit(tiles, "nsubdiff", ntap - ntap_contact);
  emit(tiles, "ndiffc", ndiff_contact);
  emit(tiles, "pdiffc", pdiff_contact);
  emit(tiles, "psubdiffcont", ptap_contact);
  emit(tiles, "nsubdiffcont", ntap_contact);
  emit(tiles, "poly", poly - ndiff - pdiff - poly_contact);
  emit(tiles, "polycont", poly_contact);

  // Local interconnect and metals
  PolygonSet li_contacts = ndiff_contact;
  li_contacts += pdiff_contact;
  li_contacts += poly_contact;
  li_contacts += ptap_contact;
  li_contacts += ntap_contact;
  li_contacts += mcon;
  emit(tiles, "locali", li - li_contacts);
  emit(tiles, "viali", mcon);
  emit(tiles, "metal1", met1 - mcon - via1);
  emit(tiles, "via1", via1);
  emit(tiles, "metal2", met2 - via1);
  return tiles;
}

}  // namespace decalsize::geom
