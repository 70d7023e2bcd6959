# ocpla__inv_4: Y = !A, two fingers each side
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

ocpla::begin ocpla__inv_4 1.84 {A VGND VNB VPB VPWR Y}

set gates [ocpla::strip n 1 0.36 1.30 {Y VGND Y}]
ocpla::strip p 1 3.26 1.80 {Y VPWR Y}

# sources to rails
ocpla::vli [ocpla::col 2] 0 0.40
ocpla::vli [ocpla::col 2] 5.0 5.44

# gates
foreach x $gates {
    ocpla::vpoly $x 1.66 3.26
}
ocpla::hpoly 2.40 [lindex $gates 0] [lindex $gates 1]
ocpla::pcon [lindex $gates 1] 2.40

# output: left column through, right column by two bars
ocpla::vli [ocpla::col 1] 1.6 3.3
ocpla::vli [ocpla::col 3] 1.6 2.035
ocpla::hli 1.95 [expr {[ocpla::col 1] - 0.085}] [expr {[ocpla::col 3] + 0.085}]
ocpla::vli [ocpla::col 3] 2.735 3.3
ocpla::hli 2.82 [expr {[ocpla::col 1] - 0.085}] [expr {[ocpla::col 3] + 0.085}]

ocpla::pin A [lindex $gates 1] 2.235 2.565 input
ocpla::pin Y [lindex $gates 0] 2.735 2.905 output
ocpla::rail_pins
