# Charge-sharing bench of ant_or4_2: the reader of its log, the post
# script, and the committed deck against its generator
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches share.tcl]

proc case {name} {
    return [bench_log::read_log [file join $::root tests cases share_$name.txt]]
}

proc contents {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc worst_of {name} {
    lassign [share::parse [case $name]] vdd cycles
    lassign [share::worst $vdd $cycles] percent order
    return [list [format %.3f $percent] $order]
}

# post script on a case, as {status stdout stderr}
proc post {name} {
    set folder [makeDirectory share_post]
    set log [file join $::root tests cases share_$name.txt]
    if {[file exists $log]} {
        file copy -force $log [file join $folder run.log]
    }
    set errors [file join $folder stderr.txt]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $::root benches share.tcl] 2> $errors} output]
    if {$status} {
        set output {}
    }
    set message [string trim [contents $errors]]
    removeDirectory share_post
    return [list $status $output $message]
}

# a log of the quiet cycle and every order, each {start top low}
proc share_log {vdd rows} {
    set text "vdd = $vdd\n"
    foreach name [linsert [share::orders] 0 quiet] {
        lassign [dict get $rows $name] start top low
        append text "start_x_$name = $start\ntop_x_$name = $top at= 1e-09\nlow_a_$name = $low at= 1e-09\n"
    }
    return $text
}

proc flat_rows {top} {
    set rows [dict create quiet {0 0.06 1.76}]
    foreach name [share::orders] {
        dict set rows $name [list 0 $top 1.55]
    }
    return $rows
}

# limit
test over-limit {an order just past 10% of the supply} {
    lassign [worst_of over] percent order
    list [expr {$percent > 10}] $percent $order
} {1 10.005 bdac}
test inside-limit {an order just inside 10% of the supply} {
    lassign [worst_of inside] percent order
    list [expr {$percent < 10}] $percent $order
} {1 9.994 bdac}
test post-over {the post script prints the case past the limit} {
    lassign [post over] status output message
    regexp -line {^worst_pct = (\S+)$} $output -> percent
    list $status $percent [expr {$percent > 10}] [regexp -line {^# worst order: BDAC, .* node A down to 1.201 V} $output] $message
} {0 10.005 1 1 {}}

# worst of several
test order-first {the worst order first in the log} {
    worst_of order_first
} {5.006 abcd}
test order-last {the worst order last in the log} {
    worst_of order_last
} {5.006 dcba}
test tie {the first of equal rises} {
    lassign [share::parse [share_log 1.8 [flat_rows 0.09]]] vdd cycles
    share::worst $vdd $cycles
} {5.0 abcd}
test falling {an X that only falls rises by 0} {
    lassign [share::parse [share_log 1.8 [flat_rows -0.01]]] vdd cycles
    share::worst $vdd $cycles
} {0.0 abcd}
test quiet-apart {the quiet cycle is reported, never taken for the worst} {
    set rows [flat_rows 0.09]
    dict set rows quiet {0 0.36 1.76}
    lassign [share::parse [share_log 1.8 $rows]] vdd cycles
    list [share::worst $vdd $cycles] [format %.1f [share::rise $vdd [dict get $cycles quiet]]]
} {{5.0 abcd} 20.0}
test deepest {the lowest node A over the orders} {
    set rows [flat_rows 0.09]
    dict set rows cbda {0 0.09 1.31}
    lassign [share::parse [share_log 1.8 $rows]] vdd cycles
    share::deepest $cycles
} {1.31 cbda}

# refusals
test missing-log {a missing log fails} -body {
    bench_log::read_log [file join $root tests cases share_none.txt]
} -returnCodes error -match glob -result {missing */share_none.txt}
test post-missing {the post script fails without run.log} {
    lassign [post none] status output message
    list $status $output [string match "share: missing */run.log" $message]
} {1 {} 1}
test garbled {a garbled number fails} -body {
    worst_of garbled
} -returnCodes error -result {top_x_cabd: '6.14.000e-02' is not a number}
test post-garbled {the post script fails on a garbled number} {
    lassign [post garbled] status output message
    list $status $output $message
} {1 {} {share: top_x_cabd: '6.14.000e-02' is not a number}}
test garbled-line {a measure with no value fails} -body {
    share::parse "vdd = 1.8\ntop_x_abcd =\n"
} -returnCodes error -result {garbled line 'top_x_abcd ='}
test short {a log one order short fails} -body {
    worst_of short
} -returnCodes error -result {23 orders in the log, 24 expected}
test post-short {the post script fails on a short log} {
    lassign [post short] status output message
    list $status $output $message
} {1 {} {share: 23 orders in the log, 24 expected}}
test missing-measure {an order without its node-A low fails} -body {
    worst_of missing
} -returnCodes error -result {low_a_acbd is missing}
test repeated {a measure printed twice fails} -body {
    worst_of repeated
} -returnCodes error -result {top_x_bcad printed twice}
test stray {a name that is no order fails} -body {
    worst_of stray
} -returnCodes error -result {top_x_abca: 'abca' is not an order of the inputs}
test no-vdd {a log without vdd fails} -body {
    worst_of no_vdd
} -returnCodes error -result {no vdd in the log}
test ngspice-error {an ngspice error line fails} -body {
    worst_of error
} -returnCodes error -result {ngspice: Error: measure  top_x_dbca  max(TRIG) : no such vector as 'v(x)'}
test failed-measure {a failed measure fails} -body {
    share::parse "vdd = 1.8\n .meas tran top_x_abcd max v(x) from=2e-09 to=3e-09 failed!\n"
} -returnCodes error -result {ngspice: .meas tran top_x_abcd max v(x) from=2e-09 to=3e-09 failed!}
test no-quiet {a log without the quiet cycle fails} -body {
    set text [share_log 1.8 [flat_rows 0.09]]
    regsub -all -line {^\w+_quiet = .*\n} $text {} text
    share::parse $text
} -returnCodes error -result {no quiet cycle in the log}

# orders and the deck
test orders {24 orders, each input once in each} {
    set orders [share_deck::orders {A B C D}]
    list [llength $orders] [llength [lsort -unique $orders]] \
        [llength [lsearch -all -inline -not [lmap order $orders {expr {[lsort $order] eq {A B C D}}}] 1]]
} {24 24 0}
test cycles {a lead-in, a quiet cycle and then the orders} {
    set cycles [share_deck::cycles {A B C D}]
    list [llength $cycles] [lrange $cycles 0 2] [lindex $cycles end]
} {26 {{0 lead {}} {1 quiet {}} {2 abcd {A B C D}}} {25 dcba {D C B A}}}
test slots {every edge inside the low phase, a slot clear of each CLK edge} {
    set edges {}
    foreach slot {0 1 2 3} {
        foreach edge {rise fall} {
            set when [share_deck::when 0 $slot $edge]
            lappend edges [expr {round(18 * [expr [string map {period 1.0} $when]])}]
        }
    }
    set edges
} {1 2 3 4 5 6 7 8}
test deck-measures {three measures of each measured cycle, node A probed inside the stage} {
    set deck [share_deck::deck]
    list [regexp -all -line {^\.meas tran (start_x|top_x|low_a)_\w+ } $deck] \
        [regexp -all -line {^\.meas tran low_a_\w+ min v\(xdut\.xs\.a\) } $deck] \
        [regexp -all -line {^\* (?: ?\d+:[A-D]{4} *)+$} $deck]
} {75 25 3}
test deck-current {the committed deck is the generator's} -setup {
    set folder [makeDirectory share_deck]
} -body {
    set path [share_deck::write $folder]
    expr {[contents $path] eq [contents [file join $root benches ant_or4_2_share.sp]]}
} -cleanup {
    removeDirectory share_deck
} -result 1

# hand check's own arithmetic and gates
source [file join $root tests share_check.tcl]
test check-agree-inside {a bench 10% above the plain deck agrees} -body {
    share_check::agree 3.0 3.3
} -result {}
test check-agree-over {a bench just past 10% above the plain deck fails} -body {
    share_check::agree 3.0 3.31
} -returnCodes error -match glob -result {the bench's quiet cycle (3.310%) is not within 10% of the plain deck's (3.000%)}
test check-agree-under {a bench just past 10% below the plain deck fails} -body {
    share_check::agree 3.0 2.69
} -returnCodes error -match glob -result {the bench's quiet cycle (2.690%) is not within 10% *}
test check-agree-garbled {a garbled rise fails} -body {
    share_check::agree 3.0 3.x
} -returnCodes error -match glob -result {*3.x*}
test check-divider {equal capacitances meet halfway; the larger node keeps more of its level} -body {
    list [format %.3f [share_check::divider 1e-15 1e-15 0 1.8 0.0]] [format %.3f [share_check::divider 3e-15 1e-15 0 1.8 0.0]] \
        [format %.3f [share_check::divider 1e-15 3e-15 0 1.8 0.0]]
} -result {0.900 1.350 0.450}
test check-netlist-missing {a missing extracted netlist fails} -setup {
    set here [pwd]
    cd [makeDirectory share_empty]
} -body {
    share_check::netlist
} -cleanup {
    cd $here
    removeDirectory share_empty
} -returnCodes error -match glob -result {missing *ocpla__ant_or4_2.spice}

cleanupTests
