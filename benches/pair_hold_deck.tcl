# Writes the rail-pair hold benches of the dual-rail ANT cells: tclsh benches/pair_hold_deck.tcl [folder]

source [file join [file dirname [file normalize [info script]]] dip_deck.tcl]

namespace eval pair_hold_deck {
    variable root $dip_deck::root
    variable cells {ant_gp_2 ant_xor2_2}
    variable ramp_ps 50
    # lightest load of the tables, where an output follows its data soonest
    variable load_ff 0.5
    # move time about the CLK fall, ps, and bisection steps
    variable lower_ps -160
    variable upper_ps 160
    variable steps 8
}

# Every ordered pair of distinct states once, as one walk: the dip deck's
# De Bruijn sequence without its lead-in and with repeats dropped
proc pair_hold_deck::sequence {count} {
    set walk {}
    foreach state [lrange [dip_deck::sequence $count] 1 end] {
        if {[llength $walk] == 0 || [lindex $walk end] != $state} {
            lappend walk $state
        }
    }
    return $walk
}

# dual-rail inputs of a cell: each input with its _N rail
proc pair_hold_deck::check_rails {cell inputs} {
    set ports [dip_deck::ports $cell]
    foreach input $inputs {
        if {$input ni $ports || "${input}_N" ni $ports} {
            error "ocpla__$cell: input $input is not a rail pair"
        }
    }
    return $ports
}

# alter text of one rail: level of each cycle's state, moving at control
# vectors m<cycle> (start) and e<cycle> (end)
proc pair_hold_deck::rail {net levels} {
    set points [list 0 "\$&rail[lindex $levels 0]"]
    for {set cycle 0} {$cycle < [llength $levels] - 1} {incr cycle} {
        set before [lindex $levels $cycle]
        set after [lindex $levels [expr {$cycle + 1}]]
        if {$before != $after} {
            lappend points "\$&m$cycle" "\$&rail$before" "\$&e$cycle" "\$&rail$after"
        }
    }
    return "alter @v$net\[pwl\] = \[ [join $points " "] \]\n"
}

# One transient with the move of cycle c at x<c> seconds about that cycle's
# CLK fall, and the measures of every stored output from the start of the
# move or the fall, the earlier, to the start of the next CLK rise
proc pair_hold_deck::trial {inputs outputs table moves what} {
    set text ""
    foreach cycle $moves {
        set fall "[expr {$cycle + 1}] * \$period"
        append text "let m$cycle = $fall + x$cycle - \$ramp / 2\n"
        append text "let e$cycle = m$cycle + \$ramp\n"
        append text "let w$cycle = m$cycle + ($fall - m$cycle) * (m$cycle gt $fall)\n"
        append text "let r$cycle = $fall + \$period / 2 - \$ramp / 2\n"
    }
    foreach input $inputs index [lsearch -all $inputs *] {
        set levels [lmap row $table {lindex $row $index}]
        set net [string tolower $input]
        append text [rail $net $levels]
        append text [rail ${net}_n [lmap level $levels {expr {!$level}}]]
    }
    # without a step limit the tt run of ant_xor2_2 stopped on a timestep too small
    append text "tran 1p \$stop 0 5p\n"
    foreach cycle $moves {
        foreach {name function} $outputs {
            set net [string tolower $name]
            set level [dip_deck::output $function $inputs [lindex $table $cycle]]
            set kind [expr {$level ? "min" : "max"}]
            append text "meas tran ${what}_${net}_$cycle $kind v($net) from=\$&w$cycle to=\$&r$cycle\n"
            if {$what eq "follow"} {
                append text "meas tran before_${net}_$cycle find v($net) at=\$&m$cycle\n"
                append text "meas tran after_${net}_$cycle find v($net) at=\$&r$cycle\n"
            }
        }
    }
    return $text
}

# verdict of every move: each stored output stays within 10% of the supply
proc pair_hold_deck::verdicts {inputs outputs table moves} {
    set text ""
    foreach cycle $moves {
        set terms {}
        foreach {name function} $outputs {
            set net [string tolower $name]
            lappend terms [dip_deck::within hold_${net}_$cycle [dip_deck::output $function $inputs [lindex $table $cycle]]]
        }
        append text "let ok$cycle = [join $terms " * "]\n"
    }
    return $text
}

# Bisection of every move at once, from the upper bound that must hold.
# check sets ok<cycle> from the move times x<cycle>; labels gives each
# cycle's "from to".
proc pair_hold_deck::search {labels check} {
    variable lower_ps
    variable upper_ps
    variable steps
    set text [dip_deck::bisect [dict keys $labels] [expr {$upper_ps * 1e-12}] [expr {$lower_ps * 1e-12}] \
        $steps $check move]
    dict for {cycle label} $labels {
        append text "echo \"@hold $cycle $label \$sure$cycle\"\n"
    }
    return $text
}

proc pair_hold_deck::deck {cell} {
    variable ramp_ps
    variable load_ff
    variable lower_ps
    variable upper_ps
    set inputs [dict get $dip_deck::cells $cell inputs]
    set outputs [dict get $dip_deck::cells $cell outputs]
    check_rails $cell $inputs
    set states [sequence [expr {1 << [llength $inputs]}]]
    set table [lmap state $states {dip_deck::values $inputs $state}]
    set moves [lsearch -all [lrange $states 0 end-1] *]

    set text "* $cell rail-pair hold bench, generated by benches/pair_hold_deck.tcl\n"
    append text "* one state a cycle ([join $inputs " "]), each ordered pair of distinct states once\n"
    set row {}
    foreach cycle [lsearch -all $states *] {
        lappend row [format "%2d:%s" $cycle [join [lindex $table $cycle] ""]]
        if {[llength $row] == 8 || $cycle == [llength $states] - 1} {
            append text "* [join $row "  "]\n"
            set row {}
        }
    }
    append text "\n.param period = {1e-6 / rated_mhz}\n.param ramp = ${ramp_ps}p\n"
    append text ".csparam supply = {vdd}\n.csparam cycle = {period}\n\n"

    # supply, clock, rails and loads
    append text "vvpwr vpwr 0 {vdd}\n"
    append text "vclk clk 0 pulse(0 {vdd} {period / 2 - ramp / 2} {ramp} {ramp} {period / 2 - ramp} {period})\n"
    foreach input $inputs {
        set net [string tolower $input]
        append text "v$net $net 0 pwl(0 0 1 0)\nv${net}_n ${net}_n 0 pwl(0 0 1 0)\n"
    }
    append text "\n[dip_deck::instance $cell ${load_ff}f]"

    append text "\n.control\nset num_threads=1\n"
    append text "set vdd = \"\$&supply\"\nset period = \"\$&cycle\"\n"
    append text "set ramp = [expr {$ramp_ps * 1e-12}]\n"
    append text "let stop = [expr {[llength $states] - 0.5}] * \$period\nset stop = \"\$&stop\"\n"
    append text "let rail0 = 0\nlet rail1 = \$vdd\n"
    append text "echo \"vdd = \$vdd\"\necho \"@bounds [expr {$lower_ps * 1e-12}] [expr {$upper_ps * 1e-12}]\"\n"

    # follows and stops: every move in the middle of the high phase
    foreach cycle $moves {
        append text "let x$cycle = -\$period / 4\n"
    }
    append text [trial $inputs $outputs $table $moves follow]
    foreach cycle $moves {
        set from [lindex $table $cycle]
        set to [lindex $table [expr {$cycle + 1}]]
        foreach {name function} $outputs {
            set net [string tolower $name]
            append text "echo \"@follow $cycle [join $from ""] [join $to ""] $name\
                [dip_deck::output $function $inputs $from] [dip_deck::output $function $inputs $to]\
                \$&before_${net}_$cycle \$&after_${net}_$cycle \$&follow_${net}_$cycle\"\n"
        }
    }
    append text "destroy all\n"

    # hold search
    set labels {}
    foreach cycle $moves {
        dict set labels $cycle "[join [lindex $table $cycle] ""] [join [lindex $table [expr {$cycle + 1}]] ""]"
    }
    set check "let rail0 = 0\nlet rail1 = \$vdd\n"
    append check [trial $inputs $outputs $table $moves hold]
    append check [verdicts $inputs $outputs $table $moves]
    append text [search $labels $check]
    append text ".endc\n.end\n"
    return $text
}

proc pair_hold_deck::write {folder} {
    variable cells
    return [dip_deck::write_decks $folder $cells pair_hold pair_hold_deck::deck]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $pair_hold_deck::root benches]}]
    if {[catch {pair_hold_deck::write $folder} message]} {
        puts stderr "pair_hold_deck: $message"
        exit 1
    }
}
