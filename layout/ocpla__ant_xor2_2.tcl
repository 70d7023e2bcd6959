# ocpla__ant_xor2_2: X = A ^ B on dual-rail inputs, evaluated while CLK is high
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

ocpla::begin ocpla__ant_xor2_2 6.44 {A A_N B B_N CLK VGND VNB VPB VPWR X}

# N block right of node A: A | A | M1 | B_N | F | B | M2 | A_N | A
ocpla::ant_single {A 4.37 B_N 4.83 B 5.29 A_N 5.75} {5.06 F 5.98 A}

ocpla::rail_pins
