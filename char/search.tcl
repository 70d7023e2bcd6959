# Constraint searches for ANT cells.  A group of searches is one ngspice
# session.  Each search checks that its upper bound passes, then bisects a
# fixed number of times; a lower bound that already passes is the result.
# A move with a falling pin is timed about the rising edge of CLK, since the
# stage cannot follow a fall; a rise of single-rail data is followed while
# CLK is high and is timed about the falling edge.

namespace eval char {
    # CLK slews of the constraint tables, ns; the moving data take the same slew
    variable constraint_slews {0.01 0.0531329 0.122474}
    variable steps 8
    # load index of every output during a search: the lightest, where an
    # output follows its data soonest
    variable search_load 0
}

# Data events: a free pin that falls or rises, with its complement moving the
# other way.  Each is {name moves}, moves a dict of pin to the level it goes to.
proc char::events {spec} {
    set follow {}
    if {[dict exists $spec pairs]} {
        foreach pair [dict get $spec pairs] {
            dict set follow [lindex $pair 0] [lindex $pair 1]
        }
    }
    set complements [dict values $follow]
    set events {}
    foreach pin [dict get $spec inputs] {
        if {$pin in $complements} {
            continue
        }
        foreach {edge level} {fall 0 rise 1} {
            set moves [list $pin $level]
            if {[dict exists $follow $pin]} {
                lappend moves [dict get $follow $pin] [expr {1 - $level}]
            }
            lappend events [list ${pin}_$edge $moves]
        }
    }
    return $events
}

# CLK edge that times a move: rise if any pin falls, else fall
proc char::clock_edge {moves} {
    if {[llength $moves] == 0} {
        error "an event moves no pin"
    }
    foreach level [dict values $moves] {
        if {$level == 0} {
            return rise
        }
    }
    return fall
}

# Contexts {prior old new} of an event: every state the event moves into,
# after the prior state from which the most outputs must move
proc char::event_contexts {spec moves kind} {
    set contexts {}
    foreach new [states $spec] {
        set match 1
        dict for {pin level} $moves {
            if {[dict get $new $pin] != $level} {
                set match 0
            }
        }
        if {!$match} {
            continue
        }
        set old $new
        dict for {pin level} $moves {
            dict set old $pin [expr {1 - $level}]
        }
        set due [due $spec $kind $old $new [clock_edge $moves]]
        lappend contexts [list [farthest $spec $due] $old $new]
    }
    return $contexts
}

# Levels every output must end at.  Setup takes the new state.  Hold about
# the rising edge keeps a pass of either, since an ANT output never falls
# back during evaluate; about the falling edge it keeps the old state.
# Pulse keeps the old state.
proc char::due {spec kind old new {edge rise}} {
    if {$edge ni {rise fall}} {
        error "unknown clock edge '$edge'"
    }
    set levels {}
    foreach {out function} [dict get $spec outputs] {
        switch $kind {
            setup { set level [evaluate $function $new] }
            hold {
                set level [evaluate $function $old]
                if {$edge eq "rise"} {
                    set level [expr {$level | [evaluate $function $new]}]
                }
            }
            pulse { set level [evaluate $function $old] }
            default { error "unknown search kind '$kind'" }
        }
        dict set levels $out $level
    }
    return $levels
}

# the state whose outputs differ most from $levels; the first such state on a tie
proc char::farthest {spec levels} {
    set best {}
    set most -1
    foreach state [states $spec] {
        set count 0
        dict for {out level} $levels {
            if {[evaluate [dict get $spec outputs $out] $state] != $level} {
                incr count
            }
        }
        if {$count > $most} {
            set best $state
            set most $count
        }
    }
    return $best
}

# fixed times of a trial at one CLK slew, ns
proc char::trial_times {slew} {
    set ramp [expr {$slew / 0.6}]
    set high [expr {1.0 + 3 * $ramp}]
    set low [expr {0.6 + 3 * $ramp}]
    set fall0 [expr {0.3 + $ramp + $high}]
    set prepare [expr {$fall0 + $ramp + 0.1}]
    set rise [expr {$fall0 + $ramp + $low}]
    set fall [expr {$rise + $ramp + $high}]
    return [dict create ramp $ramp high $high low $low fall0 $fall0 prepare $prepare \
        rise $rise middle [expr {$rise + $ramp / 2}] fall $fall end [expr {$fall + $ramp + $low}]]
}

# pwl vector text for alter: pairs of time (ns, or a control variable holding
# seconds) and level
proc char::pwl_mixed {points} {
    set text {}
    foreach {t v} $points {
        if {[string is double -strict $t]} {
            lappend text [format %.6g [expr {$t * 1e-9}]]
        } else {
            lappend text "\$&$t"
        }
        lappend text [format %.6g $v]
    }
    return "\[ [join $text { }] \]"
}

# Text of one trial at the control variable t (s): sources, transient and the
# verdict "ok".  kind is setup (data move t before the CLK edge), hold (t after)
# or pulse (CLK high for t); edge is the CLK edge that times the move.
proc char::trial_text {spec corner kind context times {edge rise}} {
    set vdd [dict get [corner $corner] vdd]
    set clock [string tolower [dict get $spec clock]]
    dict with times {}
    lassign $context prior old new
    set text ""

    set clk [list 0 0 0.3 0 [expr {0.3 + $ramp}] $vdd $fall0 $vdd [expr {$fall0 + $ramp}] 0 $rise 0 \
        [expr {$rise + $ramp}] $vdd]
    if {$kind eq "pulse"} {
        append text "let drop = [expr {$rise * 1e-9}] + t\nlet drop_end = drop + [expr {$ramp * 1e-9}]\n"
        lappend clk drop $vdd drop_end 0
    } else {
        lappend clk $fall $vdd [expr {$fall + $ramp}] 0
    }
    append text "alter @v_$clock\[pwl\] = [pwl_mixed $clk]\n"

    if {$kind ne "pulse"} {
        set sign [expr {$kind eq "setup" ? "-" : "+"}]
        set at [expr {$edge eq "rise" ? $middle : $fall + $ramp / 2}]
        append text "let move = [expr {$at * 1e-9}] $sign t - [expr {$ramp / 2 * 1e-9}]\n"
        append text "let move_end = move + [expr {$ramp * 1e-9}]\n"
    }
    foreach pin [dict get $spec inputs] {
        set p [string tolower $pin]
        set points [list 0 [expr {[dict get $prior $pin] * $vdd}] $prepare [expr {[dict get $prior $pin] * $vdd}] \
            [expr {$prepare + $ramp}] [expr {[dict get $old $pin] * $vdd}]]
        if {$kind ne "pulse"} {
            lappend points move [expr {[dict get $old $pin] * $vdd}] move_end [expr {[dict get $new $pin] * $vdd}]
        }
        append text "alter @v_$p\[pwl\] = [pwl_mixed $points]\n"
    }
    append text "tran [format %.4g [expr {$ramp / 20 * 1e-9}]] [format %.6g [expr {$end * 1e-9}]] 0 [format %.4g [expr {(0.01 + $ramp / 20) * 1e-9}]]\n"

    # verdict: each output ends at its due level after CLK falls, and for a
    # move about the rising edge already at the end of the high phase
    set terms {}
    set due [due $spec $kind $old $new $edge]
    foreach {out function} [dict get $spec outputs] {
        set o [string tolower $out]
        set checks [list [format %.6g [expr {($end - 0.001) * 1e-9}]]]
        if {$kind ne "pulse" && $edge eq "rise"} {
            lappend checks [format %.6g [expr {$fall * 1e-9}]]
        }
        set index 0
        foreach at $checks {
            append text "meas tran l${o}_$index find v($o) at=$at\n"
            if {[dict get $due $out]} {
                lappend terms "(l${o}_$index gt [expr {0.9 * $vdd}])"
            } else {
                lappend terms "(l${o}_$index lt [expr {0.1 * $vdd}])"
            }
            incr index
        }
    }
    append text "let ok = [join $terms { * }]\n"
    return $text
}

# One search: the least t (s) that passes, between lower and upper.  The
# bounds live in shell variables, since vectors made after a transient go
# with its plot when the plot is destroyed.
proc char::search_text {name trial lower upper} {
    variable steps
    set text "set lower = $lower\nset upper = $upper\n"
    append text "let t = \$upper\n$trial"
    append text "if ok < 0.5\necho \"@error $name fails at its upper bound\"\nend\ndestroy all\n"
    append text "let t = \$lower\n$trial"
    append text "if ok > 0.5\nset upper = \$lower\nset skip = 1\nelse\nset skip = 0\nend\ndestroy all\n"
    append text "repeat $steps\nif \$skip < 0.5\nlet t = (\$lower + \$upper) / 2\n$trial"
    append text "if ok > 0.5\nset upper = \"\$&t\"\nelse\nset lower = \"\$&t\"\nend\ndestroy all\nend\nend\n"
    append text "echo \"@res $name \$upper\"\n"
    return $text
}

# deck skeleton of a search session
proc char::search_deck {cell corner netlist title} {
    variable loads
    variable search_load
    set spec [cell $cell]
    set clock [string tolower [dict get $spec clock]]
    set deck [header "$cell $title" $corner $netlist]
    append deck [instance $netlist $cell] \n
    append deck "v_$clock $clock 0 pwl(0 0 1 0)\n"
    foreach pin [dict get $spec inputs] {
        append deck "v_[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)\n"
    }
    set load [lindex [dict get $loads ant] $search_load]
    foreach {out function} [dict get $spec outputs] {
        append deck "cl_[string tolower $out] [string tolower $out] 0 [format %.6g [expr {$load * 1e-12}]]\n"
    }
    append deck ".control\nset num_threads=1\n"
    return $deck
}

# sessions of an ANT cell: setup and hold of each data event, and the high pulse
proc char::search_jobs {cell corner netlist} {
    variable constraint_slews
    set spec [cell $cell]
    set jobs {}
    foreach event [events $spec] {
        lassign $event name moves
        set edge [clock_edge $moves]
        foreach kind {setup hold} {
            set deck [search_deck $cell $corner $netlist "$kind $name"]
            set expect {}
            set index 0
            foreach context [event_contexts $spec $moves $kind] {
                set i 0
                foreach slew $constraint_slews {
                    set times [trial_times $slew]
                    set bound [expr {(0.4 + [dict get $times ramp]) * 1e-9}]
                    append deck [search_text $kind/$index/$i [trial_text $spec $corner $kind $context $times $edge] -$bound $bound]
                    lappend expect $kind/$index/$i
                    incr i
                }
                incr index
            }
            append deck "echo @end\n.endc\n.end\n"
            lappend jobs [job $cell/${kind}_$name $cell $corner $deck $expect]
        }
    }

    # shortest CLK high phase after each prior state
    set deck [search_deck $cell $corner $netlist "high pulse"]
    set expect {}
    set index 0
    foreach state [states $spec] {
        set prior [farthest $spec [due $spec pulse $state $state]]
        if {1} {
            set i 0
            foreach slew $constraint_slews {
                set times [trial_times $slew]
                set ramp [dict get $times ramp]
                append deck [search_text pulse/$index/$i [trial_text $spec $corner pulse [list $prior $state $state] $times] \
                    [expr {$ramp * 1.001e-9}] [expr {(1.0 + 2 * $ramp) * 1e-9}]]
                lappend expect pulse/$index/$i
                incr i
            }
            incr index
        }
    }
    append deck "echo @end\n.endc\n.end\n"
    lappend jobs [job $cell/pulse $cell $corner $deck $expect]
    return $jobs
}

# greatest result of each slew over the searches of one session
proc char::search_worst {values kind} {
    variable constraint_slews
    set result {}
    for {set i 0} {$i < [llength $constraint_slews]} {incr i} {
        set found {}
        dict for {name value} $values {
            if {[string match "$kind/*/$i" $name]} {
                lappend found [expr {$value * 1e9}]
            }
        }
        if {[llength $found] == 0} {
            error "no $kind search at slew $i"
        }
        lappend result [tcl::mathfunc::max {*}$found]
    }
    return $result
}

# constraint groups of one data pin, from the event sessions: setup_rising
# and hold_rising for moves timed about the rising edge, setup_falling and
# hold_falling for the others
proc char::constraints {cell corner results pin} {
    variable constraint_slews
    set spec [cell $cell]
    set groups {}
    foreach {kind clock type} {setup rise setup_rising hold rise hold_rising setup fall setup_falling hold fall hold_falling} {
        set tables {}
        foreach event [events $spec] {
            lassign $event name moves
            if {![dict exists $moves $pin] || [clock_edge $moves] ne $clock} {
                continue
            }
            set edge [expr {[dict get $moves $pin] ? "rise" : "fall"}]
            set values [search_worst [dict get $results $cell/${kind}_$name] $kind]
            lappend tables ${edge}_constraint [list $constraint_slews {} [list $values]]
        }
        if {[llength $tables] > 0} {
            lappend groups [dict create related_pin [dict get $spec clock] timing_type $type tables $tables]
        }
    }
    return $groups
}
