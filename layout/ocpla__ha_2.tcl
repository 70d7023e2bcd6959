# ocpla__ha_2: COUT = A & B, SUM = A ^ B
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ocpla

ocpla::begin ocpla__ha_2 5.52 {A B COUT SUM VGND VNB VPB VPWR}

set n_y0 0.36
set n_w 0.65
set p_y0 4.06
set p_w 1.0
set n_top [expr {$n_y0 + $n_w}]

# OAI block, 0.1 um off the grid so that its strips clear the NAND's
#   N  SN | C | n2 | B | VGND | A | n2
#   P  SN | C | VPWR | B | n3 | A | SN
set oai {0.36 0.82 1.28 1.74}
lassign $oai o0 o1 o2 o3
foreach type {n p} y0 [list $n_y0 $p_y0] w [list $n_w $p_w] {
    ocpla::diffusion $type $o0 $o3 $y0 $w
    foreach x {0.59 1.05 1.51} {
        ocpla::fet $type $x $y0 $w
    }
}
foreach x $oai {
    ocpla::dcon n $x $n_y0 $n_w
}
foreach x [list $o0 $o1 $o3] {
    ocpla::dcon p $x $p_y0 $p_w
}
lassign {0.59 1.05 1.51} x_c x_b2 x_a2

# NAND and the two inverters
set gates [ocpla::strip n 5 $n_y0 $n_w {CN - VGND COUT VGND SUM VGND}]
ocpla::strip p 5 $p_y0 $p_w {VPWR CN VPWR COUT VPWR SUM VPWR}
lassign $gates x_a1 x_b1 x_i1 x_i2 x_i3 x_i4

# rails
foreach x [list $o2 [ocpla::col 7] [ocpla::col 9] [ocpla::col 11]] {
    ocpla::vli $x 0 0.40
}
foreach x [list $o1 [ocpla::col 5] [ocpla::col 7] [ocpla::col 9] [ocpla::col 11]] {
    ocpla::vli $x 5.0 5.44
}

# gate columns
foreach x [concat [list $x_c $x_b2 $x_a2] $gates] {
    ocpla::vpoly $x $n_top $p_y0
}

# pad heights: B, CN, A, SN
set y_b 1.75
set y_cn 2.3
set y_a 2.75
set y_sn 3.25

# n2 strap over the VGND contact
ocpla::vli $o1 1.0 1.37
ocpla::vli $o3 1.0 1.37
ocpla::hli 1.285 [expr {$o1 - 0.085}] [expr {$o3 + 0.085}]

# drain column from the N strip to the P strip, stepped aside to x_by
# between y1 and y2 to clear a gate pad
proc detour {x x_by y1 y2} {
    set left [expr {min($x, $x_by) - 0.085}]
    set right [expr {max($x, $x_by) + 0.085}]
    ocpla::vli $x 1.0 [expr {$y1 + 0.085}]
    ocpla::hli $y1 $left $right
    ocpla::vli $x_by [expr {$y1 - 0.085}] [expr {$y2 + 0.085}]
    ocpla::hli $y2 $left $right
    ocpla::vli $x [expr {$y2 - 0.085}] 4.1
}

# SN: left column around the C pad, strap under the P strip
detour $o0 0.25 1.88 2.72
ocpla::hli 3.785 [expr {$o0 - 0.085}] [expr {$o3 + 0.085}]
ocpla::vli $o3 [expr {$y_sn - 0.085}] 4.1

# CN: one li1 run from the C pad to the COUT inverter
ocpla::pcon $x_c $y_cn
ocpla::hli $y_cn [expr {$x_c - 0.085}] [expr {$x_i1 + 0.085}]
ocpla::vli [ocpla::col 5] 1.0 $y_cn
ocpla::vli [ocpla::col 6] $y_cn 4.1
ocpla::pcon $x_i1 $y_cn
ocpla::hpoly $y_cn $x_i1 $x_i2

# COUT around the inverter pad
detour [ocpla::col 8] [ocpla::col 9] 1.88 2.72

# A: poly across the gap
ocpla::hpoly $y_a $x_a2 $x_a1
ocpla::pcon 2.07 $y_a

# B on met1 over the CN run
ocpla::pcon $x_b2 $y_b
ocpla::pcon $x_b1 $y_b
ocpla::mcon $x_b2 $y_b
ocpla::mcon $x_b1 $y_b
ocpla::hm1 $y_b $x_b2 $x_b1

# SN on met1 to the SUM inverter
ocpla::pcon $x_i3 $y_sn
ocpla::hpoly $y_sn $x_i3 $x_i4
ocpla::mcon $o3 $y_sn
ocpla::mcon $x_i3 $y_sn
ocpla::hm1 $y_sn $o3 $x_i3

# SUM around its pad
detour [ocpla::col 10] [ocpla::col 11] 2.83 3.67

ocpla::pin A 2.07 [expr {$y_a - 0.165}] [expr {$y_a + 0.165}] input
ocpla::pin B $x_b1 [expr {$y_b - 0.165}] [expr {$y_b + 0.165}] input
ocpla::pin COUT $x_i2 1.795 1.965 output
ocpla::pin SUM $x_i4 2.745 2.915 output
ocpla::rail_pins
