// ======================================================================
// template.hpp
// Cell template and kit figures, in nanometres
// ======================================================================
#pragma once

#include <string>

namespace decalsize::tech {

// ----------------------------------------------------------------------
// Row and site
// ----------------------------------------------------------------------
constexpr int site_width      = 460;
constexpr int row_height      = 2380;
constexpr int track_pitch     = 340;
constexpr int track_first     = 170;
constexpr int half_column     = 230;
constexpr int grid_step       = 115;   // routing grid, a quarter site
constexpr const char* site_name = "dcs_site";

// ----------------------------------------------------------------------
// Rails and wells
// ----------------------------------------------------------------------
constexpr int rail_met1_half  = 240;
constexpr int rail_li_half    = 85;
constexpr int well_edge       = 1190;
constexpr int nwell_overhang  = 190;

// ----------------------------------------------------------------------
// Power clocks on met2
// ----------------------------------------------------------------------
constexpr int clock_pc_y      = 1870;
constexpr int clock_pcbar_y   = 510;
constexpr int clock_half      = 140;
constexpr int clock_inset     = 70;
constexpr int clock_pc_track  = 5;
constexpr int clock_pcbar_track = 1;

// ----------------------------------------------------------------------
// Diffusion limits (vertical stack)
// ----------------------------------------------------------------------
constexpr int ndiff_bottom    = 235;
constexpr int ndiff_top_max   = 850;
constexpr int pdiff_bottom_min = 1370;
constexpr int pdiff_top       = 2145;
constexpr int n_finger_max    = ndiff_top_max - ndiff_bottom;   // 615
constexpr int p_finger_max    = pdiff_top - pdiff_bottom_min;   // 775
constexpr int finger_min      = 420;
constexpr int gate_length     = 150;
constexpr int size_step       = 10;

// Two gate contacts share a column only where Wn + Wp stays within
// this sum: 190 + 170 + 310 + 170 + 235 nm of the 1910 nm stack
constexpr int stack_limit     = 835;

// ----------------------------------------------------------------------
// Kit rules used by the generator
// ----------------------------------------------------------------------
constexpr int licon           = 170;
constexpr int licon_pitch     = 340;
constexpr int licon_space     = 170;   // licon.2
constexpr int licon_to_diff   = 190;   // poly licon to diffusion
constexpr int diff_end        = 145;   // diffusion past licon centre
constexpr int poly_endcap     = 130;
constexpr int poly_half       = 75;
constexpr int poly_space      = 210;
constexpr int poly_width      = 150;   // poly.1a
constexpr int poly_to_diff    = 75;    // poly.4
constexpr int pad_poly_half_x = 165;
constexpr int pad_poly_half_y = 135;
constexpr int li_half         = 85;
constexpr int li_pad_half_x   = 165;
constexpr int li_space        = 170;
constexpr int li_width        = 170;   // li.1
constexpr int li_licon_end    = 80;
constexpr long li_area        = 56100;   // li.6, nm squared
constexpr int mcon            = 170;
constexpr int mcon_space      = 190;
constexpr int met1_wire_half  = 85;
constexpr int met1_pad_half_x = 145;
constexpr int met1_pad_half_y = 115;
constexpr int met1_space      = 140;
constexpr int met1_width      = 140;   // met1.1
constexpr long met1_area      = 83000;   // met1.6, nm squared
constexpr int via1_tile       = 260;
constexpr int via1_pad_half_x = 160;
constexpr int via1_pad_half_y = 130;
constexpr int licon_to_pdiff  = 235;   // licon.9 with psdm.5a
constexpr int pad_to_diff     = licon_to_diff + licon / 2;    // 275
constexpr int pad_to_pdiff    = licon_to_pdiff + licon / 2;   // 320

// Router access: a met1 lane of the least width from a pin's access
// point to a cell edge, where a block router finds room to rise
constexpr int access_lane_half = met1_width / 2;

// ----------------------------------------------------------------------
// Devices
// ----------------------------------------------------------------------
constexpr const char* nfet_model = "sky130_fd_pr__nfet_01v8";
constexpr const char* pfet_model = "sky130_fd_pr__pfet_01v8_hvt";

// ----------------------------------------------------------------------
// Derived positions
// ----------------------------------------------------------------------
int track_y(int track);
int column_x(int column);
int n_strip_bottom();
int p_strip_top();

}  // namespace decalsize::tech
