# Sizing tables of benches/ant_switch_sizing.sp: tclsh benches/sizing.tcl FOLDER
# reads FOLDER/CORNER/sizing.log for each corner

source [file join [file dirname [file normalize [info script]]] bench_log.tcl]

namespace eval sizing {
    variable limit_pct 10
    variable samples 40
    variable fast {ff_100C_1v95 ff_n40C_1v95}
    variable corners {ff_100C_1v95 ff_n40C_1v95 tt_025C_1v80 ss_100C_1v60}
    variable cells {ant_ao21_2 ant_gp_2 ant_xor2_2 ant_or4_2}

    # N4, N5, N2 and P2 widths (um) each cell's geometry can draw, as
    # {lowest highest}; the compact ant_or4_2 row stops N at 1.3 and P2 at 1.0
    variable drawable {
        ant_ao21_2 {n {0 1.35} p {0 1.8}}
        ant_gp_2   {n {0 1.35} p {0 1.8}}
        ant_xor2_2 {n {0 1.35} p {0 1.8}}
        ant_or4_2  {n {0 1.3} p {1.0 1.0}}
    }
}

proc sizing::numbers {values what} {
    foreach value $values {
        bench_log::number $value $what
    }
    return $values
}

proc sizing::key {values} {
    return [join [lmap value $values {format %.3f $value}] /]
}

# Rows of one log: pair and width, each a dict of cell, kind and the sizes,
# with the figures under them
proc sizing::parse {text} {
    variable cells
    variable samples
    set log [bench_log::log $text {corner 2 pair 9 width 10 end 1}]
    bench_log::once $log end
    set result [dict create vdd [dict get $log vdd] pair {} width {}]
    foreach row [bench_log::lines $log pair] {
        lassign $row cell kind length
        set figures [numbers [lrange $row 3 end] "$cell $kind $length"]
        bench_log::number $length "$cell length"
        if {$cell ni $cells || $kind ni {sweep drawn}} {
            error "unknown pair row '$row'"
        }
        set at [bench_log::count [lindex $figures 2] "$cell sample"]
        if {$at > $samples} {
            error "$cell: sample $at is past the $samples drawn"
        }
        set id [key $length]
        if {[dict exists $result pair $cell $kind $id]} {
            error "$cell: $kind length $length printed twice"
        }
        dict set result pair $cell $kind $id [list $length {*}$figures]
    }
    foreach row [bench_log::lines $log width] {
        lassign $row cell kind wn wp
        set figures [numbers [lrange $row 4 end] "$cell $kind $wn $wp"]
        numbers [list $wn $wp] "$cell widths"
        if {$cell ni $cells || $kind ni {sweep drawn}} {
            error "unknown width row '$row'"
        }
        set id [key [list $wn $wp]]
        if {[dict exists $result width $cell $kind $id]} {
            error "$cell: $kind widths $wn $wp printed twice"
        }
        dict set result width $cell $kind $id [list $wn $wp {*}$figures]
    }
    foreach cell $cells {
        foreach part {pair width} {
            foreach kind {sweep drawn} {
                if {![dict exists $result $part $cell $kind]} {
                    error "$cell: no $kind $part row"
                }
            }
            if {[dict size [dict get $result $part $cell drawn]] != 1} {
                error "$cell: more than one drawn $part row"
            }
        }
    }
    return $result
}

# Shortest length whose worst sample stays within the limit at both fast
# corners; rows are {length hot cold}
proc sizing::pick_length {rows limit} {
    foreach row [lsort -real -index 0 $rows] {
        lassign $row length hot cold
        if {$hot <= $limit && $cold <= $limit} {
            return $length
        }
    }
    error "no length keeps its worst sample within $limit% at both fast corners"
}

# whether widths n and p fall within limits, a dict of n and p ranges as
# in drawable; no limits allow every width
proc sizing::within {n p limits} {
    return [bench_log::within {n p} [list $n $p] $limits]
}

# Widths with the least larger of rise and fall among those within limits;
# rows are {n p rise fall}, and a tie goes to the narrower N, then the
# narrower P
proc sizing::pick_widths {rows {limits {}}} {
    set best {}
    set least {}
    foreach row [lsort -real -index 0 [lsort -real -index 1 $rows]] {
        lassign $row n p rise fall
        if {![within $n $p $limits]} {
            continue
        }
        set larger [expr {max($rise, $fall)}]
        if {$least eq {} || $larger < $least} {
            set least $larger
            set best [list $n $p]
        }
    }
    if {$best eq {}} {
        error "no drawable widths to choose from"
    }
    return $best
}

# limits in words, as "N to 1.30 um, P2 1.00 um only"
proc sizing::reach {limits} {
    set words {}
    foreach {name label} {n N p P2} {
        lassign [dict get $limits $name] low high
        if {abs($high - $low) < 1e-6} {
            lappend words [format "%s %.2f um only" $label $high]
        } elseif {$low > 0} {
            lappend words [format "%s %.2f to %.2f um" $label $low $high]
        } else {
            lappend words [format "%s to %.2f um" $label $high]
        }
    }
    return [join $words ", "]
}

proc sizing::row {logs part cell kind id} {
    set values {}
    dict for {corner log} $logs {
        if {![dict exists $log $part $cell $kind $id]} {
            error "$cell: $kind $part row [string map {/ " "} $id] missing at $corner"
        }
        dict set values $corner [dict get $log $part $cell $kind $id]
    }
    return $values
}

# kind and id of every row of one part, the sweep in order and the drawn row last
proc sizing::order {log part cell} {
    set ids [dict keys [dict get $log $part $cell sweep]]
    set ids [expr {$part eq "pair" ? [lsort -real $ids] : [lsort $ids]}]
    set rows {}
    foreach id $ids {
        lappend rows sweep $id
    }
    return [concat $rows drawn [dict keys [dict get $log $part $cell drawn]]]
}

# The tables and the rule's picks; logs maps each corner to its parsed log
proc sizing::report {logs} {
    variable corners
    variable fast
    variable cells
    variable limit_pct
    variable drawable
    foreach corner $corners {
        if {![dict exists $logs $corner]} {
            error "no log of $corner"
        }
    }
    lassign $fast hot cold
    set text ""
    set misses {}
    foreach cell $cells {
        append text "$cell: delay pair, first nfet length (um); dip (%) at 0.5 fF and 10 ps CLK,\n"
        append text "  nominal and worst of 40 samples; delays (ps) from CLK at 53 ps into 12 fF\n"
        append text [format "  %-7s %7s %7s %7s %7s %7s %7s %7s %7s\n" length \
            "hot" "worst" "cold" "worst" "tt rise" "fall" "ss rise" "fall"]
        set rule_rows {}
        foreach {kind id} [order [dict get $logs $hot] pair $cell] {
            set values [row $logs pair $cell $kind $id]
            set length [lindex [dict get $values $hot] 0]
            set figures [list \
                [lindex [dict get $values $hot] 1] [lindex [dict get $values $hot] 2] \
                [lindex [dict get $values $cold] 1] [lindex [dict get $values $cold] 2] \
                [lindex [dict get $values tt_025C_1v80] 4] [lindex [dict get $values tt_025C_1v80] 5] \
                [lindex [dict get $values ss_100C_1v60] 4] [lindex [dict get $values ss_100C_1v60] 5]]
            set label [expr {$kind eq "drawn" ? "drawn" : ""}]
            append text [format "  %-7s %7.2f %7.2f %7.2f %7.2f %7.1f %7.1f %7.1f %7.1f  %s\n" \
                [format %.2f $length] {*}$figures $label]
            if {$kind eq "sweep"} {
                lappend rule_rows [list $length [lindex $figures 1] [lindex $figures 3]]
            } else {
                set drawn_length $length
            }
        }
        set pick [pick_length $rule_rows $limit_pct]
        append text "  rule: [format %.2f $pick] um, the shortest whose worst sample is within $limit_pct% at both fast corners\n"
        if {abs($pick - $drawn_length) > 1e-6} {
            lappend misses "$cell: drawn pair length $drawn_length um is not the rule's $pick um"
        }

        append text "$cell: N4, N5 and N2 width and P2 width (um) at the drawn pair; delays (ps)\n"
        append text "  from CLK at 53 ps into 12 fF at tt, then into 50 fF at tt and ss\n"
        append text [format "  %-5s %-5s %7s %7s %7s %7s %7s %7s %7s\n" n p \
            "rise" "fall" "larger" "rise50" "fall50" "ss r50" "ss f50"]
        set limits [dict get $drawable $cell]
        set width_rows {}
        foreach {kind id} [order [dict get $logs tt_025C_1v80] width $cell] {
            set values [row $logs width $cell $kind $id]
            lassign [dict get $values tt_025C_1v80] n p dip rise fall rise50 fall50
            lassign [dict get $values ss_100C_1v60] - - - - - ss_rise50 ss_fall50
            set label [expr {$kind eq "drawn" ? "drawn" : ""}]
            if {![within $n $p $limits]} {
                set label [string trim "$label not drawable"]
            }
            append text [format "  %-5.2f %-5.2f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f  %s\n" \
                $n $p $rise $fall [expr {max($rise, $fall)}] $rise50 $fall50 $ss_rise50 $ss_fall50 $label]
            if {$kind eq "sweep"} {
                lappend width_rows [list $n $p $rise $fall]
            } else {
                set drawn_widths [list $n $p]
            }
        }
        set pick [pick_widths $width_rows $limits]
        append text "  rule: n [format %.2f [lindex $pick 0]] p [format %.2f [lindex $pick 1]], the least larger of rise and fall\
            among the widths drawable in this cell ([reach $limits])\n"
        if {[key $pick] ne [key $drawn_widths]} {
            lappend misses "$cell: drawn widths $drawn_widths are not the rule's $pick"
        }
    }
    return [list $text $misses]
}

proc sizing::main {folder} {
    variable corners
    set logs [bench_log::corner_logs $folder $corners sizing.log sizing::parse]
    lassign [report $logs] text misses
    puts -nonewline $text
    if {[llength $misses] > 0} {
        error [join $misses \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/sizing.tcl FOLDER"
        exit 2
    }
    if {[catch {sizing::main [lindex $argv 0]} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
