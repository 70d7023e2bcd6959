# ocpla drawing package for Magic 8.3 (sky130A tech, internal units of 5 nm)

package provide ocpla 1.0

namespace eval ocpla {
    variable site 0.46
    variable height 5.44
    variable rail 0.96
    variable nwell_y 2.72
    variable nwell_over 0.19
    variable lvtn_top 2.42

    # device strips
    variable pitch 0.46
    variable diff_end 0.145
    variable con_end 0.06
    variable li_end 0.08
    variable endcap 0.13

    variable cell ""
    variable width 0
    variable hints {}
    variable cuts {}
    variable ports {}
    namespace export cx
}

# Geometry checks, usable without Magic

proc ocpla::units {x} {
    if {![string is double -strict $x]} {
        error "not a number: '$x'"
    }
    set n [expr {$x * 200.0}]
    set r [expr {round($n)}]
    if {abs($n - $r) > 1e-6} {
        error "$x um is off the 5 nm grid"
    }
    return [expr {int($r)}]
}

proc ocpla::sites {w} {
    variable site
    set n [units $w]
    set s [units $site]
    if {$n <= 0 || $n % $s != 0} {
        error "width $w um is not a whole number of sites"
    }
    return [expr {$n / $s}]
}

proc ocpla::on_grid {x} {
    variable site
    variable width
    set n [units $x]
    set s [units $site]
    if {($n - $s / 2) % $s != 0} {
        error "pin at x = $x um is off the site grid"
    }
    if {$width > 0 && ($n <= 0 || $n >= [units $width])} {
        error "pin at x = $x um is outside the cell"
    }
    return $n
}

# Painting

proc ocpla::rect {layer x1 y1 x2 y2} {
    foreach v [list $x1 $y1 $x2 $y2] { units $v }
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box [units $x1] [units $y1] [units $x2] [units $y2]
    paint $layer
}

proc ocpla::hint {layer x1 y1 x2 y2} {
    variable hints
    dict lappend hints $layer [units $x1] [units $y1] [units $x2] [units $y2]
}

proc ocpla::li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }
proc ocpla::m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc ocpla::poly {x1 y1 x2 y2} { rect poly $x1 $y1 $x2 $y2 }

# vertical and horizontal wires by centre line
proc ocpla::wire {layer half dir at a b} {
    set lo [expr {min($a, $b)}]
    set hi [expr {max($a, $b)}]
    if {$dir eq "v"} {
        rect $layer [expr {$at - $half}] $lo [expr {$at + $half}] $hi
    } else {
        rect $layer $lo [expr {$at - $half}] $hi [expr {$at + $half}]
    }
}
proc ocpla::vli {x y1 y2} { wire locali 0.085 v $x $y1 $y2 }
proc ocpla::hli {y x1 x2} { wire locali 0.085 h $y $x1 $x2 }
# met1 wires run from centre to centre, with square ends
proc ocpla::vm1 {x y1 y2} {
    wire metal1 0.07 v $x [expr {min($y1, $y2) - 0.07}] [expr {max($y1, $y2) + 0.07}]
}
proc ocpla::hm1 {y x1 x2} {
    wire metal1 0.07 h $y [expr {min($x1, $x2) - 0.07}] [expr {max($x1, $x2) + 0.07}]
}
proc ocpla::vpoly {x y1 y2} { wire poly 0.075 v $x $y1 $y2 }
proc ocpla::hpoly {y x1 x2} { wire poly 0.075 h $y $x1 $x2 }

# poly contact with its poly and li pads
proc ocpla::pcon {x y} {
    poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li to met1 contact; met1 pad long in x unless told otherwise
proc ocpla::mcon {x y {dir h}} {
    if {$dir ni {h v}} {
        error "mcon pad direction must be h or v"
    }
    li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "h"} {
        m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    variable cuts
    lappend cuts [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
}

# Cell outline, rails, wells, implants and boundary

proc ocpla::begin {name w ports_in {class CORE}} {
    variable cell
    variable width
    variable hints
    variable ports
    variable height
    variable site
    variable rail
    variable nwell_y
    variable nwell_over
    variable lvtn_top

    set n [sites $w]
    if {$class ni {CORE WELLTAP SPACER}} {
        error "unknown cell class '$class'"
    }
    if {[llength $ports_in] == 0} {
        error "no port order given"
    }
    set cell $name
    set width $w
    set hints {}
    variable cuts {}
    set ports $ports_in

    load $name -silent
    select top cell
    box values 0 0 0 0
    erase *

    # rails
    set half [expr {$rail / 2.0}]
    m1 0 -$half $w $half
    m1 0 [expr {$height - $half}] $w [expr {$height + $half}]
    li 0 -0.17 $w 0.17
    li 0 [expr {$height - 0.17}] $w [expr {$height + 0.17}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$site * $k + $site / 2.0}]
        foreach y [list 0 $height] {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    # wells
    # nwell reaches its 0.84 um width past the sides of a narrower cell
    set side [expr {max(0.0, (0.84 - $w) / 2.0)}]
    rect nwell -$side $nwell_y [expr {$w + $side}] [expr {$height + $nwell_over}]
    rect pwell 0 0 $w $nwell_y

    # implants and boundary
    if {$class ne "WELLTAP"} {
        hint NSDM 0 0 $w $nwell_y
        hint PSDM 0 $nwell_y $w $height
        hint LVTN 0 0 $w $lvtn_top
    } else {
        # Tie islands span the width but stay 0.38 um off the top and bottom
        # edges, so the edges look like any row cell's to the rows above and
        # below and no implant corner meets a neighbour's.
        hint NSDM 0 0 $w 0.38
        hint PSDM 0 0.38 $w 1.30
        hint NSDM 0 1.30 $w $nwell_y
        hint PSDM 0 $nwell_y $w 4.14
        hint NSDM 0 4.14 $w 5.06
        hint PSDM 0 5.06 $w $height
        # LVTN as in any row cell, so rows meet it without corners
        hint LVTN 0 0 $w $lvtn_top
    }
    hint STDCELL 0 0 $w $height

    property FIXED_BBOX "0 0 [units $w] [units $height]"
    property LEFclass [string trim "CORE [string map {CORE {}} $class]"]
    property LEFsite ocpla_site
    property LEFsymmetry "X Y"
    return $n
}

# Device strips
#
# Contact columns sit at x = 0.46 j and gates halfway between, on the
# site grid.  nets is the list of contact nets left to right, "-" for a
# column with no contact; the gate count is one less.  Returns the list
# of gate centres.

proc ocpla::strip {type j0 y0 w nets} {
    variable pitch
    set ncol [llength $nets]
    if {$ncol < 2} {
        error "a strip needs at least two contact columns"
    }
    set x1 [col $j0]
    diffusion $type $x1 [col [expr {$j0 + $ncol - 1}]] $y0 $w
    set gates {}
    for {set k 0} {$k < $ncol - 1} {incr k} {
        set xg [expr {$x1 + $pitch * $k + $pitch / 2.0}]
        fet $type $xg $y0 $w
        lappend gates $xg
    }
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            dcon $type [expr {$x1 + $pitch * $k}] $y0 $w
        }
        incr k
    }
    return $gates
}

# contact column x of slot j
proc ocpla::col {j} {
    variable pitch
    return [expr {$pitch * $j}]
}

# Column grid of the ANT cells: every column on the site grid

proc ocpla::cx {c} {
    variable site
    return [expr {$site * $c + $site / 2.0}]
}

proc ocpla::fet_layers {type} {
    switch -- $type {
        n { return {ndiff nmoslvt ndiffc} }
        p { return {pdiff pmos pdiffc} }
        default { error "unknown device type '$type'" }
    }
}

# diffusion from the contact column xa to xb
proc ocpla::diffusion {type xa xb y0 w} {
    variable diff_end
    lassign [fet_layers $type] diff
    rect $diff [expr {$xa - $diff_end}] $y0 [expr {$xb + $diff_end}] [expr {$y0 + $w}]
}

proc ocpla::fet {type x y0 w {l 0.15}} {
    variable endcap
    lassign [fet_layers $type] diff fet
    if {$w < 0.42} {
        error "width $w um is below the 0.42 um model limit"
    }
    if {![string is double -strict $l] || $l < 0.15} {
        error "length $l um is below the 0.15 um minimum"
    }
    set half [expr {$l / 2.0}]
    units $half
    set y1 [expr {$y0 + $w}]
    rect $fet [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    wire poly $half v $x [expr {$y0 - $endcap}] $y0
    wire poly $half v $x $y1 [expr {$y1 + $endcap}]
}

proc ocpla::dcon {type x y0 w} {
    variable con_end
    variable li_end
    lassign [fet_layers $type] diff fet dc
    set y1 [expr {$y0 + $w}]
    rect $dc [expr {$x - 0.085}] [expr {$y0 + $con_end}] [expr {$x + 0.085}] [expr {$y1 - $con_end}]
    vli $x [expr {$y0 + $con_end - $li_end}] [expr {$y1 - $con_end + $li_end}]
}

# ANT stage, fixed part (precharge, foot, feedback and output devices)
#
#   N row  h2 X | h3 N4 CLK | J | n5 N5 CLKD | h4 K | h5 N2 A | h6 VGND | h7 N1 CLK | h8 F | h9 N3 K | h10 A
#   P rows h0 VPWR | h1 P2 A | h2 X     h4 K | h5 P3 A | h6 VPWR | h7 P1 CLK | h8 A
#
# Columns h are 0.345 um apart from x0 in direction dir, so a contact and
# its gate can each carry li1 and met1 of their own; N5 stands one site
# past N4 with J uncontacted between them, and h4 on are one site further
# out.  h2, h6 and h10 fall on the site grid when x0 is a site boundary.
# The N block joins at h10: F on met1 at y_f, A on met1 at y_a.  CLK
# leaves on met1 at t_clk, and CLKD comes in on met1 at y_clkd to h3.

namespace eval ocpla {
    variable step 0.345
    variable n_y0 0.36
    variable n_w 1.0
    variable p_y0 4.06
    variable p_w 1.0
    variable y_f 0.78
    variable y_a 1.18
    variable t_k 1.80
    variable t_a 2.25
    variable t_clk 2.89
    variable y_clkd 1.80
    variable y_clkb 2.40

    # delay pair: N and P widths, and the length of each device (n1 p1 of
    # the inverter on CLK, n2 p2 of the one that drives CLKD)
    variable pair {wn 0.42 wp 0.42 n1 0.15 p1 0.15 n2 0.15 p2 0.15}

    # output devices: n for N4, N5 and N2, p for P2
    variable outputs {n 1.0 p 1.0}
    variable n_w_max 1.35
    variable p_w_max 1.8
}

proc ocpla::ant_fixed {x0 dir {widths {}}} {
    variable step
    variable n_y0
    variable n_w
    variable p_y0
    variable p_w
    variable y_f
    variable y_a
    variable t_k
    variable t_a
    variable t_clk
    variable y_clkd
    variable height
    variable site
    variable outputs
    variable n_w_max
    variable p_w_max

    if {$dir ni {1 -1}} {
        error "direction must be 1 or -1"
    }
    set widths [dict merge $outputs $widths]
    if {[dict size $widths] != 2} {
        error "output widths must be n and p, not '[dict keys $widths]'"
    }
    set wn [dict get $widths n]
    set wp [dict get $widths p]
    foreach {w low high} [list $wn $n_w $n_w_max $wp $p_w $p_w_max] {
        if {![string is double -strict $w] || $w < $low || $w > $high} {
            error "output width '$w' is outside $low to $high um"
        }
        units $w
    }
    units $x0
    for {set h 0} {$h <= 10} {incr h} {
        set x($h) [expr {$x0 + $dir * ($step * $h + ($h >= 4 ? $site : 0))}]
    }
    set x(n5) [expr {$x(3) + $dir * $site}]
    set n_top [expr {$n_y0 + $n_w}]
    set out_top [expr {$n_y0 + $wn}]
    set p_top [expr {$p_y0 + $p_w}]
    set p2_bottom [expr {$p_top - $wp}]

    # N row, taller from X to VGND for N4, N5 and N2
    diffusion n [expr {min($x(2), $x(6))}] [expr {max($x(2), $x(6))}] $n_y0 $wn
    diffusion n [expr {min($x(6), $x(10))}] [expr {max($x(6), $x(10))}] $n_y0 $n_w
    foreach h {2 4 6} { dcon n $x($h) $n_y0 $wn }
    foreach h {8 10} { dcon n $x($h) $n_y0 $n_w }
    foreach h {3 n5 5} { fet n $x($h) $n_y0 $wn }
    foreach h {7 9} { fet n $x($h) $n_y0 $n_w }

    # P rows, P2 reaching down from the top of the row
    diffusion p [expr {min($x(0), $x(2))}] [expr {max($x(0), $x(2))}] $p2_bottom $wp
    diffusion p [expr {min($x(4), $x(8))}] [expr {max($x(4), $x(8))}] $p_y0 $p_w
    foreach h {0 2} { dcon p $x($h) $p2_bottom $wp }
    foreach h {4 6 8} { dcon p $x($h) $p_y0 $p_w }
    fet p $x(1) $p2_bottom $wp
    foreach h {5 7} { fet p $x($h) $p_y0 $p_w }

    # rails
    vli $x(6) 0 $n_top
    vli $x(6) $p_y0 $height
    vli $x(0) $p_y0 $height

    # X and K straight through
    vli $x(2) $n_top $p_y0
    vli $x(4) $n_top $p_y0

    # gates: A and CLK columns run through, the others end at their pads
    vpoly $x(5) $out_top $p_y0
    vpoly $x(7) $n_top $p_y0
    vpoly $x(3) $out_top $t_clk
    vpoly $x(9) $n_top $t_k
    vpoly $x(1) $t_a $p2_bottom
    pcon $x(3) $t_clk
    pcon $x(7) $t_clk
    pcon $x(5) $t_a
    pcon $x(1) $t_a
    pcon $x(9) $t_k

    # K to the N3 gate; the pad at h9 stands long in y, clear of the riser at h10
    mcon $x(4) $t_k
    mcon $x(9) $t_k v
    hm1 $t_k $x(4) $x(9)

    # node A: P1 drain, gates of N2, P3 and P2, and the N block
    vli $x(8) $t_a $p_y0
    foreach h {1 5 8} { mcon $x($h) $t_a }
    hm1 $t_a $x(1) $x(10)
    mcon $x(10) $y_a
    vm1 $x(10) $y_a $t_a

    # foot F
    mcon $x(8) $y_f

    # CLK
    mcon $x(3) $t_clk
    mcon $x(7) $t_clk
    hm1 $t_clk $x(3) $x(7)

    # CLKD: N5 pad, li1 over N4's gate to a met1 pad at h3.  A tall N5
    # takes its pad higher, clear of the diffusion, on the same li1.
    set pad_y [expr {max($y_clkd, $out_top + 0.275)}]
    vpoly $x(n5) $out_top $pad_y
    pcon $x(n5) $pad_y
    vli $x(n5) [expr {$y_clkd - 0.085}] $pad_y
    hli $y_clkd $x(3) $x(n5)
    mcon $x(3) $y_clkd

    return [array get x]
}

# Delay pair CLK to CLKB to CLKD, contact columns c0 to c4 0.345 um apart
# from c0 rightwards: CLKB | CLK gate | rails | CLKB gate | CLKD.  The N
# devices sit at the bottom of the N row, the P devices at the top of the
# P row, each gate joined to its partner by a minimum poly line.  CLK comes
# in on met1 at t_clk at c1, CLKD leaves on met1 at y_clkd at c4.  sizes
# is a dict of the widths wn and wp and the lengths n1, p1, n2 and p2.

proc ocpla::delay_pair {c0 sizes} {
    variable step
    variable n_y0
    variable p_y0
    variable p_w
    variable t_clk
    variable y_clkd
    variable y_clkb
    variable height

    foreach key {wn wp n1 p1 n2 p2} {
        if {![dict exists $sizes $key]} {
            error "delay pair sizes lack $key"
        }
    }
    set wn [dict get $sizes wn]
    set wp [dict get $sizes wp]
    units $c0
    for {set k 0} {$k <= 4} {incr k} {
        set c($k) [expr {$c0 + $step * $k}]
    }
    set p_top [expr {$p_y0 + $p_w}]
    set p_bot [expr {$p_top - $wp}]
    set n_top [expr {$n_y0 + $wn}]
    if {$p_bot < $p_y0 || $wn > 1.0} {
        error "delay pair widths $wn and $wp do not fit their rows"
    }

    # devices
    diffusion n $c(0) $c(4) $n_y0 $wn
    diffusion p $c(0) $c(4) $p_bot $wp
    foreach k {0 2 4} {
        dcon n $c($k) $n_y0 $wn
        dcon p $c($k) $p_bot $wp
    }
    foreach k {1 3} stage {1 2} {
        fet n $c($k) $n_y0 $wn [dict get $sizes n$stage]
        fet p $c($k) $p_bot $wp [dict get $sizes p$stage]
        vpoly $c($k) $n_top $p_bot
    }

    # rails, outputs
    vli $c(2) 0 $n_top
    vli $c(2) $p_bot $height
    vli $c(0) $n_top $p_bot
    vli $c(4) $n_top $p_bot

    # CLK in, CLKB across, CLKD out
    pcon $c(1) $t_clk
    mcon $c(1) $t_clk
    pcon $c(3) $y_clkb
    hli $y_clkb $c(0) $c(3)
    mcon $c(4) $y_clkd

    return [array get c]
}

# One ANT stage from the VPWR contact at x = 2.30 um, right of its delay
# pair, its N block on one strip to the right of node A's column.  gates
# {pin x ...} are input gates on the site grid, each with a pin straight up,
# pads staggered from the first; contacts {x net ...} are the strip's own
# contact columns, net F or A.  The strip ends at the last contact.

proc ocpla::ant_single {gates contacts {sizes {}} {widths {}}} {
    variable n_y0
    variable n_w
    variable y_f
    variable y_a
    variable t_clk
    variable y_clkd
    variable p_y0
    variable pair

    if {[llength $gates] == 0 || [llength $gates] % 2 != 0} {
        error "gates must be pairs of pin and x"
    }
    if {[llength $contacts] == 0 || [llength $contacts] % 2 != 0} {
        error "contacts must be pairs of x and net"
    }
    set n_top [expr {$n_y0 + $n_w}]
    array set c [delay_pair 0.33 [dict merge $pair $sizes]]
    array set s [ant_fixed 2.30 1 $widths]
    hm1 $t_clk $c(1) $s(3)
    hm1 $y_clkd $c(4) $s(3)
    set end [lindex $contacts end-1]
    diffusion n $s(10) $end $n_y0 $n_w

    foreach {x net} $contacts {
        dcon n $x $n_y0 $n_w
        switch -- $net {
            F {
                mcon $x $y_f
                hm1 $y_f $s(8) $x
            }
            A {
                mcon $x $y_a
                hm1 $y_a $s(10) $x
            }
            default { error "strip contact net must be F or A, not '$net'" }
        }
    }

    set k 0
    foreach {name x} $gates {
        set y [expr {$k % 2 ? 2.55 : 1.87}]
        fet n $x $n_y0 $n_w
        vpoly $x $n_top $y
        pcon $x $y
        pin $name $x [expr {$y - 0.165}] 4.60 input
        incr k
    }

    # CLK on a stub to the site grid; X on its column
    hli $t_clk $s(6) $s(7)
    pin CLK $s(6) [expr {$t_clk - 0.085}] [expr {$t_clk + 0.085}] input
    pin X $s(2) [expr {$n_top + 0.02}] [expr {$p_y0 - 0.02}] output
}

# ANT OR stage, X = OR of n inputs named A, B, ... in order (1 to 9), also
# drawn for the PLA rows of the macro.  The N devices of the stage share one
# strip from y = 0.36 um, each contact serving the gates on both sides: the
# block of n inputs, then N3, N1, N2, N5 and N4.  The strip widens from the
# block to 1.0 um at N3 and to the output width at N2.  ND1 and ND2 sit on a
# short strip over N1 with PD1 and PD2 straight above them, so N1, ND1 and
# PD1 share one poly column.  P1 and P3 sit over the block, P2 over N4.
#
# ND1 may be drawn longer than the column, 0.15 to 0.26 um.  It widens the
# column leftwards over the pair strip, and past 0.255 um rightwards too,
# pushing ND2 and CLKD right and N2's column with them.  To leave it room,
# N3's pad stands left of its column and the last input's column leans
# left above its endcap.
#
#   N strip      A | in | F | in ... A | N3 | F | N1 | VGND | N2 | K | N5 | J | N4 | X
#   pair strips                  CLKB | ND1 PD1 | rail | ND2 PD2 | CLKD
#   P row        A | P1 | VPWR | P3 | K                       VPWR | P2 | X

namespace eval ocpla {
    variable or_max 9

    # Strip widths.  N4, N5 and N2 are as wide as the pair strip allows;
    # narrower ones leave the li1 at K under its minimum area.
    variable or_block_w 0.6
    variable or_out_w 1.3
    variable or_mid_w 1.0
    variable or_pair_w 0.42
    variable or_nd1_max 0.26

    # rows
    variable or_pair_y0 1.93
    variable or_p_y0 4.06
    variable or_p_top 5.06

    # met1 tracks
    variable or_y_f 0.735
    variable or_y_a 1.06
    variable or_y_k 1.635
    variable or_y_top 4.60

    # pad rows
    variable or_pad_low 1.635
    variable or_pad_high 2.175
    variable or_pin_top 3.30
    variable or_y_n5 2.14
    variable or_y_n4 2.68
    variable or_y_clkb 2.625
    variable or_y_clk 3.165
    variable or_y_node 3.30
    variable or_y_clkb_top 3.72
    variable or_y_p3 3.70
}

# input pins of an n-input OR stage
proc ocpla::or_inputs {n} {
    variable or_max
    if {![string is integer -strict $n] || $n < 1 || $n > $or_max} {
        error "an ANT OR stage takes 1 to $or_max inputs, not '$n'"
    }
    return [lrange {A B C D E F G H I} 0 [expr {$n - 1}]]
}

# Fewer than three inputs leave too little room over the block for P1 and
# P3, so the row gains sites on the left.
proc ocpla::or_lead {n} {
    set count [llength [or_inputs $n]]
    return [expr {$count < 3 ? 3 - $count : 0}]
}

# cell width: a site per input and seven more
proc ocpla::or_width {n} {
    set count [llength [or_inputs $n]]
    return [format %.2f [expr {0.46 * ($count + 7 + [or_lead $n])}]]
}

# Column plan, usable without Magic: the block's gates, pins, contacts and
# contact nets as lists, and the x of every other column under cols, for
# ND1 length nd1.  Gates sit 0.16 um left of their pins, so that the strip
# ends 0.135 um inside the cell.
proc ocpla::or_plan {n {nd1 0.15}} {
    set count [llength [or_inputs $n]]
    set g0 [expr {0.53 + 0.46 * [or_lead $n]}]
    set plan {}
    for {set k 0} {$k < $count} {incr k} {
        set g [expr {$g0 + 0.46 * $k}]
        dict lappend plan gates [format %.3f $g]
        dict lappend plan pins [format %.3f [expr {$g + 0.16}]]
        dict lappend plan contacts [format %.3f [expr {$g - 0.23}]]
        dict lappend plan nets [expr {($count - $k) % 2 ? "F" : "A"}]
    }
    set last [lindex [dict get $plan gates] end]
    dict lappend plan contacts [format %.3f [expr {$last + 0.23}]]
    dict lappend plan nets A

    # N1 clears the strip step; N2 clears the pair strip
    set n3 [expr {$last + 0.475}]
    set n1 [expr {$n3 + 0.43}]
    set n2 [expr {$n1 + 0.92}]
    set n4 [expr {$n2 + 0.85}]

    # ND1 keeps its right edge on the column and grows left to its limit,
    # 0.21 um past N3's pad, then right.  N2's column may step right by
    # 0.01 um at most, short of N5's pad.
    set k_pad [expr {$n3 - 0.095}]
    set nd1_left [expr {max($k_pad + 0.345, $n1 + 0.075 - $nd1)}]
    set nd1_right [expr {$nd1_left + $nd1}]
    set rail [expr {$nd1_right + 0.14}]
    set clkd [expr {$rail + 0.43}]
    set n2_col [expr {max($n2, $clkd + 0.275)}]
    if {$n2_col > $n2 + 0.01 + 1e-9} {
        error "ND1 of $nd1 um leaves N2's column no room"
    }

    foreach {key x} [list \
            n3 $n3  f $n3+0.215  n1 $n1  vgnd $n1+0.215 \
            k_pad $k_pad  last_col $last-0.04 \
            nd1_left $nd1_left  nd1_right $nd1_right  clkb $nd1_left-0.14 \
            rail $rail  nd2 $rail+0.215  clkd $clkd  pd_clkb $n1-0.215 \
            vgnd2 $n2-0.215  n2 $n2  n2_col $n2_col  k $n2+0.215  n5 $n2+0.43 \
            n4 $n4  x $n4+0.215 \
            p2_vpwr $n4-0.26  p2 $n4-0.045  p2_x $n4+0.17 \
            p_a $n1-1.595  p1 $n1-1.38  p_vpwr $n1-1.165  p3 $n1-0.95  p_k $n1-0.735 \
            node_pad $n2+0.42  node_riser $g0-0.29  n4_pad $n4-0.13  clkd_riser $n2-0.045 \
            clk_pin $n1+0.175  x_pin $n4+0.245] {
        dict set plan cols $key [format %.3f [expr $x]]
    }
    return $plan
}

# diffusion between contact columns xa and xb, ends 0.125 um past them
proc ocpla::or_diff {type xa xb y0 w} {
    lassign [fet_layers $type] diff
    rect $diff [expr {$xa - 0.125}] $y0 [expr {$xb + 0.125}] [expr {$y0 + $w}]
}

# diffusion contact on the strip at y0, w wide, with li1 from y1 to y2; a
# contact cut short at its low or high end keeps its li1 off a nearby pad
proc ocpla::or_dcon {type x y0 w y1 y2 {short {}}} {
    variable con_end
    lassign [fet_layers $type] diff fet dc
    set c1 [expr {$y0 + $con_end + ($short eq "low" ? 0.08 : 0)}]
    set c2 [expr {$y0 + $w - $con_end - ($short eq "high" ? 0.08 : 0)}]
    rect $dc [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
    vli $x $y1 $y2
}

# poly column from a strip edge at y1, x1, to y2, x2; a step between the
# two stays 0.075 um off the strip and 0.15 um tall
proc ocpla::or_jog {x1 x2 y1 y2} {
    set step [expr {$y1 + 0.075}]
    vpoly $x1 $y1 [expr {$step + 0.15}]
    poly [expr {min($x1, $x2) - 0.075}] $step [expr {max($x1, $x2) + 0.075}] [expr {$step + 0.15}]
    vpoly $x2 $step $y2
}

# gate from x1 to x2 on the strip at y0, w wide, with its endcaps
proc ocpla::or_gate {type x1 x2 y0 w} {
    variable endcap
    lassign [fet_layers $type] diff fet
    set y1 [expr {$y0 + $w}]
    rect $fet $x1 $y0 $x2 $y1
    poly $x1 [expr {$y0 - $endcap}] $x2 $y0
    poly $x1 $y1 $x2 [expr {$y1 + $endcap}]
}

# begins, draws and pins the whole cell; returns its width
proc ocpla::ant_or {name n {sizes {}} {widths {}}} {
    variable pair
    variable n_y0
    variable height
    variable endcap
    foreach v [info vars [namespace current]::or_*] {
        variable [namespace tail $v]
    }

    set inputs [or_inputs $n]
    set width [or_width $n]

    # sizes this geometry takes
    set sizes [dict merge $pair $sizes]
    foreach key {wn wp p1 n2 p2} want [list $or_pair_w $or_pair_w 0.15 0.15 0.15] {
        if {![dict exists $sizes $key] || [dict get $sizes $key] != $want} {
            error "the OR stage draws its delay pair 0.42 um wide, and all but ND1 0.15 um long"
        }
    }
    set nd1 [dict get $sizes n1]
    if {![string is double -strict $nd1] || $nd1 < 0.15 || $nd1 > $or_nd1_max} {
        error "the OR stage draws ND1 0.15 to $or_nd1_max um long, not '$nd1'"
    }
    units $nd1
    set widths [dict merge [list n $or_out_w p 1.0] $widths]
    if {[dict size $widths] != 2} {
        error "output widths must be n and p, not '[dict keys $widths]'"
    }
    set wn [dict get $widths n]
    if {![string is double -strict $wn] || $wn != $or_out_w} {
        error "the OR stage draws N4, N5 and N2 $or_out_w um wide only, not '$wn'"
    }
    units $wn
    if {[dict get $widths p] != 1.0} {
        error "the OR stage draws P2 1.0 um wide only"
    }

    begin $name $width [lsort [concat $inputs {CLK VGND VNB VPB VPWR X}]]
    set plan [or_plan $n $nd1]
    array set c [dict get $plan cols]
    set contacts [dict get $plan contacts]
    set block_top [expr {$n_y0 + $or_block_w}]
    set mid_top [expr {$n_y0 + $or_mid_w}]
    set out_top [expr {$n_y0 + $wn}]
    set pair_top [expr {$or_pair_y0 + $or_pair_w}]
    set pd_y0 [expr {$or_p_top - $or_pair_w}]
    set p_w [expr {$or_p_top - $or_p_y0}]
    set li_low [expr {$n_y0 - 0.02}]

    # N strip in three widths
    rect ndiff [expr {[lindex $contacts 0] - 0.125}] $n_y0 [expr {[lindex $contacts end] + 0.125}] $block_top
    rect ndiff [expr {$c(n3) - 0.325}] $n_y0 [expr {$c(vgnd2) - 0.125}] $mid_top
    rect ndiff [expr {$c(vgnd2) - 0.125}] $n_y0 [expr {$c(x) + 0.125}] $out_top

    # N block, pads alternately low and high, the last high beside N3's pad
    set k 0
    set pads {}
    foreach g [dict get $plan gates] {
        fet n $g $n_y0 $or_block_w
        set y [expr {($n - 1 - $k) % 2 ? $or_pad_low : $or_pad_high}]
        if {$k == $n - 1} {
            or_jog $g $c(last_col) $block_top $y
        } else {
            vpoly $g $block_top $y
        }
        pcon $g $y
        lappend pads $y
        incr k
    }
    set fs {}
    foreach x $contacts net [dict get $plan nets] {
        if {$net eq "A"} {
            or_dcon n $x $n_y0 $or_block_w $li_low [expr {$or_y_a + 0.085}]
            mcon $x $or_y_a
        } else {
            or_dcon n $x $n_y0 $or_block_w $li_low [expr {$block_top + 0.02}]
            mcon $x $or_y_f
            lappend fs $x
        }
    }

    # N3, N1, N2, N5, N4
    fet n $c(n3) $n_y0 $or_mid_w
    fet n $c(n1) $n_y0 $or_mid_w
    foreach key {n2 n5 n4} { fet n $c($key) $n_y0 $wn }
    or_dcon n $c(f) $n_y0 $or_mid_w $li_low [expr {$mid_top - 0.06}] high
    mcon $c(f) $or_y_f
    or_dcon n $c(vgnd) $n_y0 $or_mid_w 0 [expr {$pair_top - 0.06}]
    or_dcon n $c(vgnd2) $n_y0 $wn 0 [expr {$out_top + 0.02}]
    or_dcon n $c(k) $n_y0 $wn $li_low [expr {$out_top + 0.02}]
    or_dcon n $c(x) $n_y0 $wn $li_low 3.985

    # F and node A over the block
    hm1 $or_y_f [lindex $fs 0] $c(f)
    hm1 $or_y_a $c(node_riser) [lindex $contacts end]

    # pair strip over N1, its VGND straight down
    or_diff n $c(clkb) $c(clkd) $or_pair_y0 $or_pair_w
    or_gate n $c(nd1_left) $c(nd1_right) $or_pair_y0 $or_pair_w
    fet n $c(nd2) $or_pair_y0 $or_pair_w
    or_dcon n $c(rail) $or_pair_y0 $or_pair_w 0 [expr {$pair_top - 0.06}] high
    or_dcon n $c(clkb) $or_pair_y0 $or_pair_w [expr {$or_pair_y0 + 0.06}] [expr {$or_y_clkb + 0.085}] low
    or_dcon n $c(clkd) $or_pair_y0 $or_pair_w [expr {$or_pair_y0 - 0.02}] [expr {$pair_top - 0.06}] high

    # P row, P2 kept off the right edge for the nwell
    or_diff p $c(p_a) $c(p_k) $or_p_y0 $p_w
    fet p $c(p1) $or_p_y0 $p_w
    fet p $c(p3) $or_p_y0 $p_w
    or_dcon p $c(p_a) $or_p_y0 $p_w [expr {$or_y_p3 - 0.085}] [expr {$or_p_top + 0.02}]
    or_dcon p $c(p_vpwr) $or_p_y0 $p_w [expr {$or_p_y0 - 0.02}] $height
    or_dcon p $c(p_k) $or_p_y0 $p_w [expr {$or_p_y0 - 0.02}] [expr {$or_p_top + 0.02}]
    or_diff p $c(pd_clkb) $c(clkd) $pd_y0 $or_pair_w
    fet p $c(n1) $pd_y0 $or_pair_w
    fet p $c(nd2) $pd_y0 $or_pair_w
    or_dcon p $c(pd_clkb) $pd_y0 $or_pair_w [expr {$or_y_clkb_top - 0.085}] [expr {$or_p_top + 0.02}]
    or_dcon p $c(rail) $pd_y0 $or_pair_w [expr {$pd_y0 - 0.02}] $height
    or_dcon p $c(clkd) $pd_y0 $or_pair_w 4.215 [expr {$or_p_top + 0.02}]
    or_diff p $c(p2_vpwr) $c(p2_x) $or_p_y0 $p_w
    fet p $c(p2) $or_p_y0 $p_w
    or_dcon p $c(p2_vpwr) $or_p_y0 $p_w [expr {$or_p_y0 - 0.02}] $height
    or_dcon p $c(p2_x) $or_p_y0 $p_w [expr {$or_p_y0 - 0.02}] [expr {$or_p_top + 0.02}]
    li [expr {$c(p2_x) - 0.085}] 3.80 [expr {$c(x) + 0.085}] 4.12

    # CLK: one column from N1 to PD1, P1 by poly, N4 on met1.  N4's pad
    # stands left of its column, clear of X.
    vpoly $c(n1) $mid_top $pd_y0
    poly [expr {$c(p1) - 0.075}] [expr {$or_y_clk - 0.075}] [expr {$c(n1) + 0.075}] [expr {$or_y_clk + 0.075}]
    vpoly $c(p1) [expr {$or_y_clk - 0.075}] $or_p_y0
    pcon $c(n1) $or_y_clk
    mcon $c(n1) $or_y_clk
    li $c(n1) [expr {$or_y_clk - 0.165}] $c(clk_pin) [expr {$or_y_clk + 0.165}]
    vm1 $c(n1) $or_y_n4 $or_y_clk
    hm1 $or_y_n4 $c(n1) $c(n4_pad)
    vpoly $c(n4) $out_top $or_y_n4
    poly [expr {$c(n4_pad) - 0.135}] [expr {$or_y_n4 - 0.165}] [expr {$c(n4) + 0.075}] [expr {$or_y_n4 + 0.165}]
    pcon $c(n4_pad) $or_y_n4
    mcon $c(n4_pad) $or_y_n4

    # CLKB: ND2 and PD2 column, pads below and above the CLK pad
    vpoly $c(nd2) $pair_top $pd_y0
    foreach y [list $or_y_clkb $or_y_clkb_top] x [list $c(clkb) $c(pd_clkb)] {
        pcon $c(nd2) $y
        hli $y $x $c(nd2)
    }

    # CLKD: pair drains to N5's pad
    li [expr {$c(clkd) - 0.085}] 1.99 [expr {$c(n5) + 0.085}] [expr {$pair_top - 0.06}]
    vpoly $c(n5) $out_top $or_y_n5
    pcon $c(n5) $or_y_n5
    vli $c(clkd_riser) 2.10 4.385
    li [expr {$c(clkd) - 0.085}] 4.215 [expr {$c(clkd_riser) + 0.085}] 4.385

    # node A: N2's column to P2 by poly, P3's pad on li, the rest on met1
    or_jog $c(n2) $c(n2_col) $out_top [expr {$or_y_node + 0.075}]
    poly [expr {$c(n2_col) - 0.075}] [expr {$or_y_node - 0.165}] [expr {$c(p2) + 0.075}] [expr {$or_y_node + 0.165}]
    vpoly $c(p2) [expr {$or_y_node - 0.075}] $or_p_y0
    pcon $c(node_pad) $or_y_node
    mcon $c(node_pad) $or_y_node
    vm1 $c(node_pad) $or_y_node $or_y_top
    vpoly $c(p3) $or_y_p3 $or_p_y0
    pcon $c(p3) $or_y_p3
    hli $or_y_p3 $c(p_a) $c(p3)
    mcon $c(p_a) $or_y_top
    hm1 $or_y_top [expr {min($c(node_riser), $c(p_a))}] $c(node_pad)
    vm1 $c(node_riser) $or_y_a $or_y_top

    # K: N3's pad, the strip and P3's drain.  N3's column stops in its pad
    # 0.21 um under ND1's endcap, and the pad reaches down over the column
    # to keep the poly 0.15 um wide round the corner.
    vpoly $c(n3) $mid_top [expr {$or_pair_y0 - $endcap - 0.21}]
    poly [expr {$c(k_pad) - 0.135}] [expr {$mid_top + 0.075}] [expr {$c(k_pad) + 0.135}] $or_y_k
    pcon $c(k_pad) $or_y_k
    mcon $c(k_pad) $or_y_k
    mcon $c(k) $or_y_k
    hm1 $or_y_k $c(k_pad) $c(k)
    vm1 $c(k_pad) $or_y_k 4.20
    mcon $c(p_k) 4.20
    m1 [expr {$c(p_k) - 0.145}] 4.085 [expr {$c(k_pad) + 0.07}] 4.315

    # pins; a pin beside a high pad stays on its own low pad
    foreach pin $inputs x [dict get $plan pins] y $pads {
        set top [expr {$y == $or_pad_low ? $y + 0.165 : $or_pin_top}]
        pin $pin $x [expr {$y - 0.165}] $top input
    }
    pin CLK $c(clk_pin) [expr {$or_y_clk - 0.165}] [expr {$or_y_clk + 0.165}] input
    pin X $c(x_pin) 1.80 3.95 output
    rail_pins
    return $width
}

# Pins

proc ocpla::port_label {name layer x1 y1 x2 y2 class use {size 0.2}} {
    variable ports
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "pin $name is not in the port order {$ports}"
    }
    box [units $x1] [units $y1] [units $x2] [units $y2]
    label $name FreeSans ${size}um 0 0 0 c $layer
    select area label
    port make [expr {$index + 1}]
    port class $class
    port use $use
    select clear
}

proc ocpla::pin {name x y1 y2 {dir input}} {
    variable cell
    if {$cell eq ""} {
        error "no cell begun"
    }
    if {$name eq ""} {
        error "pin needs a name"
    }
    if {$dir ni {input output inout}} {
        error "unknown pin direction '$dir'"
    }
    foreach v [list $y1 $y2] { units $v }
    on_grid $x
    vli $x $y1 $y2
    port_label $name locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 $dir signal
}

proc ocpla::rail_pins {{wells 1}} {
    variable width
    variable height
    variable rail
    variable nwell_y
    set half [expr {$rail / 2.0}]
    set specs [list VGND metal1 0 -$half ground \
                    VPWR metal1 [expr {$height - $half}] [expr {$height + $half}] power]
    foreach {name layer ya yb use} $specs {
        port_label $name $layer 0 $ya $width $yb inout $use
    }
    if {$wells} {
        port_label VPB nwell 0 [expr {$nwell_y + 0.2}] 0.17 [expr {$nwell_y + 0.37}] inout power 0.1
        port_label VNB pwell 0 0.2 0.17 0.37 inout ground 0.1
    }
}

# Outputs

proc ocpla::finish {gds lef} {
    variable cell
    variable hints
    dict for {layer rects} $hints {
        property MASKHINTS_$layer $rects
    }
    # A DRC run leaves Magic in its DRC CIF style, which drops mask hints.
    select top cell
    cif ostyle gdsii
    file mkdir [file dirname $gds] [file dirname $lef]
    gds write $gds
    lef write $lef

    # Magic writes no cut layer, so the router would not see our own mcons
    variable cuts
    set f [open $lef]
    set text [read $f]
    close $f
    set f [open $lef w]
    puts -nonewline $f [cut_obs $text $cell $cuts]
    close $f
}

# LEF text with the mcon cuts added to the macro's obstructions
proc ocpla::cut_obs {text cell cuts} {
    if {[llength $cuts] == 0} {
        return $text
    }
    set lines "      LAYER mcon ;\n"
    foreach cut $cuts {
        if {[llength $cut] != 4} {
            error "garbled cut '$cut'"
        }
        foreach v $cut { units $v }
        append lines "        RECT [join [lmap v $cut {format %.3f $v}] { }] ;\n"
    }
    set end "\nEND $cell\n"
    set at [string first $end $text]
    if {$at < 0} {
        error "no END $cell in the LEF"
    }
    set head [string range $text 0 $at]
    set tail [string range $text [expr {$at + 1}] end]
    if {[regexp {\n  OBS\n(?:(?!\n  END\n).)*\n  END\n$} $head]} {
        set head "[string range $head 0 end-6]$lines  END\n"
    } else {
        append head "  OBS\n$lines  END\n"
    }
    return $head$tail
}

proc ocpla::drc_count {} {
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    if {![string is integer -strict $n]} {
        error "Magic DRC gave no error count: '$n'"
    }
    if {$n > 0} {
        foreach {why boxes} [drc listall why] {
            puts "drc: $why at [llength $boxes] places, first [lindex $boxes 0]"
        }
    }
    return $n
}

proc ocpla::write_site_lef {path} {
    variable site
    variable height
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f "# Generated by tcl/ocpla/ocpla.tcl (ocpla::write_site_lef); do not edit."
    puts $f "VERSION 5.7 ;"
    puts $f "SITE ocpla_site"
    puts $f "  CLASS CORE ;"
    puts $f "  SYMMETRY Y ;"
    puts $f [format "  SIZE %.3f BY %.3f ;" $site $height]
    puts $f "END ocpla_site"
    puts $f "END LIBRARY"
    close $f
}
