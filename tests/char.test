# Characteriser: result reader, picks of worst values, sequences, session
# count, Liberty and specify writers, and the figure checks
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char specify.tcl]
source [file join $root tests char_check.tcl]

# a netlist with the ports of ant_gp_2, enough for planning sessions
set netlist [makeFile {.subckt ocpla__ant_gp_2 A A_N B B_N CLK G_N P_N VGND VNB VPB VPWR
.ends
.subckt ocpla__ant_ao21_2 C CLK G P VGND VNB VPB VPWR X
.ends
.subckt ocpla__ant_xor2_2 A A_N B B_N CLK VGND VNB VPB VPWR X
.ends
.subckt ocpla__inv_4 A VGND VNB VPB VPWR Y
.ends
.subckt ocpla__clkbuf_8 A VGND VNB VPB VPWR X
.ends
.subckt ocpla__fa_2 A B CIN COUT SUM VGND VNB VPB VPWR
.ends
.subckt ocpla__ha_2 A B COUT SUM VGND VNB VPB VPWR
.ends
.subckt ocpla__conb_1 HI LO VGND VNB VPB VPWR
.ends
} char_ports.spice]

# reader
test parse-good {every expected result, as a number} {
    char::parse "x\n@res a/0/0 1.5E-11\n@res b 2\n@end\n" {a/0/0 b}
} {a/0/0 1.5E-11 b 2}
test parse-missing {a missing measure fails} -body {
    char::parse "@res a 1\n@end\n" {a b}
} -returnCodes error -result {no result b}
test parse-garbled {a garbled number fails} -body {
    char::parse "@res a 1.2.3\n@end\n" {a}
} -returnCodes error -match glob -result {result a is not a number*}
test parse-empty-value {a measure that printed nothing fails} -body {
    char::parse "@res a\n@end\n" {a}
} -returnCodes error -match glob -result {garbled result line*}
test parse-error {an ngspice error fails} -body {
    char::parse "Error: measure  d  trig : out of interval\n@res a 1\n@end\n" {a}
} -returnCodes error -match glob -result {ngspice: Error*}
test parse-search-error {a search that fails at its bound fails} -body {
    char::parse "@error setup/0/0 fails at its upper bound\n@res a 1\n@end\n" {a}
} -returnCodes error -result {setup/0/0 fails at its upper bound}
test parse-no-end {a session cut short fails} -body {
    char::parse "@res a 1\n" {a}
} -returnCodes error -result {the session did not end}
test parse-twice {a result given twice fails} -body {
    char::parse "@res a 1\n@res a 2\n@end\n" {a}
} -returnCodes error -result {result a given twice}

# worst, greatest and mean
test worst-order-1 {elementwise greatest, first table larger in one place} {
    char::worst {{{1 5} {2 2}} {{3 2} {2 1}}}
} {{3 5} {2 2}}
test worst-order-2 {the same tables in the other order} {
    char::worst {{{3 2} {2 1}} {{1 5} {2 2}}}
} {{3 5} {2 2}}
test worst-shape {tables of unequal shape fail} -body {
    char::worst {{{1 2}} {{1 2 3}}}
} -returnCodes error -result {tables of unequal shape}
test worst-none {no table fails} -body {
    char::worst {}
} -returnCodes error -result {no table to take the worst of}
test greatest-order-1 {greatest pair, larger first} {
    char::greatest {{9 a} {4 b}}
} {9 a}
test greatest-order-2 {greatest pair, larger last} {
    char::greatest {{4 b} {9 a}}
} {9 a}
test greatest-none {nothing to pick fails} -body {
    char::greatest {}
} -returnCodes error -result {nothing to take the greatest of}
test mean-tables {elementwise mean} {
    char::mean {{{1 2}} {{3 6}}}
} {{2 4}}
test search-worst-order-1 {greatest search result at each slew} {
    char::search_worst {setup/0/0 1e-11 setup/0/1 -2e-11 setup/0/2 0 setup/1/0 3e-11 setup/1/1 -5e-11 setup/1/2 0} setup
} {0.03 -0.02 0.0}
test search-worst-order-2 {the same results in the other order} {
    char::search_worst {setup/1/0 3e-11 setup/1/1 -5e-11 setup/1/2 0 setup/0/0 1e-11 setup/0/1 -2e-11 setup/0/2 0} setup
} {0.03 -0.02 0.0}
test search-worst-missing {a slew with no search fails} -body {
    char::search_worst {setup/0/0 1e-11 setup/0/1 1e-11} setup
} -returnCodes error -result {no setup search at slew 2}

# settled levels: 5% of the supply either side of the rail
test settled-inside {4.9% below the high rail passes} {
    char::check_settled x {v/0/0 1.7118} v 1 1 1 1.8
} {}
test settled-past {5.1% below the high rail fails} -body {
    char::check_settled x {v/0/0 1.7082} v 1 1 1 1.8
} -returnCodes error -match glob -result {x: output at 1.7082 V where 1 is due*}
test settled-low-past {5.1% above the low rail fails} -body {
    char::check_settled x {v/0/0 0.0918} v 1 1 0 1.8
} -returnCodes error -match glob -result {*where 0 is due*}

# functions and states
test function-garbled {a garbled function fails} -body {
    char::evaluate {A + B} {A 1 B 0}
} -returnCodes error -result {garbled function 'A + B'}
test function-names {pin names that contain others} {
    list [char::evaluate {(A&B)|(A_N&B_N)} {A 0 A_N 1 B 0 B_N 1}] [char::evaluate {A_N|B_N} {A 1 A_N 0 B 1 B_N 0}]
} {1 0}
test states-pairs {complements follow their rails} {
    char::states [char::cell ocpla__ant_gp_2]
} {{A 0 A_N 1 B 0 B_N 1} {A 0 A_N 1 B 1 B_N 0} {A 1 A_N 0 B 0 B_N 1} {A 1 A_N 0 B 1 B_N 0}}
test farthest-order-1 {state whose outputs differ most} {
    char::farthest [char::cell ocpla__ant_gp_2] {P_N 0 G_N 1}
} {A 1 A_N 0 B 1 B_N 0}
test farthest-order-2 {three states tie, the first is taken} {
    char::farthest [char::cell ocpla__ant_gp_2] {P_N 1 G_N 1}
} {A 0 A_N 1 B 1 B_N 0}

# clock edge and due levels of a data move
test edge-fall-pin {a move with a falling pin is timed about the rising edge} {
    list [char::clock_edge {G 0}] [char::clock_edge {A 1 A_N 0}] [char::clock_edge {A_N 0 A 1}]
} {rise rise rise}
test edge-rise-only {a single-rail rise is timed about the falling edge} {
    char::clock_edge {G 1}
} fall
test edge-none {an event that moves nothing fails} -body {
    char::clock_edge {}
} -returnCodes error -result {an event moves no pin}
test due-hold-rise {hold about the rising edge keeps a pass of either state} {
    char::due [char::cell ocpla__ant_ao21_2] hold {G 1 P 0 C 0} {G 0 P 0 C 0} rise
} {X 1}
test due-hold-fall {hold about the falling edge keeps the old state} {
    char::due [char::cell ocpla__ant_ao21_2] hold {G 0 P 0 C 0} {G 1 P 0 C 0} fall
} {X 0}
test due-setup-fall {setup about the falling edge takes the new state} {
    char::due [char::cell ocpla__ant_ao21_2] setup {G 0 P 0 C 0} {G 1 P 0 C 0} fall
} {X 1}
test due-edge-garbled {an unknown clock edge fails} -body {
    char::due [char::cell ocpla__ant_ao21_2] hold {G 0 P 0 C 0} {G 1 P 0 C 0} up
} -returnCodes error -result {unknown clock edge 'up'}
test trial-fall-edge {a rising single-rail move is placed about the falling edge and judged once CLK is low} {
    set times [char::trial_times 0.0531329]
    set text [char::trial_text [char::cell ocpla__ant_ao21_2] tt_025C_1v80 setup {{G 1 P 0 C 0} {G 0 P 0 C 0} {G 1 P 0 C 0}} $times fall]
    set at [expr {([dict get $times fall] + [dict get $times ramp] / 2) * 1e-9}]
    list [expr {[string first "let move = $at - t" $text] >= 0}] [regexp -all {meas tran lx_} $text]
} {1 1}

# data-to-output tables of single-rail pins
test data-sides {side states in which each single-rail pin moves X} {
    dict map {pin sides} [char::data_sides [char::cell ocpla__ant_ao21_2]] {dict keys $sides}
} {G {00 01 10} P 01 C 01}
test data-sides-dual {dual-rail pins get no data table} {
    char::data_sides [char::cell ocpla__ant_xor2_2]
} {}
test data-table-dead {a side state in which the pin moves nothing fails} -body {
    char::data_table ocpla__ant_ao21_2 tt_025C_1v80 $netlist G {P 1 C 1}
} -returnCodes error -match glob -result {*G moves no output*}

# constraint groups: falling data about the rising edge, rising single-rail data about the falling one
proc fake_searches {cell kind index} {
    set results {}
    foreach event [char::events [char::cell $cell]] {
        lassign $event name moves
        foreach k {setup hold} {
            set values {}
            for {set i 0} {$i < 3} {incr i} {
                dict set values $k/0/$i [expr {($index + $i) * 1e-11}]
            }
            dict set results $cell/${k}_$name $values
        }
        incr index
    }
    return $results
}
test constraints-single {a single-rail pin gets setup and hold about both edges, one data edge each} {
    set groups [char::constraints ocpla__ant_ao21_2 tt_025C_1v80 [fake_searches ocpla__ant_ao21_2 setup 0] G]
    lmap group $groups {list [dict get $group timing_type] [dict keys [dict get $group tables]]}
} {{setup_rising fall_constraint} {hold_rising fall_constraint} {setup_falling rise_constraint} {hold_falling rise_constraint}}
test constraints-dual {a rail of a pair gets both data edges about the rising edge only} {
    set groups [char::constraints ocpla__ant_xor2_2 tt_025C_1v80 [fake_searches ocpla__ant_xor2_2 setup 0] A_N]
    lmap group $groups {list [dict get $group timing_type] [dict keys [dict get $group tables]]}
} {{setup_rising {rise_constraint fall_constraint}} {hold_rising {rise_constraint fall_constraint}}}

# every output rises into and falls into every state its function allows
test sequence-covers {the clock-table sequence measures every edge into every state} {
    set spec [char::cell ocpla__ant_gp_2]
    lassign [char::ant_sequence $spec] sequence measures
    set missing {}
    foreach state [char::states $spec] {
        foreach {out function} [dict get $spec outputs] {
            set edge [expr {[char::evaluate $function $state] ? "rise" : "fall"}]
            set found 0
            foreach measure $measures {
                lassign $measure k name e
                if {$name eq $out && $e eq $edge && [lindex $sequence $k] eq $state
                        && [char::evaluate $function [lindex $sequence [expr {$k - 1}]]] != [char::evaluate $function $state]} {
                    set found 1
                }
            }
            if {!$found} {
                lappend missing "$out $edge into $state"
            }
        }
    }
    set missing
} {}

test sequence-alone {every data event occurs on its own in the sequence} {
    set missing {}
    foreach cell {ocpla__ant_gp_2 ocpla__ant_ao21_2 ocpla__ant_xor2_2} {
        set spec [char::cell $cell]
        set sequence [lindex [char::ant_sequence $spec] 0]
        foreach event [char::events $spec] {
            lassign $event name moves
            set found 0
            for {set k 1} {$k < [llength $sequence]} {incr k} {
                incr found [char::moved_alone [lindex $sequence [expr {$k - 1}]] [lindex $sequence $k] $moves]
            }
            if {!$found} {
                lappend missing "$cell $name"
            }
        }
    }
    set missing
} {}
test moved-alone-other {a step that also moves another pin is not alone} {
    list [char::moved_alone {G 1 P 0 C 0} {G 0 P 0 C 0} {G 0}] [char::moved_alone {G 1 P 0 C 0} {G 0 P 1 C 0} {G 0}] \
        [char::moved_alone {G 0 P 0 C 0} {G 0 P 0 C 0} {G 0}]
} {1 0 0}
test sequence-constant {an output that never switches fails} -body {
    char::ant_sequence {inputs {A} outputs {X {A|!A}}}
} -returnCodes error -result {X never leaves its level}

# design review R7: sessions are counted, one ngspice start each
test starts-plan {sessions per cell and corner} {
    list [llength [char::plan ocpla__inv_4 tt_025C_1v80 $netlist]] \
        [llength [char::plan ocpla__ant_gp_2 ss_100C_1v60 $netlist]] \
        [llength [char::plan ocpla__tap tt_025C_1v80 $netlist]] \
        [llength [char::plan ocpla__ant_ao21_2 tt_025C_1v80 $netlist]] \
        [llength [char::plan ocpla__ant_xor2_2 tt_025C_1v80 $netlist]] \
        [llength [char::plan ocpla__clkbuf_8 tt_025C_1v80 $netlist]]
} {2 11 0 20 11 2}

test starts-plan-static {a table per pin and side state that moves an output, and one leakage session} {
    list [llength [char::plan ocpla__fa_2 tt_025C_1v80 $netlist]] \
        [llength [char::plan ocpla__ha_2 tt_025C_1v80 $netlist]] \
        [llength [char::plan ocpla__conb_1 ss_100C_1v60 $netlist]]
} {13 5 1}

# loads charged in a window, for the internal energy
test rising-both {two outputs rising with the pin} {
    char::rising {inputs {A B} outputs {X {A} Y {A&B}}} A {B 1} 1
} 2
test rising-side {the side state leaves one output still} {
    char::rising {inputs {A B} outputs {X {A} Y {A&B}}} A {B 0} 1
} 1
test rising-window {an inverting output rises when the pin falls} {
    list [char::rising {inputs {A} outputs {Y {!A}}} A {} 1] \
        [char::rising {inputs {A} outputs {Y {!A}}} A {} 2]
} {0 1}
test rising-half-adder {ha_2: COUT rises with A at B = 1 while SUM falls} {
    set spec [char::cell ocpla__ha_2]
    list [char::rising $spec A {B 1} 1] [char::rising $spec A {B 1} 2] \
        [char::rising $spec A {B 0} 1] [char::rising $spec A {B 0} 2]
} {1 1 1 0}

# tie cell: one state, no when
test tie-leakage {a cell with no input gets cell leakage and no leakage state} {
    set model [char::static_model ocpla__conb_1 tt_025C_1v80 \
        {ocpla__conb_1/leakage {leak/0 2.5e-12}} 3.0]
    list [dict exists $model leakage] [format %.4f [dict get $model cell_leakage]] \
        [dict get $model pins HI function] [dict get $model pins LO function] \
        [dict get $model pins HI timing]
} {0 0.0025 1 0 {}}
test tie-leakage-missing {a tie cell without its leakage result fails} -body {
    char::static_model ocpla__conb_1 tt_025C_1v80 {ocpla__conb_1/leakage {}} 3.0
} -returnCodes error -match glob -result {*leak/0*}

# load grids
test grid-own {clkbuf_8 takes the kit's clkbuf_8 loads} {
    list [lindex [char::load_grid ocpla__clkbuf_8] end] [lindex [char::load_grid ocpla__inv_4] end]
} {0.909128 0.563059}
test grid-deck {the clkbuf_8 table session sweeps its own loads} {
    set job [lindex [char::plan ocpla__clkbuf_8 tt_025C_1v80 $netlist] 0]
    regexp -line {^compose loads values .*$} [dict get $job deck] line
    lindex $line end
} {9.09128e-13}
test settle-own {fa_2 waits its own settle at no load, inv_4 the default} {
    lmap cell {ocpla__fa_2 ocpla__inv_4} {
        set job [lindex [char::plan $cell tt_025C_1v80 $netlist] 0]
        regexp -line {^let settle = (\S+) } [dict get $job deck] -> base
        set base
    }
} {1000e-12 300e-12}
test settle-garbled {a garbled settle fails} -setup {
    set saved $char::cells
    dict set char::cells ocpla__inv_4 settle 3o0
} -body {
    char::plan ocpla__inv_4 tt_025C_1v80 $netlist
} -cleanup {
    set char::cells $saved
} -returnCodes error -result {ocpla__inv_4: garbled settle '3o0'}
test grid-unknown {a cell naming no known grid fails} -setup {
    set saved $char::cells
    dict set char::cells ocpla__clkbuf_8 grid nokit_grid
} -body {
    char::load_grid ocpla__clkbuf_8
} -cleanup {
    set char::cells $saved
} -returnCodes error -result {ocpla__clkbuf_8: no load grid 'nokit_grid'}
test starts-run {run_jobs starts ngspice once for each session} -setup {
    rename char::launch char::launch_real
    set canned [makeFile "@res a 1\n@end" char_canned.txt]
    proc char::launch {dir} {
        return [open [list | cat $::canned] r]
    }
    set char::starts {}
} -body {
    set jobs {}
    foreach n {1 2 3} {
        lappend jobs [char::job ocpla__inv_4/j$n ocpla__inv_4 tt_025C_1v80 "* deck\n" {a}]
    }
    lappend jobs [char::job ocpla__ant_gp_2/j ocpla__ant_gp_2 ss_100C_1v60 "* deck\n" {a}]
    char::run_jobs $jobs 2 [file join [temporaryDirectory] char_run]
    set char::starts
} -cleanup {
    rename char::launch {}
    rename char::launch_real char::launch
    file delete -force [file join [temporaryDirectory] char_run]
} -match glob -result {ocpla__inv_4/tt_025C_1v80 3 ocpla__ant_gp_2/ss_100C_1v60 1} \
    -output "*char: session ocpla__ant_gp_2/j ss_100C_1v60 ocpla__ant_gp_2 *.* s\nchar: longest sessions\n  *"
test starts-failure {a session whose result is missing fails the run} -setup {
    rename char::launch char::launch_real
    set canned [makeFile "@res a 1\n@end" char_canned.txt]
    proc char::launch {dir} {
        return [open [list | cat $::canned] r]
    }
} -body {
    char::run_jobs [list [char::job c/j c tt_025C_1v80 "* deck\n" {a b}]] 1 [file join [temporaryDirectory] char_run]
} -cleanup {
    rename char::launch {}
    rename char::launch_real char::launch
    file delete -force [file join [temporaryDirectory] char_run]
} -returnCodes error -match glob -result {*c/j (tt_025C_1v80): no result b*} \
    -output "char: session c/j tt_025C_1v80 c *.* s\nchar: longest sessions\n  c/j tt_025C_1v80 c *.* s\n"
test longest-order {a short list is kept whole, longest first} {
    char::longest {{a tt a_cell 300} {b tt b_cell 1200} {c ss c_cell 700}}
} {{b tt b_cell 1200} {c ss c_cell 700} {a tt a_cell 300}}
test longest-reversed {the order given makes no difference} {
    char::longest {{c ss c_cell 700} {b tt b_cell 1200} {a tt a_cell 300}}
} {{b tt b_cell 1200} {c ss c_cell 700} {a tt a_cell 300}}
test longest-ten {only the ten longest of twelve are kept} {
    set sessions {}
    foreach milliseconds {5 12 1 9 3 11 7 2 10 4 8 6} {
        lappend sessions [list j$milliseconds tt c $milliseconds]
    }
    lmap session [char::longest $sessions] {lindex $session 3}
} {12 11 10 9 8 7 6 5 4 3}
test session-text {a session's wall time in seconds} {
    char::session_text {ocpla__inv_4/j tt_025C_1v80 ocpla__inv_4 12345}
} {ocpla__inv_4/j tt_025C_1v80 ocpla__inv_4 12.3 s}
test reuse-missing {reusing a run with a missing log fails} -body {
    char::read_jobs [list [char::job c/none c tt_025C_1v80 "* deck\n" {a}]] [file join [temporaryDirectory] char_none]
} -returnCodes error -match glob -result {no log *}
test corner-unknown {an unknown corner fails} -body {
    char::plan ocpla__inv_4 nokit_corner $netlist
} -returnCodes error -result {unknown corner 'nokit_corner'}

# area and Liberty numbers
test area-size {area from the LEF SIZE line} {
    char::area [makeFile "MACRO x\n  SIZE 1.84 BY 5.44 ;\nEND x" char_area.lef]
} 10.0096
test area-missing {a LEF with no SIZE fails} -body {
    char::area [makeFile "MACRO x\nEND x" char_area.lef]
} -returnCodes error -match glob -result {*no SIZE line}
test area-garbled {a garbled SIZE fails} -body {
    char::area [makeFile "  SIZE 1.84x BY 5.44 ;" char_area.lef]
} -returnCodes error -match glob -result {*garbled SIZE line}
test number-garbled {a garbled figure is not written} -body {
    char::number 1.2.3
} -returnCodes error -result {not a number: '1.2.3'}
test number-zero {no negative zero} {
    char::number -0.00000001
} 0.0000000

# specify writer
set small_lib {library (x) {
    cell ("c") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("1, 2, 3");
                    index_2("1, 2, 3, 4");
                    values("0, 0, 0, 0", "0, 0, 0, 0", "0, 0, 0, 0.25");
                }
                cell_fall ("delay_7_7") {
                    index_1("1, 2, 3");
                    index_2("1, 2, 3, 4");
                    values("0, 0, 0, 0", "0, 0, 0, 0", "0, 0, 0, 0.125");
                }
            }
        }
    }
}}
test specify-block {delays taken at the table point} {
    specify::block [lindex [specify::children [lindex [specify::parse $small_lib] 0 3] group cell] 0]
} {{    (A => Y) = (0.250, 0.125);}}
set latch_lib {library (x) {
    cell ("c") {
        pin ("G") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3") {
                    index_1("1, 2, 3");
                    values("0.1, 0.0625, 0.3");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3") {
                    index_1("1, 2, 3");
                    values("0.1, -0.03125, 0.3");
                }
            }
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "G";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("1, 2, 3");
                    index_2("1, 2, 3, 4");
                    values("0, 0, 0, 0", "0, 0, 0, 0", "0, 0, 0, 0.25");
                }
            }
        }
    }
}}
test specify-latch {setup and hold about the falling edge, and a rise-only arc with one delay} {
    specify::block [lindex [specify::children [lindex [specify::parse $latch_lib] 0 3] group cell] 0]
} {{    (G => X) = 0.250;} {    $setuphold(negedge CLK, posedge G, 0.062, -0.031);}}
test specify-partner {a setup without its hold fails} -body {
    regsub {timing_type : "hold_falling";} $latch_lib {timing_type : "hold_rising";} lone
    specify::block [lindex [specify::children [lindex [specify::parse $lone] 0 3] group cell] 0]
} -returnCodes error -match glob -result {G: hold of posedge G to negedge CLK without its partner}
test specify-garbled {a garbled Liberty fails} -body {
    specify::parse "library (x) { cell (c) { area 1; } }"
} -returnCodes error -match glob -result {Liberty: garbled statement*}
test specify-rewrite {an old block is replaced} {
    set source "module m;\n    // specify block written by char/specify.tcl from a.lib\n    specify\n    old\n    endspecify\nendmodule\n"
    specify::rewrite $source {{    new}} b.lib
} "module m;\n    // specify block written by char/specify.tcl from b.lib\n    specify\n    new\n    endspecify\nendmodule\n"
test specify-no-module {a source with no endmodule fails} -body {
    specify::rewrite "module m;\n" {{    new}} b.lib
} -returnCodes error -result {no endmodule}

# figure checks
test within-inside {24.9% off passes at 25%} {
    check::within 1.249 1.0 0.25
} 1
test within-past {25.1% off fails at 25%} {
    check::within 0.749 1.0 0.25
} 0
test within-garbled {a garbled figure cannot be compared} -body {
    check::within abc 1.0 0.25
} -returnCodes error -match glob -result {cannot compare*}
test estimate-input {gate area times Cox, wiring to the opposite output twice} {
    set file [makeFile "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15\nX1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\nC0 A Y 1e-15\nC1 A VGND 1e-15\n" char_est.spice]
    format %.3f [check::input_estimate $file A Y]
} [format %.3f [expr {0.3 * $check::cox_ff_um2 + 3}]]
set energy_lib {library (x) {
    cell ("c") {
        pin ("X") {
            direction : "output";
            internal_power () {
                related_pin : "G";
                rise_power ("power_7_7") {
                    index_1("1, 2, 3");
                    index_2("1, 2, 3, 4");
                    values("0, 0, 0, 0", "0, 0, 0, 0", "0, 0, 0, 0.03");
                }
            }
        }
    }
}}
test energy-lookup {rise energy from the related pin at the specify point} {
    check::liberty_energy [makeFile $energy_lib char_energy.lib] c X G rise_power
} 0.03
test energy-missing {no table from that pin fails} -body {
    check::liberty_energy [makeFile $energy_lib char_energy.lib] c X P rise_power
} -returnCodes error -match glob -result {*no rise_power from P on c/X}
test estimate-missing {no gate on the net fails} -body {
    check::input_estimate [makeFile "C0 A Y 1e-15\n" char_est.spice] A Y
} -returnCodes error -match glob -result {no gate on A*}

cleanupTests
