# sizing deck reader and its rules
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sizing.tcl]

proc sizing_text {} {
    return [bench_log::read_log [file join $::root tests cases sizing_good.txt]]
}

# the case log at every corner, text edited by map
proc sizing_folder {{map {}}} {
    set folder [file join [tcltest::temporaryDirectory] sizing]
    file delete -force $folder
    foreach corner $sizing::corners {
        file mkdir [file join $folder $corner]
        set f [open [file join $folder $corner sizing.log] w]
        puts -nonewline $f [string map $map [sizing_text]]
        close $f
    }
    return $folder
}

test sizing-parse-1 {every row of the case log} -body {
    set log [sizing::parse [sizing_text]]
    list [dict get $log vdd] [dict get $log pair ant_ao21_2 sweep 0.250] \
        [dict get $log width ant_xor2_2 drawn 1.200/1.000]
} -result {1.95 {0.25 5.2 6.1 7 151.1 165.2} {1.2 1 5.8 151.0 155.1 281.0 280.1}}
test sizing-parse-2 {a garbled figure fails} -body {
    sizing::parse [string map {"9.5 10.2 7" "9.5 1O.2 7"} [sizing_text]]
} -returnCodes error -match glob -result {*'1O.2' is not a number}
test sizing-parse-3 {a row one figure short fails} -body {
    sizing::parse [string map {"9.5 10.2 7 150.1 160.2" "9.5 10.2 7 150.1"} [sizing_text]]
} -returnCodes error -match glob -result {garbled line*}
test sizing-parse-4 {a log that did not end fails} -body {
    sizing::parse [string map {"@end" ""} [sizing_text]]
} -returnCodes error -result {no @end line in the log}
test sizing-parse-5 {a missing drawn row fails} -body {
    sizing::parse [string map {"@pair ant_gp_2 drawn 0.2 5.1 6.0 3 160.1 170.2\n" ""} [sizing_text]]
} -returnCodes error -result {ant_gp_2: no drawn pair row}
test sizing-parse-6 {a repeated row fails} -body {
    sizing::parse [string map {"@pair ant_gp_2 sweep 0.25" "@pair ant_gp_2 sweep 0.2"} [sizing_text]]
} -returnCodes error -result {ant_gp_2: sweep length 0.2 printed twice}
test sizing-parse-7 {an error echoed by the deck fails} -body {
    sizing::parse "@error measure failed\n[sizing_text]"
} -returnCodes error -match glob -result {the bench says: measure failed}
test sizing-parse-8 {a sample past the 40 drawn fails} -body {
    sizing::parse [string map {"9.5 10.2 7" "9.5 10.2 41"} [sizing_text]]
} -returnCodes error -result {ant_ao21_2: sample 41 is past the 40 drawn}
test sizing-parse-9 {ant_or4_2 rows are read with the others} -body {
    set log [sizing::parse [sizing_text]]
    list [dict get $log pair ant_or4_2 drawn 0.200] [dict get $log width ant_or4_2 sweep 1.000/1.000]
} -result {{0.2 6.0 7.5 18 140.1 150.2} {1 1 6.1 140.1 160.2 270.1 300.2}}
test sizing-parse-10 {a log without ant_or4_2's width rows fails} -body {
    sizing::parse [regsub -all -line {^@width ant_or4_2 .*\n} [sizing_text] {}]
} -returnCodes error -result {ant_or4_2: no sweep width row}

test sizing-length-1 {the shorter of two lengths within the limit} -body {
    sizing::pick_length {{0.20 9.5 9.9} {0.25 6.0 6.1}} 10
} -result 0.20
test sizing-length-2 {the same, given the other way round} -body {
    sizing::pick_length {{0.25 6.0 6.1} {0.20 9.5 9.9}} 10
} -result 0.20
test sizing-length-3 {just over the limit at the hot corner is refused} -body {
    sizing::pick_length {{0.20 10.01 5.0} {0.25 6.0 6.1}} 10
} -result 0.25
test sizing-length-4 {just over the limit at the cold corner is refused} -body {
    sizing::pick_length {{0.25 6.0 6.1} {0.20 5.0 10.01}} 10
} -result 0.25
test sizing-length-5 {no length within the limit fails} -body {
    sizing::pick_length {{0.20 10.01 5.0} {0.25 5.0 10.5}} 10
} -returnCodes error -result {no length keeps its worst sample within 10% at both fast corners}

test sizing-widths-1 {the least larger of rise and fall} -body {
    sizing::pick_widths {{1.0 1.0 150 170} {1.2 1.0 152 160} {1.2 1.4 140 161}}
} -result {1.2 1.0}
test sizing-widths-2 {the same, given the other way round} -body {
    sizing::pick_widths {{1.2 1.4 140 161} {1.2 1.0 152 160} {1.0 1.0 150 170}}
} -result {1.2 1.0}
test sizing-widths-3 {a rise that is the larger counts} -body {
    sizing::pick_widths {{1.0 1.0 175 150} {1.0 1.4 160 165}}
} -result {1.0 1.4}
test sizing-widths-4 {a tie goes to the narrower N} -body {
    sizing::pick_widths {{1.2 1.0 150 160} {1.0 1.2 160 150}}
} -result {1.0 1.2}
test sizing-widths-5 {an N just past the limit is not picked, one at it is} -body {
    sizing::pick_widths {{1.2 1.0 150 160} {1.3 1.0 145 155} {1.301 1.0 140 150}} {n {0 1.3} p {1.0 1.0}}
} -result {1.3 1.0}
test sizing-widths-6 {a P2 other than the only one drawable is not picked} -body {
    list [sizing::pick_widths {{1.3 1.0 150 160} {1.3 1.2 140 150}} {n {0 1.3} p {1.0 1.0}}] \
        [sizing::pick_widths {{1.3 1.0 150 160} {1.3 0.999 140 150}} {n {0 1.3} p {1.0 1.0}}]
} -result {{1.3 1.0} {1.3 1.0}}
test sizing-widths-7 {no drawable row fails} -body {
    sizing::pick_widths {{1.35 1.0 140 150} {1.3 1.2 140 150}} {n {0 1.3} p {1.0 1.0}}
} -returnCodes error -result {no drawable widths to choose from}
test sizing-widths-8 {each cell has its own limits} -body {
    lmap cell $sizing::cells {
        set limits [dict get $sizing::drawable $cell]
        list [sizing::within 1.3 1.0 $limits] [sizing::within 1.35 1.0 $limits] \
            [sizing::within 1.3 1.2 $limits] [sizing::within 1.35 1.8 $limits] [sizing::within 1.35 1.81 $limits]
    }
} -result {{1 1 1 1 0} {1 1 1 1 0} {1 1 1 1 0} {1 0 0 0 0}}

test sizing-report-1 {drawn rows that follow the rules pass} -body {
    sizing::main [sizing_folder]
} -match glob -output {*ant_ao21_2: delay pair*rule: 0.25 um*drawn*rule: n 1.20 p 1.00*} -result {}
test sizing-report-2 {a drawn length that is not the rule's fails} -body {
    sizing::main [sizing_folder {"@pair ant_ao21_2 drawn 0.25 5.2 6.1 7 151.1 165.2" "@pair ant_ao21_2 drawn 0.2 9.5 10.2 7 150.1 160.2"}]
} -returnCodes error -match glob -output * -result {ant_ao21_2: drawn pair length 0.2 um is not the rule's 0.25 um}
test sizing-report-3 {drawn widths that are not the rule's fail} -body {
    sizing::main [sizing_folder {"@width ant_gp_2 drawn 1.2 1 5.8 162.1 170.2 291.1 290.2" "@width ant_gp_2 drawn 1 1 5.0 161.1 175.2 290.1 310.2"}]
} -returnCodes error -match glob -output * -result {ant_gp_2: drawn widths 1 1 are not the rule's 1.2 1}
test sizing-report-4 {a missing corner log fails} -body {
    set folder [sizing_folder]
    file delete [file join $folder ss_100C_1v60 sizing.log]
    sizing::main $folder
} -returnCodes error -match glob -result {*ss_100C_1v60/sizing.log: missing*}
test sizing-report-5 {ant_or4_2 gets its own tables and rules} -body {
    sizing::main [sizing_folder]
} -match glob -output {*ant_or4_2: delay pair*rule: 0.20 um*ant_or4_2: N4, N5 and N2*rule: n 1.20 p 1.00*} -result {}
test sizing-report-6 {an ant_or4_2 length past the limit is not the rule's} -body {
    sizing::main [sizing_folder {"@pair ant_or4_2 sweep 0.2 6.0 7.5" "@pair ant_or4_2 sweep 0.2 6.0 10.01"}]
} -returnCodes error -match glob -output * -result {ant_or4_2: drawn pair length 0.2 um is not the rule's 0.25 um}
test sizing-report-7 {the 1.3 um N limit holds for ant_or4_2 only} -body {
    sizing::main [sizing_folder {
        "@width ant_gp_2 sweep 1.35 1 6.0 164.1 172.2" "@width ant_gp_2 sweep 1.35 1 6.0 140.1 150.2"
        "@width ant_or4_2 sweep 1.3 1 6.6 143.1 151.2" "@width ant_or4_2 sweep 1.3 1 6.6 135.1 145.2"
        "@width ant_or4_2 sweep 1.35 1 6.7 144.1 152.2" "@width ant_or4_2 sweep 1.35 1 6.7 130.1 140.2"}]
} -returnCodes error -match glob -output {*ant_or4_2: N4, N5*1.35  1.00 *140.2 *not drawable*rule: n 1.30 p 1.00,*(N to 1.30 um, P2 1.00 um only)*} \
    -result "ant_gp_2: drawn widths 1.2 1 are not the rule's 1.35 1\nant_or4_2: drawn widths 1.2 1 are not the rule's 1.3 1"
test sizing-report-8 {an ant_or4_2 P2 other than 1.0 um is not picked} -body {
    sizing::main [sizing_folder {"@width ant_or4_2 sweep 1 1 6.1 140.1 160.2" "@width ant_or4_2 sweep 1 1.2 6.1 130.1 135.2"}]
} -match glob -output {*ant_or4_2: N4, N5*1.00  1.20 *not drawable*rule: n 1.20 p 1.00,*} -result {}
test sizing-report-9 {a drawn ant_or4_2 N past 1.3 um fails} -body {
    sizing::main [sizing_folder {
        "@width ant_or4_2 drawn 1.2 1 6.5 142.1 150.2" "@width ant_or4_2 drawn 1.35 1 6.7 130.1 140.2"
        "@width ant_or4_2 sweep 1.35 1 6.7 144.1 152.2" "@width ant_or4_2 sweep 1.35 1 6.7 130.1 140.2"}]
} -returnCodes error -match glob -output {*drawn not drawable*} -result {ant_or4_2: drawn widths 1.35 1 are not the rule's 1.2 1}

# drawn sizes of the deck against the schematics
proc deck_param {name} {
    set text [bench_log::read_log [file join $::root benches ant_switch_sizing.sp]]
    if {![regexp -line "^\\.param .*\\m${name}=(\\S+)" $text -> value]} {
        error "no .param $name in the deck"
    }
    return $value
}
proc cdl_size {cell device key} {
    set text [bench_log::read_log [file join $::root cdl ocpla__$cell.cdl]]
    set values [regexp -all -inline -line "^$device \[^\n\]* $key=(\\S+)" $text]
    return [lsort -unique [lmap {- value} $values {expr {double($value)}}]]
}
test sizing-drawn-1 {the deck's drawn sizes are those of every cell's schematic} -body {
    set differ {}
    foreach {cell prefix} {ant_ao21_2 ao ant_gp_2 gp ant_xor2_2 xo ant_or4_2 or} {
        foreach {device key param} {MND1 l l MN4 w wn MN5 w wn MN2 w wn MP2 w wp} {
            set deck [expr {double([deck_param ${prefix}_$param])}]
            if {[cdl_size $cell $device $key] ne [list $deck]} {
                lappend differ "$cell $device [cdl_size $cell $device $key] against $deck"
            }
        }
    }
    set differ
} -result {}
test sizing-drawn-2 {the deck's drawn widths are drawable in their cells} -body {
    lmap {cell prefix} {ant_ao21_2 ao ant_gp_2 gp ant_xor2_2 xo ant_or4_2 or} {
        sizing::within [deck_param ${prefix}_wn] [deck_param ${prefix}_wp] [dict get $sizing::drawable $cell]
    }
} -result {1 1 1 1}
test sizing-drawn-3 {the deck's N sweep reaches every cell's widest N} -body {
    set text [bench_log::read_log [file join $::root benches ant_switch_sizing.sp]]
    regexp -line {^compose wns values (.*)$} $text -> wns
    set missing {}
    dict for {cell limits} $sizing::drawable {
        set widest [lindex [dict get $limits n] 1]
        if {[lsearch -real $wns $widest] < 0} {
            lappend missing "$cell $widest"
        }
    }
    set missing
} -result {}

file delete -force [file join [tcltest::temporaryDirectory] sizing]
cleanupTests
