# ------------------------------------------------------------------------------
# flow/block.tcl    places and routes the ZOLIN test block
# ------------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set out     [file join $root build block]
set kit_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
source [file join $root flow zolin_block_floorplan.tcl]
file mkdir $out

proc stage {name} {
    global stage_start
    set now [clock milliseconds]
    if {[info exists stage_start]} {
        puts [format "block: stage %s took %.2f s" $name [expr {($now - $stage_start) / 1000.0}]]
    }
    set stage_start $now
}

if {[info exists ::env(FLOW_THREADS)]} {
    set_thread_count $::env(FLOW_THREADS)
}
stage start

# -- libraries and netlist -----------------------------------------------------
read_lef $kit_lef
read_lef [file join $root lef zolin_site.lef]
foreach path [lsort [glob [file join $root lef csl*.lef]]] {
    read_lef $path
}
read_verilog [file join $root flow zolin_block.v]
link_design $top

# -- floorplan -----------------------------------------------------------------
initialize_floorplan -site $site -die_area $die_area -core_area $core_area
make_tracks

# Taps and the bias slice go in before placement, so that the taps form
# columns whose Metal4 stripes carry VBP and VBC from row to row.
set block [ord::get_db_block]
foreach entry $fixed {
    lassign $entry name cell x y orient
    set inst [$block findInst $name]
    if {$inst == "NULL" || [[$inst getMaster] getName] != $cell} {
        error "the netlist has no $cell named $name"
    }
    $inst setOrient $orient
    $inst setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
    # FIRM is written to DEF as FIXED
    $inst setPlacementStatus FIRM
}
stage floorplan

# -- supply --------------------------------------------------------------------
# VBP and VBC are secondary supplies that the router leaves alone. They are
# joined by abutment along each row and by the tap stripes across rows.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VBP -pin_pattern {^VBP$} -power
add_global_connection -net VBC -pin_pattern {^VBC$} -power
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power {VBP VBC}
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -spacing $strap_spacing \
    -pitch $strap_pitch -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# VBP and VBC stay inside the block. pdngen makes a pin for every net of the
# domain, and these two get no shape, so their pins are removed.
foreach net {VBP VBC} {
    set bterm [$block findBTerm $net]
    if {$bterm != "NULL"} {
        odb::dbBTerm_destroy $bterm
    }
}
stage pdn

# -- placement -----------------------------------------------------------------
# The library has no Liberty yet, so placement is driven by wire length alone.
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement
detailed_placement
filler_placement $fill_cells
global_connect
check_placement -verbose
stage place

# -- routing -------------------------------------------------------------------
set_routing_layers -signal Metal2-Metal5
global_route
set drc_report [file join $out route_drc.rpt]
file delete -force $drc_report
detailed_route -output_drc $drc_report
if {![file exists $drc_report] || [file size $drc_report] > 0} {
    error "detailed routing left violations or no report, see $drc_report"
}
stage route

write_db [file join $out $top.odb]
write_def [file join $out $top.def]
stage write
