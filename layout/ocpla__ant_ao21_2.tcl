# ocpla__ant_ao21_2: X = G | (P & C), evaluated while CLK is high
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

ocpla::begin ocpla__ant_ao21_2 5.98 {C CLK G P VGND VNB VPB VPWR X}

# N block right of node A: A | P | M | C | F | G | A
ocpla::ant_single {P 4.37 C 4.83 G 5.29} {5.06 F 5.52 A}

ocpla::rail_pins
