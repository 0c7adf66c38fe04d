# ======================================================================
# cell_gds.tcl
# Magic batch: cell GDS from the generated .mag views
# ======================================================================
#
# Run:  DCS_CELLS="dcs_tap_1 ..." magic -dnull -noconsole \
#           -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/cell_gds.tcl
# Reads build/layout/CELL.mag and writes build/gds/CELL.gds, or the folders
# that DCS_LAYOUT_DIR and DCS_GDS_DIR name.

set layout_dir [expr {[info exists env(DCS_LAYOUT_DIR)] ? $env(DCS_LAYOUT_DIR) : "build/layout"}]
set gds_dir    [expr {[info exists env(DCS_GDS_DIR)] ? $env(DCS_GDS_DIR) : "build/gds"}]

if {![info exists env(DCS_CELLS)] || [llength $env(DCS_CELLS)] == 0} {
    puts stderr "cell_gds: DCS_CELLS names no cell"
    quit -noprompt
    exit 1
}
file mkdir $gds_dir

foreach cell $env(DCS_CELLS) {
    set source $layout_dir/$cell.mag
    if {![file exists $source]} {
        puts stderr "cell_gds: $source is missing"
        exit 1
    }
    load $source -dereference
    select top cell
    gds write $gds_dir/$cell.gds
    if {![file exists $gds_dir/$cell.gds]} {
        puts stderr "cell_gds: Magic wrote no $gds_dir/$cell.gds"
        exit 1
    }
    puts "cell_gds: wrote $gds_dir/$cell.gds"
}
quit -noprompt
