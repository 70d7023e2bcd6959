# Magic batch driver: draw one cell, check, write GDS and LEF
# usage: magic -dnull -noconsole -rcfile RC tcl/build_cell.tcl CELL

snap internal
set cell [lindex $argv end]
set script layout/$cell.tcl
if {![file exists $script]} {
    puts stderr "no layout script $script"
    quit -noprompt
}
if {[catch {source $script} message]} {
    puts stderr "$script: $message"
    exit 1
}

# Magic's DRC loads its own CIF style, which drops mask hints: write first
ocpla::finish build/gds/$cell.gds build/lef/$cell.lef
set errors [ocpla::drc_count]
if {$errors ne "" && $errors > 0} {
    puts stderr "$cell: $errors Magic DRC errors"
    exit 1
}
file mkdir build/mag
save build/mag/$cell.mag
puts "built $cell"
quit -noprompt
