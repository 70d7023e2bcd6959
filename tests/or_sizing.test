# ant_or4_2 width table reader and its rule
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches or_sizing.tcl]

proc or_case {corner} {
    set name [dict get {tt_025C_1v80 tt ss_100C_1v60 ss ss_n40C_1v60 ss_cold} $corner]
    return [bench_log::read_log [file join $::root tests cases or_sizing_$name.txt]]
}

# the case logs in a folder, the text of one corner edited by map
proc or_folder {{corner {}} {map {}}} {
    set folder [file join [tcltest::temporaryDirectory] or_sizing]
    file delete -force $folder
    foreach name $or_sizing::corners {
        file mkdir [file join $folder $name]
        set text [or_case $name]
        if {$name eq $corner} {
            set text [string map $map $text]
        }
        set f [open [file join $folder $name or_sizing.log] w]
        puts -nonewline $f $text
        close $f
    }
    return $folder
}

test or-parse-1 {every row of the case log} -body {
    set log [or_sizing::parse [or_case tt_025C_1v80]]
    list [dict get $log vdd] [dict size [dict get $log size sweep]] \
        [dict get $log size sweep 0.600/1.000/0.800] [dict keys [dict get $log size drawn]]
} -result {1.8 4 {0.6 1 0.8 135.0 148.0 235.0 0.15 0.00 255.0 5.30 7.20 68.0} 1.000/1.000/1.000}
test or-parse-2 {a garbled figure fails} -body {
    or_sizing::parse [string map {"5.30 7.20" "5.30 7.2O"} [or_case tt_025C_1v80]]
} -returnCodes error -result {sweep size 0.6 1 0.8 dip: '7.2O' is not a number}
test or-parse-3 {a row one figure short fails} -body {
    or_sizing::parse [string map {"5.30 7.20 68.0" "5.30 7.20"} [or_case tt_025C_1v80]]
} -returnCodes error -match glob -result {garbled line*}
test or-parse-4 {a log that did not end fails} -body {
    or_sizing::parse [string map {"@end" ""} [or_case tt_025C_1v80]]
} -returnCodes error -result {no @end line in the log}
test or-parse-5 {a repeated size fails} -body {
    or_sizing::parse [string map {"@size sweep 0.6 1 0.8" "@size sweep 1 1 1"} [or_case tt_025C_1v80]]
} -returnCodes error -result {sweep size 1 1 1 printed twice}
test or-parse-6 {two drawn rows fail} -body {
    or_sizing::parse [string map {"@size sweep 0.6" "@size drawn 0.6"} [or_case tt_025C_1v80]]
} -returnCodes error -result {more than one drawn size row}
test or-parse-7 {an unknown kind of row fails} -body {
    or_sizing::parse [string map {"@size sweep 0.6" "@size swept 0.6"} [or_case tt_025C_1v80]]
} -returnCodes error -match glob -result {unknown size row 'swept 0.6 *}
test or-parse-8 {a log of sweep rows only fails} -body {
    or_sizing::parse [regsub -line {^@size drawn .*$} [or_case tt_025C_1v80] {}]
} -returnCodes error -result {no drawn size row}

test or-bound-1 {maxima divided by the margin, minima multiplied} -body {
    list [or_sizing::bound dip tt_025C_1v80] [or_sizing::bound glitch ss_100C_1v60] \
        [or_sizing::bound low ss_100C_1v60]
} -result {{max 8.0} {min 25.0} {max 8.0}}
test or-bound-2 {settle and recover are half a period at 1.25 times the fmax floor} -body {
    lmap corner $or_sizing::corners {format %.2f [lindex [or_sizing::bound recover $corner] 1]}
} -result {266.67 533.33 533.33}
test or-bound-3 {rows that do not bind at -40 C give no bound} -body {
    list [or_sizing::bound dip ss_n40C_1v60] [or_sizing::bound rise tt_025C_1v80]
} -result {{} {}}

test or-misses-1 {a figure at its bound passes} -body {
    or_sizing::misses {tt_025C_1v80 {100 100 266.6 8.0 8.0 266.6 8.0 8.0 25.0}}
} -result {}
test or-misses-2 {a figure just past its bound is named} -body {
    or_sizing::misses {tt_025C_1v80 {100 100 100 0 0 100 0 8.01 24.99}}
} -result {{dip tt} {glitch tt}}
test or-misses-3 {an fmax figure is held at ss -40 only to its own bound} -body {
    or_sizing::misses {ss_n40C_1v60 {100 100 533.4 50 50 100 50 50 0}}
} -result {{settle ss -40}}
test or-misses-4 {a measure that found no crossing fails} -body {
    or_sizing::misses {ss_100C_1v60 {100 100 300 0 0 1e+30 0 0 50}}
} -result {{recover ss}}

test or-pick-1 {the least larger of rise and fall} -body {
    or_sizing::pick {{1.0 1.0 1.0 140 150 1} {0.6 1.2 0.8 135 148 1} {0.8 1.0 1.0 151 130 1}}
} -result {0.6 1.2 0.8}
test or-pick-2 {the same, given the other way round} -body {
    or_sizing::pick {{0.8 1.0 1.0 151 130 1} {0.6 1.2 0.8 135 148 1} {1.0 1.0 1.0 140 150 1}}
} -result {0.6 1.2 0.8}
test or-pick-3 {a rise that is the larger counts} -body {
    or_sizing::pick {{1.0 1.0 1.0 160 140 1} {1.0 1.4 1.0 150 155 1}}
} -result {1.0 1.4 1.0}
test or-pick-4 {a size past a margin is not picked} -body {
    or_sizing::pick {{1.0 1.0 1.0 140 150 1} {0.42 1.4 0.6 130 146 0}}
} -result {1.0 1.0 1.0}
test or-pick-5 {a tie goes to the narrower N block, then P1} -body {
    list [or_sizing::pick {{1.0 1.0 1.0 140 150 1} {1.0 1.2 0.8 150 140 1}}] \
        [or_sizing::pick {{1.0 1.0 1.0 140 150 1} {0.6 1.2 1.0 150 140 1}}]
} -result {{1.0 1.2 0.8} {0.6 1.2 1.0}}
test or-pick-6 {nothing when no size passes} -body {
    or_sizing::pick {{1.0 1.0 1.0 140 150 0}}
} -result {}
test or-pick-7 {a P2 other than the drawable one is not picked} -body {
    list [or_sizing::pick {{1.0 1.0 0.6 150 152 1} {1.0 1.2 0.6 140 145 1}} {p2 {1.0 1.0}}] \
        [or_sizing::pick {{1.0 1.0 0.6 150 152 1} {1.0 1.001 0.6 140 145 1}} {p2 {1.0 1.0}}]
} -result {{1.0 1.0 0.6} {1.0 1.0 0.6}}
test or-pick-8 {nothing when only sizes past the P2 limit pass} -body {
    or_sizing::pick {{1.0 1.0 0.6 150 152 0} {1.0 1.2 0.6 140 145 1}} {p2 {1.0 1.0}}
} -result {}

test or-report-1 {the table, the pick and the drawn row last} -body {
    or_sizing::main [or_folder]
} -match glob -output {*0.42 1.00 0.60 tt*0.60 1.00 0.80 tt*pick*0.60 1.20 0.60 tt*not drawable*1.00 1.00 1.00 tt*1.00 1.00 1.00 tt*drawn*rule: p1 0.60 p2 1.00 nb 0.80,*(148.0 ps)*the drawn size 1.000 1.000 1.000 is not the rule's pick*} -result {}
test or-report-2 {a size just past a limit is named and not picked} -body {
    or_sizing::main [or_folder]
} -match glob -output {*0.42 1.00 0.60 tt *past: share ss*rule: p1 0.60 p2 1.00 nb 0.80*} -result {}
test or-report-3 {the same size at its bound is picked} -body {
    or_sizing::main [or_folder ss_100C_1v60 {"420.0 8.01" "420.0 8.00"}]
} -match glob -output {*0.42 1.00 0.60 tt *pick*rule: p1 0.42 p2 1.00 nb 0.60,*} -result {}
test or-report-4 {no size within every margin is said} -body {
    or_sizing::main [or_folder ss_n40C_1v60 {" 365.0 " " 600.0 " " 500.0 " " 600.0 " " 530.0 " " 600.0 " " 510.0 " " 600.0 "}]
} -match glob -output {*rule: no drawable size keeps every figure within its margin*} -result {}
test or-report-5 {a size missing at one corner fails} -body {
    or_sizing::main [or_folder ss_100C_1v60 {"@size sweep 0.42 1 0.6" "@size sweep 0.42 1 0.7"}]
} -returnCodes error -result {sweep size 0.420 1.000 0.600 missing at ss_100C_1v60}
test or-report-6 {a missing corner log fails} -body {
    set folder [or_folder]
    file delete [file join $folder ss_n40C_1v60 or_sizing.log]
    or_sizing::main $folder
} -returnCodes error -match glob -result {*ss_n40C_1v60/or_sizing.log: missing*}
test or-report-7 {a figure that never crossed prints as never} -body {
    or_sizing::main [or_folder ss_n40C_1v60 {"500.0 4.50" "1e+30 4.50"}]
} -match glob -output {*past: recover ss -40*ss -40 *never*} -result {}
test or-report-8 {the table says P2 is drawn at 1.0 um only} -body {
    or_sizing::main [or_folder]
} -match glob -output {*P2 is drawn at 1.00 um only,*not picked*} -result {}
test or-report-9 {the fastest size, at P2 1.2 um, is shown but not picked} -body {
    or_sizing::main [or_folder]
} -match glob -output {*0.60 1.20 0.60 tt*140.0 *not drawable*rule: p1 0.60 p2 1.00 nb 0.80,*} -result {}

# the deck's drawn widths against the schematic
test or-drawn-1 {the deck's drawn P1, P2 and N block are the schematic's} -body {
    set deck [bench_log::read_log [file join $root benches ant_or4_2_sizing.sp]]
    set cdl [bench_log::read_log [file join $root cdl ocpla__ant_or4_2.cdl]]
    regexp -line {^\.param p1=(\S+) p2=(\S+) nb=(\S+)$} $deck -> p1 p2 nb
    set differ {}
    foreach {device value} [list MP1 $p1 MP2 $p2 MNA $nb MNB $nb MNC $nb MND $nb] {
        regexp -line "^$device \[^\n\]* w=(\\S+)" $cdl -> width
        if {$width != $value} {
            lappend differ "$device $width against $value"
        }
    }
    set differ
} -result {}
test or-drawn-2 {the deck's drawn P2 is drawable} -body {
    set deck [bench_log::read_log [file join $root benches ant_or4_2_sizing.sp]]
    regexp -line {^\.param p1=(\S+) p2=(\S+) nb=(\S+)$} $deck -> p1 p2 nb
    or_sizing::within [list $p1 $p2 $nb] $or_sizing::drawable
} -result 1

file delete -force [file join [tcltest::temporaryDirectory] or_sizing]
cleanupTests
