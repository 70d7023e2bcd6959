# write the ocpla_site LEF: tclsh tcl/write_site_lef.tcl PATH
source [file join [file dirname [info script]] ocpla ocpla.tcl]
ocpla::write_site_lef [lindex $argv 0]
