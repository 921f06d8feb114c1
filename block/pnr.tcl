# Places and routes the sampler on our own site, from the project's root:
#   openroad -exit -no_init block/pnr.tcl
# No synthesis, buffering or resizing touches the netlist, so the block holds
# exactly the cells that sign-off judges.

set top sampler
set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set utilisation 0.5
set margin_x 2.88
set margin_y 5.88

proc fail {message} {
    puts "Error: $message"
    exit 1
}

file mkdir $out
# Placement's idle threads spin, and with 8 of them on a shared machine this
# small block took five times as long as with 2.
set_thread_count 2

# technology, cells and netlist
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/fc_site.lef
read_lef lef/flightcells.lef
read_verilog [expr {[info exists ::env(BLOCK_NETLIST)] ? $::env(BLOCK_NETLIST) : "block/sampler.v"}]
link_design $top

# tap and fill masters by their LEF class
set tap ""
set fills {}
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        switch [$master getType] {
            CORE_WELLTAP { set tap [$master getName] }
            CORE_SPACER { lappend fills [list [$master getWidth] [$master getName]] }
        }
    }
}
if {$tap eq "" || $fills eq {}} {
    fail "the LEF has no CORE WELLTAP or no CORE SPACER macro"
}
set fills [lmap fill [lsort -integer -decreasing -index 0 $fills] {lindex $fill 1}]

# floorplan
# The core is sized from the cells' area. Its corner sits on a whole site in x,
# so that every pin lies on a Metal2 track, and on a whole row in y, because
# the floorplan snaps the core there.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set site_width 0.48
set row_height 5.88
set core_width [expr {$site_width * ceil(sqrt($area / $utilisation) / $site_width)}]
set rows [expr {int(ceil($area / $utilisation / $core_width / $row_height))}]
# and a tap at each end of every row
set core_width [expr {$core_width + 2 * $site_width}]
set core_height [expr {$rows * $row_height}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site fc_site \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# tracks
# Our pins sit at x = 0.24 + 0.48 k, half a pitch off the kit's Metal2 grid.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
set higher 0
set file [open $platform/make_tracks.tcl]
foreach line [split [read $file] "\n"] {
    if {[regexp {^\s*make_tracks\s+(\S+)\s} $line -> layer] && $layer ni {Metal1 Metal2}} {
        eval $line
        incr higher
    }
}
close $file
if {$higher == 0} {
    fail "$platform/make_tracks.tcl has no track of the higher layers"
}

# taps at the row ends
place_endcaps -left_edge $tap -right_edge $tap -prefix TAP_

# power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -pitch 9.6 -offset 2.4
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# placement
set_routing_layers -signal Metal2-Metal5
global_placement -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement
detailed_placement
filler_placement -prefix FILL_ $fills
check_placement -verbose

# A bare site between two cells would notch their rings, so every site of
# every row must be taken.
set taken 0
foreach inst [$block getInsts] {
    incr taken [[$inst getMaster] getWidth]
}
set sites 0
foreach row [$block getRows] {
    incr sites [expr {[$row getSiteCount] * [[$row getSite] getWidth]}]
}
if {$taken != $sites} {
    fail "the cells take [expr {double($taken) / $dbu}] um of [expr {double($sites) / $dbu}] um of rows"
}

# routing
global_route
detailed_route -output_drc $out/$top.drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "detailed routing left $violations violations, listed in $out/$top.drc.rpt"
}

# results
set die [$block getDieArea]
set core [$block getCoreArea]
puts [format "die %.2f x %.2f um, core %.2f x %.2f um in %d rows" \
    [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}] \
    [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}] [llength [$block getRows]]]
set count [dict create]
foreach inst [$block getInsts] {
    dict incr count [[$inst getMaster] getName]
}
foreach name [lsort [dict keys $count]] {
    puts [format "instances %-12s %d" $name [dict get $count $name]]
}
report_design_area
report_wire_length -detailed_route -summary
write_db $out/$top.odb
write_def $out/$top.def
