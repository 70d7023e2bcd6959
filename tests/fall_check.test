# Fall check: the cell_fall reader, its lookup, the 5% verdict and the deck
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char cells.tcl]
source [file join $root tests fall_check.tcl]

proc case {name} {
    return [bench_log::read_log [file join $::root tests cases fall_check_$name.lib]]
}

# the good case with the first match of a pattern replaced
proc edited {pattern replacement} {
    set text [case good]
    if {![regsub -- $pattern $text $replacement text]} {
        error "no match for '$pattern' in fall_check_good.lib"
    }
    return $text
}

proc figure {text slew load} {
    return [format %.6f [fall_check::lookup [fall_check::table $text ocpla__ant_ao21_2 X CLK] $slew $load]]
}

# lookup
test grid-point {a grid point gives its own value} {
    figure [case good] 0.05 0.01
} 0.220000
test grid-corners {the first and last grid points are inside} {
    list [figure [case good] 0.01 0.001] [figure [case good] 0.1 0.1]
} {0.100000 0.700000}
test interpolated {halfway in slew, a third of the way in load} {
    # 0.5 * (2/3 * 0.10 + 1/3 * 0.16) + 0.5 * (2/3 * 0.14 + 1/3 * 0.22)
    figure [case good] 0.03 0.004
} 0.143333
test interpolated-far {the middle of the last square} {
    # (0.22 + 0.60 + 0.30 + 0.70) / 4
    figure [case good] 0.075 0.055
} 0.455000
test units {a library in ps and fF reads as ns and pF} {
    list [figure [case units] 0.05 0.01] [figure [case units] 0.03 0.004]
} {0.220000 0.143333}
# the Liberty writes 7 decimals
proc written {values} {
    return [lmap value $values {format %.7f $value}]
}

test committed {the committed cell_fall of ant_ao21_2 is on the characteriser's ANT grid} {
    set table [fall_check::table [bench_log::read_log [file join $root lib ocpla__tt_025C_1v80.lib]] ocpla__ant_ao21_2 X CLK]
    list [expr {[written [lindex $table 0]] eq [written $char::slews]}] \
        [expr {[written [lindex $table 1]] eq [written [dict get $char::loads ant]]}] \
        [lsearch -exact -real [lindex $table 0] $fall_check::slew] [lsearch -exact -real [lindex $table 1] $fall_check::load]
} {1 1 2 3}

# outside the grid
test slew-under {a slew just under the grid fails} -body {
    figure [case good] 0.0099 0.01
} -returnCodes error -result {slew 0.0099 ns is outside the table, 0.01 to 0.1 ns}
test slew-over {a slew just over the grid fails} -body {
    figure [case good] 0.1001 0.01
} -returnCodes error -result {slew 0.1001 ns is outside the table, 0.01 to 0.1 ns}
test load-over {a load just over the grid fails} -body {
    figure [case good] 0.05 0.1001
} -returnCodes error -result {load 0.1001 pF is outside the table, 0.001 to 0.1 pF}

# broken tables
test garbled {a garbled value fails} -body {
    figure [edited {0\.2200000} {0.22O0000}] 0.05 0.01
} -returnCodes error -result {garbled values: '0.22O0000'}
test garbled-index {a garbled index fails} -body {
    figure [edited {(ocpla__ant_ao21_2.*?cell_fall[^\}]*index_2\(")0\.0010000} {\1-}] 0.05 0.01
} -returnCodes error -result {garbled index_2: '-'}
test extra-slew {a slew more than the rows fails} -body {
    figure [edited {(ocpla__ant_ao21_2.*?cell_fall[^\}]*index_1\("0\.0100000, 0\.0500000, 0\.1000000)} {\1, 0.2000000}] 0.05 0.01
} -returnCodes error -result {cell_fall has 3 rows for 4 slews}
test short-row {a row short of the loads fails} -body {
    figure [edited {"0\.1400000, 0\.2200000, 0\.6000000"} {"0.1400000, 0.2200000"}] 0.05 0.01
} -returnCodes error -result {cell_fall has a row of 2 values for 3 loads}
test falling-index {an index that does not increase fails} -body {
    figure [edited {(ocpla__ant_ao21_2.*?cell_fall[^\}]*index_2\("0\.0010000, )0\.0100000} {\10.0005000}] 0.05 0.01
} -returnCodes error -result {index_2 does not increase}

# missing parts
test no-cell {a library without the cell fails} -body {
    figure [edited {"ocpla__ant_ao21_2"} {"ocpla__ant_ao22_2"}] 0.05 0.01
} -returnCodes error -result {no cell ocpla__ant_ao21_2}
test no-pin {a cell without X fails} -body {
    figure [edited {(ocpla__ant_ao21_2.*?)pin \("X"\)} {\1pin ("Y")}] 0.05 0.01
} -returnCodes error -result {no pin X on ocpla__ant_ao21_2}
test no-timing {an X without a rising_edge group from CLK fails} -body {
    figure [edited {(ocpla__ant_ao21_2.*?)"rising_edge"} {\1"falling_edge"}] 0.05 0.01
} -returnCodes error -result {no CLK rising_edge timing on ocpla__ant_ao21_2/X}
test no-cell-fall {a rising_edge group without cell_fall fails} -body {
    figure [edited {(ocpla__ant_ao21_2.*?)cell_fall} {\1fall_transition}] 0.05 0.01
} -returnCodes error -result {no cell_fall from CLK on ocpla__ant_ao21_2/X}
test unknown-unit {a time unit other than ps or ns fails} -body {
    figure [edited {"1ns"} {"1us"}] 0.05 0.01
} -returnCodes error -result {time_unit '1us' is not ps or ns}
test missing-file {a missing Liberty fails} -body {
    case none
} -returnCodes error -match glob -result {missing */fall_check_none.lib}

# verdict
test verdict-slower {4.96% slower agrees, 5.04% slower does not} {
    list [fall_check::within 262.4 250 0.05] [fall_check::within 262.6 250 0.05]
} {1 0}
test verdict-faster {4.96% faster agrees, 5.04% faster does not} {
    list [fall_check::within 237.6 250 0.05] [fall_check::within 237.4 250 0.05]
} {1 0}
test verdict-garbled {a figure that is not a number fails} -body {
    fall_check::within {} 250 0.05
} -returnCodes error -result {cannot compare '' with '250'}

# deck
test instance {ports in the order of the .subckt line} {
    fall_check::instance ".subckt ocpla__ant_ao21_2 C CLK G P VGND VNB VPB VPWR X\n.ends\n" ocpla__ant_ao21_2
} {xdut c clk g p 0 0 vpwr vpwr x ocpla__ant_ao21_2}
test instance-missing {a netlist without the cell fails} -body {
    fall_check::instance ".subckt ocpla__inv_4 A VGND VNB VPB VPWR Y\n.ends\n" ocpla__ant_ao21_2
} -returnCodes error -result {no .subckt ocpla__ant_ao21_2}
test deck-point {the deck's CLK ramp and load are those of the point} {
    set text [fall_check::deck cell.spice xdut 0.0531329 0.0121599]
    list [regexp -line {^vclk clk 0 pulse\(0 1.8 1n 0.0885548n 0.0885548n } $text] \
        [regexp -line {^cx x 0 1.21599e-14$} $text]
} {1 1}

cleanupTests
