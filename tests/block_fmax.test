# block-fmax: the bisection and the reader of signoff sim's output
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block fmax.tcl]

# a block that gets every pair right up to limit MHz, and wrong pairs above
proc block_up_to {limit mhz} {
    lappend ::ran $mhz
    return [expr {$mhz <= $limit ? 0 : 5}]
}

test bisect-limit {six steps close on the limit from below} -body {
    set ::ran {}
    lassign [fmax::bisect 1000 3000 6 {block_up_to 1700}] low high runs
    list $low $high [llength $::ran]
} -result {1687.5 1718.75 8}

test bisect-ends-first {the bracket's ends run before any step} -body {
    set ::ran {}
    fmax::bisect 1000 3000 6 {block_up_to 1700}
    lrange $::ran 0 2
} -result {1000 3000 2000.0}

test bisect-limit-at-step {a limit exactly on a step counts as passing} -body {
    lassign [fmax::bisect 1000 3000 1 {block_up_to 2000}] low high
    list $low $high
} -result {2000.0 3000}

test bisect-low-fails {a bracket whose low end fails} -body {
    fmax::bisect 1000 3000 6 {block_up_to 900}
} -returnCodes error -result {the bracket's low end, 1000 MHz, gives 5 wrong pairs}

test bisect-high-passes {a bracket whose high end passes} -body {
    fmax::bisect 1000 3000 6 {block_up_to 3000}
} -returnCodes error -result {the bracket's high end, 3000 MHz, gives 0 wrong pairs}

test bisect-no-range {a bracket the wrong way round} -body {
    fmax::bisect 3000 1000 6 {block_up_to 2000}
} -returnCodes error -result {bracket 3000 to 1000 MHz is not a range}

set line "slice2_vectors tt_025C_1v80 rated_mhz=2000.0: vdd=1.8, period=5e-10, pairs=64, wrong=36, settle_margin_ps=55.2, overlap_ps=117.9"

test wrong-read {the wrong count of a run} -body {
    fmax::wrong "$line\nrow slice2_vectors, missed: 36 vectors\n" tt_025C_1v80 2000
} -result 36

test wrong-none {a run with no wrong pair} -body {
    fmax::wrong [string map {wrong=36 wrong=0} $line] tt_025C_1v80 2000
} -result 0

test wrong-missing {output without the figures fails} -body {
    fmax::wrong "SIGNOFF ERROR: no such bench\n" tt_025C_1v80 2000
} -returnCodes error -match glob -result {tt_025C_1v80 at 2000 MHz: signoff sim printed no figures of slice2_vectors: *}

test wrong-no-count {figures without wrong fail} -body {
    fmax::wrong [string map {"wrong=36, " ""} $line] tt_025C_1v80 2000
} -returnCodes error -match glob -result {tt_025C_1v80 at 2000 MHz: no wrong count in *}

test wrong-garbled {a wrong count that is no number fails} -body {
    fmax::wrong [string map {wrong=36 wrong=3x} $line] tt_025C_1v80 2000
} -returnCodes error -match glob -result {tt_025C_1v80 at 2000 MHz: no wrong count in *}

test wrong-other-clock {a run at another clock fails} -body {
    fmax::wrong $line tt_025C_1v80 1500
} -returnCodes error -result {tt_025C_1v80 at 1500 MHz: the run was at rated_mhz=2000.0}

test wrong-other-corner {a run at another corner fails} -body {
    fmax::wrong $line ss_100C_1v60 2000
} -returnCodes error -match glob -result {ss_100C_1v60 at 2000 MHz: signoff sim printed no figures*}

test main-corner {an unknown corner fails} -body {
    fmax::main nokit_corner
} -returnCodes error -result {no bracket for corner 'nokit_corner'; corners: tt_025C_1v80 ss_100C_1v60}

cleanupTests
