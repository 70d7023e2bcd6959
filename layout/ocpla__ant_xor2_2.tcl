# ocpla__ant_xor2_2: X = A ^ B on dual-rail inputs, evaluated while CLK is high
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

ocpla::begin ocpla__ant_xor2_2 6.44 {A A_N B B_N CLK VGND VNB VPB VPWR X}

set n_y0 $ocpla::n_y0
set n_w $ocpla::n_w
set n_top [expr {$n_y0 + $n_w}]
set y_f $ocpla::y_f
set y_a $ocpla::y_a
set t_clk $ocpla::t_clk
set pin_top 4.60

# fixed part from the VPWR contact at x = 0.46, N block to the right:
# A | A | M1 | B_N | F | B | M2 | A_N | A
array set s [ocpla::ant_fixed 0.46 1]
ocpla::diffusion n $s(10) 5.98 $n_y0 $n_w
foreach x {4.37 4.83 5.29 5.75} { ocpla::fet n $x $n_y0 $n_w }
foreach x {5.06 5.98} { ocpla::dcon n $x $n_y0 $n_w }
ocpla::mcon 5.06 $y_f
ocpla::hm1 $y_f $s(8) 5.06
ocpla::mcon 5.98 $y_a
ocpla::hm1 $y_a $s(10) 5.98

# input gates, pads staggered, pins straight up
foreach {name x y} {A 4.37 1.87 B_N 4.83 2.55 B 5.29 1.87 A_N 5.75 2.55} {
    ocpla::vpoly $x $n_top $y
    ocpla::pcon $x $y
    ocpla::pin $name $x [expr {$y - 0.165}] $pin_top input
}

# CLK pin on a stub to the site grid
ocpla::hli $t_clk $s(6) $s(7)
ocpla::pin CLK $s(6) [expr {$t_clk - 0.085}] [expr {$t_clk + 0.085}] input

ocpla::pin X $s(2) [expr {$n_top + 0.02}] [expr {$ocpla::p_y0 - 0.02}] output

ocpla::rail_pins
