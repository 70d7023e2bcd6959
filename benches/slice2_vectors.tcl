# slice2 bench figures: wrong pairs, settle margin and phase overlap, from
# run.log and the waveform file of one run

source [file join [file dirname [file normalize [info script]]] bench_log.tcl]
source [file join [file dirname [file normalize [info script]]] slice2_deck.tcl]

namespace eval slice2 {
    # phases count as high above this share of the supply
    variable overlap_share 0.2
    variable shown 8
}

# vdd, period and pair count of run.log, as a dict
proc slice2::parse_log {text} {
    bench_log::errors $text
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^(vdd|period|pairs)\s*=} $line -> name]} {
            continue
        }
        if {![regexp {^\w+\s*=\s*(\S+)$} $line -> value]} {
            error "garbled line '$line'"
        }
        if {[dict exists $result $name]} {
            error "$name printed twice"
        }
        if {$name eq "pairs"} {
            dict set result $name [bench_log::count $value $name]
        } else {
            if {[bench_log::number $value $name] <= 0} {
                error "$name: '$value' is not positive"
            }
            dict set result $name $value
        }
    }
    foreach name {vdd period pairs} {
        if {![dict exists $result $name]} {
            error "no $name in the log"
        }
    }
    return $result
}

# The waveform file of wrdata, with one time column: a dict of columns by
# name, each a list of numbers, times rising.
proc slice2::parse_waves {text} {
    set names $slice2_deck::columns
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "the waveform file holds no run"
    }
    set header [regsub -all {v\((?:xblock\.)?(\w+)\)} [lindex $lines 0] {\1}]
    if {[regexp -all -inline {\S+} $header] ne $names} {
        error "columns are '[string trim [lindex $lines 0]]', expected [join $names { }]"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set last {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "line $number: [llength $fields] columns, expected [llength $names]"
        }
        foreach field $fields {
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $field]} {
                error "line $number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$last ne {} && $time < $last} {
            error "line $number: time $time runs backwards"
        }
        set last $time
        foreach field $fields name $names {
            dict lappend columns $name $field
        }
    }
    return $columns
}

# value of a waveform at time, linear between points
proc slice2::at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the run"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times at which a waveform crosses level, as {time rising} pairs.  A point
# exactly on the level keeps the side it came from.
proc slice2::crossings {times values level} {
    set result {}
    set above [expr {[lindex $values 0] > $level}]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set now [expr {$v1 > $level ? 1 : ($v1 < $level ? 0 : $above)}]
        if {$now != $above} {
            set time [expr {$v1 == $v0 ? $t1 : $t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            lappend result [list $time $now]
            set above $now
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# bit that a sampled voltage reads as; exactly half the supply reads as x
proc slice2::bit {volts vdd} {
    set half [expr {$vdd / 2.0}]
    if {$volts > $half} {
        return 1
    }
    if {$volts < $half} {
        return 0
    }
    return x
}

# sample times of the pairs: the third rising CLK edge after each move,
# less the sample offset
proc slice2::sample_times {columns vdd period count} {
    set edges {}
    foreach crossing [crossings [dict get $columns time] [dict get $columns clk] [expr {$vdd / 2.0}]] {
        lassign $crossing time rising
        if {$rising} {
            lappend edges $time
        }
    }
    set end [lindex [dict get $columns time] end]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set move [expr {[slice2_deck::move_at $k] * $period}]
        set index [expr {[lsearch -sorted -real -bisect $edges $move] + 3}]
        if {$index >= [llength $edges]} {
            error "pair [expr {$k + 1}]: the run ends at $end s before its third rising CLK edge"
        }
        lappend result [expr {[lindex $edges $index] - $slice2_deck::sample_ps * 1e-12}]
    }
    return $result
}

# Pairs whose sampled S or CO differ from the vectors file, as
# {pair expected got} lists
proc slice2::wrong {columns vdd samples vectors} {
    set times [dict get $columns time]
    set result {}
    foreach sample $samples vector $vectors k [lsearch -all $samples *] {
        lassign $vector a b ci s co
        set bits {}
        foreach {name node} $slice2_deck::outputs {
            lappend bits [bit [at $times [dict get $columns $node] $sample] $vdd]
        }
        lassign $bits s0 s1 got_co
        set got_s [expr {"x" in [list $s0 $s1] ? "x" : $s0 + 2 * $s1}]
        if {$got_s ne $s || $got_co ne $co} {
            lappend result [list [expr {$k + 1}] "$a + $b + $ci = $co $s" "$got_co $got_s"]
        }
    }
    return $result
}

# Least time from an output's last crossing of half the supply to a
# sample, as {seconds pair output}; an output that never crossed before a
# sample counts from the start of the run.  The first of equals is kept.
proc slice2::settle {columns vdd samples} {
    set times [dict get $columns time]
    set least {}
    foreach {name node} $slice2_deck::outputs {
        set crossed [lmap crossing [crossings $times [dict get $columns $node] [expr {$vdd / 2.0}]] {lindex $crossing 0}]
        foreach sample $samples k [lsearch -all $samples *] {
            set index [lsearch -sorted -real -bisect $crossed $sample]
            set from [expr {$index < 0 ? [lindex $times 0] : [lindex $crossed $index]}]
            set margin [expr {$sample - $from}]
            if {$least eq {} || $margin < [lindex $least 0]} {
                set least [list $margin [expr {$k + 1}] $name]
            }
        }
    }
    return $least
}

# Time in each cycle that ph1 and ph2 are both above the share of the
# supply, as a dict by cycle from 1.  Cycle n runs from the middle of one
# low phase to the next, around rising edge n, so the two phases cannot
# overlap at its ends.
proc slice2::overlaps {columns vdd period} {
    variable overlap_share
    set level [expr {$overlap_share * $vdd}]
    set times [dict get $columns time]
    set start [expr {[slice2_deck::move_at 0] * $period}]
    set totals [dict create]
    set t0 {}
    foreach time $times one [dict get $columns ph1] two [dict get $columns ph2] {
        set both [expr {min($one, $two) - $level}]
        if {$t0 ne {} && $time > $t0} {
            # the part of the step with both above the level, from the
            # least of the two phases, linear between points
            if {$b0 > 0 && $both > 0} {
                set span [expr {$time - $t0}]
            } elseif {$b0 > 0 || $both > 0} {
                set span [expr {($time - $t0) * max($b0, $both) / (abs($b0) + abs($both))}]
            } else {
                set span 0.0
            }
            set middle [expr {($t0 + $time) / 2.0}]
            if {$span > 0 && $middle >= $start} {
                set cycle [expr {int(floor(($middle - $start) / $period)) + 1}]
                set before [expr {[dict exists $totals $cycle] ? [dict get $totals $cycle] : 0.0}]
                dict set totals $cycle [expr {$before + $span}]
            }
        }
        set t0 $time
        set b0 $both
    }
    return $totals
}

# longest overlap of one cycle, as {seconds cycle}, the first of equals
proc slice2::overlap {columns vdd period} {
    set longest [list 0.0 {}]
    dict for {cycle total} [overlaps $columns $vdd $period] {
        if {$total > [lindex $longest 0]} {
            set longest [list $total $cycle]
        }
    }
    return $longest
}

proc slice2::report {log_text waves_text vectors} {
    variable shown
    set log [parse_log $log_text]
    set vdd [dict get $log vdd]
    set period [dict get $log period]
    if {[dict get $log pairs] != [llength $vectors]} {
        error "the deck ran [dict get $log pairs] pairs, the vectors file holds [llength $vectors]"
    }
    set columns [parse_waves $waves_text]
    set samples [sample_times $columns $vdd $period [llength $vectors]]

    set wrong [wrong $columns $vdd $samples $vectors]
    lassign [settle $columns $vdd $samples] margin pair output
    lassign [overlap $columns $vdd $period] longest cycle

    set lines [list "wrong = [llength $wrong]"]
    lappend lines [format "settle_margin_ps = %.1f" [expr {$margin * 1e12}]]
    lappend lines [format "overlap_ps = %.1f" [expr {$longest * 1e12}]]
    lappend lines [format "# %d pairs at %.4g MHz; least settle margin on %s of pair %d" \
        [llength $vectors] [expr {1e-6 / $period}] $output $pair]
    if {$cycle ne {}} {
        lappend lines "# longest overlap of ph1 and ph2 above [expr {round(100 * $slice2::overlap_share)}]% in cycle $cycle"
    }
    foreach entry [lrange $wrong 0 [expr {$shown - 1}]] {
        lassign $entry pair expected got
        lappend lines "# pair $pair: $expected (CO S), sampled $got"
    }
    if {[llength $wrong] > $shown} {
        lappend lines "# and [expr {[llength $wrong] - $shown}] more wrong pairs"
    }
    return [join $lines \n]
}

proc slice2::main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    set log [bench_log::read_log [file join $folder run.log]]
    set waves [bench_log::read_log [file join $folder $slice2_deck::waves_file]]
    puts [report $log $waves [slice2_deck::read_vectors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {slice2::main} message]} {
        puts stderr "slice2_vectors: $message"
        exit 1
    }
}
