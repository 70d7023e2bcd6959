# ocpla__ant_or4_2: X = A | B | C | D, evaluated while CLK is high
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

# one PLA row of four inputs; delay pair and output widths as sized in
# benches/ant_switch_sizing.sp, N block as in benches/ant_or4_2_sizing.sp
ocpla::ant_or ocpla__ant_or4_2 4 {n1 0.15} {n 1.35 p 1.0 block 0.6}
