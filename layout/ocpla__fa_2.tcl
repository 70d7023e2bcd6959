# ocpla__fa_2: mirror full adder, carry strip then sum strip with the output inverters
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

ocpla::begin ocpla__fa_2 9.20 {A B CIN COUT SUM VGND VNB VPB VPWR}

# widths from benches/fa_2_sizing.sp
set carry_n 0.65
set carry_p 1.60
set sum_n 0.84
set sum_p 1.00
set n_y0 0.36
set p_top 5.06

# carry gate, columns 1 to 6
set gates [ocpla::strip n 1 $n_y0 $carry_n {x VGND x con - VGND}]
ocpla::strip p 1 [expr {$p_top - $carry_p}] $carry_p {xp VPWR xp con - VPWR}
foreach x $gates {
    ocpla::vpoly $x [expr {$n_y0 + $carry_n}] [expr {$p_top - $carry_p}]
}

# sum gate and both inverters of two fingers, columns 8 to 19
set sum_gates [ocpla::strip n 8 $n_y0 $sum_n {VGND z VGND z sn - - VGND SUM VGND COUT VGND}]
ocpla::strip p 8 [expr {$p_top - $sum_p}] $sum_p {VPWR zp VPWR zp sn - - VPWR SUM VPWR COUT VPWR}
foreach x $sum_gates {
    ocpla::vpoly $x [expr {$n_y0 + $sum_n}] [expr {$p_top - $sum_p}]
}
lappend gates {*}$sum_gates

proc gate {k} { lindex $::gates [expr {$k - 1}] }

# rails
foreach j {2 6 8 10 15 17 19} {
    ocpla::vli [ocpla::col $j] 0 0.40
    ocpla::vli [ocpla::col $j] 5.0 5.44
}

# mcon rows inside the strips, clear of the rails
set y_nm 0.78
set y_pm 4.62

# x and z on met1 across their rail column
foreach y [list $y_nm $y_pm] {
    foreach {j1 j2} {1 3 9 11} {
        ocpla::mcon [ocpla::col $j1] $y
        ocpla::mcon [ocpla::col $j2] $y
        ocpla::hm1 $y [ocpla::col $j1] [ocpla::col $j2]
    }
}

# con, sn, SUM and COUT from N strip to P strip on met1
foreach j {4 12 16 18} {
    ocpla::mcon [ocpla::col $j] $y_nm v
    ocpla::mcon [ocpla::col $j] $y_pm v
    ocpla::vm1 [ocpla::col $j] $y_nm $y_pm
}

# Pads of neighbouring gates sit two tracks apart.  The four lower tracks
# pass under the tall carry P strip, the sn track only over the sum strip.
set y_lo [expr {$n_y0 + max($carry_n, $sum_n) + 0.355}]
set y_carry [expr {$p_top - $carry_p - 0.355}]
set pitch [expr {floor(($y_carry - $y_lo) / 3.0 * 200) / 200.0}]
foreach name {cin a con b sn} k {0 1 2 3 4} {
    set track($name) [expr {$y_lo + $k * $pitch}]
}
if {$track(sn) > $p_top - $sum_p - 0.355 || $pitch < 0.42} {
    error "tracks do not fit between the strips"
}

# inputs
foreach {name ks} {a {1 5 6 12} b {2 4 7 11} cin {3 8 10}} {
    set y $track($name)
    foreach k $ks {
        ocpla::pcon [gate $k] $y
    }
    ocpla::hli $y [gate [lindex $ks 0]] [gate [lindex $ks end]]
}

# con to the sum gate and the COUT inverter
set y $track(con)
ocpla::mcon [ocpla::col 4] $y v
ocpla::pcon [gate 9] $y
ocpla::hpoly $y [gate 15] [gate 16]
ocpla::pcon [gate 16] $y
ocpla::hli $y [ocpla::col 4] [gate 16]

# sn to the SUM inverter
set y $track(sn)
ocpla::mcon [ocpla::col 12] $y v
ocpla::hpoly $y [gate 13] [gate 14]
ocpla::pcon [gate 13] $y
ocpla::hli $y [ocpla::col 12] [gate 13]

# outputs onto the site grid
set y $track(cin)
ocpla::mcon [ocpla::col 16] $y v
ocpla::hli $y [ocpla::col 16] [gate 14]
ocpla::mcon [ocpla::col 18] $y v
ocpla::hli $y [gate 15] [ocpla::col 18]

ocpla::pin A [gate 1] [expr {$track(a) - 0.165}] [expr {$track(a) + 0.165}] input
ocpla::pin B [gate 2] [expr {$track(b) - 0.165}] [expr {$track(b) + 0.165}] input
ocpla::pin CIN [gate 3] [expr {$track(cin) - 0.165}] [expr {$track(cin) + 0.165}] input
ocpla::pin SUM [gate 14] [expr {$track(cin) - 0.085}] [expr {$track(cin) + 0.085}] output
ocpla::pin COUT [gate 15] [expr {$track(cin) - 0.085}] [expr {$track(cin) + 0.085}] output
ocpla::rail_pins
