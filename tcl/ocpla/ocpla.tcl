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
# contact columns, net F or A.  The strip ends at the last contact.  widths
# may give the N block's own width as block (0.42 to 1.0 um, from the
# bottom of the N row); n and p go to ant_fixed.

namespace eval ocpla {
    variable block_w_min 0.42
}

proc ocpla::ant_single {gates contacts {sizes {}} {widths {}}} {
    variable n_y0
    variable n_w
    variable y_f
    variable y_a
    variable t_clk
    variable y_clkd
    variable p_y0
    variable pair
    variable block_w_min
    variable li_end
    variable con_end

    if {[llength $gates] == 0 || [llength $gates] % 2 != 0} {
        error "gates must be pairs of pin and x"
    }
    if {[llength $contacts] == 0 || [llength $contacts] % 2 != 0} {
        error "contacts must be pairs of x and net"
    }
    set block $n_w
    if {[dict exists $widths block]} {
        set block [dict get $widths block]
        if {![string is double -strict $block] || $block < $block_w_min || $block > $n_w} {
            error "N block width '$block' is outside $block_w_min to $n_w um"
        }
        units $block
        dict unset widths block
    }
    set n_top [expr {$n_y0 + $n_w}]
    set block_top [expr {$n_y0 + $block}]
    set li_top [expr {$block_top - $con_end + $li_end}]
    array set c [delay_pair 0.33 [dict merge $pair $sizes]]
    array set s [ant_fixed 2.30 1 $widths]
    hm1 $t_clk $c(1) $s(3)
    hm1 $y_clkd $c(4) $s(3)
    set end [lindex $contacts end-1]
    diffusion n $s(10) $end $n_y0 $block

    # a short strip's contacts reach their met1 pads on li1
    foreach {x net} $contacts {
        dcon n $x $n_y0 $block
        switch -- $net {
            F { set y $y_f }
            A { set y $y_a }
            default { error "strip contact net must be F or A, not '$net'" }
        }
        if {$y + 0.085 > $li_top} {
            vli $x [expr {$li_top - 0.1}] [expr {$y + 0.085}]
        }
        mcon $x $y
        hm1 $y [expr {$net eq "F" ? $s(8) : $s(10)}] $x
    }

    set k 0
    foreach {name x} $gates {
        set y [expr {$k % 2 ? 2.55 : 1.87}]
        fet n $x $n_y0 $block
        vpoly $x $block_top $y
        pcon $x $y
        pin $name $x [expr {$y - 0.165}] 4.60 input
        incr k
    }

    # CLK on a stub to the site grid; X on its column
    hli $t_clk $s(6) $s(7)
    pin CLK $s(6) [expr {$t_clk - 0.085}] [expr {$t_clk + 0.085}] input
    pin X $s(2) [expr {$n_top + 0.02}] [expr {$p_y0 - 0.02}] output
}

# ANT OR stage, X = OR of n inputs named A, B, ... in order (1 to 9): the
# N block is n parallel devices from node A to the foot F on one strip
# right of node A, gates on the site grid from 6.67 um with contacts F, A,
# F, ... between them and after the last.  The PLA rows of the macro are
# drawn by it too.

namespace eval ocpla {
    variable or_max 9
}

# input pins of an n-input OR stage
proc ocpla::or_inputs {n} {
    variable or_max
    if {![string is integer -strict $n] || $n < 1 || $n > $or_max} {
        error "an ANT OR stage takes 1 to $or_max inputs, not '$n'"
    }
    return [lrange {A B C D E F G H I} 0 [expr {$n - 1}]]
}

# cell width: the last strip contact, then a site to the edge
proc ocpla::or_width {n} {
    set count [llength [or_inputs $n]]
    return [format %.2f [expr {6.90 + 0.46 * ($count - 1) + 0.46}]]
}

# begins, draws and pins the whole cell; returns its width
proc ocpla::ant_or {name n {sizes {}} {widths {}}} {
    set inputs [or_inputs $n]
    set width [or_width $n]
    begin $name $width [lsort [concat $inputs {CLK VGND VNB VPB VPWR X}]]
    set gates {}
    set contacts {}
    set k 0
    foreach pin $inputs {
        set x [expr {6.67 + 0.46 * $k}]
        lappend gates $pin [format %.2f $x]
        lappend contacts [format %.2f [expr {$x + 0.23}]] [expr {$k % 2 ? "A" : "F"}]
        incr k
    }
    ant_single $gates $contacts $sizes $widths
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
