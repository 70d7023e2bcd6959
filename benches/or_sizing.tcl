# ant_or4_2 width table of benches/ant_or4_2_sizing.sp: tclsh benches/or_sizing.tcl FOLDER
# reads FOLDER/CORNER/or_sizing.log for each corner

source [file join [file dirname [file normalize [info script]]] bench_log.tcl]

namespace eval or_sizing {
    variable corners {tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60}
    variable labels {tt_025C_1v80 tt ss_100C_1v60 ss ss_n40C_1v60 "ss -40"}
    variable figures {rise fall settle low high recover share dip glitch}

    # Every figure is held to its row's limit with a margin of 1.25: a
    # maximum is divided by it and a minimum multiplied.  settle and recover
    # stand for the fmax rows, as half the period of the floor clock in ps.
    variable margin 1.25
    variable limits {
        low     {max 10 {tt_025C_1v80 ss_100C_1v60}}
        high    {max 10 {tt_025C_1v80 ss_100C_1v60}}
        share   {max 10 {tt_025C_1v80 ss_100C_1v60}}
        dip     {max 10 {tt_025C_1v80 ss_100C_1v60}}
        glitch  {min 20 {tt_025C_1v80 ss_100C_1v60}}
        settle  {fmax {tt_025C_1v80 1500 ss_100C_1v60 750 ss_n40C_1v60 750}}
        recover {fmax {tt_025C_1v80 1500 ss_100C_1v60 750 ss_n40C_1v60 750}}
    }

    # a measure that found no crossing prints 1e30
    variable never 1e20

    # P2 widths (um) the compact row can draw, as {lowest highest}; the
    # sweep runs wider P2 for comparison only
    variable drawable {p2 {1.0 1.0}}
}

proc or_sizing::key {values} {
    return [join [lmap value $values {format %.3f $value}] /]
}

# One log as a dict: vdd, then size KIND ID with the widths and figures
proc or_sizing::parse {text} {
    variable figures
    set words [expr {5 + [llength $figures]}]
    set log [bench_log::log $text [list corner 2 size $words end 1]]
    bench_log::once $log end
    set result [dict create vdd [dict get $log vdd] size {}]
    foreach row [bench_log::lines $log size] {
        set kind [lindex $row 0]
        if {$kind ni {sweep drawn}} {
            error "unknown size row '$row'"
        }
        set values [lrange $row 1 end]
        foreach value $values name [list p1 p2 nb {*}$figures] {
            bench_log::number $value "$kind size [lrange $row 1 3] $name"
        }
        set id [key [lrange $values 0 2]]
        if {[dict exists $result size $kind $id]} {
            error "$kind size [lrange $values 0 2] printed twice"
        }
        dict set result size $kind $id $values
    }
    foreach kind {sweep drawn} {
        if {![dict exists $result size $kind]} {
            error "no $kind size row"
        }
    }
    if {[dict size [dict get $result size drawn]] != 1} {
        error "more than one drawn size row"
    }
    return $result
}

# bound of one figure at one corner, margin included, as {max|min value}
# or nothing where the figure does not bind
proc or_sizing::bound {figure corner} {
    variable limits
    variable margin
    if {![dict exists $limits $figure]} {
        return {}
    }
    set limit [dict get $limits $figure]
    if {[lindex $limit 0] eq "fmax"} {
        set floors [lindex $limit 1]
        if {![dict exists $floors $corner]} {
            return {}
        }
        return [list max [expr {1e6 / (2.0 * $margin * [dict get $floors $corner])}]]
    }
    lassign $limit sense value corners
    if {$corner ni $corners} {
        return {}
    }
    if {$sense eq "max"} {
        return [list max [expr {$value / $margin}]]
    }
    return [list min [expr {$value * $margin}]]
}

# figures of one size past their bounds; values maps corner to figures
proc or_sizing::misses {values} {
    variable figures
    variable labels
    set result {}
    dict for {corner list} $values {
        foreach name $figures value $list {
            set limit [bound $name $corner]
            if {$limit eq {}} {
                continue
            }
            lassign $limit sense edge
            if {($sense eq "max" && $value > $edge) || ($sense eq "min" && $value < $edge)} {
                lappend result "$name [dict get $labels $corner]"
            }
        }
    }
    return $result
}

# whether a size falls within limits, a dict of p1, p2 and nb ranges as in
# drawable; no limits allow every size
proc or_sizing::within {size limits} {
    return [bench_log::within {p1 p2 nb} $size $limits]
}

# limits in words, as "P2 is drawn at 1.00 um only"
proc or_sizing::reach {limits} {
    set words {}
    foreach {name label} {p1 P1 p2 P2 nb "the N block"} {
        if {![dict exists $limits $name]} {
            continue
        }
        lassign [dict get $limits $name] low high
        if {abs($high - $low) < 1e-6} {
            lappend words [format "%s is drawn at %.2f um only" $label $high]
        } else {
            lappend words [format "%s is drawn from %.2f to %.2f um" $label $low $high]
        }
    }
    return [join $words ", "]
}

# Size with the least larger of rise and fall among those that pass and
# fall within limits; rows are {p1 p2 nb rise fall passes}.  A tie goes to
# the narrower N block, then P1, then P2.  Nothing when no size qualifies.
proc or_sizing::pick {rows {limits {}}} {
    set best {}
    set least {}
    set rows [lsort -real -index 2 [lsort -real -index 0 [lsort -real -index 1 $rows]]]
    foreach row $rows {
        lassign $row p1 p2 nb rise fall passes
        if {!$passes || ![within [list $p1 $p2 $nb] $limits]} {
            continue
        }
        set larger [expr {max($rise, $fall)}]
        if {$least eq {} || $larger < $least} {
            set least $larger
            set best [list $p1 $p2 $nb]
        }
    }
    return $best
}

proc or_sizing::cell {value {format %7.1f}} {
    variable never
    if {$value >= $never} {
        return [format %7s never]
    }
    return [format $format $value]
}

# ids of the sweep in order of P1, P2 and N block, and the drawn id
proc or_sizing::order {log} {
    set ids [dict keys [dict get $log size sweep]]
    set ids [lsort -command {apply {{a b} {
        foreach x [split $a /] y [split $b /] {
            if {$x != $y} {
                return [expr {$x < $y ? -1 : 1}]
            }
        }
        return 0
    }}} $ids]
    return [list $ids [lindex [dict keys [dict get $log size drawn]] 0]]
}

# The table and the rule's pick; logs maps each corner to its parsed log
proc or_sizing::report {logs} {
    variable corners
    variable labels
    variable margin
    variable drawable
    foreach corner $corners {
        if {![dict exists $logs $corner]} {
            error "no log of $corner"
        }
    }
    lassign [order [dict get $logs tt_025C_1v80]] ids drawn_id

    set text "ant_or4_2: P1, P2 and N-block widths (um) at the drawn pair and N4, N5, N2; rise, fall\n"
    append text "  and settle (larger of 90% rise and 10% fall) in ps from CLK at 53 ps into 10 fF; drift\n"
    append text "  over 100 ns low and high, share (10 fF), dip (0.5 fF, 10 ps CLK) and glitch in % of the\n"
    append text "  supply; recover (node A to 90% after CLK falls) in ps.  [reach $drawable],\n"
    append text "  so rows marked not drawable are shown for comparison and not picked\n"
    append text [format "  %-4s %-4s %-4s %-6s %7s %7s %7s %7s %7s %7s %7s %7s %7s %7s\n" \
        p1 p2 nb corner rise fall larger settle low high recover share dip glitch]

    set rows {}
    set table {}
    foreach {kind list} [list sweep $ids drawn [list $drawn_id]] {
        foreach id $list {
            set values {}
            dict for {corner log} $logs {
                if {![dict exists $log size $kind $id]} {
                    error "$kind size [string map {/ " "} $id] missing at $corner"
                }
                dict set values $corner [lrange [dict get $log size $kind $id] 3 end]
            }
            lassign [dict get [dict get $logs tt_025C_1v80] size $kind $id] p1 p2 nb
            set misses [misses $values]
            if {$kind eq "sweep"} {
                lassign [dict get $values tt_025C_1v80] rise fall
                lappend rows [list $p1 $p2 $nb $rise $fall [expr {[llength $misses] == 0}]]
            }
            lappend table $kind $id $p1 $p2 $nb $values $misses
        }
    }
    set pick [pick $rows $drawable]

    foreach {kind id p1 p2 nb values misses} $table {
        set note [expr {[llength $misses] ? "past: [join $misses ", "]" : ""}]
        if {![within [list $p1 $p2 $nb] $drawable]} {
            set note [string trim "not drawable $note"]
        }
        if {$kind eq "sweep" && $pick ne {} && [key $pick] eq $id} {
            set note "pick"
        }
        if {$kind eq "drawn"} {
            set note [string trim "drawn $note"]
        }
        set first 1
        foreach corner $corners {
            lassign [dict get $values $corner] rise fall settle low high recover share dip glitch
            set head [expr {$first ? [format "%-4.2f %-4.2f %-4.2f" $p1 $p2 $nb] : [format "%14s" ""]}]
            append text [format "  %s %-6s %s %s %s %s %s %s %s %s %s %s  %s\n" $head \
                [dict get $labels $corner] [cell $rise] [cell $fall] [cell [expr {max($rise, $fall)}]] \
                [cell $settle] [cell $low %7.2f] [cell $high %7.2f] [cell $recover] [cell $share %7.2f] \
                [cell $dip %7.2f] [cell $glitch] [expr {$first ? $note : ""}]]
            set first 0
        }
    }

    lassign [bound settle tt_025C_1v80] - tt_half
    lassign [bound settle ss_100C_1v60] - ss_half
    append text "  margin $margin on every row: drift, share and dip at most [format %.1f [expr {10 / $margin}]]%\
        and glitch at least [format %.1f [expr {20 * $margin}]]% at tt and ss;\n"
    append text "  settle and recover at most [format %.1f $tt_half] ps at tt and [format %.1f $ss_half] ps at ss\
        and ss -40 (half a period at $margin times each fmax floor)\n"
    if {$pick eq {}} {
        append text "  rule: no drawable size keeps every figure within its margin\n"
        return $text
    }
    lassign $pick p1 p2 nb
    set tt [lrange [dict get [dict get $logs tt_025C_1v80] size sweep [key $pick]] 3 4]
    append text [format "  rule: p1 %.2f p2 %.2f nb %.2f, the least larger of rise and fall at tt (%.1f ps)\
        among the drawable sizes within every margin\n" $p1 $p2 $nb [tcl::mathfunc::max {*}$tt]]
    if {[key $pick] ne $drawn_id} {
        append text "  the drawn size [string map {/ " "} $drawn_id] is not the rule's pick\n"
    }
    return $text
}

proc or_sizing::main {folder} {
    variable corners
    set logs [bench_log::corner_logs $folder $corners or_sizing.log or_sizing::parse]
    puts -nonewline [report $logs]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/or_sizing.tcl FOLDER"
        exit 2
    }
    if {[catch {or_sizing::main [lindex $argv 0]} message]} {
        puts stderr "or_sizing: $message"
        exit 1
    }
}
