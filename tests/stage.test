# ant_stage table reader
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stage.tcl]

proc stage_case {name} {
    return [file join $::root tests cases stage_$name.txt]
}

test stage-read-1 {every case of a whole log, as printed} -body {
    set found [stage::read_log [stage_case good]]
    list [dict size $found] [dict get $found switched_pc_12]
} -result {8 {0.8 175 234.2 45.5 9.7}}
test stage-read-2 {a log without one case fails} -body {
    stage::read_log [stage_case missing_case]
} -returnCodes error -match glob -result {*no figures for switched_pc_12}
test stage-read-3 {a figure that is not a number fails} -body {
    stage::read_log [stage_case nan]
} -returnCodes error -match glob -result {*switched_g_05 dip_pct is not a number: 'nan'}
test stage-read-4 {a case one figure short fails} -body {
    stage::read_log [stage_case short]
} -returnCodes error -match glob -result {*paper_pc_12 has 4 figures, not 5}
test stage-read-5 {a missing log fails} -body {
    stage::read_log [stage_case absent]
} -returnCodes error -match glob -result {couldn't open*}
test stage-run-1 {no log named fails} -body {
    stage::run {}
} -returnCodes error -result {usage: stage.tcl LOG...}

cleanupTests
