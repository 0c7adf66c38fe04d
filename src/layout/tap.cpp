// ======================================================================
// tap.cpp
// Fixed geometry of the well tap cell
// ======================================================================
#include "layout/model.hpp"
#include "tech/template.hpp"

namespace decalsize::layout {

namespace t = decalsize::tech;
using geom::Layer;

// ----------------------------------------------------------------------
// Tap figures
// ----------------------------------------------------------------------
namespace {
constexpr int tap_half_x       = 95;    // 0.27 um between abutted taps
constexpr int tap_licon_bottom = 340;   // ptap licon, ntap mirrored
constexpr int tap_enclosure    = 120;   // tap past licon, vertically
}  // namespace

geom::CellGeometry tap_cell(const netlist::Cell& cell) {
  netlist::check_cell(cell);
  if (!cell.devices.empty()) throw LayoutError(cell.name + ": a tap cell has no devices");

  geom::CellGeometry out;
  out.name   = cell.name;
  out.width  = t::site_width;
  out.height = t::row_height;
  const int x = t::half_column;
  const int width = out.width;
  auto add = [&](Layer layer, int x1, int y1, int x2, int y2, const std::string& net) {
    out.shapes.push_back({layer, geom::Rect{x1, y1, x2, y2}, net});
  };

  // Substrate tap to VGND
  const int p_bottom = tap_licon_bottom;
  const int p_top = p_bottom + t::licon;
  add(Layer::ptap, x - tap_half_x, p_bottom - tap_enclosure, x + tap_half_x, p_top + tap_enclosure, "VGND");
  add(Layer::ptap_contact, x - t::licon / 2, p_bottom, x + t::licon / 2, p_top, "VGND");
  add(Layer::li, x - t::li_half, -t::rail_li_half, x + t::li_half, p_top + t::li_licon_end, "VGND");

  // Well tap to VPWR
  const int n_top = t::row_height - tap_licon_bottom;
  const int n_bottom = n_top - t::licon;
  add(Layer::ntap, x - tap_half_x, n_bottom - tap_enclosure, x + tap_half_x, n_top + tap_enclosure, "VPWR");
  add(Layer::ntap_contact, x - t::licon / 2, n_bottom, x + t::licon / 2, n_top, "VPWR");
  add(Layer::li, x - t::li_half, n_bottom - t::li_licon_end, x + t::li_half, t::row_height + t::rail_li_half, "VPWR");

  // Rails and wells
  add(Layer::li, 0, -t::rail_li_half, width, t::rail_li_half, "VGND");
  add(Layer::li, 0, t::row_height - t::rail_li_half, width, t::row_height + t::rail_li_half, "VPWR");
  add(Layer::met1, 0, -t::rail_met1_half, width, t::rail_met1_half, "VGND");
  add(Layer::met1, 0, t::row_height - t::rail_met1_half, width, t::row_height + t::rail_met1_half, "VPWR");
  add(Layer::mcon, x - t::mcon / 2, -t::mcon / 2, x + t::mcon / 2, t::mcon / 2, "VGND");
  add(Layer::mcon, x - t::mcon / 2, t::row_height - t::mcon / 2, x + t::mcon / 2, t::row_height + t::mcon / 2,
      "VPWR");
  // Tap implants stop short of the well edge, so no checkerboard forms
  // where they meet the logic cells' implants at y = 1.19 um
  const int implant = 125;
  out.hints.push_back({"PSDM", geom::Rect{0, 0, width, p_top + tap_enclosure + implant}});
  out.hints.push_back({"NSDM", geom::Rect{0, n_bottom - tap_enclosure - implant, width, t::row_height}});
  add(Layer::nwell, -t::nwell_overhang, t::well_edge, width + t::nwell_overhang, t::row_height + t::nwell_overhang,
      "VPWR");

  for (const auto& port : cell.ports) {
    geom::Port entry;
    entry.name = port;
    entry.layer = Layer::met1;
    entry.direction = "inout";
    if (port == "VGND") {
      entry.label = {0, -t::rail_met1_half, width, t::rail_met1_half};
      entry.use = "ground";
    } else if (port == "VPWR") {
      entry.label = {0, t::row_height - t::rail_met1_half, width, t::row_height + t::rail_met1_half};
      entry.use = "power";
    } else {
      throw LayoutError(cell.name + ": a tap cell has only VPWR and VGND, not " + port);
    }
    out.ports.push_back(entry);
  }
  out.notes.push_back("fixed tap geometry, one site");
  return out;
}

}  // namespace decalsize::layout
