# ocpla__ant_xor2_2: X = A ^ B on dual-rail inputs, evaluated while CLK is high
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

ocpla::begin ocpla__ant_xor2_2 8.74 {A A_N B B_N CLK VGND VNB VPB VPWR X}

# N block right of node A: A | A | M1 | B_N | F | B | M2 | A_N | A; delay
# pair and output widths as sized in benches/ant_switch_sizing.sp
ocpla::ant_single {A 6.67 B_N 7.13 B 7.59 A_N 8.05} {7.36 F 8.28 A} {n1 0.24} {n 1.35 p 1.0}

ocpla::rail_pins
