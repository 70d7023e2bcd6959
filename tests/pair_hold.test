# Rail-pair hold benches: the reader of their logs, the deck's verdict and
# search in ngspice, and the committed decks against their generator
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches pair_hold.tcl]
source [file join $root benches pair_hold_deck.tcl]

proc case {name} {
    return [bench_log::read_log [file join $::root tests cases pair_hold_$name.txt]]
}

proc figures_of {name} {
    return [pair_hold::figures [case $name]]
}

proc pick {figures args} {
    return [lmap key $args {
        set value [dict get $figures $key]
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.3f $value]
        }
        set value
    }]
}

proc contents {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# control text run in ngspice, with the @ lines it echoes
proc control {text} {
    set folder [makeDirectory pair_hold_ngspice]
    set path [file join $folder control.sp]
    set f [open $path w]
    puts $f "* control test\nv1 1 0 1\nr1 1 0 1\n.control\n$text.endc\n.end"
    close $f
    # no analysis in batch mode makes ngspice exit non-zero, so the status is not the verdict
    catch {exec ngspice -b $path 2>@1} output
    removeDirectory pair_hold_ngspice
    return [lsearch -all -inline -regexp [split $output \n] {^@}]
}

# figures
test good {a whole log: no hold after the fall, and where the edge is} {
    pick [figures_of good] hold_ps edge_ps move cycle follows_pct stops_pct
} {0.000 -46.250 {11 to 10} 3 97.778 2.300}
test late {an edge after the fall is the figure} {
    pick [figures_of late] hold_ps edge_ps move
} {25.000 25.000 {11 to 10}}
test order-first {latest edge first} {
    pick [figures_of order_first] hold_ps cycle
} {30.000 0}
test order-last {latest edge last} {
    pick [figures_of order_last] hold_ps cycle
} {30.000 3}
test tie {the first of equal edges} {
    lrange [pair_hold::worst_hold {1 {00 01 1e-11} 2 {01 00 1e-11}} {-1.6e-10 1.6e-10}] 1 end
} {1 00 01}
test follow-order {least follow and largest stop, each first and last} {
    set rows {
        {0 00 01 X 0 1 0.0 1.7 1.7}
        {1 01 00 X 1 0 1.8 1.8 1.75}
        {2 00 10 X 0 1 0.0 1.6 1.6}
        {3 10 00 X 1 0 1.8 1.8 1.7}
    }
    lassign [pair_hold::moves $rows 1.8] follow stop
    lassign [pair_hold::moves [lreverse $rows] 1.8] follow_reversed stop_reversed
    lmap pair [list $follow $stop $follow_reversed $stop_reversed] {
        list [format %.3f [lindex $pair 0]] [lindex $pair 1]
    }
} {{88.889 2} {5.556 3} {88.889 2} {5.556 3}}

# limits
test follow-under {a follow of 89.9% fails} -body {
    figures_of follow_under
} -returnCodes error -result {X does not follow the move of cycle 3 (89.9%)}
test follow-inside {a follow of 90.1% passes} {
    pick [figures_of follow_inside] follows_pct
} 90.100
test stop-over {a stop that moves the output by 10.1% fails} -body {
    figures_of stop_over
} -returnCodes error -result {X moves by 10.1% when cycle 1 turns its N-block off}
test stop-inside {a stop that moves the output by 9.9% passes} {
    pick [figures_of stop_inside] stops_pct
} 9.900

# verdict of the deck: a stored level within 10% of the supply
test verdict-limits {0.181 V low and 1.619 V high fail; 0.179 V and 1.621 V hold} {
    set text [pair_hold_deck::verdicts {A B} {X {$A && !$B}} {{0 0} {1 0}} {0 1}]
    set results {}
    foreach {low high} {0.181 1.619 0.179 1.621} {
        lappend results [control "set vdd = 1.8\nlet hold_x_0 = $low\nlet hold_x_1 = $high\n$text\
            echo \"@ok \$&ok0 \$&ok1\"\n"]
    }
    set results
} {{{@ok 0 0}} {{@ok 1 1}}}

# search, with a trial whose move c holds from a fixed time on
test search {bisection to 1.25 ps, a lower bound that holds, an upper bound that fails} {
    set check "let ok0 = x0 ge -30e-12\nlet ok1 = x1 ge -500e-12\nlet ok2 = x2 ge 12e-12\nlet ok3 = x3 ge 170e-12\n"
    control [pair_hold_deck::search {0 {00 01} 1 {01 00} 2 {00 10} 3 {10 00}} $check]
} {{@error move 3 fails at its sure bound} {@hold 0 00 01 -3E-11} {@hold 1 01 00 -1.6E-10} {@hold 2 00 10 1.25E-11} {@hold 3 10 00 1.6E-10}}
test upper-fails {a log whose search failed at its upper bound fails} -body {
    figures_of upper_fails
} -returnCodes error -result {the bench says: move 2 fails at its sure bound}
test outside {a hold outside the bounds fails} -body {
    figures_of outside
} -returnCodes error -result {hold of move 3 (1.7E-10 s) is outside the bounds}

# refusals
test missing-log {a missing log fails} -body {
    bench_log::read_log [file join $root tests cases pair_hold_none.txt]
} -returnCodes error -match glob -result {missing */pair_hold_none.txt}
test empty {an empty log fails} -body {
    figures_of empty
} -returnCodes error -result {no vdd in the log}
test garbled {a garbled hold fails} -body {
    figures_of garbled
} -returnCodes error -result {hold of move 3: '-4.6.25E-11' is not a number}
test short {a follow line with a value missing fails} -body {
    figures_of short
} -returnCodes error -result {garbled line '@follow 3 11 10 X 0 1 0.08 1.84'}
test no-hold {a log without holds fails} -body {
    figures_of no_hold
} -returnCodes error -result {no @hold line in the log}
test no-vdd {a log without vdd fails} -body {
    figures_of no_vdd
} -returnCodes error -result {no vdd in the log}
test repeated {a move printed twice fails} -body {
    figures_of repeated
} -returnCodes error -result {hold of move 1 printed twice}
test no-stop {a log with no stopping move fails} -body {
    figures_of no_stop
} -returnCodes error -result {no move turns a passing N-block off}
test unknown {an unknown @ line fails} -body {
    pair_hold::parse "vdd = 1.8\n@bounds -1e-10 1e-10\n@holds 0 00 01 0\n"
} -returnCodes error -result {unknown line '@holds 0 00 01 0'}
test bounds-order {bounds out of order fail} -body {
    pair_hold::parse "vdd = 1.8\n@bounds 1e-10 -1e-10\n"
} -returnCodes error -result {bounds 1e-10 and -1e-10 are out of order}
test level {a level that is not 0 or 1 fails} -body {
    pair_hold::parse "vdd = 1.8\n@follow 0 00 01 X 0 2 0 1.8 1.8\n"
} -returnCodes error -result {level_to of move 0: '2' is not a logic level}

# post script
test post-figures {the post script prints three figures and two notes} -setup {
    set folder [makeDirectory pair_hold_run]
    file copy -force [file join $root tests cases pair_hold_good.txt] [file join $folder run.log]
} -body {
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches pair_hold.tcl]
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeDirectory pair_hold_run
} -result {hold_ps = 0.00
follows_pct = 97.78
stops_pct = 2.30
# every move from -46.25 ps about the CLK fall on holds; the latest is 11 to 10 (cycle 3)
# least follow: X in cycle 3; largest stop: X in cycle 1}
test post-missing {the post script fails without run.log} -setup {
    set folder [makeDirectory pair_hold_run_empty]
} -body {
    set env(SIGNOFF_DIR) $folder
    list [catch {exec tclsh [file join $root benches pair_hold.tcl] 2>@1} out] \
        [string match "pair_hold: missing $folder/run.log*" $out]
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeDirectory pair_hold_run_empty
} -result {1 1}

# walk and rails
test walk {every ordered pair of 4 distinct states once} {
    set states [pair_hold_deck::sequence 4]
    set pairs [lmap before [lrange $states 0 end-1] after [lrange $states 1 end] {list $before $after}]
    list [llength $pairs] [llength [lsort -unique $pairs]] \
        [llength [lsearch -all -inline -regexp $pairs {^(\d) \1$}]]
} {12 12 0}
test single-rail {a cell without rail pairs is refused} -body {
    pair_hold_deck::check_rails ant_ao21_2 {C G P}
} -returnCodes error -result {ocpla__ant_ao21_2: input C is not a rail pair}

# committed decks
test decks-current {the committed decks are the generator's} -setup {
    set folder [makeDirectory pair_hold_decks]
} -body {
    set stale {}
    foreach path [pair_hold_deck::write $folder] {
        set name [file tail $path]
        set committed [file join $root benches $name]
        if {![file exists $committed] || [contents $path] ne [contents $committed]} {
            lappend stale $name
        }
    }
    set stale
} -cleanup {
    removeDirectory pair_hold_decks
} -result {}

cleanupTests
