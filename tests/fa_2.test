# fa_2: the sizing deck's drawn row, the schematic and the layout agree
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set f [open [file join $::root $path]]
    set text [read $f]
    close $f
    return $text
}

# widths of the deck's last row, by parameter
proc deck_drawn {text} {
    set widths {}
    foreach {name list} {wn wns wp wps wnc wncs wpc wpcs} {
        if {![regexp -line "^compose $list values (.*)\$" $text -> values]} {
            error "no $list row in the deck"
        }
        dict set widths $name [lindex $values end]
    }
    return $widths
}

# one width for each group of schematic devices
proc cdl_widths {text prefix} {
    set found {}
    foreach {line width} [regexp -all -inline -line "^$prefix\\S* .* w=(\\S+) l=0.15\$" $text] {
        lappend found $width
    }
    set found [lsort -unique -real $found]
    if {[llength $found] != 1} {
        error "$prefix devices have widths {$found}"
    }
    return [lindex $found 0]
}

proc layout_width {text name} {
    if {![regexp -line "^set $name (\\S+)\$" $text -> width]} {
        error "no $name in the layout"
    }
    return $width
}

test fa2-drawn-row {the deck's last row is its default and the drawn sizes} {
    set deck [slurp benches/fa_2_sizing.sp]
    set cdl [slurp cdl/ocpla__fa_2.cdl]
    set layout [slurp layout/ocpla__fa_2.tcl]
    set drawn [deck_drawn $deck]
    regexp -line {^\.param wn=(\S+) wp=(\S+) wnc=(\S+) wpc=(\S+)$} $deck -> wn wp wnc wpc
    set rows {}
    foreach {name cdl_prefix layout_name} {wnc MNC carry_n wpc MPC carry_p wn MNS sum_n wp MPS sum_p} {
        lappend rows [expr {[dict get $drawn $name] == [set $name]
            && [set $name] == [cdl_widths $cdl $cdl_prefix]
            && [set $name] == [layout_width $layout $layout_name]}]
    }
    lappend rows [expr {[cdl_widths $cdl MNO] == $wn && [cdl_widths $cdl MPO] == $wp}]
    set rows
} {1 1 1 1 1}
test fa2-deck-missing {a deck without a width list fails} -body {
    deck_drawn "compose wns values 0.65\n"
} -returnCodes error -result {no wps row in the deck}
test fa2-cdl-mixed {devices of one group with unequal widths fail} -body {
    cdl_widths "MNC0 x A VGND VNB n w=0.65 l=0.15\nMNC1 x B VGND VNB n w=0.84 l=0.15\n" MNC
} -returnCodes error -result {MNC devices have widths {0.65 0.84}}

cleanupTests
