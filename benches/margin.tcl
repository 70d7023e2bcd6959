# Margin bench figures from run.log: tclsh benches/margin.tcl hold|glitch|fmax

source [file join [file dirname [file normalize [info script]]] bench_log.tcl]

namespace eval margin {}

# ---------------------------------------------------------------- hold

# Largest drift in percent of the supply through the long low and high
# phases, as a dict: low and high, each {percent output state from to}, the
# first of equals.  Every output's from and to must both be there, and as
# many of each kind as the deck's @measures line says.
proc margin::hold {text} {
    set log [bench_log::log $text {measures 3 state 3} {hold_(?:low|high)_\w+_\d+_(?:from|to)}]
    set vdd [dict get $log vdd]
    lassign [bench_log::once $log measures] want_low want_high
    set wants [dict create low [bench_log::count $want_low "low measures"] high [bench_log::count $want_high "high measures"]]
    set labels [dict create]
    foreach row [bench_log::lines $log state] {
        lassign $row state label
        dict set labels [bench_log::count $state state] $label
    }

    set ends [dict create]
    dict for {name value} [dict get $log measures] {
        regexp {^hold_(low|high)_(\w+)_(\d+)_(from|to)$} $name -> kind output state end
        if {![dict exists $labels $state]} {
            error "$name: state $state has no @state line"
        }
        dict set ends [list $kind $output $state] $end $value
    }
    set result [dict create low {} high {}]
    set found [dict create low 0 high 0]
    dict for {key pair} $ends {
        lassign $key kind output state
        foreach end {from to} {
            if {![dict exists $pair $end]} {
                error "hold_${kind}_${output}_${state}_$end is missing"
            }
        }
        dict incr found $kind
        set from [dict get $pair from]
        set to [dict get $pair to]
        set percent [expr {100.0 * abs($to - $from) / $vdd}]
        set worst [dict get $result $kind]
        if {$worst eq {} || $percent > [lindex $worst 0]} {
            dict set result $kind [list $percent $output [dict get $labels $state] $from $to]
        }
    }
    foreach kind {low high} {
        if {[dict get $found $kind] != [dict get $wants $kind]} {
            error "[dict get $found $kind] $kind drifts in the log, [dict get $wants $kind] expected"
        }
        if {[dict get $found $kind] == 0} {
            error "no $kind drift in the log"
        }
    }
    return $result
}

# ---------------------------------------------------------------- glitch

# Least tolerated glitch height over every pin and state, as
# {percent count state pin sense}, the first of equals, and how many
# glitches are tolerated at full height
proc margin::glitch {text} {
    set log [bench_log::log $text {bounds 3 glitches 2 glitch 6}]
    lassign [bench_log::once $log bounds] lower upper
    bench_log::number $lower "lower bound"
    bench_log::number $upper "upper bound"
    if {$lower != 0 || $upper != 1} {
        error "glitch bounds $lower and $upper are not 0 and 1"
    }
    set want [bench_log::count [lindex [bench_log::once $log glitches] 0] glitches]
    set seen {}
    set worst {}
    set full 0
    foreach row [bench_log::lines $log glitch] {
        lassign $row id state pin sense height
        bench_log::count $id "glitch id"
        if {$id in $seen} {
            error "glitch $id printed twice"
        }
        lappend seen $id
        if {$sense ni {rise fall}} {
            error "glitch $id: '$sense' is not rise or fall"
        }
        bench_log::number $height "height of glitch $id"
        if {$height < 0 || $height > 1} {
            error "height of glitch $id ($height) is outside the bounds"
        }
        if {$height == 1} {
            incr full
        }
        if {$worst eq {} || $height < [lindex $worst 0]} {
            set worst [list $height $state $pin $sense]
        }
    }
    if {[llength $seen] != $want} {
        error "[llength $seen] glitches in the log, $want expected"
    }
    lassign $worst height state pin sense
    return [list [expr {100.0 * $height}] $full $state $pin $sense]
}

# ---------------------------------------------------------------- fmax

# highest passing clock in MHz, and whether it is the search's upper bound
proc margin::fmax {text} {
    set log [bench_log::log $text {bounds 3 fmax 2}]
    lassign [bench_log::once $log bounds] longest shortest
    bench_log::number $longest "longest period"
    bench_log::number $shortest "shortest period"
    if {$shortest <= 0 || $shortest >= $longest} {
        error "periods $longest and $shortest are out of order"
    }
    set period [bench_log::number [lindex [bench_log::once $log fmax] 0] "passing period"]
    if {$period < $shortest || $period > $longest} {
        error "passing period $period is outside the bounds"
    }
    return [list [expr {1e-6 / $period}] [expr {$period == $shortest}]]
}

proc margin::main {kind} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set text [bench_log::read_log [file join $::env(SIGNOFF_DIR) run.log]]
    switch -- $kind {
        hold {
            set result [hold $text]
            foreach phase {low high} {
                lassign [dict get $result $phase] percent output state from to
                puts [format "${phase}_drift_pct = %.4f" $percent]
                puts [format "# %s phase: %s in state %s, %.4g V to %.4g V" $phase $output $state $from $to]
            }
        }
        glitch {
            lassign [glitch $text] percent full state pin sense
            puts [format "tolerance_pct = %.3f" $percent]
            puts [format "# least: %s %s in state %s; %d glitches tolerated at full height" $pin \
                [expr {$sense eq "rise" ? "rising" : "falling"}] $state $full]
        }
        fmax {
            lassign [fmax $text] mhz bound
            puts [format "fmax_mhz = %.2f" $mhz]
            if {$bound} {
                puts "# the search's upper bound passed, so the cell may work faster"
            }
        }
        default {
            error "unknown bench kind '$kind'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [catch {margin::main [lindex $argv 0]} message]} {
        if {![info exists message]} {
            set message "usage: tclsh benches/margin.tcl hold|glitch|fmax"
        }
        puts stderr "margin: $message"
        exit 1
    }
}
