# Dip benches: the reader of their logs, and the committed decks against
# their generator
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dip.tcl]
source [file join $root benches dip_deck.tcl]

proc case {name} {
    return [bench_log::read_log [file join $::root tests cases dip_$name.txt]]
}

proc contents {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc worst_of {name} {
    lassign [dip::parse [case $name]] vdd lows
    return [dip::worst $vdd $lows]
}

# limit
test over-limit {1.619 V at 1.8 V is past 10%} {
    lassign [worst_of over] percent name
    list [expr {$percent > 10}] [format %.3f $percent] $name
} {1 10.056 low_x_3}
test inside-limit {1.621 V at 1.8 V is inside 10%} {
    lassign [worst_of inside] percent
    list [expr {$percent < 10}] [format %.3f $percent]
} {1 9.944}
test above-supply {an output that never falls below the supply dips by 0} {
    lindex [worst_of above] 0
} 0.0

# worst of several
test order-first {deepest dip first, two outputs and two cycles} {
    lassign [worst_of order_first] percent name low
    list [format %.3f $percent] $name $low
} {5.556 low_p_n_2 1.700000e+00}
test order-last {deepest dip last, two outputs and two cycles} {
    lassign [worst_of order_last] percent name low
    list [format %.3f $percent] $name $low
} {5.556 low_g_n_6 1.700000e+00}
test tie {the first of equal dips} {
    lindex [dip::worst 1.8 {low_x_1 1.7 low_x_2 1.7}] 1
} low_x_1
test echoed {a low echoed without its time} {
    lindex [dip::parse "vdd = 1.6\nlow_x_7 = 1.52\n"] 1
} {low_x_7 1.52}

# refusals
test missing-log {a missing log fails} -body {
    bench_log::read_log [file join $root tests cases dip_none.txt]
} -returnCodes error -match glob -result {missing */dip_none.txt}
test empty {a log with no low fails} -body {
    worst_of empty
} -returnCodes error -result {no low_ measure in the log}
test garbled {a garbled number fails} -body {
    worst_of garbled
} -returnCodes error -result {low_x_3: '1.6.19000e+00' is not a number}
test garbled-line {a low with no value fails} -body {
    dip::parse "vdd = 1.8\nlow_x_3 =\n"
} -returnCodes error -result {garbled line 'low_x_3 ='}
test repeated {a name printed twice fails} -body {
    worst_of repeated
} -returnCodes error -result {low_x_3 printed twice}
test no-vdd {a log without vdd fails} -body {
    worst_of no_vdd
} -returnCodes error -result {no vdd in the log}
test vdd-garbled {a garbled vdd fails} -body {
    dip::parse "vdd = 1,8\nlow_x_3 = 1.7\n"
} -returnCodes error -result {vdd: '1,8' is not a number}

# post script
test post-figure {the post script prints the worst and where it was} -setup {
    set folder [makeDirectory dip_run]
    file copy -force [file join $root tests cases dip_order_last.txt] [file join $folder run.log]
} -body {
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches dip.tcl]
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeDirectory dip_run
} -result {dip_pct = 5.556
# worst: g_n at 1.7 V in the evaluate of cycle 6, of 2 measured}
test post-missing {the post script fails without run.log} -setup {
    set folder [makeDirectory dip_run_empty]
} -body {
    set env(SIGNOFF_DIR) $folder
    list [catch {exec tclsh [file join $root benches dip.tcl] 2>@1} out] \
        [string match "dip: missing $folder/run.log*" $out]
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeDirectory dip_run_empty
} -result {1 1}

# sequence
test sequence-pairs {every ordered pair of 8 states follows exactly once after the lead-in} {
    set states [dip_deck::sequence 8]
    set pairs {}
    for {set cycle 2} {$cycle < [llength $states]} {incr cycle} {
        lappend pairs [lrange $states $cycle-1 $cycle]
    }
    list [llength $states] [llength $pairs] [llength [lsort -unique $pairs]]
} {66 64 64}
test sequence-lead-in {the lead-in is the closing pair's first state} {
    set states [dip_deck::sequence 4]
    list [lindex $states 0] [lrange $states end-1 end]
} {3 {3 0}}

# rail skew
test pwl-skew {a skewed rail moves its edges that many ps late} {
    list [dip_deck::pwl {0 1} 0] [dip_deck::pwl {0 1} 3]
} {{pwl(0 0
+ {1.25 * period - ramp / 2} 0
+ {1.25 * period + ramp / 2} {vdd})} {pwl(0 0
+ {1.25 * period - ramp / 2 + 3p} 0
+ {1.25 * period + ramp / 2 + 3p} {vdd})}}
test pwl-skew-garbled {a garbled or negative skew fails} -body {
    list [catch {dip_deck::pwl {0 1} 1p} a] $a [catch {dip_deck::pwl {0 1} -1} b] $b
} -result {1 {garbled skew '1p'} 1 {garbled skew '-1'}}
test deck-skews {each source of ant_gp_2 1 ps after the one before} {
    set skews {}
    set pattern {\nv(a|a_n|b|b_n) \S+ 0 pwl\(0 \S+\n\+ \{[0-9.]+ \* period - ramp / 2(?: \+ (\d+)p)?\}}
    foreach {-> net skew} [regexp -all -inline $pattern [dip_deck::deck ant_gp_2]] {
        lappend skews $net [expr {$skew eq "" ? 0 : $skew}]
    }
    set skews
} {a 0 a_n 1 b 2 b_n 3}

# plain-deck models
test models-root {the kit's library under PDK_ROOT, at the process and temperature given} -setup {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) /kits/here
} -body {
    dip::models ss -40
} -cleanup {
    if {$saved eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $saved }
} -result ".lib \"/kits/here/sky130A/libs.tech/combined/sky130.lib.spice\" ss\n.temp -40\n"

# committed decks
test decks-current {the committed decks are the generator's} -setup {
    set folder [makeDirectory dip_decks]
} -body {
    set stale {}
    foreach path [dip_deck::write $folder] {
        set name [file tail $path]
        set committed [file join $root benches $name]
        if {![file exists $committed] || [contents $path] ne [contents $committed]} {
            lappend stale $name
        }
    }
    set stale
} -cleanup {
    removeDirectory dip_decks
} -result {}

cleanupTests
