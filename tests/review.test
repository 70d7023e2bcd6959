# review runner: figure parsing and the level at which a case shows
package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] review.tcl]

test figures-1 {both figures read} -body {
    review::figures "x\nc1: a_v = 0.5\nc1: b_v = 1.8E+00\n" c1 {a_v b_v}
} -result {a_v 0.5 b_v 1.8E+00}
test figures-2 {a missing figure fails} -body {
    review::figures "c1: a_v = 0.5\n" c1 {a_v b_v}
} -returnCodes error -result {c1: no figure b_v in the ngspice output}
test figures-3 {a garbled number fails} -body {
    review::figures "c1: a_v = 0.5.1\n" c1 {a_v}
} -returnCodes error -result {c1: a_v is not a number: '0.5.1'}
test figures-4 {empty output fails} -body {
    review::figures "" c3 {pn_after_v}
} -returnCodes error -result {c3: no figure pn_after_v in the ngspice output}
test figures-5 {another deck's figure is not taken} -body {
    review::figures "c3: pn_after_v = 0.5\n" c1 {pn_after_v}
} -returnCodes error -result {c1: no figure pn_after_v in the ngspice output}
test shows-1 {just past the level} -body {
    review::shows 1.621 0.9
} -result 1
test shows-2 {just short of the level} -body {
    review::shows 1.619 0.9
} -result 0

cleanupTests
