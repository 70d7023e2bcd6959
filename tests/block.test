# Block figures read from OpenROAD and OpenSTA text, and the block
# scripts' refusals of missing inputs
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block report.tcl]

# least
test least-order-1 {least of unequal values, least first} {
    report::least {-0.120 0.340} slack
} {-0.120}
test least-order-2 {least of unequal values, least last} {
    report::least {0.340 -0.120} slack
} {-0.120}
test least-empty {no value fails} -body {
    report::least {} "tt max slack"
} -returnCodes error -result {tt max slack: nothing to take the least of}
test least-garbled {a garbled value fails} -body {
    report::least {0.1 INF?} slack
} -returnCodes error -result {slack: 'INF?' is not a number}

test least-at-order-1 {position of the least, least first} {
    report::least_at {0.771 0.954} margin
} 0
test least-at-order-2 {position of the least, least last} {
    report::least_at {0.954 0.771} margin
} 1
test least-at-tie {the first of equal least values} {
    report::least_at {0.9 0.5 0.5} margin
} 1

# wire length
set layers {Layer    Wire length  Percentage
--------------------------------
met1      229.67um    53%
met2      167.77um    38%
met3       34.52um     7%
--------------------------------}
test wire-sum {every layer row summed} {
    format %.2f [report::wire_length $layers]
} {431.96}
test wire-none {a report with no layer row fails} -body {
    report::wire_length "Layer    Wire length  Percentage\n----\n"
} -returnCodes error -result {no layer rows in the wire length report}
test wire-garbled {a garbled length fails} -body {
    report::wire_length "met1      22x.67um    53%"
} -returnCodes error -result {wire length of met1: '22x.67' is not a number}

# rows filled end to end
set two_rows {{0 0 1000} {5440 0 1000}}
test rows-full {rows covered end to end pass} {
    report::row_gaps $two_rows {{0 0 460} {0 460 1000} {5440 0 1000}}
} {}
test rows-gap {one site left open, cells in either order} {
    list [report::row_gaps $two_rows {{0 0 460} {0 920 1000} {5440 0 1000}}] \
        [report::row_gaps $two_rows {{0 920 1000} {0 0 460} {5440 0 1000}}]
} {{{row at y 0: gap from x 460 to 920}} {{row at y 0: gap from x 460 to 920}}}
test rows-end {a row short of its end by one unit} {
    report::row_gaps $two_rows {{0 0 1000} {5440 0 999}}
} {{row at y 5440: gap from x 999 to 1000}}
test rows-overlap {overlapping cells} {
    report::row_gaps $two_rows {{0 0 500} {0 460 1000} {5440 0 1000}}
} {{row at y 0: overlap from x 460 to 500}}
test rows-stray {a cell on no row} {
    report::row_gaps $two_rows {{0 0 1000} {5440 0 1000} {100 0 460}}
} {{1 cells at y 100, on no row}}
test rows-none {no rows fail} -body {
    report::row_gaps {} {{0 0 1000}}
} -returnCodes error -result {no rows to check}
test rows-garbled {a garbled span fails} -body {
    report::row_gaps $two_rows {{0 0 1o00}}
} -returnCodes error -result {garbled cell span '0 0 1o00'}

# borrowing
set borrow {Time Borrowing Information
--------------------------------------------
CLK nominal pulse width                 1.00
clock latency difference               -0.00
library setup time                      0.06
--------------------------------------------
max time borrow                         1.06
actual time borrow                      0.24
--------------------------------------------}
test borrow-margin {largest borrow less the borrow taken} {
    format %.2f [report::borrow_margin $borrow]
} {0.82}
test borrow-past {a borrow just past the largest gives a negative margin} {
    format %.2f [report::borrow_margin [string map {"0.24" "1.07"} $borrow]]
} {-0.01}
test borrow-missing {a report without the borrow lines fails} -body {
    report::borrow_margin "Startpoint: CI\nslack (MET)\n"
} -returnCodes error -result {0 'max time borrow' lines in the path report, one is due}
test borrow-garbled {a garbled borrow fails} -body {
    report::borrow_margin [string map {"0.24" "0.2.4"} $borrow]
} -returnCodes error -result {actual time borrow: '0.2.4' is not a number}

# missing inputs
test sta-missing {the timing script fails without the routed views} -setup {
    set empty [makeDirectory block_empty]
} -body {
    set env(BLOCK_DIR) $empty
    list [catch {exec sta -no_init -no_splash -exit [file join $root block sta.tcl] 2>@1} out] \
        [string match "*missing $empty/slice2.v*" $out]
} -cleanup {
    unset env(BLOCK_DIR)
    removeDirectory block_empty
} -result {1 1}
test stream-unknown {stream-out fails on a placed cell with no GDS} -setup {
    set dir [makeDirectory block_stream]
    makeFile "VERSION 5.8 ;\nDESIGN slice2 ;\nUNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n    - u1 nokit_cell + PLACED ( 0 0 ) N ;\nEND COMPONENTS\nEND DESIGN\n" block.def $dir
} -body {
    set env(BLOCK_DIR) $dir
    set rc [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/sky130A/libs.tech/magic/sky130A.magicrc
    list [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root block stream.tcl] < /dev/null 2>@1} out] \
        [string match "*places nokit_cell, which has no layout*" $out] [file exists $dir/block.gds]
} -cleanup {
    unset env(BLOCK_DIR)
    removeDirectory block_stream
} -result {1 1 0}

cleanupTests
