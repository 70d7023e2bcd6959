# ocpla__ant_gp_2: P_N = !(A ^ B), G_N = !(A & B), evaluated while CLK is high
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

ocpla::begin ocpla__ant_gp_2 14.72 {A A_N B B_N CLK G_N P_N VGND VNB VPB VPWR}

set n_y0 $ocpla::n_y0
set n_w $ocpla::n_w
set n_top [expr {$n_y0 + $n_w}]
set y_f $ocpla::y_f
set y_a $ocpla::y_a
set t_clk $ocpla::t_clk
set y_clkd $ocpla::y_clkd
set y_an 3.57
set y_bn 4.25
set pin_top 4.60

# The stages stand back to back with their output sides inwards and the
# delay pair that both share between them; their N blocks sit at the two ends.

# stage P_N to the left, N block (A & B) | (B_N & A_N)
array set p [ocpla::ant_fixed 6.44 -1 {n 1.35 p 1.2}]
ocpla::diffusion n 0.46 $p(10) $n_y0 $n_w
foreach x {2.07 1.61 1.15 0.69} { ocpla::fet n $x $n_y0 $n_w }
foreach x {1.38 0.46} { ocpla::dcon n $x $n_y0 $n_w }
ocpla::mcon 1.38 $y_f
ocpla::hm1 $y_f 1.38 $p(8)
ocpla::mcon 0.46 $y_a
ocpla::hm1 $y_a 0.46 $p(10)

# shared delay pair, sized in benches/ant_switch_sizing.sp with both
# stages' output widths
array set d [ocpla::delay_pair 7.13 [dict merge $ocpla::pair {n1 0.15}]]

# stage G_N to the right, N block A_N | B_N
array set g [ocpla::ant_fixed 9.20 1 {n 1.35 p 1.2}]
ocpla::diffusion n $g(10) 14.26 $n_y0 $n_w
foreach x {13.57 14.03} { ocpla::fet n $x $n_y0 $n_w }
foreach x {13.80 14.26} { ocpla::dcon n $x $n_y0 $n_w }
ocpla::mcon 13.80 $y_f
ocpla::hm1 $y_f $g(8) 13.80
ocpla::mcon 14.26 $y_a
ocpla::hm1 $y_a $g(10) 14.26

# input gates, pads staggered where gates are 0.46 um apart
foreach {x y} {2.07 1.87 1.61 2.55 1.15 1.87 0.69 2.55 13.57 1.87 14.03 2.55} {
    ocpla::vpoly $x $n_top $y
    ocpla::pcon $x $y
}

# A and B: pins straight up
ocpla::pin A 2.07 1.705 $pin_top input
ocpla::pin B 1.61 2.385 $pin_top input

# A_N and B_N join both stages on met1 above the stages' own wiring
ocpla::vli 0.69 2.385 $y_an
ocpla::vli 13.57 1.705 $y_an
ocpla::mcon 0.69 $y_an
ocpla::mcon 13.57 $y_an
ocpla::hm1 $y_an 0.69 13.57
ocpla::vli 1.15 1.705 $y_bn
ocpla::vli 14.03 2.385 $y_bn
ocpla::mcon 1.15 $y_bn
ocpla::mcon 14.03 $y_bn
ocpla::hm1 $y_bn 1.15 14.03
ocpla::pin A_N 0.69 2.385 $y_an input
ocpla::pin B_N 1.15 1.705 $y_bn input

# CLK and CLKD across the pair; the CLK pin sits on a stub to the site grid
ocpla::hm1 $t_clk $p(7) $g(7)
ocpla::hm1 $y_clkd $p(3) $g(3)
ocpla::hli $t_clk $g(6) $g(7)
ocpla::pin CLK $g(6) [expr {$t_clk - 0.085}] [expr {$t_clk + 0.085}] input

# outputs on the X columns
ocpla::pin P_N $p(2) [expr {$n_top + 0.02}] [expr {$ocpla::p_y0 - 0.02}] output
ocpla::pin G_N $g(2) [expr {$n_top + 0.02}] [expr {$ocpla::p_y0 - 0.02}] output

ocpla::rail_pins
