// ======================================================================
// shapes.hpp
// Drawn layers, shapes and cell geometry
// ======================================================================
#pragma once

#include <string>
#include <vector>

namespace decalsize::geom {

enum class Layer {
  ndiff,
  pdiff,
  poly,
  ndiff_contact,
  pdiff_contact,
  poly_contact,
  ptap,
  ntap,
  ptap_contact,
  ntap_contact,
  li,
  mcon,
  met1,
  via1,
  met2,
  nwell,
  pwell,
};

struct Rect {
  int x1 = 0;
  int y1 = 0;
  int x2 = 0;
  int y2 = 0;
};

struct Shape {
  Layer layer;
  Rect rect;
  std::string net;
};

struct Port {
  std::string name;
  Layer layer;
  Rect label;           // where the label stands
  std::string use;      // signal, power, ground, clock
  std::string direction;  // input, output, inout
};

struct MaskHint {
  std::string layer;    // NSDM, PSDM, HVTP or STDCELL
  Rect rect;
};

struct CellGeometry {
  std::string name;
  int width  = 0;
  int height = 0;
  std::vector<Shape> shapes;
  std::vector<Port> ports;            // in the schematic's order
  std::vector<std::string> notes;     // header lines of the views
  std::vector<MaskHint> hints;        // implants drawn edge to edge
  std::vector<std::string> places;    // one line a finger: terminal x in nm
  std::vector<std::string> sharing;   // one line a shareable diffusion node
};

// Layer name of the kit's LEF, empty where LEF has none
std::string lef_layer(Layer layer);

// Magic tile types of one cell, computed with Boost.Polygon
struct MagicTile {
  std::string type;
  Rect rect;
};
std::vector<MagicTile> magic_tiles(const CellGeometry& cell);

// Fills gaps narrower than space between shapes of one net
void close_notches(CellGeometry& cell, Layer layer, int space);

// Shapes of one layer and net, merged into rectangles
std::vector<Rect> merged(const CellGeometry& cell, Layer layer, const std::string& net);

}  // namespace decalsize::geom
