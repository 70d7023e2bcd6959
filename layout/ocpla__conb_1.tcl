# ocpla__conb_1: HI = 1, LO = 0 through a cross-tied pair
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

# The two gates stand in different columns so that HI can come down and LO
# go up past each other in li1; that takes a fourth site.
ocpla::begin ocpla__conb_1 1.84 {HI LO VGND VNB VPB VPWR}

set x_n [ocpla::strip n 1 0.36 0.65 {VGND LO}]
set x_p [ocpla::strip p 2 4.06 1.0 {HI VPWR}]
set x_mid [ocpla::col 2]

# sources to rails
ocpla::vli [ocpla::col 1] 0 0.40
ocpla::vli [ocpla::col 3] 5.0 5.44

# LO up to the P gate, below the N gate's pad
set y_lo 2.0
ocpla::vpoly $x_p $y_lo 4.06
ocpla::pcon $x_p $y_lo
ocpla::vli $x_mid 1.0 $y_lo
ocpla::li [expr {$x_mid - 0.085}] [expr {$y_lo - 0.165}] [expr {$x_p + 0.085}] [expr {$y_lo + 0.165}]

# HI down to the N gate
set y_hi 3.0
ocpla::vpoly $x_n 1.01 $y_hi
ocpla::pcon $x_n $y_hi
ocpla::vli $x_mid $y_hi 4.1
ocpla::li [expr {$x_n - 0.085}] [expr {$y_hi - 0.165}] [expr {$x_mid + 0.085}] [expr {$y_hi + 0.165}]

ocpla::pin HI $x_n [expr {$y_hi - 0.165}] [expr {$y_hi + 0.165}] output
ocpla::pin LO $x_p [expr {$y_lo - 0.165}] [expr {$y_lo + 0.165}] output
ocpla::rail_pins
