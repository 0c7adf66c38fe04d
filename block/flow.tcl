# ======================================================================
# flow.tcl
# OpenROAD floorplan, power, placement and routing of dcs_block
# ======================================================================
#
# Run from the project's root:  openroad -exit -no_init block/flow.tcl
# DCS_LEF_DIR and DCS_OUT_DIR override the cell views and the outputs.

# ---- Settings --------------------------------------------------------

set design        dcs_block
set tech_lef      $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set lef_dir       [expr {[info exists env(DCS_LEF_DIR)] ? $env(DCS_LEF_DIR) : "build/lef"}]
set out_dir       [expr {[info exists env(DCS_OUT_DIR)] ? $env(DCS_OUT_DIR) : "build/block"}]
set netlist       block/dcs_block.v
set row_cells     {dcs_tap_1 dcs_inv_1 dcs_cdcal_buf_1}

# Floorplan in um. The core origin is a multiple of the li1 track pitches
# (0.46 in x, 0.34 in y), so every cell's pin crossings land on the tracks
# in both row orientations, because a row is 7 pitches of 0.34 high.
# initialize_floorplan snaps the origin up to whole sites and rows, so
# core_y is a whole row height, which is also a whole 0.34 um pitch.
set site_width    0.46
set row_height    2.38
set core_x        2.76
set core_y        2.38
set core_rows     2

# The core's width follows the cells: the widest row of the row plan, with
# its gaps, and spare_sites for the taps that tapcell adds and their gaps.
# 13 spare sites hold the row plan below; a row of more cells may need more,
# as the taps fall where tapcell puts them.
set spare_sites   13
set margin_x      2.76
set margin_y      2.38

# Delay line as it snakes between rows: row, instances from left to right.
# Cells stand gap_sites apart and clear of the taps, and dcs_tap_1 fills
# every gap. A CDCAL cell's met2 bars span its width, so a pin leaves its
# cell along a met1 lane and rises to met2 in a gap.
set row_plan {
    0 {u_in s1 s2}
    1 {u_out s4 s3}
}
set first_site    2
set gap_sites     2

# Power grid in um
set rail_width    0.48
set strap_width   1.60
set strap_pitch   9.20
set strap_offset  2.30

# Top pin size on met3, x by y in um
set pin_size_hor  {0.60 0.30}

set seed          1

file mkdir $out_dir
set_thread_count 1

# ---- Read --------------------------------------------------------------

read_lef $tech_lef
read_lef $lef_dir/dcs_site.lef
foreach cell $row_cells {
    read_lef $lef_dir/$cell.lef
}
read_verilog $netlist
link_design $design

# ---- Floorplan -------------------------------------------------------

# Sites of the widest row, from the masters' LEF widths
set tech_dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
set row_sites 0
foreach {row_index names} $row_plan {
    set sites $first_site
    foreach name $names {
        set inst [[ord::get_db_block] findInst $name]
        if {$inst eq "NULL"} {
            error "flow: instance $name not in the netlist"
        }
        set width_um [expr {double([[$inst getMaster] getWidth]) / $tech_dbu}]
        incr sites [expr {int(round($width_um / $site_width)) + $gap_sites}]
    }
    set row_sites [expr {max($row_sites, $sites)}]
}
set core_sites [expr {$row_sites + $spare_sites}]
puts "flow: core of $core_sites sites, widest row $row_sites sites"

set core_width  [expr {$core_sites * $site_width}]
set core_height [expr {$core_rows * $row_height}]
set die_width   [expr {$core_x + $core_width + $margin_x}]
set die_height  [expr {$core_y + $core_height + $margin_y}]

initialize_floorplan -site dcs_site \
    -die_area  [list 0 0 $die_width $die_height] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]

# Tracks of the kit's sky130hd platform (make_tracks.tcl)
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

proc um {value} {
    global dbu
    return [expr {int(round($value * $dbu))}]
}

# The rows must start on the li1 track grid, or no pin crossing is on track
foreach row [$block getRows] {
    set origin [$row getOrigin]
    set x [lindex $origin 0]
    set y [lindex $origin 1]
    if {$x % [um 0.46] != 0 || $y % [um 0.34] != 0} {
        error "flow: row [$row getName] starts at ($x, $y) dbu, off the li1 track grid"
    }
}

# ---- Taps ------------------------------------------------------------

tapcell -distance 14 -tapcell_master dcs_tap_1

# ---- Pins ------------------------------------------------------------

# d and q on the left edge, pc and pcbar on the right edge, all on met3
# tracks (y = 0.34 + 0.68 k)
set row_0_mid [expr {$core_y + 0.5 * $row_height}]
set row_1_mid [expr {$core_y + 1.5 * $row_height}]
proc met3_track {y} {
    return [expr {0.34 + 0.68 * round(($y - 0.34) / 0.68)}]
}
place_pin -pin_name d     -layer met3 -location [list 0.30 [met3_track $row_0_mid]] -pin_size $pin_size_hor -force_to_die_boundary
place_pin -pin_name q     -layer met3 -location [list 0.30 [met3_track $row_1_mid]] -pin_size $pin_size_hor -force_to_die_boundary
place_pin -pin_name pc    -layer met3 -location [list [expr {$die_width - 0.30}] [met3_track $row_0_mid]] -pin_size $pin_size_hor -force_to_die_boundary
place_pin -pin_name pcbar -layer met3 -location [list [expr {$die_width - 0.30}] [met3_track $row_1_mid]] -pin_size $pin_size_hor -force_to_die_boundary

# ---- Placement -------------------------------------------------------

set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]

# Taps of a row, as left and right edges in dbu
proc row_taps {row} {
    global block
    set row_box [$row getBBox]
    set taps {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne "dcs_tap_1"} {
            continue
        }
        set box [$inst getBBox]
        if {[$box yMin] == [$row_box yMin]} {
            lappend taps [list [$box xMin] [$box xMax]]
        }
    }
    if {[llength $taps] == 0} {
        error "flow: row [$row getName] has no tap"
    }
    return $taps
}

# The cells of a row, in order from the left, each gap_sites clear of the
# last cell and of every tap
proc place_row {row names} {
    global block first_site gap_sites
    set row_box [$row getBBox]
    set site    [[$row getSite] getWidth]
    set gap     [expr {$gap_sites * $site}]
    set taps    [row_taps $row]
    set x       [expr {[$row_box xMin] + $first_site * $site}]
    foreach name $names {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            error "flow: instance $name not in the netlist"
        }
        set width [[$inst getMaster] getWidth]
        foreach tap $taps {
            lassign $tap left right
            if {$x < $right + $gap && $x + $width + $gap > $left} {
                set x [expr {$right + $gap}]
            }
        }
        if {$x + $width > [$row_box xMax]} {
            error "flow: row [$row getName] has no room for $name"
        }
        $inst setOrient [$row getOrient]
        $inst setLocation $x [$row_box yMin]
        $inst setPlacementStatus PLACED
        set x [expr {$x + $width + $gap}]
    }
}

foreach {row_index names} $row_plan {
    place_row [lindex $rows $row_index] $names
}

detailed_placement
filler_placement dcs_tap_1
check_placement -verbose

# Every row cell must stand in both row orientations
foreach cell $row_cells {
    set orients($cell) {}
}
foreach inst [$block getInsts] {
    set cell [[$inst getMaster] getName]
    if {[info exists orients($cell)]} {
        lappend orients($cell) [$inst getOrient]
    }
}
foreach cell $row_cells {
    foreach orient {R0 MX} {
        if {[lsearch -exact $orients($cell) $orient] < 0} {
            error "flow: no $cell stands in orientation $orient"
        }
    }
    puts "flow: $cell stands in [lsort -unique $orients($cell)]"
}

# ---- Power -----------------------------------------------------------

add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch \
    -offset $strap_offset -starts_with POWER

# A full via stack makes met2 as wide as the rail, 0.13 um from the PC and
# PCBAR bars. One row of cuts keeps its met2 0.32 um high, 0.21 um clear.
add_pdn_connect -grid core -layers {met1 met4} -max_rows 1
pdngen

# ---- Routing ---------------------------------------------------------

set_routing_layers -signal met1-met5
global_route -guide_file $out_dir/route.guide -verbose

detailed_route \
    -output_drc $out_dir/route_drc.rpt \
    -or_seed $seed \
    -verbose 1

# ---- Output ----------------------------------------------------------

write_db      $out_dir/$design.odb
write_def     $out_dir/$design.def
write_verilog $out_dir/$design.v

# ---- Figures ---------------------------------------------------------

# Layers of the power clocks, from the detailed router's wires
set clock_report $out_dir/clock_layers.rpt
tee -file $clock_report -quiet {report_wire_length -net {pc pcbar} -detailed_route -verbose}
set clock_layers {}
set net ""
set handle [open $clock_report]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^\[INFO GRT-0240\] Net (\S+) detailed route wire length: [0-9.]+um$} $line -> name]} {
        set net $name
    } elseif {[regexp {^\s*Layer (\S+) :\s*([0-9.]+)um$} $line -> layer length]} {
        if {$net eq ""} {
            error "flow: $clock_report gives a layer before a net"
        }
        lappend clock_layers "$net $layer $length"
    } elseif {[string trim $line] ne ""} {
        error "flow: $clock_report has an unread line: $line"
    }
}
close $handle
foreach name {pc pcbar} {
    if {[lsearch -glob $clock_layers "$name *"] < 0} {
        error "flow: $clock_report gives no routed layer for $name"
    }
}

# Wire length of every routed signal net, one row a net
set length_report $out_dir/wire_length.csv
report_wire_length -net * -detailed_route -file $length_report
set wire_length 0.0
set routed_nets 0
set handle [open $length_report]
foreach line [lrange [split [string trim [read $handle]] "\n"] 1 end] {
    if {![regexp {^drt: (\S+) ([0-9.]+) ([0-9]+)\s*$} $line -> name length pins]} {
        error "flow: $length_report has an unread line: $line"
    }
    set wire_length [expr {$wire_length + $length}]
    incr routed_nets
}
close $handle
if {$routed_nets == 0} {
    error "flow: $length_report lists no routed net"
}

# Final violations of the detailed router: one "violation type" per marker.
# The router writes the report empty when it ends clean.
set drc_report $out_dir/route_drc.rpt
if {![file exists $drc_report]} {
    error "flow: the detailed router wrote no $drc_report"
}
# Each marker is a type line, a sources line and a box line
set violations 0
set boxes      0
set handle [open $drc_report]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^violation type: \S} $line]} {
        incr violations
    } elseif {[regexp {^\s+bbox = } $line]} {
        incr boxes
    } elseif {![regexp {^\s+srcs: } $line] && [string trim $line] ne ""} {
        error "flow: $drc_report has an unread line: $line"
    }
}
close $handle
if {$boxes != $violations} {
    error "flow: $drc_report gives $violations violation types and $boxes boxes"
}

set core      [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]
# Fillers are taps too, but only the cells that the netlist and the tap
# rule place count towards utilisation
set cell_area 0.0
foreach inst [$block getInsts] {
    if {[string match FILLER_* [$inst getName]]} {
        continue
    }
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}

set figures $out_dir/figures.txt
set handle [open $figures w]
puts $handle "# figures.txt"
puts $handle "# Generated by block/flow.tcl: figures of the routed dcs_block"
puts $handle [format "%-24s %10.3f %s" core_area         $core_area um2]
puts $handle [format "%-24s %10.3f %s" cell_area         $cell_area um2]
puts $handle [format "%-24s %10.1f %s" utilisation       [expr {100.0 * $cell_area / $core_area}] "% (netlist cells and rule taps)"]
puts $handle [format "%-24s %10.2f %s" wire_length       $wire_length um]
puts $handle [format "%-24s %10d %s"   routed_nets       $routed_nets "signal nets with wires"]
puts $handle [format "%-24s %10d %s"   drt_violations    $violations "after the last iteration"]
foreach entry $clock_layers {
    lassign $entry name layer length
    puts $handle [format "%-24s %10.2f %s" "layer_${name}_$layer" $length um]
}
close $handle
puts "flow: wrote $figures"

if {$violations > 0} {
    error "flow: the detailed router ends with $violations violations ($drc_report)"
}
