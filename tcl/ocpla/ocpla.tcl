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
    variable con 0.17
    variable gate_l 0.15
    variable diff_end 0.145
    variable con_end 0.06
    variable li_end 0.08
    variable endcap 0.13

    variable cell ""
    variable width 0
    variable hints {}
    variable ports {}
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
proc ocpla::vli {x y1 y2} { li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc ocpla::hli {y x1 x2} { li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }
proc ocpla::vm1 {x y1 y2} { m1 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2 }
proc ocpla::hm1 {y x1 x2} { m1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}] }
proc ocpla::vpoly {x y1 y2} { poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2 }
proc ocpla::hpoly {y x1 x2} { poly $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.075}] }

# poly contact with its poly and li pads
proc ocpla::pcon {x y} {
    poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li to met1 contact; met1 pad long in x unless told otherwise
proc ocpla::mcon {x y {dir h}} {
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
    if {$class ni {CORE WELLTAP}} {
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
    rect nwell 0 $nwell_y $w [expr {$height + $nwell_over}]
    rect pwell 0 0 $w $nwell_y

    # implants and boundary
    if {$class eq "CORE"} {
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
    }
    hint STDCELL 0 0 $w $height

    property FIXED_BBOX "0 0 [units $w] [units $height]"
    property LEFclass "CORE[expr {$class eq {WELLTAP} ? { WELLTAP} : {}}]"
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
    variable diff_end
    variable con_end
    variable li_end
    variable endcap

    switch -- $type {
        n { set diff ndiff; set fet nmoslvt; set dc ndiffc }
        p { set diff pdiff; set fet pmos; set dc pdiffc }
        default { error "unknown device type '$type'" }
    }
    if {$w < 0.42} {
        error "width $w um is below the 0.42 um model limit"
    }
    set ncol [llength $nets]
    if {$ncol < 2} {
        error "a strip needs at least two contact columns"
    }
    set x1 [expr {$pitch * $j0}]
    set x2 [expr {$pitch * ($j0 + $ncol - 1)}]
    set y1 [expr {$y0 + $w}]

    rect $diff [expr {$x1 - $diff_end}] $y0 [expr {$x2 + $diff_end}] $y1

    set gates {}
    for {set k 0} {$k < $ncol - 1} {incr k} {
        set xg [expr {$x1 + $pitch * $k + $pitch / 2.0}]
        lappend gates $xg
        rect $fet [expr {$xg - 0.075}] $y0 [expr {$xg + 0.075}] $y1
        vpoly $xg [expr {$y0 - $endcap}] $y0
        vpoly $xg $y1 [expr {$y1 + $endcap}]
    }

    set k 0
    foreach net $nets {
        set x [expr {$x1 + $pitch * $k}]
        incr k
        if {$net eq "-"} { continue }
        rect $dc [expr {$x - 0.085}] [expr {$y0 + $con_end}] [expr {$x + 0.085}] [expr {$y1 - $con_end}]
        vli $x [expr {$y0 + $con_end - $li_end}] [expr {$y1 - $con_end + $li_end}]
    }
    return $gates
}

# contact column x of slot j
proc ocpla::col {j} {
    variable pitch
    return [expr {$pitch * $j}]
}

# gate x between slots j and j+1
proc ocpla::gx {j} {
    variable pitch
    return [expr {$pitch * $j + $pitch / 2.0}]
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
    if {$n ne "" && $n > 0} {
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
