# ocpla__ant_or4_2: X = A | B | C | D, evaluated while CLK is high
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

# One PLA row of four inputs.  The delay pair is sized in
# benches/ant_switch_sizing.sp and the 0.6 um N block in
# benches/ant_or4_2_sizing.sp.  N4, N5 and N2 are 1.3 um wide, the widest
# that keeps the pair strip over N1 clear of them and of the nwell.
ocpla::ant_or ocpla__ant_or4_2 4 {n1 0.22} {n 1.3 p 1.0}
