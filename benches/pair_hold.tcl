# Rail-pair hold figures from run.log: hold_ps, follows_pct and stops_pct

source [file join [file dirname [file normalize [info script]]] bench_log.tcl]

namespace eval pair_hold {
    # a stored output may move by this much, in percent of the supply
    variable limit_pct 10.0
}

proc pair_hold::level {value what} {
    if {$value ni {0 1}} {
        error "$what: '$value' is not a logic level"
    }
    return $value
}

# Lines of a pair-hold deck, as a dict: vdd, bounds {lower upper},
# holds {cycle {from to time}} and follows, a list of
# {cycle from to output level_from level_to before after extreme}
proc pair_hold::parse {text} {
    set log [bench_log::log $text {bounds 3 hold 5 follow 10}]
    set result [dict create vdd [dict get $log vdd] holds {} follows {}]
    foreach kind {bounds hold follow} {
        if {![dict exists $log @$kind]} {
            continue
        }
        foreach row [dict get $log @$kind] {
            if {$kind ne "bounds" && ![string is integer -strict [lindex $row 0]]} {
                error "garbled line '@$kind $row'"
            }
            switch -- $kind {
                bounds {
                    lassign $row lower upper
                    bench_log::number $lower "lower bound"
                    bench_log::number $upper "upper bound"
                    if {$lower >= $upper} {
                        error "bounds $lower and $upper are out of order"
                    }
                    dict set result bounds [list $lower $upper]
                }
                hold {
                    lassign $row cycle from to time
                    if {[dict exists $result holds $cycle]} {
                        error "hold of move $cycle printed twice"
                    }
                    dict set result holds $cycle [list $from $to [bench_log::number $time "hold of move $cycle"]]
                }
                follow {
                    lassign $row cycle from to output level_from level_to before after extreme
                    foreach name {level_from level_to} {
                        level [set $name] "$name of move $cycle"
                    }
                    foreach name {before after extreme} {
                        bench_log::number [set $name] "$name of move $cycle"
                    }
                    dict lappend result follows $row
                }
            }
        }
    }
    if {![dict exists $result bounds]} {
        error "no bounds in the log"
    }
    if {[dict size [dict get $result holds]] == 0} {
        error "no @hold line in the log"
    }
    if {[llength [dict get $result follows]] == 0} {
        error "no @follow line in the log"
    }
    return $result
}

# latest passing move time over every move, the first of equals, as
# {time cycle from to}; a time outside the bounds is an error
proc pair_hold::worst_hold {holds bounds} {
    lassign $bounds lower upper
    set worst {}
    dict for {cycle move} $holds {
        lassign $move from to time
        if {$time < $lower || $time > $upper} {
            error "hold of move $cycle ($time s) is outside the bounds"
        }
        if {$worst eq {} || $time > [lindex $worst 0]} {
            set worst [list $time $cycle $from $to]
        }
    }
    if {$worst eq {}} {
        error "no move to take the worst of"
    }
    return $worst
}

# Output moves in percent of the supply, as {follows stops}, each
# {percent cycle output} or {} when no move is of its kind.  A follow is a
# move that makes the N-block pass, measured from its start to the end of
# the low phase, and the least is kept.  A stop turns a passing N-block off,
# measured to the lowest point before the next CLK rise, and the most is kept.
proc pair_hold::moves {follows vdd} {
    set follow {}
    set stop {}
    foreach row $follows {
        lassign $row cycle from to output level_from level_to before after extreme
        if {!$level_from && $level_to} {
            set percent [expr {100.0 * ($after - $before) / $vdd}]
            if {$follow eq {} || $percent < [lindex $follow 0]} {
                set follow [list $percent $cycle $output]
            }
        } elseif {$level_from && !$level_to} {
            set percent [expr {max(0.0, 100.0 * ($before - $extreme) / $vdd)}]
            if {$stop eq {} || $percent > [lindex $stop 0]} {
                set stop [list $percent $cycle $output]
            }
        }
    }
    return [list $follow $stop]
}

# figures of a log, as a dict, and an error where the rule is not shown
proc pair_hold::figures {text} {
    variable limit_pct
    set log [parse $text]
    set vdd [dict get $log vdd]
    lassign [worst_hold [dict get $log holds] [dict get $log bounds]] time cycle from to
    lassign [moves [dict get $log follows] $vdd] follow stop
    if {$follow eq {}} {
        error "no move makes an N-block pass"
    }
    if {$stop eq {}} {
        error "no move turns a passing N-block off"
    }
    if {[lindex $follow 0] < 100.0 - $limit_pct} {
        error [format "%s does not follow the move of cycle %d (%.1f%%)" \
            [lindex $follow 2] [lindex $follow 1] [lindex $follow 0]]
    }
    if {[lindex $stop 0] > $limit_pct} {
        error [format "%s moves by %.1f%% when cycle %d turns its N-block off" \
            [lindex $stop 2] [lindex $stop 0] [lindex $stop 1]]
    }
    # a move may come as soon as CLK has fallen, so the figure is not below 0
    return [dict create hold_ps [expr {max(0.0, $time * 1e12)}] edge_ps [expr {$time * 1e12}] \
        move "$from to $to" cycle $cycle lower_ps [expr {[lindex [dict get $log bounds] 0] * 1e12}] \
        follows_pct [lindex $follow 0] follow_move [lrange $follow 1 2] \
        stops_pct [lindex $stop 0] stop_move [lrange $stop 1 2]]
}

proc pair_hold::main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [figures [bench_log::read_log [file join $::env(SIGNOFF_DIR) run.log]]]
    dict with figures {}
    puts [format "hold_ps = %.2f" $hold_ps]
    puts [format "follows_pct = %.2f" $follows_pct]
    puts [format "stops_pct = %.2f" $stops_pct]
    set bound [expr {abs($edge_ps - $lower_ps) < 1e-6 ? ", the lower bound" : ""}]
    puts [format "# every move from %.2f ps about the CLK fall on holds%s; the latest is %s (cycle %d)" $edge_ps $bound $move $cycle]
    puts [format "# least follow: %s in cycle %d; largest stop: %s in cycle %d" \
        [lindex $follow_move 1] [lindex $follow_move 0] [lindex $stop_move 1] [lindex $stop_move 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pair_hold::main} message]} {
        puts stderr "pair_hold: $message"
        exit 1
    }
}
