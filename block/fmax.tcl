# Highest clock with no wrong pair on the extracted slice2 block: tclsh block/fmax.tcl CORNER

namespace eval fmax {
    variable steps 6
    variable brackets {
        tt_025C_1v80 {1000 3000}
        ss_100C_1v60 {500 2000}
    }
    variable config signoff/ocpla.toml
    variable bench slice2_vectors
    variable folder build/block-fmax
}

# wrong pairs in the output of one signoff sim run
proc fmax::wrong {text corner mhz} {
    variable bench
    set pattern "^$bench $corner rated_mhz=(\\S+): (.*)$"
    if {![regexp -line $pattern $text -> at figures]} {
        error "$corner at $mhz MHz: signoff sim printed no figures of $bench: [string range $text end-300 end]"
    }
    if {![string is double -strict $at] || abs($at - $mhz) > 1e-6 * $mhz} {
        error "$corner at $mhz MHz: the run was at rated_mhz=$at"
    }
    if {![regexp {(?:^|, )wrong=([0-9]+)(?:,|$)} $figures -> count]} {
        error "$corner at $mhz MHz: no wrong count in '$figures'"
    }
    return $count
}

proc fmax::simulate {corner mhz} {
    variable config
    variable bench
    variable folder
    set out [file join $folder $corner [format %.1f $mhz]]
    file delete -force $out
    # signoff sim exits 1 when the row is missed, which is a result here
    catch {exec signoff sim $config $bench --corner $corner --at rated_mhz=$mhz --out $out 2>@1} output
    return [wrong $output $corner $mhz]
}

# Bisection between low (no wrong pair) and high (some), as
# {low high runs}; runs lists {mhz wrong} in the order run.  runner is a
# command prefix that takes the clock in MHz and gives the wrong pairs.
# The bracket's ends are run first, since a bisection inside a bracket
# that does not hold would report a clock it never ran.
proc fmax::bisect {low high steps runner} {
    if {!($low > 0 && $high > $low)} {
        error "bracket $low to $high MHz is not a range"
    }
    set runs {}
    foreach {mhz want} [list $low 0 $high 1] {
        set count [{*}$runner $mhz]
        lappend runs [list $mhz $count]
        if {($count > 0) != $want} {
            error "the bracket's [expr {$want ? "high" : "low"}] end, $mhz MHz, gives $count wrong pairs"
        }
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set count [{*}$runner $middle]
        lappend runs [list $middle $count]
        if {$count == 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low $high $runs]
}

proc fmax::main {corner} {
    variable brackets
    variable steps
    if {![dict exists $brackets $corner]} {
        error "no bracket for corner '$corner'; corners: [dict keys $brackets]"
    }
    lassign [dict get $brackets $corner] low high
    lassign [bisect $low $high $steps [list fmax::simulate $corner]] low high runs
    foreach run $runs {
        lassign $run mhz count
        puts [format "block-fmax %s: %7.1f MHz, %d wrong" $corner $mhz $count]
    }
    puts [format "block-fmax %s: highest clock with no wrong pair %.1f MHz (%.1f MHz fails), %d steps from %s to %s MHz" \
        $corner $low $high $steps {*}[dict get $brackets $corner]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/fmax.tcl CORNER"
        exit 2
    }
    if {[catch {fmax::main [lindex $argv 0]} message]} {
        puts stderr "block-fmax: $message"
        exit 1
    }
}
