# Sessions for ANT cells: the CLK-to-output tables, leakage, and one search
# session for each constraint.  Data move only while CLK is low, in the
# middle of the phase; each evaluate starts from the other rail.

namespace eval char {
    # data slew (20% to 80%) while CLK is low, ns
    variable data_slew 0.05
    # table point for pin capacitance and clock energy: slew index, load index
    variable cap_point {2 3}
}

# Cycle sequence of input states.  Every output must rise into and fall into
# every state where its function allows, each from the other rail.  Returns
# {states measures}; a measure is {cycle output edge}.
proc char::ant_sequence {spec} {
    set states [states $spec]
    set outputs [dict get $spec outputs]
    set wanted {}
    foreach state $states {
        foreach {out function} $outputs {
            lappend wanted [list $out $state]
        }
    }
    set sequence [list [lindex $states 0]]
    set measures {}
    while {[llength $wanted] > 0} {
        set previous [lindex $sequence end]
        set best {}
        set best_count 0
        foreach state $states {
            set count 0
            foreach item $wanted {
                lassign $item out target
                set function [dict get $outputs $out]
                if {$target eq $state && [evaluate $function $previous] != [evaluate $function $state]} {
                    incr count
                }
            }
            if {$count > $best_count} {
                set best $state
                set best_count $count
            }
        }
        if {$best_count == 0} {
            # step to a state from which a wanted edge can be reached
            lassign [lindex $wanted 0] out target
            set function [dict get $outputs $out]
            foreach state $states {
                if {[evaluate $function $state] != [evaluate $function $target]} {
                    set best $state
                    break
                }
            }
            if {$best eq {}} {
                error "$out never leaves its level"
            }
            lappend sequence $best
            continue
        }
        set cycle [llength $sequence]
        lappend sequence $best
        set left {}
        foreach item $wanted {
            lassign $item out target
            set function [dict get $outputs $out]
            if {$target eq $best && [evaluate $function $previous] != [evaluate $function $best]} {
                lappend measures [list $cycle $out [expr {[evaluate $function $best] ? "rise" : "fall"}]]
            } else {
                lappend left $item
            }
        }
        set wanted $left
    }
    # every data event once on its own, for the pin capacitances
    foreach event [events $spec] {
        lassign $event name moves
        set seen 0
        for {set k 1} {$k < [llength $sequence]} {incr k} {
            if {[moved_alone [lindex $sequence [expr {$k - 1}]] [lindex $sequence $k] $moves]} {
                set seen 1
                break
            }
        }
        if {$seen} {
            continue
        }
        set state [lindex $sequence end]
        if {[dict get $state [lindex $moves 0]] == [lindex $moves 1]} {
            dict for {pin level} $moves {
                dict set state $pin [expr {1 - $level}]
            }
            lappend sequence $state
        }
        lappend sequence [dict merge $state $moves]
    }

    # a last cycle that changes nothing, for the clock's own energy
    lappend sequence [lindex $sequence end]
    return [list $sequence $measures]
}

# true if the step from $before to $after makes exactly the moves given
proc char::moved_alone {before after moves} {
    dict for {pin level} $before {
        set want [expr {[dict exists $moves $pin] ? [dict get $moves $pin] : $level}]
        if {[dict get $after $pin] != $want} {
            return 0
        }
    }
    dict for {pin level} $moves {
        if {[dict get $before $pin] == $level} {
            return 0
        }
    }
    return 1
}

# Times of one table point: phase, CLK ramp, data ramp, period, ns.  A
# falling output waits for CLKD, about 0.2 ns at ss, before it moves.
proc char::ant_times {spec slew load} {
    variable data_slew
    set ramp [expr {$slew / 0.6}]
    set phase [expr {0.6 + 2 * $ramp + 4 * [dict get $spec rdrive] * $load}]
    return [dict create ramp $ramp phase $phase data [expr {$data_slew / 0.6}] \
        period [expr {2 * ($phase + $ramp)}]]
}

# Delay d$name from the count-th rise of $trigger to the $edge of $out after
# td (s), and its 20% to 80% slew s$name
proc char::edge_measures {name trigger count out edge td vdd} {
    set text "meas tran d$name trig v($trigger) val=[expr {$vdd / 2}] rise=$count targ v($out) val=[expr {$vdd / 2}] $edge=1 td=$td\n"
    append text "meas tran a$name when v($out)=[expr {0.2 * $vdd}] $edge=1 td=$td\n"
    append text "meas tran b$name when v($out)=[expr {0.8 * $vdd}] $edge=1 td=$td\n"
    append text "let s$name = abs(b$name - a$name)\n"
    return $text
}

# pwl of CLK over $cycles cycles: low phase, rise, high phase, fall
proc char::clock_pwl {times cycles vdd} {
    dict with times {}
    set points [list 0 0]
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [expr {$k * $period + $phase}]
        lappend points $rise 0 [expr {$rise + $ramp}] $vdd \
            [expr {$rise + $ramp + $phase}] $vdd [expr {$rise + 2 * $ramp + $phase}] 0
    }
    return $points
}

# pwl of one data pin that takes $levels cycle by cycle, moving mid low phase
proc char::data_pwl {times levels vdd} {
    dict with times {}
    set value [lindex $levels 0]
    set points [list 0 [expr {$value * $vdd}]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set next [lindex $levels $k]
        if {$next != $value} {
            set start [expr {$k * $period + $phase / 2 - $data / 2}]
            lappend points $start [expr {$value * $vdd}] [expr {$start + $data}] [expr {$next * $vdd}]
            set value $next
        }
    }
    return $points
}

# true if only $pin and its complement differ between two states
proc char::alone {spec pin before after} {
    set partners [list $pin]
    if {[dict exists $spec pairs]} {
        foreach pair [dict get $spec pairs] {
            if {$pin in $pair} {
                set partners $pair
            }
        }
    }
    dict for {other level} $before {
        if {$other ni $partners && [dict get $after $other] != $level} {
            return 0
        }
    }
    return 1
}

proc char::ant_table {cell corner netlist} {
    variable slews
    variable loads
    variable cap_point
    set spec [cell $cell]
    set vdd [dict get [corner $corner] vdd]
    set clock [string tolower [dict get $spec clock]]
    lassign [ant_sequence $spec] sequence measures
    set cycles [llength $sequence]
    set load_index [dict get $loads ant]

    set deck [header "$cell clock table" $corner $netlist]
    append deck [instance $netlist $cell] \n
    append deck "v_$clock $clock 0 pwl(0 0 1 0)\n"
    foreach pin [dict get $spec inputs] {
        append deck "v_[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)\n"
    }
    foreach {out function} [dict get $spec outputs] {
        append deck "cl_[string tolower $out] [string tolower $out] 0 1f\n"
    }
    append deck ".control\nset num_threads=1\n"

    set expect {}
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $load_index {
            set times [ant_times $spec $slew $load]
            dict with times {}
            append deck "alter @v_$clock\[pwl\] = [pwl_mixed [clock_pwl $times $cycles $vdd]]\n"
            foreach pin [dict get $spec inputs] {
                set levels [lmap state $sequence {dict get $state $pin}]
                append deck "alter @v_[string tolower $pin]\[pwl\] = [pwl_mixed [data_pwl $times $levels $vdd]]\n"
            }
            foreach {out function} [dict get $spec outputs] {
                append deck "alter cl_[string tolower $out] = [format %.6g [expr {$load * 1e-12}]]\n"
            }
            set stop [expr {$cycles * $period + $phase}]
            append deck "tran [format %.4g [expr {$ramp / 20 * 1e-9}]] [format %.6g [expr {$stop * 1e-9}]] 0 [format %.4g [expr {(0.01 + $ramp / 20) * 1e-9}]]\n"

            set names {}
            foreach measure $measures {
                lassign $measure k out edge
                set o [string tolower $out]
                set rise [expr {($k * $period + $phase) * 1e-9}]
                set fall [expr {($k * $period + $phase + $ramp + $phase) * 1e-9}]
                append deck [edge_measures ${o}_$k $clock [expr {$k + 1}] $o $edge [format %.6g $rise] $vdd]
                append deck "meas tran v${o}_$k find v($o) at=[format %.6g $fall]\n"
                lappend names d${o}_$k s${o}_$k v${o}_$k
            }

            # energy of each evaluate phase, and of the last cycle's two phases
            for {set k 1} {$k < $cycles} {incr k} {
                set from [expr {($k * $period + $phase) * 1e-9}]
                set to [expr {($k * $period + $phase + $ramp + $phase) * 1e-9}]
                append deck "meas tran p$k integ i(vvpwr) from=[format %.6g $from] to=[format %.6g $to]\n"
                append deck "meas tran w$k integ i(vvpb) from=[format %.6g $from] to=[format %.6g $to]\n"
                append deck "let e$k = -$vdd * (p$k + w$k)\n"
                lappend names e$k
            }
            set k [expr {$cycles - 1}]
            set rise [expr {($k * $period + $phase) * 1e-9}]
            set fall [expr {($k * $period + $phase + $ramp + $phase) * 1e-9}]
            set end [expr {($stop - 0.001) * 1e-9}]
            append deck "meas tran ph integ i(vvpwr) from=[format %.6g $rise] to=[format %.6g $fall]\n"
            append deck "meas tran wh integ i(vvpb) from=[format %.6g $rise] to=[format %.6g $fall]\n"
            append deck "meas tran pl integ i(vvpwr) from=[format %.6g $fall] to=[format %.6g $end]\n"
            append deck "meas tran wl integ i(vvpb) from=[format %.6g $fall] to=[format %.6g $end]\n"
            append deck "let idle_rise = -$vdd * (ph + wh)\nlet idle_fall = -$vdd * (pl + wl)\n"
            lappend names idle_rise idle_fall

            # lowest level of an output that stays high through the last evaluate
            foreach {out function} [dict get $spec outputs] {
                if {[evaluate $function [lindex $sequence end]]} {
                    set o [string tolower $out]
                    append deck "meas tran low_$o min v($o) from=[format %.6g $rise] to=[format %.6g $fall]\n"
                    lappend names low_$o
                }
            }

            # charge into each input, rise and fall, summed over the sequence
            if {[list $i $j] eq $cap_point} {
                append deck "meas tran qc_rise integ i(v_$clock) from=[format %.6g $rise] to=[format %.6g $fall]\n"
                append deck "meas tran qc_fall integ i(v_$clock) from=[format %.6g $fall] to=[format %.6g $end]\n"
                append deck "let cap_clock_rise = -qc_rise / $vdd\nlet cap_clock_fall = qc_fall / $vdd\n"
                lappend names cap_clock_rise cap_clock_fall
                foreach pin [dict get $spec inputs] {
                    set p [string tolower $pin]
                    set levels [lmap state $sequence {dict get $state $pin}]
                    for {set k 1} {$k < $cycles} {incr k} {
                        set before [lindex $levels [expr {$k - 1}]]
                        set after [lindex $levels $k]
                        if {$before == $after || ![alone $spec $pin [lindex $sequence [expr {$k - 1}]] [lindex $sequence $k]]} {
                            continue
                        }
                        set edge [expr {$after ? "rise" : "fall"}]
                        set from [expr {($k * $period) * 1e-9}]
                        set to [expr {($k * $period + $phase) * 1e-9}]
                        append deck "meas tran q${p}_$k integ i(v_$p) from=[format %.6g $from] to=[format %.6g $to]\n"
                        append deck "let cap_${p}_${edge}_$k = abs(q${p}_$k) / $vdd\n"
                        lappend names cap_${p}_${edge}_$k
                    }
                }
            }
            foreach name $names {
                append deck "echo \"@res $name/$i/$j \$&$name\"\n"
                lappend expect $name/$i/$j
            }
            append deck "destroy all\n"
            incr j
        }
        incr i
    }
    append deck "echo @end\n.endc\n.end\n"
    return [job $cell/clock_table $cell $corner $deck $expect]
}

# Data-to-output table of a single-rail pin with the other inputs at $side:
# CLK rises with the pin low, the output falls, then the pin rises and the
# output follows it.  One point for each slew and load, as in the clock table.
proc char::data_table {cell corner netlist pin side} {
    variable slews
    variable loads
    variable constraint_slews
    set spec [cell $cell]
    set vdd [dict get [corner $corner] vdd]
    set clock [string tolower [dict get $spec clock]]
    set p [string tolower $pin]
    set load_index [dict get $loads ant]
    set clock_ramp [expr {[lindex $constraint_slews 1] / 0.6}]
    set name data_${pin}_[join [dict values $side] {}]

    set deck [header "$cell $name" $corner $netlist]
    append deck [instance $netlist $cell] \n
    append deck "v_$clock $clock 0 pwl(0 0 0.1n 0 [format %.6g [expr {(0.1 + $clock_ramp) * 1e-9}]] $vdd)\n"
    append deck "v_$p $p 0 pwl(0 0 1 0)\n"
    dict for {other value} $side {
        append deck "v_[string tolower $other] [string tolower $other] 0 [expr {$value * $vdd}]\n"
    }
    set outputs {}
    foreach {out function} [dict get $spec outputs] {
        set o [string tolower $out]
        append deck "cl_$o $o 0 1f\n"
        if {[evaluate $function [dict merge $side [list $pin 0]]] == 0 && [evaluate $function [dict merge $side [list $pin 1]]] == 1} {
            lappend outputs $o
        }
    }
    if {[llength $outputs] == 0} {
        error "$cell: $pin moves no output in side state $side"
    }
    append deck ".control\nset num_threads=1\n"

    set expect {}
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $load_index {
            set ramp [expr {$slew / 0.6}]
            set settle [dict get [ant_times $spec $slew $load] phase]
            set move [expr {0.1 + $clock_ramp + $settle}]
            set stop [expr {$move + $ramp + $settle}]
            append deck "alter @v_$p\[pwl\] = [pwl_mixed [list 0 0 $move 0 [expr {$move + $ramp}] $vdd]]\n"
            foreach o $outputs {
                append deck "alter cl_$o = [format %.6g [expr {$load * 1e-12}]]\n"
            }
            append deck "tran [format %.4g [expr {$ramp / 20 * 1e-9}]] [format %.6g [expr {$stop * 1e-9}]] 0 [format %.4g [expr {(0.01 + $ramp / 20) * 1e-9}]]\n"
            set from [format %.6g [expr {$move * 1e-9}]]
            set to [format %.6g [expr {($stop - 0.001) * 1e-9}]]
            set names {}
            foreach o $outputs {
                append deck [edge_measures $o $p 1 $o rise $from $vdd]
                append deck "meas tran before$o find v($o) at=$from\n"
                append deck "meas tran after$o find v($o) at=$to\n"
                lappend names d$o s$o before$o after$o
            }
            append deck "meas tran p integ i(vvpwr) from=$from to=$to\n"
            append deck "meas tran w integ i(vvpb) from=$from to=$to\n"
            append deck "let energy = -$vdd * (p + w)\n"
            lappend names energy
            foreach item $names {
                append deck "echo \"@res $item/$i/$j \$&$item\"\n"
                lappend expect $item/$i/$j
            }
            append deck "destroy all\n"
            incr j
        }
        incr i
    }
    append deck "echo @end\n.endc\n.end\n"
    return [job $cell/$name $cell $corner $deck $expect]
}

# single-rail inputs with the side states in which each moves an output
proc char::data_sides {spec} {
    set paired {}
    if {[dict exists $spec pairs]} {
        set paired [concat {*}[dict get $spec pairs]]
    }
    set wanted {}
    foreach pin [dict get $spec inputs] {
        if {$pin in $paired} {
            continue
        }
        foreach {out function} [dict get $spec outputs] {
            foreach side [sides $spec $pin $function] {
                dict set wanted $pin [join [dict values $side] {}] $side
            }
        }
    }
    return $wanted
}

# Leakage with CLK low and high in every input state.  While CLK is high, a
# stage that does not pass leaves node A floating, and an operating point
# can settle half way with both P3 and N2 on; its node A is set low, the
# level that leakage takes it to, with K and the output high.
proc char::ant_leakage {cell corner netlist} {
    set spec [cell $cell]
    set clock [dict get $spec clock]
    set states {}
    set nodesets {}
    foreach level {0 1} {
        foreach state [states $spec] {
            lappend states [dict merge [list $clock $level] $state]
            set nodes {}
            foreach {out function} [dict get $spec outputs] {
                lassign [dict get $spec stage $out] node_a node_k
                if {$level} {
                    lappend nodes $node_a 0 $node_k 1 [string tolower $out] 1
                } else {
                    lappend nodes $node_a 1 $node_k 0 [string tolower $out] [evaluate $function $state]
                }
            }
            lappend nodesets $nodes
        }
    }
    return [leakage_job $cell $corner $netlist $states $nodesets]
}

proc char::ant_jobs {cell corner netlist} {
    set jobs [list [ant_table $cell $corner $netlist] [ant_leakage $cell $corner $netlist]]
    dict for {pin sides} [data_sides [cell $cell]] {
        dict for {code side} $sides {
            lappend jobs [data_table $cell $corner $netlist $pin $side]
        }
    }
    lappend jobs {*}[search_jobs $cell $corner $netlist]
    return $jobs
}

# Energy of the evaluate phase of cycle k, less the CV2 of every load
# charged, shared equally by the outputs that switch in it (pJ).  The
# precharge that follows is the CLK pin's own energy, spent whether or not
# an output moves.
proc char::cycle_energy {spec table sequence k load_index vdd rows columns} {
    set switching 0
    set rising 0
    foreach {out function} [dict get $spec outputs] {
        set before [evaluate $function [lindex $sequence [expr {$k - 1}]]]
        set after [evaluate $function [lindex $sequence $k]]
        if {$before != $after} {
            incr switching
            incr rising $after
        }
    }
    if {$switching == 0} {
        error "no output switches in cycle $k"
    }
    set energy {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            set e [dict get $table e$k/$i/$j]
            set e [expr {($e * 1e12 - $rising * [lindex $load_index $j] * $vdd * $vdd) / $switching}]
            lappend row $e
        }
        lappend energy $row
    }
    return $energy
}

# the {value where} pair of greatest value; the first of equals
proc char::greatest {pairs} {
    if {[llength $pairs] == 0} {
        error "nothing to take the greatest of"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] > [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

# elementwise mean of equally shaped tables
proc char::mean {tables} {
    set total [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $total]} {
            error "tables of unequal shape"
        }
        set total [lmap row $total other $table {lmap a $row b $other {expr {$a + $b}}}]
    }
    set count [llength $tables]
    return [lmap row $total {lmap a $row {expr {$a / $count}}}]
}

# Liberty model of an ANT cell from its sessions
proc char::ant_model {cell corner results area} {
    variable slews
    variable loads
    variable cap_point
    set spec [cell $cell]
    set vdd [dict get [corner $corner] vdd]
    set clock [dict get $spec clock]
    set load_index [dict get $loads ant]
    set rows [llength $slews]
    set columns [llength $load_index]
    lassign [ant_sequence $spec] sequence measures
    set cycles [llength $sequence]
    set table [dict get $results $cell/clock_table]
    set model [dict create area $area supplies {VGND VNB VPB VPWR}]

    # leakage: mean over CLK levels and input states
    set values [dict values [dict get $results $cell/leakage]]
    dict set model cell_leakage [expr {[tcl::mathop::+ {*}$values] / [llength $values] * 1e9}]

    # one latch for each output, open while CLK is high
    set latches {}
    foreach {out function} [dict get $spec outputs] {
        lappend latches [list IQ_$out $function]
    }
    dict set model latches $latches

    # clock: charge over swing, and the energy of a cycle in which no output moves
    lassign $cap_point ci cj
    set rise [expr {[dict get $table cap_clock_rise/$ci/$cj] * 1e12}]
    set fall [expr {[dict get $table cap_clock_fall/$ci/$cj] * 1e12}]
    set idle_rise {}
    set idle_fall {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend idle_rise [expr {[dict get $table idle_rise/$i/0] * 1e12}]
        lappend idle_fall [expr {[dict get $table idle_fall/$i/0] * 1e12}]
    }
    variable constraint_slews
    set pulse [search_worst [dict get $results $cell/pulse] pulse]
    set pins {}
    dict set pins $clock [dict create direction input clock 1 \
        capacitance [expr {($rise + $fall) / 2}] rise_capacitance $rise fall_capacitance $fall \
        power [list [dict create tables [list rise_power [list $slews {} [list $idle_rise]] \
            fall_power [list $slews {} [list $idle_fall]]]]] \
        timing [list [dict create related_pin $clock timing_type min_pulse_width \
            tables [list rise_constraint [list $constraint_slews {} [list $pulse]]]]]]

    # data pins: mean charge over swing of each edge, over the cycles in which
    # the pin moves with no other input
    foreach pin [dict get $spec inputs] {
        set p [string tolower $pin]
        set caps {rise {} fall {}}
        foreach edge {rise fall} {
            for {set k 1} {$k < $cycles} {incr k} {
                if {[dict exists $table cap_${p}_${edge}_$k/$ci/$cj]} {
                    dict lappend caps $edge [expr {[dict get $table cap_${p}_${edge}_$k/$ci/$cj] * 1e12}]
                }
            }
            if {[llength [dict get $caps $edge]] == 0} {
                error "$cell: the sequence never moves $pin to $edge"
            }
        }
        set rise [expr {[tcl::mathop::+ {*}[dict get $caps rise]] / [llength [dict get $caps rise]]}]
        set fall [expr {[tcl::mathop::+ {*}[dict get $caps fall]] / [llength [dict get $caps fall]]}]
        dict set pins $pin [dict create direction input capacitance [expr {($rise + $fall) / 2}] \
            rise_capacitance $rise fall_capacitance $fall timing [constraints $cell $corner $results $pin]]
    }

    # outputs: slowest measured state at each point
    foreach {out function} [dict get $spec outputs] {
        set o [string tolower $out]
        set tables {}
        foreach measure $measures {
            lassign $measure k name edge
            if {$name ne $out} {
                continue
            }
            check_settled "$cell $out $edge in cycle $k" $table v${o}_$k $rows $columns [expr {$edge eq "rise"}] $vdd
            dict lappend tables cell_$edge [matrix $table d${o}_$k $rows $columns 1e9]
            dict lappend tables ${edge}_transition [matrix $table s${o}_$k $rows $columns 1e9]
            dict lappend tables ${edge}_power [cycle_energy $spec $table $sequence $k $load_index $vdd $rows $columns]
        }
        set delay [dict create related_pin $clock timing_type rising_edge tables {}]
        foreach group {cell_rise rise_transition cell_fall fall_transition} {
            if {![dict exists $tables $group]} {
                error "$cell: no $group measured for $out"
            }
            dict lappend delay tables $group [list $slews $load_index [worst [dict get $tables $group]]]
        }
        set energy [dict create related_pin $clock tables {}]
        foreach group {rise_power fall_power} {
            dict lappend energy tables $group [list $slews $load_index [mean [dict get $tables $group]]]
        }
        set timing [list $delay]
        set power [list $energy]

        # single-rail data rising while CLK is high: slowest side state;
        # energy less the loads' CV2, shared by the outputs that rise, mean
        # over side states
        dict for {pin sides} [data_sides $spec] {
            set delays {}
            set slopes {}
            set energies {}
            dict for {code side} $sides {
                set rising 0
                foreach {other other_function} [dict get $spec outputs] {
                    incr rising [expr {[evaluate $other_function [dict merge $side [list $pin 1]]]
                        - [evaluate $other_function [dict merge $side [list $pin 0]]]}]
                }
                if {[evaluate $function [dict merge $side [list $pin 0]]] != 0
                        || [evaluate $function [dict merge $side [list $pin 1]]] != 1} {
                    continue
                }
                set values [dict get $results $cell/data_${pin}_$code]
                check_settled "$cell $out from $pin, before" $values before$o $rows $columns 0 $vdd
                check_settled "$cell $out from $pin" $values after$o $rows $columns 1 $vdd
                lappend delays [matrix $values d$o $rows $columns 1e9]
                lappend slopes [matrix $values s$o $rows $columns 1e9]
                set e [matrix $values energy $rows $columns 1e12]
                lappend energies [lmap row $e {lmap v $row c $load_index {expr {($v - $rising * $c * $vdd * $vdd) / $rising}}}]
            }
            if {[llength $delays] == 0} {
                continue
            }
            lappend timing [dict create related_pin $pin timing_type combinational timing_sense positive_unate \
                tables [list cell_rise [list $slews $load_index [worst $delays]] \
                    rise_transition [list $slews $load_index [worst $slopes]]]]
            lappend power [dict create related_pin $pin tables [list rise_power [list $slews $load_index [mean $energies]]]]
        }
        dict set pins $out [dict create direction output function IQ_$out \
            max_capacitance [lindex $load_index end] max_transition 1.5 \
            timing $timing power $power]
    }
    dict set model pins $pins

    # deepest dip of an output that stays high from one evaluate to the next
    set report {}
    foreach {out function} [dict get $spec outputs] {
        set o [string tolower $out]
        if {![dict exists $table low_$o/0/0]} {
            continue
        }
        set dips {}
        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                lappend dips [list [expr {100.0 * ($vdd - [dict get $table low_$o/$i/$j]) / $vdd}] \
                    [list [lindex $slews $i] [lindex $load_index $j]]]
            }
        }
        lassign [greatest $dips] deepest where
        lappend report [format "%s %s: a high %s dips %.0f%% of the supply at the start of evaluate (slew %g ns, load %g pF)" \
            $cell $corner $out $deepest {*}$where]
    }
    dict set model report $report
    return $model
}
