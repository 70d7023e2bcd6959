# Shared by the block scripts: settings from the environment, and figures
# read from OpenROAD and OpenSTA text

namespace eval report {}

# environment variable, or a default where it is unset or empty
proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc report::number {value what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# least of a list of numbers
proc report::least {values what} {
    if {[llength $values] == 0} {
        error "$what: nothing to take the least of"
    }
    foreach value $values {
        number $value $what
    }
    return [tcl::mathfunc::min {*}$values]
}

# position of the least, the first of equals
proc report::least_at {values what} {
    set least [least $values $what]
    return [lsearch -exact -real $values $least]
}

# signal wire length, summed over the metal rows of report_wire_length -summary
proc report::wire_length {text} {
    set total 0.0
    set layers 0
    foreach line [split $text \n] {
        if {![regexp {^\s*(met\d|li1)\s+(\S+)um\s+\S+%\s*$} $line -> layer length]} {
            continue
        }
        set total [expr {$total + [number $length "wire length of $layer"]}]
        incr layers
    }
    if {$layers == 0} {
        error "no layer rows in the wire length report"
    }
    return $total
}

# A latch that borrows shows zero slack.  What is left to the edge that
# ends the check is the largest borrow less the borrow taken.
proc report::borrow_margin {text} {
    foreach name {max actual} {
        set found [regexp -all -inline -line "^\\s*$name time borrow\\s+(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "[expr {[llength $found] / 2}] '$name time borrow' lines in the path report, one is due"
        }
        set $name [number [lindex $found 1] "$name time borrow"]
    }
    return [expr {$max - $actual}]
}

# Stretches of each row that no cell covers, and cells that overlap.
# rows and cells are lists of {y x1 x2}, in database units.
proc report::row_gaps {rows cells} {
    if {[llength $rows] == 0} {
        error "no rows to check"
    }
    set spans {}
    foreach cell $cells {
        lassign $cell y x1 x2
        foreach v [list $y $x1 $x2] {
            if {![string is integer -strict $v]} {
                error "garbled cell span '$cell'"
            }
        }
        dict lappend spans $y [list $x1 $x2]
    }
    set problems {}
    set known {}
    foreach row $rows {
        lassign $row y x1 x2
        lappend known $y
        set at $x1
        set placed [expr {[dict exists $spans $y] ? [dict get $spans $y] : {}}]
        foreach span [lsort -integer -index 0 $placed] {
            lassign $span a b
            if {$a > $at} {
                lappend problems "row at y $y: gap from x $at to $a"
            } elseif {$a < $at} {
                lappend problems "row at y $y: overlap from x $a to $at"
            }
            set at [expr {max($at, $b)}]
        }
        if {$at < $x2} {
            lappend problems "row at y $y: gap from x $at to $x2"
        } elseif {$at > $x2} {
            lappend problems "row at y $y: cells past the row end at x $x2"
        }
    }
    dict for {y placed} $spans {
        if {$y ni $known} {
            lappend problems "[llength $placed] cells at y $y, on no row"
        }
    }
    return $problems
}
