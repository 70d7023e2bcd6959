# Follow check: the case reader, the model's ports, levels, the model log,
# the verdict, and the deck and testbench it writes
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests follow_check.tcl]

proc case_file {name} {
    return [bench_log::read_log [file join $::root tests cases $name]]
}

proc model {cell} {
    return [bench_log::read_log [file join $::root verilog $cell.v]]
}

set ao21 [dict create name ao21_g_falls cell ocpla__ant_ao21_2 \
    inputs {G 1 P 0 C 0} moves {G 0} early {X 1} late {X 1}]

# cases
test committed-cases {the committed cases are the four cells' falling moves} {
    lmap case [follow::read_cases [case_file model_follow.txt]] {
        list [dict get $case name] [dict get $case cell] [dict get $case moves]
    }
} {{ao21_g_falls ocpla__ant_ao21_2 {G 0}} {or4_a_falls ocpla__ant_or4_2 {A 0}} {xor2_a_pair ocpla__ant_xor2_2 {A 0 A_N 1}} {gp_a_pair ocpla__ant_gp_2 {A 1 A_N 0}}}
test committed-fit {every committed case fits its model's ports} {
    foreach case [follow::read_cases [case_file model_follow.txt]] {
        set cell [dict get $case cell]
        follow::fit $case {*}[follow::ports [model $cell] $cell]
    }
} {}
test committed-pairs {each rail pair of the committed cases is complementary before and after its move} {
    set bad {}
    foreach case [follow::read_cases [case_file model_follow.txt]] {
        set after [dict merge [dict get $case inputs] [dict get $case moves]]
        foreach state [list [dict get $case inputs] $after] {
            dict for {pin value} $state {
                if {[dict exists $state ${pin}_N] && [dict get $state ${pin}_N] == $value} {
                    lappend bad [dict get $case name]/$pin
                }
            }
        }
    }
    set bad
} {}
test cases-garbled {a case of five fields fails} -body {
    follow::read_cases [case_file model_follow_garbled.txt]
} -returnCodes error -match glob -result {garbled case 'ao21_g_falls*'}
test cases-brace {an open brace fails} -body {
    follow::read_cases [case_file model_follow_brace.txt]
} -returnCodes error -match glob -result {garbled case*}
test cases-empty {a file with no case fails} -body {
    follow::read_cases [case_file model_follow_empty.txt]
} -returnCodes error -result {no case}
test cases-value {an input at 2 fails} -body {
    follow::read_cases [case_file model_follow_value.txt]
} -returnCodes error -result {garbled inputs of ao21_g_falls 'G=2'}
test cases-repeated {a name given twice fails} -body {
    follow::read_cases [case_file model_follow_repeated.txt]
} -returnCodes error -result {case ao21_g_falls given twice}
test cases-pin-twice {a pin set twice fails} -body {
    follow::read_cases [case_file model_follow_pin_twice.txt]
} -returnCodes error -result {G given twice in inputs of ao21_g_falls}
test cases-missing {a missing file fails} -body {
    case_file model_follow_none.txt
} -returnCodes error -match glob -result {missing *model_follow_none.txt}
test cases-dash-input {an input may not be left unjudged} -body {
    follow::read_cases "x ocpla__ant_ao21_2 {G=- P=0 C=0} {G=0} {X=1} {X=1}"
} -returnCodes error -result {garbled inputs of x 'G=-'}

# ports of a model
test ports-ao21 {ant_ao21_2's data inputs and output} {
    follow::ports [model ocpla__ant_ao21_2] ocpla__ant_ao21_2
} {{G P C} X}
test ports-gp {ant_gp_2's rails and both outputs} {
    follow::ports [model ocpla__ant_gp_2] ocpla__ant_gp_2
} {{A A_N B B_N} {P_N G_N}}
test ports-other-module {a file without the cell's module fails} -body {
    follow::ports [model ocpla__ant_ao21_2] ocpla__ant_or4_2
} -returnCodes error -result {no module ocpla__ant_or4_2}
test ports-no-clock {a module without CLK fails} -body {
    follow::ports "module ocpla__x (input A, output Y);" ocpla__x
} -returnCodes error -result {ocpla__x has no CLK input}

# a case against the ports
test fit-missing-input {a case that leaves out an input fails} -body {
    follow::fit [dict replace $ao21 inputs {G 1 P 0}] {G P C} X
} -returnCodes error -match glob -result {case ao21_g_falls sets G P, the model's inputs are G P C}
test fit-extra-input {a case with an input the model lacks fails} -body {
    follow::fit [dict replace $ao21 inputs {G 1 P 0 C 0 D 0}] {G P C} X
} -returnCodes error -match glob -result {case ao21_g_falls sets G P C D*}
test fit-still {a move to the value the pin has fails} -body {
    follow::fit [dict replace $ao21 moves {G 1}] {G P C} X
} -returnCodes error -result {case ao21_g_falls moves G to the value it has}
test fit-unknown-move {a move of no input fails} -body {
    follow::fit [dict replace $ao21 moves {CLK 0}] {G P C} X
} -returnCodes error -result {case ao21_g_falls moves CLK, which is no input}
test fit-outputs {a read without the model's output fails} -body {
    follow::fit [dict replace $ao21 late {Y 1}] {G P C} X
} -returnCodes error -result {case ao21_g_falls reads Y, the model's outputs are X}
test fit-unjudged {a case that judges no read fails} -body {
    follow::fit [dict replace $ao21 early {X -} late {X -}] {G P C} X
} -returnCodes error -result {case ao21_g_falls judges no read}
test fit-one-judged {one judged read is enough} {
    follow::fit [dict replace $ao21 early {X -}] {G P C} X
} {}

# levels, within 10% of a rail
test level-high {just above 90% is high} {follow::level 1.8 1.621} 1
test level-under-high {just under 90% is undecided} {follow::level 1.8 1.619} ?
test level-low {just under 10% is low} {follow::level 1.8 0.179} 0
test level-over-low {just over 10% is undecided} {follow::level 1.8 0.181} ?
test level-past-rails {past the rails still reads} {list [follow::level 1.8 1.83] [follow::level 1.8 -0.05]} {1 0}
test level-garbled {a voltage that is no number fails} -body {
    follow::level 1.8 1.8V
} -returnCodes error -result {'1.8V' is not a voltage}

# the model's log
test model-values {every read of every output} {
    follow::model_values "@model early P_N 1\nnoise\n@model early G_N x\n@model late P_N 0\n@model late G_N z\n" {P_N G_N}
} {early {P_N 1 G_N x} late {P_N 0 G_N z}}
test model-missing {a log without the late read fails} -body {
    follow::model_values "@model early X 1\n" X
} -returnCodes error -result {no model value of X at the late read}
test model-empty {an empty log fails} -body {
    follow::model_values "" X
} -returnCodes error -result {no model value of X at the early read}
test model-garbled {a line of three words fails} -body {
    follow::model_values "@model early 1\n@model late X 1\n" X
} -returnCodes error -result {garbled model line '@model early 1'}
test model-value {a value that is no logic level fails} -body {
    follow::model_values "@model early X 2\n@model late X 1\n" X
} -returnCodes error -result {garbled model line '@model early X 2'}
test model-pin {an output the case does not read fails} -body {
    follow::model_values "@model early Y 1\n@model late X 1\n" X
} -returnCodes error -result {garbled model line '@model early Y 1'}
test model-twice {a read given twice fails} -body {
    follow::model_values "@model early X 1\n@model early X 0\n@model late X 1\n" X
} -returnCodes error -result {X at the early read given twice}

# verdict
proc verdicts {case cell model} {
    return [lmap row [follow::compare $case $cell $model] {lindex $row end}]
}
test compare-ok {model and cell as the stage gives} {
    verdicts $ao21 {early {X 1} late {X 1}} {early {X 1} late {X 1}}
} {ok ok}
test compare-model-late {a model that drops X late differs} {
    verdicts $ao21 {early {X 1} late {X 1}} {early {X 1} late {X 0}}
} {ok {model differs}}
test compare-model-early {a model that drops X early differs} {
    verdicts $ao21 {early {X 1} late {X 1}} {early {X 0} late {X 1}}
} {{model differs} ok}
test compare-model-x {an unknown model output differs} {
    verdicts $ao21 {early {X 1} late {X 1}} {early {X x} late {X z}}
} {{model differs} {model differs}}
test compare-cell {a cell that differs from the stage's working is named first} {
    verdicts $ao21 {early {X 0} late {X ?}} {early {X 0} late {X 1}}
} {{cell differs} {cell differs}}
test compare-not-judged {an output still moving is not judged} {
    verdicts [dict replace $ao21 early {X -}] {early {X ?} late {X 1}} {early {X 0} late {X 1}}
} {{not judged} ok}

# deck
set netlist [makeFile ".subckt ocpla__ant_ao21_2 C CLK G P VGND VNB VPB VPWR X\n.ends" follow_netlist.spice]
test deck-sources {clock, the moved pin's ramp, the held pins and the load} {
    set deck [follow::deck $ao21 $netlist X]
    lmap line {
        "xdut c clk g p vgnd vnb vpb vpwr x ocpla__ant_ao21_2"
        "cx x 0 10f"
        "vclk clk 0 pwl(0n 0 1n 0 1.05n 1.8 1.5n 1.8 1.55n 0)"
        "vg g 0 pwl(0 1.8 1.3n 1.8 1.35n 0)"
        "vp p 0 0"
        "meas tran x_early find v(x) at=1.45n"
        "meas tran x_late find v(x) at=1.9n"
    } {expr {[string first $line\n $deck] >= 0}}
} {1 1 1 1 1 1 1}
test deck-no-subckt {a netlist without the cell fails} -setup {
    set other [makeFile ".subckt other A\n.ends" follow_other.spice]
} -body {
    follow::deck $ao21 $other X
} -cleanup {
    removeFile follow_other.spice
} -returnCodes error -match glob -result {no subcircuit ocpla__ant_ao21_2 in *follow_other.spice}
test deck-no-port {an output the netlist lacks fails} -setup {
    set short [makeFile ".subckt ocpla__ant_ao21_2 C CLK G P VGND VNB VPB VPWR\n.ends" follow_short.spice]
} -body {
    follow::deck $ao21 $short X
} -cleanup {
    removeFile follow_short.spice
} -returnCodes error -result {no port X on ocpla__ant_ao21_2}
test deck-missing {a missing netlist fails} -body {
    follow::deck $ao21 [file join [temporaryDirectory] follow_none.spice] X
} -returnCodes error -match glob -result {couldn't open *follow_none.spice*}

# the testbench in Icarus, on a stand-in that prints its inputs' moves
test bench-times {CLK and the move at the ramps' middles, the reads at 1.45 and 1.9 ns} -setup {
    set folder [makeDirectory follow_bench]
    set f [open [file join $folder tb.v] w]
    puts -nonewline $f [follow::bench $ao21 {G P C} X]
    close $f
} -body {
    exec iverilog -g2012 -o [file join $folder tb.vvp] [file join $folder tb.v] \
        [file join $root tests cases model_follow_stub.v]
    set log [exec vvp -n [file join $folder tb.vvp]]
    set events [lmap line [split $log \n] {
        if {![string match "@event*" $line] || [lindex $line end] == 0} continue
        lrange $line 1 end
    }]
    list $events [follow::model_values $log X]
} -cleanup {
    removeDirectory follow_bench
} -result {{{CLK 1 1.025} {G 0 1.325} {CLK 0 1.525}} {early {X 1} late {X 0}}}

removeFile follow_netlist.spice
cleanupTests
