# ocpla__ant_gp_2: P_N = !(A ^ B), G_N = !(A & B), evaluated while CLK is high
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla
namespace import ocpla::cx

ocpla::begin ocpla__ant_gp_2 16.10 {A A_N B B_N CLK G_N P_N VGND VNB VPB VPWR}

set n_y0 $ocpla::n_y0
set n_w $ocpla::n_w
set y_f $ocpla::y_f
set y_a $ocpla::y_a
set t_clk $ocpla::t_clk
set y_an 3.57
set y_bn 4.25
set pin_top 4.60

# stage P_N on columns 1 to 17, N block (A & B) | (A_N & B_N)
ocpla::ant_fixed 1 1
ocpla::diffusion n [cx 11] [cx 17] $n_y0 $n_w
foreach c {12 13 15 16} { ocpla::fet n [cx $c] $n_y0 $n_w }
foreach c {14 17} { ocpla::dcon n [cx $c] $n_y0 $n_w }
ocpla::mcon [cx 14] $y_f
ocpla::hm1 $y_f [cx 9] [cx 14]
ocpla::mcon [cx 17] $y_a
ocpla::hm1 $y_a [cx 11] [cx 17]

# stage G_N mirrored on columns 33 down to 19, N block A_N | B_N
ocpla::ant_fixed 33 -1
ocpla::diffusion n [cx 19] [cx 23] $n_y0 $n_w
foreach c {20 22} { ocpla::fet n [cx $c] $n_y0 $n_w }
foreach c {19 21} { ocpla::dcon n [cx $c] $n_y0 $n_w }
ocpla::mcon [cx 21] $y_f
ocpla::hm1 $y_f [cx 21] [cx 25]
ocpla::mcon [cx 19] $y_a
ocpla::hm1 $y_a [cx 19] [cx 23]

# input gates, pads staggered where columns are adjacent
set n_top [expr {$n_y0 + $n_w}]
foreach {c y} {12 1.87 13 2.55 15 1.87 16 2.55 20 1.87 22 1.87} {
    ocpla::vpoly [cx $c] $n_top $y
    ocpla::pcon [cx $c] $y
}

# A and B: pins straight up
ocpla::pin A [cx 12] 1.705 $pin_top input
ocpla::pin B [cx 13] 2.385 $pin_top input

# A_N and B_N join both stages on met1
ocpla::vli [cx 16] 2.385 $y_an
ocpla::vli [cx 22] 1.705 $y_an
ocpla::mcon [cx 16] $y_an
ocpla::mcon [cx 22] $y_an
ocpla::hm1 $y_an [cx 16] [cx 22]
ocpla::vli [cx 15] 1.705 $y_bn
ocpla::vli [cx 20] 1.705 $y_bn
ocpla::mcon [cx 15] $y_bn
ocpla::mcon [cx 20] $y_bn
ocpla::hm1 $y_bn [cx 15] [cx 20]
ocpla::pin A_N [cx 16] 2.385 $y_an input
ocpla::pin B_N [cx 15] 1.705 $y_bn input

# CLK across both stages
ocpla::hm1 $t_clk [cx 4] [cx 30]
ocpla::pin CLK [cx 8] [expr {$t_clk - 0.165}] [expr {$t_clk + 0.165}] input

# outputs on the X columns
ocpla::pin P_N [cx 3] [expr {$n_top + 0.02}] [expr {$ocpla::p_y0 - 0.02}] output
ocpla::pin G_N [cx 31] [expr {$n_top + 0.02}] [expr {$ocpla::p_y0 - 0.02}] output

ocpla::rail_pins
