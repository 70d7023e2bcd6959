# Second-review cases on ant_gp_2: run each deck and say whether the case shows.
# Figures are printed and never gate the build; a deck that cannot run fails.

namespace eval review {
    # deck, figure, and the level (share of the supply) above which the case shows
    variable cases {
        C1 tests/cases/review_c1_ant_gp_2.sp c1 pn_after_v 0.9
        C3 tests/cases/review_c3_ant_gp_2.sp c3 pn_after_v 0.1
    }
    variable vdd 1.8
}

# "c1: name = value" lines of one deck; every name must be there, as a number
proc review::figures {text prefix names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^${prefix}: (\\w+) = (\\S+)\\s*\$" $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$prefix: $name is not a number: '$value'"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$prefix: no figure $name in the ngspice output"
        }
    }
    return $found
}

proc review::shows {value level} {
    variable vdd
    return [expr {$value > $level * $vdd}]
}

proc review::run {} {
    variable cases
    foreach {id deck prefix figure level} $cases {
        if {[catch {exec ngspice -b $deck 2>@1} text]} {
            error "$id: ngspice failed on $deck: [lindex [split $text \n] end]"
        }
        set found [figures $text $prefix [list $figure]]
        set value [dict get $found $figure]
        set word [expr {[shows $value $level] ? "shows" : "does not show"}]
        puts [format "review %s: %s = %.3f V, so the case %s on ant_gp_2 (tt)" $id $figure $value $word]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "review.tcl"} {
    if {[catch review::run message]} {
        puts stderr $message
        exit 1
    }
}
