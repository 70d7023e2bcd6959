# ocpla__ant_ao21_2: X = G | (P & C), evaluated while CLK is high
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

ocpla::begin ocpla__ant_ao21_2 8.28 {C CLK G P VGND VNB VPB VPWR X}

# N block right of node A: A | P | M | C | F | G | A; delay pair and
# output widths as sized in benches/ant_switch_sizing.sp
ocpla::ant_single {P 6.67 C 7.13 G 7.59} {7.36 F 7.82 A} {n1 0.26} {n 1.35 p 1.0}

ocpla::rail_pins
