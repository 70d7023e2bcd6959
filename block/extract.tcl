# Magic C-only extraction of the flattened routed slice2 block

proc fail {message} {
    puts stderr $message
    exit 1
}

source [file join [file dirname [info script]] report.tcl]

set out_dir [file normalize [env_or BLOCK_DIR build/block]]
set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set gds $out_dir/block.gds
set def $out_dir/block.def
set netlist $out_dir/slice2.spice
set work $out_dir/extract

# The deck instantiates the block with its ports in this order, and probes
# these inner nets by name.
set ports {A[0] A[1] B[0] B[1] CI CLK CO S[0] S[1] TC T[0] T[1] VGND VPWR}
set probed {ph1 ph2}

foreach file [list $gds $def $tech_lef] {
    if {![file exists $file]} {
        fail "missing $file"
    }
}
file delete -force $netlist $work
file mkdir $work

gds readonly true
if {[catch {gds read $gds} message]} {
    fail "$gds: $message"
}
if {[lsearch -exact [cellname list allcells] slice2] < 0} {
    fail "$gds has no cell slice2"
}
if {[catch {lef read $tech_lef} message]} {
    fail "$tech_lef: $message"
}
load slice2

# Net names from the routed DEF as labels, so that inner nets such as ph1
# keep their names through extraction; no geometry is added.
if {[catch {def read $def -annotate -labels} message]} {
    fail "$def: $message"
}

select top cell
flatten slice2_flat
load slice2_flat
select clear

# Extraction writes its .ext files into the current folder.
cd $work
extract all
ext2spice lvs
ext2spice cthresh 0
if {[catch {ext2spice -o $work/slice2_flat.spice} message]} {
    fail "ext2spice: $message"
}
if {![file exists $work/slice2_flat.spice]} {
    fail "Magic wrote no netlist"
}

set f [open $work/slice2_flat.spice]
set text [read $f]
close $f

if {![regexp -line {^\.subckt slice2_flat (.*)$} $text -> found]} {
    fail "no .subckt slice2_flat in the extracted netlist"
}
if {$found ne $ports} {
    fail "ports are '$found', the deck expects '$ports'"
}
set devices [regexp -all -line {^X\S*\s} $text]
if {$devices == 0} {
    fail "the extracted netlist holds no device"
}
foreach net $probed {
    if {![regexp -line "^X\\S* .*\\m[string map {. \\.} $net]\\M" $text]} {
        fail "net $net is not named in the extracted netlist"
    }
}

regsub -line {^\.subckt slice2_flat } $text {.subckt slice2 } text
regsub -line {^\.ends.*$} $text {.ends slice2} text
set f [open $netlist w]
puts $f "* slice2, written by block/extract.tcl from $gds, capacitance only"
puts -nonewline $f [regsub {^\*[^\n]*\n} $text {}]
close $f
puts "wrote $netlist: $devices devices"
exit 0
