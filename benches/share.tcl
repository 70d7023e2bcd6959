# Charge-sharing bench figure: the largest false rise of the held-low X over the input orders, from run.log

source [file join [file dirname [file normalize [info script]]] bench_log.tcl]
source [file join [file dirname [file normalize [info script]]] share_deck.tcl]

namespace eval share {
    variable kinds {start_x top_x low_a}
}

# every order of the inputs, as the deck names them
proc share::orders {} {
    set inputs [dict get $dip_deck::cells $share_deck::cell inputs]
    return [lmap order [share_deck::orders $inputs] {string tolower [share_deck::label $order]}]
}

# Supply and measures of a share deck, as {vdd cycles}, where cycles maps
# quiet and each order (bdac) to its start_x, top_x and low_a.  ngspice
# prints a measure as "top_x_bdac = 6.11e-02 at= 1.57e-09".
proc share::parse {text} {
    variable kinds
    bench_log::errors $text
    set vdd {}
    set cycles [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^vdd\s*=} $line]} {
            set vdd [bench_log::supply $line [expr {$vdd ne {}}]]
        } elseif {[regexp {^(?:start_x|top_x|low_a)_\w*\s*=} $line]} {
            if {![regexp {^(start_x|top_x|low_a)_(\w+)\s*=\s*(\S+)(?:\s+at=\s*\S+)?$} $line -> kind name value]} {
                error "garbled line '$line'"
            }
            if {$name ne "quiet" && $name ni [orders]} {
                error "${kind}_$name: '$name' is not an order of the inputs"
            }
            if {[dict exists $cycles $name $kind]} {
                error "${kind}_$name printed twice"
            }
            dict set cycles $name $kind [bench_log::number $value ${kind}_$name]
        }
    }
    if {$vdd eq {}} {
        error "no vdd in the log"
    }

    # every cycle complete, and every order there
    dict for {name values} $cycles {
        foreach kind $kinds {
            if {![dict exists $values $kind]} {
                error "${kind}_$name is missing"
            }
        }
    }
    if {![dict exists $cycles quiet]} {
        error "no quiet cycle in the log"
    }
    set count [expr {[dict size $cycles] - 1}]
    if {$count != [llength [orders]]} {
        error "$count orders in the log, [llength [orders]] expected"
    }
    return [list $vdd $cycles]
}

# rise of X in percent of the supply, 0 for an X that only falls, since
# signoff takes a negative figure under a lone max for a sign error
proc share::rise {vdd values} {
    return [expr {max(0.0, 100.0 * ([dict get $values top_x] - [dict get $values start_x]) / $vdd)}]
}

# largest rise over the orders as {percent order}, the first of equals
proc share::worst {vdd cycles} {
    set worst {}
    dict for {name values} $cycles {
        if {$name eq "quiet"} {
            continue
        }
        set percent [rise $vdd $values]
        if {$worst eq {} || $percent > [lindex $worst 0]} {
            set worst [list $percent $name]
        }
    }
    return $worst
}

# lowest node A over the orders as {volts order}
proc share::deepest {cycles} {
    set deepest {}
    dict for {name values} $cycles {
        if {$name ne "quiet" && ($deepest eq {} || [dict get $values low_a] < [lindex $deepest 0])} {
            set deepest [list [dict get $values low_a] $name]
        }
    }
    return $deepest
}

proc share::report {text} {
    lassign [parse $text] vdd cycles
    lassign [worst $vdd $cycles] percent name
    set values [dict get $cycles $name]
    set low [dict get $values low_a]
    set quiet [rise $vdd [dict get $cycles quiet]]
    lassign [deepest $cycles] deepest lowest
    set lines [list [format "worst_pct = %.3f" $percent]]
    lappend lines [format "# worst order: %s, X from %.4g V to %.4g V, node A down to %.4g V (%.2f%% below the supply)" \
        [string toupper $name] [dict get $values start_x] [dict get $values top_x] $low [expr {100.0 * ($vdd - $low) / $vdd}]]
    lappend lines [format "# quiet cycle: X up %.3f%% with no input moving, the worst order %.3f%% %s it; deepest node A %.4g V in %s" \
        $quiet [expr {abs($percent - $quiet)}] [expr {$percent < $quiet ? "below" : "above"}] $deepest [string toupper $lowest]]
    return [join $lines \n]
}

proc share::main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    puts [report [bench_log::read_log [file join $::env(SIGNOFF_DIR) run.log]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {share::main} message]} {
        puts stderr "share: $message"
        exit 1
    }
}
