# Hold, glitch and fmax benches: the readers of their logs, the deck's
# verdict and search in ngspice, the fmax walk, and the committed decks
# against their generator
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches margin.tcl]
source [file join $root benches margin_deck.tcl]

proc case {name} {
    return [bench_log::read_log [file join $::root tests cases margin_$name.txt]]
}

# a case with lines replaced, each pair a regexp and its replacement
proc edited {name args} {
    set text [case $name]
    foreach {pattern replacement} $args {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "no line of margin_$name.txt matches '$pattern'"
        }
    }
    return $text
}

# Hold log of one state with rows {kind output from to}
proc hold_log {vdd rows} {
    set counts [dict create low 0 high 0]
    set text "vdd = $vdd\n@state 0 00\n"
    foreach row $rows {
        lassign $row kind output from to
        dict incr counts $kind
        append text "hold_${kind}_${output}_0_from = $from\nhold_${kind}_${output}_0_to = $to\n"
    }
    return "$text@measures [dict get $counts low] [dict get $counts high]\n"
}

proc glitch_log {rows} {
    set text "vdd = 1.8\n@bounds 0 1\n@glitches [llength $rows]\n"
    foreach row $rows id [lsearch -all $rows *] {
        append text "@glitch $id $row\n"
    }
    return $text
}

proc fmax_log {period} {
    return "vdd = 1.8\n@bounds 1E-09 1.25E-10\n@fmax $period\n"
}

# post script output for a log
proc post {kind text} {
    set folder [makeDirectory margin_post]
    set f [open [file join $folder run.log] w]
    puts -nonewline $f $text
    close $f
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $::root benches margin.tcl] $kind 2>@1} output]
    removeDirectory margin_post
    return [list $status $output]
}

proc rounded {values} {
    return [lmap value $values {
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            format %.4f $value
        } else {
            set value
        }
    }]
}

# control text run in ngspice, with the @ lines it echoes
proc control {text} {
    set folder [makeDirectory margin_ngspice]
    set path [file join $folder control.sp]
    set f [open $path w]
    puts $f "* control test\nv1 1 0 1\nr1 1 0 1\n.control\n$text.endc\n.end"
    close $f
    # no analysis in batch mode makes ngspice exit non-zero, so the status is not the verdict
    catch {exec ngspice -b $path 2>@1} output
    removeDirectory margin_ngspice
    return [lsearch -all -inline -regexp [split $output \n] {^@}]
}

# ---------------------------------------------------------------- hold

test hold-good {a whole log: the worst drift of each phase} {
    set result [margin::hold [case hold]]
    list [rounded [dict get $result low]] [rounded [dict get $result high]]
} {{0.6901 g_n 11 -0.1071 -0.0960} {0.0015 p_n 01 -0.0000 0.0000}}
test hold-low-past {a low drift just past 10% is printed past it} {
    post hold [edited hold {^hold_low_g_n_3_to .*$} {hold_low_g_n_3_to = 5.295e-2}]
} {0 {low_drift_pct = 10.0016
# low phase: g_n in state 11, -0.1071 V to 0.05295 V
high_drift_pct = 0.0015
# high phase: p_n in state 01, -2.144e-05 V to 2.585e-06 V}}
test hold-low-inside {a low drift just inside 10%} {
    format %.4f [lindex [dict get [margin::hold [edited hold {^hold_low_g_n_3_to .*$} {hold_low_g_n_3_to = 5.29e-2}]] low] 0]
} {9.9985}
test hold-high-past {a high drift just past 10%} {
    format %.4f [lindex [dict get [margin::hold [edited hold {^hold_high_g_n_3_to .*$} {hold_high_g_n_3_to = 0.16003}]] high] 0]
} {10.0012}
test hold-order-first {the larger drift first} {
    rounded [dict get [margin::hold [hold_log 1.8 {{low x 0.0 0.09} {low y 0.0 0.018} {high z 0 0}}]] low]
} {5.0000 x 00 0.0000 0.0900}
test hold-order-last {the larger drift last} {
    rounded [dict get [margin::hold [hold_log 1.8 {{low y 0.0 0.018} {low x 0.0 0.09} {high z 0 0}}]] low]
} {5.0000 x 00 0.0000 0.0900}
test hold-either-sense {a fall counts as a rise does} {
    rounded [dict get [margin::hold [hold_log 1.8 {{low x 1.8 1.71} {low y 0.0 0.018} {high z 0 0}}]] low]
} {5.0000 x 00 1.8000 1.7100}
test hold-tie {of equal drifts the first is named} {
    lindex [dict get [margin::hold [hold_log 1.8 {{low y 0.0 0.09} {low x 0.0 0.09} {high z 0 0}}]] low] 1
} {y}
test hold-short {a measure count short by one fails} -body {
    margin::hold [edited hold {^@measures 8 3$} {@measures 9 3}]
} -returnCodes error -result {8 low drifts in the log, 9 expected}
test hold-half {a start without its end fails} -body {
    margin::hold [edited hold {^hold_high_p_n_2_to .*$} {}]
} -returnCodes error -result {hold_high_p_n_2_to is missing}
test hold-garbled {a garbled number fails} -body {
    margin::hold [edited hold {^hold_low_p_n_0_to .*$} {hold_low_p_n_0_to = 1.62x}]
} -returnCodes error -result {hold_low_p_n_0_to: '1.62x' is not a number}
test hold-no-value {a measure without a value fails} -body {
    margin::hold [edited hold {^hold_low_p_n_0_to .*$} {hold_low_p_n_0_to =}]
} -returnCodes error -result {garbled line 'hold_low_p_n_0_to ='}
test hold-twice {a measure printed twice fails} -body {
    margin::hold "[case hold]\nhold_low_p_n_0_to = 1.6\n"
} -returnCodes error -result {hold_low_p_n_0_to printed twice}
test hold-no-vdd {a log without vdd fails} -body {
    margin::hold [edited hold {^vdd = .*$} {}]
} -returnCodes error -result {no vdd in the log}
test hold-no-count {a log without @measures fails} -body {
    margin::hold [edited hold {^@measures .*$} {}]
} -returnCodes error -result {no @measures line in the log}
test hold-no-state {a measure of a state without its @state line fails} -body {
    margin::hold [edited hold {^@state 3 11$} {}]
} -returnCodes error -result {hold_high_g_n_3_from: state 3 has no @state line}
test hold-unknown {an unknown @ line fails} -body {
    margin::hold "[case hold]\n@glitch 0 00 A rise 1\n"
} -returnCodes error -result {unknown line '@glitch 0 00 A rise 1'}
test hold-error {an error echoed by the deck fails} -body {
    margin::hold "[case hold]\n@error the deck gave up\n"
} -returnCodes error -result {the bench says: the deck gave up}
test hold-empty {an empty log fails} -body {
    margin::hold ""
} -returnCodes error -result {no vdd in the log}

# ---------------------------------------------------------------- glitch

test glitch-good {a whole log: the least tolerated glitch} {
    rounded [margin::glitch [case glitch]]
} {62.5000 10 11 A_N rise}
test glitch-past {a tolerance just past 20% is printed past it} {
    post glitch [edited glitch {^@glitch 13 11 A_N rise 0.625$} {@glitch 13 11 A_N rise 0.19995}]
} {0 {tolerance_pct = 19.995
# least: A_N rising in state 11; 10 glitches tolerated at full height}}
test glitch-inside {a tolerance just inside 20%} {
    format %.3f [lindex [margin::glitch [edited glitch {^@glitch 13 11 A_N rise 0.625$} {@glitch 13 11 A_N rise 0.20005}]] 0]
} {20.005}
test glitch-order-first {the lower glitch first} {
    rounded [margin::glitch [glitch_log {{01 A rise 0.3} {10 B rise 0.5}}]]
} {30.0000 0 01 A rise}
test glitch-order-last {the lower glitch last} {
    rounded [margin::glitch [glitch_log {{10 B rise 0.5} {01 A rise 0.3}}]]
} {30.0000 0 01 A rise}
test glitch-tie {of equal glitches the first is named} {
    lrange [margin::glitch [glitch_log {{10 B fall 0.4} {01 A rise 0.4}}]] 2 end
} {10 B fall}
test glitch-short {a glitch count short by one fails} -body {
    margin::glitch [edited glitch {^@glitch 15 .*$} {}]
} -returnCodes error -result {15 glitches in the log, 16 expected}
test glitch-high {a height above the upper bound fails} -body {
    margin::glitch [edited glitch {^@glitch 0 00 A rise 1$} {@glitch 0 00 A rise 1.01}]
} -returnCodes error -result {height of glitch 0 (1.01) is outside the bounds}
test glitch-sense {a sense other than rise or fall fails} -body {
    margin::glitch [edited glitch {^@glitch 0 00 A rise 1$} {@glitch 0 00 A up 1}]
} -returnCodes error -result {glitch 0: 'up' is not rise or fall}
test glitch-twice {a glitch printed twice fails} -body {
    margin::glitch [edited glitch {^@glitch 15 11 B_N rise 0.625$} {@glitch 14 11 B_N rise 0.625}]
} -returnCodes error -result {glitch 14 printed twice}
test glitch-garbled {a short @glitch line fails} -body {
    margin::glitch [edited glitch {^@glitch 0 00 A rise 1$} {@glitch 0 00 A rise}]
} -returnCodes error -result {garbled line '@glitch 0 00 A rise'}
test glitch-number {a garbled height fails} -body {
    margin::glitch [edited glitch {^@glitch 0 00 A rise 1$} {@glitch 0 00 A rise 0.6.2}]
} -returnCodes error -result {height of glitch 0: '0.6.2' is not a number}
test glitch-bounds {bounds other than 0 and 1 fail} -body {
    margin::glitch [edited glitch {^@bounds 0 1$} {@bounds 0 2}]
} -returnCodes error -result {glitch bounds 0 and 2 are not 0 and 1}
test glitch-none {a log without @glitch lines fails} -body {
    margin::glitch [edited glitch {^@glitch .*$} {}]
} -returnCodes error -result {no @glitch line in the log}
test glitch-error {a sure bound that failed fails} -body {
    margin::glitch "[case glitch]\n@error glitch 3 fails at its sure bound\n"
} -returnCodes error -result {the bench says: glitch 3 fails at its sure bound}

# ---------------------------------------------------------------- fmax

test fmax-good {a whole log} {
    rounded [margin::fmax [case fmax]]
} {1656.9569 0}
test fmax-past {an fmax just under 1500 MHz is printed under it} {
    post fmax [fmax_log 6.66671e-10]
} {0 {fmax_mhz = 1499.99}}
test fmax-inside {an fmax just over 1500 MHz} {
    format %.2f [lindex [margin::fmax [fmax_log 6.66662e-10]] 0]
} {1500.01}
test fmax-bound {an upper bound that passed is said} {
    post fmax [fmax_log 1.25E-10]
} {0 {fmax_mhz = 8000.00
# the search's upper bound passed, so the cell may work faster}}
test fmax-outside {a period outside the bounds fails} -body {
    margin::fmax [fmax_log 1.1E-09]
} -returnCodes error -result {passing period 1.1E-09 is outside the bounds}
test fmax-order {bounds out of order fail} -body {
    margin::fmax [edited fmax {^@bounds .*$} {@bounds 1.25E-10 1E-09}]
} -returnCodes error -result {periods 1.25E-10 and 1E-09 are out of order}
test fmax-none {a log without @fmax fails} -body {
    margin::fmax [edited fmax {^@fmax .*$} {}]
} -returnCodes error -result {no @fmax line in the log}
test fmax-twice {@fmax printed twice fails} -body {
    margin::fmax "[case fmax]\n@fmax 6.1E-10\n"
} -returnCodes error -result {@fmax printed twice}
test fmax-garbled {a garbled period fails} -body {
    margin::fmax [edited fmax {^@fmax .*$} {@fmax 6.0E-10x}]
} -returnCodes error -result {passing period: '6.0E-10x' is not a number}
test fmax-error {a failed rated clock fails} -body {
    margin::fmax "[case fmax]\n@error fmax 0 fails at its sure bound\n"
} -returnCodes error -result {the bench says: fmax 0 fails at its sure bound}

# ---------------------------------------------------------------- post script

test post-missing {the post script fails without run.log} {
    set folder [makeDirectory margin_none]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root benches margin.tcl] hold 2>@1} output]
    removeDirectory margin_none
    list $status [string match "margin: missing */run.log\n*" $output]
} {1 1}
test post-kind {an unknown bench kind fails} {
    lindex [post dip [case hold]] 0
} {1}

# ---------------------------------------------------------------- deck

test within {the verdict of a level 0.001 V either side of 10% of the supply} {
    set text "set vdd = 1.8\n"
    foreach {name value level} {a 0.179 0 b 0.181 0 c 1.621 1 d 1.619 1} {
        append text "let $name = $value\nlet ok = [dip_deck::within $name $level]\necho \"@$name \$&ok\"\n"
    }
    control $text
} {{@a 1} {@b 0} {@c 1} {@d 0}}
test bisect {bisection of a rising and a falling limit, a doubt bound that holds and a sure bound that fails} {
    set check "let ok0 = x0 lt 0.3\nlet ok1 = x1 gt 6e-10\nlet ok2 = x2 gt -1\nlet ok3 = x3 gt 2\n"
    set text "set vdd = 1.8\n"
    append text [dip_deck::bisect {0 2 3} 0 1 8 $check test]
    append text [dip_deck::bisect 1 1e-9 1.25e-10 8 $check test]
    foreach id {0 1 2 3} {
        append text "echo \"@result $id \$sure$id\"\n"
    }
    control $text
} {{@error test 3 fails at its sure bound} {@result 0 0.296875} {@result 1 6.00098E-10} {@result 2 1} {@result 3 0}}

proc arcs_of {cell output} {
    set inputs [dict get $dip_deck::cells $cell inputs]
    set arcs {}
    for {set state 0} {$state < (1 << [llength $inputs])} {incr state} {
        for {set bit 0} {$bit < [llength $inputs]} {incr bit} {
            set other [expr {$state ^ (1 << $bit)}]
            if {[margin_deck::level $cell $output $state] != [margin_deck::level $cell $output $other]} {
                lappend arcs "$state $other"
            }
        }
    }
    return $arcs
}

test walk-arcs {every arc that switches an output is in the walk} {
    set missing {}
    foreach cell [dict keys $dip_deck::cells] {
        set walk [margin_deck::fmax_walk $cell]
        set steps [lmap from [lrange $walk 0 end-1] to [lrange $walk 1 end] {list $from $to}]
        foreach output [dict keys [dict get $dip_deck::cells $cell outputs]] {
            foreach arc [arcs_of $cell $output] {
                if {$arc ni $steps} {
                    lappend missing "$cell $output $arc"
                }
            }
        }
    }
    set missing
} {}
test walk-alternates {from the lead-in on, each walk's output changes at every step} {
    lmap cell [dict keys $dip_deck::cells] {
        set previous [lindex [margin_deck::fmax_walk $cell] 0]
        set repeats 0
        foreach walk [margin_deck::fmax_walks $cell] {
            lassign $walk output states
            foreach state $states {
                if {[margin_deck::level $cell $output $state] == [margin_deck::level $cell $output $previous]} {
                    incr repeats
                }
                set previous $state
            }
        }
        list $cell [llength [margin_deck::fmax_walk $cell]] $repeats
    }
} {{ant_gp_2 15 0} {ant_ao21_2 13 0} {ant_xor2_2 10 0} {ant_or4_2 10 0}}
test walk-none {a cell whose output no input switches is refused} -setup {
    set saved $dip_deck::cells
    dict set dip_deck::cells ant_ao21_2 outputs X {$G || !$G}
} -body {
    margin_deck::fmax_walk ant_ao21_2
} -cleanup {
    set dip_deck::cells $saved
} -returnCodes error -result {ocpla__ant_ao21_2: no output changes with one input}
test hold-measures {every output through each long low phase, and those whose N-block is off through each long high phase} {
    lmap cell [dict keys $dip_deck::cells] {
        set names [regexp -all -inline -line {^\.meas tran hold_(\w+)_from } [margin_deck::hold $cell]]
        list $cell [lsort [lmap {- name} $names {set name}]]
    }
} {{ant_gp_2 {high_g_n_3 high_p_n_1 high_p_n_2 low_g_n_0 low_g_n_1 low_g_n_2 low_g_n_3 low_p_n_0 low_p_n_1 low_p_n_2 low_p_n_3}} {ant_ao21_2 {high_x_0 high_x_1 high_x_4 low_x_0 low_x_1 low_x_2 low_x_3 low_x_4 low_x_5 low_x_6 low_x_7}} {ant_xor2_2 {high_x_0 high_x_3 low_x_0 low_x_1 low_x_2 low_x_3}} {ant_or4_2 {high_x_0 low_x_0 low_x_1 low_x_10 low_x_11 low_x_12 low_x_13 low_x_14 low_x_15 low_x_2 low_x_3 low_x_4 low_x_5 low_x_6 low_x_7 low_x_8 low_x_9}}}
test glitches {every pin of every state is glitched once} {
    lmap cell [dict keys $dip_deck::cells] {
        set glitches [margin_deck::glitch_list $cell]
        list $cell [llength $glitches] [llength [lsort -unique $glitches]]
    }
} {{ant_gp_2 16 16} {ant_ao21_2 24 24} {ant_xor2_2 16 16} {ant_or4_2 64 64}}
test pins-missing {a cell without its CDL is refused} -body {
    margin_deck::pins nokit_inv_1
} -returnCodes error -match glob -result {couldn't open "*cdl/ocpla__nokit_inv_1.cdl"*}

# committed decks
test decks-current {the committed decks are the generator's} -setup {
    set folder [makeDirectory margin_decks]
} -body {
    set stale {}
    foreach path [margin_deck::write $folder] {
        set name [file tail $path]
        set committed [file join $root benches $name]
        if {![file exists $committed] || [viewFile $path] ne [viewFile $committed]} {
            lappend stale $name
        }
    }
    set stale
} -cleanup {
    removeDirectory margin_decks
} -result {}

cleanupTests
