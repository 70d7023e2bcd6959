# ocpla__tap: nwell to VPWR, substrate to VGND
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

ocpla::begin ocpla__tap 0.92 {VGND VPWR} WELLTAP

# substrate tie
ocpla::rect psubdiff 0.24 0.505 0.68 1.175
ocpla::rect psubdiffcont 0.375 0.565 0.545 1.115
ocpla::li 0.375 0 0.545 1.195

# nwell tie
ocpla::rect nsubdiff 0.24 4.265 0.68 4.935
ocpla::rect nsubdiffcont 0.375 4.325 0.545 4.875
ocpla::li 0.375 4.245 0.545 5.44

ocpla::rail_pins 0
