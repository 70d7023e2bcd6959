# OpenROAD place and route of the slice2 block on ocpla_site

source [file join [file dirname [info script]] report.tcl]

set netlist [env_or BLOCK_NETLIST block/slice2.v]
set out_dir [env_or BLOCK_DIR build/block]
set threads [env_or BLOCK_THREADS 2]
set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set rc_rules $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
set fill_cells {ocpla__fill_4 ocpla__fill_1}

foreach file [list $netlist $tech_lef $rc_rules] {
    if {![file exists $file]} {
        error "missing $file"
    }
}

file mkdir $out_dir
set_thread_count $threads

# views
read_lef $tech_lef
read_lef lef/ocpla_site.lef
foreach lef [lsort [glob lef/ocpla__*.lef]] {
    read_lef $lef
}
read_liberty lib/ocpla__tt_025C_1v80.lib
read_verilog $netlist
link_design slice2

set block [ord::get_db_block]
foreach cell $fill_cells {
    if {[[ord::get_db] findMaster $cell] eq "NULL"} {
        error "no LEF for $cell"
    }
}

# floorplan
# The core is sized from the cell area, so it grows with the netlist. Its
# corner sits on whole sites and rows from the die origin, which keeps every
# cell pin on the li1 grid and every row on the met1 tracks.
set utilisation 0.5
set site_width 0.46
set row_height 5.44
set margin_x 2.76
set margin_y 5.44

set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] \
        * [ord::dbu_to_microns [$master getHeight]]}]
}
set core_area [expr {$cell_area / $utilisation}]
set rows [expr {max(2, round(sqrt($core_area) / $row_height))}]
set sites [expr {int(ceil($core_area / ($rows * $row_height) / $site_width))}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]

initialize_floorplan -site ocpla_site \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# tracks
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92

# io pins
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2

# well taps
# tapcell puts a tap every 28 um in each row, offset by 14 um in alternate
# rows, and an end cap of the same tap at both ends of every row, so no gap
# between taps in a row exceeds 28 um.
tapcell -tapcell_master ocpla__tap -endcap_master ocpla__tap -distance 14 \
    -tap_prefix tap_ -endcap_prefix tap_end_

# power grid
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

# Each row's rails are joined by met4 straps, which are also the block's
# supply pins.
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.96 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 20.24 -offset 5.06
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# placement
global_placement -density 0.6
detailed_placement
filler_placement $fill_cells
check_placement

# every row covered end to end once filled
set row_spans {}
foreach row [$block getRows] {
    set box [$row getBBox]
    lappend row_spans [list [$box yMin] [$box xMin] [$box xMax]]
}
set cell_spans {}
foreach inst [$block getInsts] {
    set box [$inst getBBox]
    lappend cell_spans [list [$box yMin] [$box xMin] [$box xMax]]
}
set gaps [report::row_gaps $row_spans $cell_spans]
if {[llength $gaps] > 0} {
    error "rows not continuous after fill: [join [lrange $gaps 0 4] {; }]"
}

# routing
set_routing_layers -signal met1-met4
global_route -congestion_iterations 30
set drc_report $out_dir/route_drc.txt
detailed_route -droute_end_iter 30 -or_seed 1 -output_drc $drc_report

set violations 0
if {[file exists $drc_report]} {
    set f [open $drc_report]
    set violations [llength [regexp -all -inline -line {^\s*violation type} [read $f]]]
    close $f
}
if {$violations > 0} {
    error "$violations routing violations left, see $drc_report"
}

# parasitics
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $rc_rules

# outputs
write_db $out_dir/block.odb
write_def $out_dir/block.def
write_verilog -remove_cells $fill_cells $out_dir/slice2.v
write_spef $out_dir/block.spef

# report
set core [$block getCoreArea]
set core_um2 [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
set counts [dict create logic 0 tap 0 fill 0]
set placed_um2 0.0
set fill_um2 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} {
        dict incr counts fill
        set fill_um2 [expr {$fill_um2 + [ord::dbu_to_microns [$master getWidth]] \
            * [ord::dbu_to_microns [$master getHeight]]}]
        continue
    }
    if {[$master getType] eq "CORE_WELLTAP"} {
        dict incr counts tap
    } else {
        dict incr counts logic
    }
    set placed_um2 [expr {$placed_um2 + [ord::dbu_to_microns [$master getWidth]] \
        * [ord::dbu_to_microns [$master getHeight]]}]
}

with_output_to_variable layers {report_wire_length -summary -detailed_route}
set wire_um [report::wire_length $layers]

set f [open $out_dir/flow.txt w]
puts $f "slice2 from $netlist"
puts $f [format "core area        %.1f um2 (%.2f x %.2f um, %d rows)" $core_um2 \
    [ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]] $rows]
puts $f [format "utilisation      %.1f %% (cells and taps, without fill)" [expr {100.0 * $placed_um2 / $core_um2}]]
puts $f [format "with fill        %.1f %% (%d rows, no gap)" [expr {100.0 * ($placed_um2 + $fill_um2) / $core_um2}] \
    [llength $row_spans]]
puts $f [format "instances        %d (%d logic, %d taps, %d fill)" [llength [$block getInsts]] \
    [dict get $counts logic] [dict get $counts tap] [dict get $counts fill]]
puts $f [format "wire length      %.1f um (signal nets)" $wire_um]
puts $f ""
puts $f [string trim [regsub {^\[INFO[^\n]*\n} [string trimleft $layers] {}]]
close $f
