# Figures of the characteriser against a hand calculation or a second,
# plain simulation, each tight enough to catch a factor of 2 or a swapped edge.
#   inv_4 input capacitance   gate area times Cox, plus the extracted wiring on A
#   ant_gp_2 standing dip     plain pulse deck against the clock-table session
#   ant_gp_2 setup and hold   plain transients 15 ps either side of the Liberty values
#   ant_ao21_2 G to X energy  plain transient of G rising while CLK is high

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char specify.tcl]
source [file join $root char run.tcl]
source [file join $root benches dip.tcl]

namespace eval check {
    variable vdd 1.8
    # Cox of the 1.8 V devices: epsrox 3.9, tox 4.148 nm (models_fet, parameters_fet_tt)
    variable cox_ff_um2 [expr {3.9 * 8.854e-12 / 4.148e-9 * 1e3}]
    variable failures 0
}

# a figure within a share of its reference
proc check::within {value reference share} {
    if {![string is double -strict $value] || ![string is double -strict $reference] || $reference == 0} {
        error "cannot compare '$value' with '$reference'"
    }
    return [expr {abs($value - $reference) <= $share * abs($reference)}]
}

proc check::report {name value reference share unit} {
    variable failures
    set ok [within $value $reference $share]
    puts [format "%-28s %s: %.4g %s against %.4g %s (within %.0f%%)" $name \
        [expr {$ok ? "agrees" : "DIFFERS"}] $value $unit $reference $unit [expr {$share * 100}]]
    if {!$ok} {
        incr failures
    }
}

# gate area on a net and the wiring capacitance to it, from an extracted netlist;
# a capacitor to an output that swings the other way counts twice
proc check::input_estimate {netlist net opposite} {
    variable cox_ff_um2
    set area 0.0
    set wiring 0.0
    set devices 0
    foreach line [split [bench_log::read_log $netlist] \n] {
        if {[regexp -nocase {^X\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+.*\sw=(\S+)\s+l=(\S+)} $line -> gate w l]} {
            if {$gate eq $net} {
                set area [expr {$area + $w * $l}]
                incr devices
            }
        } elseif {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            if {$a eq $net || $b eq $net} {
                set weight [expr {($a eq $opposite || $b eq $opposite) ? 2 : 1}]
                set wiring [expr {$wiring + $weight * $value * 1e15}]
            }
        }
    }
    if {$devices == 0} {
        error "no gate on $net in $netlist"
    }
    return [expr {$area * $cox_ff_um2 + $wiring}]
}

# pin group of a cell in a Liberty file
proc check::liberty_pin_group {library cell pin} {
    set tree [specify::parse [bench_log::read_log $library]]
    foreach group [specify::children [lindex [specify::children $tree group library] 0 3] group cell] {
        if {[lindex $group 2 0] ne $cell} {
            continue
        }
        foreach node [specify::children [lindex $group 3] group pin] {
            if {[lindex $node 2 0] eq $pin} {
                return $node
            }
        }
    }
    error "$library: no pin $cell/$pin"
}

proc check::liberty_pin {library cell pin attribute} {
    return [specify::attribute [lindex [liberty_pin_group $library $cell $pin] 3] $attribute]
}

# {slew value} of a one-dimensional constraint table at an index
proc check::liberty_constraint {library cell pin type group index} {
    foreach timing [specify::children [lindex [liberty_pin_group $library $cell $pin] 3] group timing] {
        if {[specify::attribute [lindex $timing 3] timing_type] eq $type} {
            set table [lindex [specify::children [lindex $timing 3] group $group] 0]
            if {$table eq {}} {
                error "$library: no $group under $type on $cell/$pin"
            }
            set values [lindex [specify::children [lindex $table 3] attribute values] 0 2 0]
            set slews [lindex [specify::children [lindex $table 3] attribute index_1] 0 2 0]
            return [list [lindex [split $slews ,] $index] [lindex [split $values ,] $index]]
        }
    }
    error "$library: no $type $group on $cell/$pin"
}

# run a deck and read its "@res name value" lines with the characteriser's reader
proc check::run_deck {name text expect} {
    set output [dip::simulate [file join build char_check] $name $text]
    if {[catch {char::parse $output $expect} found]} {
        error "$name: $found"
    }
    return $found
}

proc check::deck_head {title {cell ocpla__ant_gp_2} {ports "a a_n b b_n clk g_n p_n 0 0 vpwr vpwr"}} {
    return "* $title\n[dip::models tt 25].include \"[file normalize build/extracted/$cell.spice]\"\nvpwr vpwr 0 1.8\nxdut $ports $cell\n"
}

# G_N held high through a second evaluate with A = 0 and B = 1, the last
# state of the clock-table sequence, at 0.5 fF where the dip is deepest
proc check::dip {} {
    variable vdd
    set ramp [expr {0.0531329 / 0.6}]
    set text [deck_head "ant_gp_2 standing dip, plain pulse"]
    append text "va a 0 0\nva_n a_n 0 1.8\nvb b 0 1.8\nvb_n b_n 0 0\n"
    append text "vclk clk 0 pulse(0 1.8 1n ${ramp}n ${ramp}n 2n 4n)\n"
    append text "cg g_n 0 0.5f\ncp p_n 0 0.5f\n"
    append text ".control\ntran 1p 9n\nmeas tran low min v(g_n) from=5n to=7n\necho \"@res low \$&low\"\necho @end\n.endc\n.end\n"
    set low [dict get [run_deck dip $text low] low]
    set table [bench_log::read_log build/char/tt_025C_1v80/ocpla__ant_gp_2/clock_table/log.txt]
    if {![regexp -line {^@res low_g_n/2/0 (\S+)$} $table -> session]} {
        error "no low_g_n/2/0 in the clock-table session"
    }
    report "ant_gp_2 G_N dip" [expr {100 * ($vdd - $low) / $vdd}] [expr {100 * ($vdd - $session) / $vdd}] 0.1 %
}

# P_N at the end of a cycle in which a rail pair falls (its complement rises)
# with its half point at $when ns from the CLK rise's half point; the other
# pair stays at $fixed.  CLK rises at 0.2 ns (P_N passes first) and at 2 ns.
proc check::pair_case {name rail fixed when ramp} {
    set middle [expr {2.0 + $ramp / 2 + $when}]
    set start [expr {$middle - $ramp / 2}]
    set end [expr {$start + $ramp}]
    set text [deck_head "ant_gp_2 $name"]
    foreach {pin complement} {a a_n b b_n} {
        if {$pin eq $rail} {
            append text "v$pin $pin 0 pwl(0 1.8 ${start}n 1.8 ${end}n 0)
"
            append text "v$complement $complement 0 pwl(0 0 ${start}n 0 ${end}n 1.8)
"
        } else {
            append text "v$pin $pin 0 [expr {$fixed * 1.8}]
v$complement $complement 0 [expr {(1 - $fixed) * 1.8}]
"
        }
    }
    append text "vclk clk 0 pwl(0 0 0.2n 0 [expr {0.2 + $ramp}]n 1.8 1n 1.8 [expr {1 + $ramp}]n 0 2n 0 [expr {2 + $ramp}]n 1.8 3.5n 1.8 [expr {3.5 + $ramp}]n 0)
"
    append text "cg g_n 0 0.5f\ncp p_n 0 0.5f\n"
    append text ".control\ntran 1p 4.5n\nmeas tran level find v(p_n) at=4.4n\necho \"@res p_n \$&level\"\necho @end\n.endc\n.end\n"
    return [dict get [run_deck [string map {" " _} $name] $text p_n] p_n]
}

# A passing pair falls 15 ps either side of its Liberty limit (slew index 1,
# 0.5 fF as in the searches); P_N must end low on the safe side only for the
# setup of A falling (B = 1), and high on the safe side only for the hold of
# B falling (A = 1)
proc check::limits {} {
    variable vdd
    variable failures
    foreach {label type rail fixed safe} {
        "setup A fall" setup_rising a 1 low
        "hold B fall" hold_rising b 1 high
    } {
        set pin [string toupper $rail]
        lassign [liberty_constraint lib/ocpla__tt_025C_1v80.lib ocpla__ant_gp_2 $pin $type fall_constraint 1] slew limit
        set ramp [expr {$slew / 0.6}]
        if {$type eq "setup_rising"} {
            set sooner [pair_case "$label safe" $rail $fixed [expr {-$limit - 0.015}] $ramp]
            set later [pair_case "$label unsafe" $rail $fixed [expr {-$limit + 0.015}] $ramp]
            set safe_level $sooner
            set unsafe_level $later
        } else {
            set later [pair_case "$label safe" $rail $fixed [expr {$limit + 0.015}] $ramp]
            set sooner [pair_case "$label unsafe" $rail $fixed [expr {$limit - 0.015}] $ramp]
            set safe_level $later
            set unsafe_level $sooner
        }
        if {$safe eq "low"} {
            set ok [expr {$safe_level < 0.1 * $vdd && $unsafe_level > 0.1 * $vdd}]
        } else {
            set ok [expr {$safe_level > 0.9 * $vdd && $unsafe_level < 0.9 * $vdd}]
        }
        puts [format "%-28s %s: P_N ends at %.3f V 15 ps on the safe side of %.1f ps, %.3f V 15 ps on the other" \
            "ant_gp_2 $label" [expr {$ok ? "agrees" : "DIFFERS"}] $safe_level [expr {$limit * 1000}] $unsafe_level]
        if {!$ok} {
            incr failures
        }
    }
}

# Energy of G rising while CLK is high, P = C = 0, at the specify point
# (53 ps, 12.2 fF), less the load's CV2, against rise_power from G
proc check::data_energy {} {
    variable vdd
    set slew 0.0531329
    set load 12.1599
    set ramp [expr {$slew / 0.6}]
    set text [deck_head "ant_ao21_2 G to X energy" ocpla__ant_ao21_2 "c clk g p 0 0 vpwr vpwr x"]
    append text "vc c 0 0\nvp p 0 0\nvg g 0 pwl(0 0 1.5n 0 [expr {1.5 + $ramp}]n 1.8)\n"
    append text "vclk clk 0 pwl(0 0 0.2n 0 [expr {0.2 + $ramp}]n 1.8)\ncx x 0 ${load}f\n"
    append text ".control\ntran 1p 3.5n\nmeas tran q integ i(vpwr) from=1.5n to=3.5n\n"
    append text "meas tran before find v(x) at=1.5n\nmeas tran after find v(x) at=3.5n\n"
    append text "let energy = -1.8 * q\necho \"@res energy \$&energy\"\necho \"@res before \$&before\"\necho \"@res after \$&after\"\necho @end\n.endc\n.end\n"
    set found [run_deck data_energy $text {energy before after}]
    if {[dict get $found before] > 0.1 * $vdd || [dict get $found after] < 0.9 * $vdd} {
        error "ant_ao21_2 G to X: X does not rise in the plain deck"
    }
    set plain [expr {[dict get $found energy] * 1e15 - $load * $vdd * $vdd}]
    set stated [expr {[liberty_energy lib/ocpla__tt_025C_1v80.lib ocpla__ant_ao21_2 X G rise_power] * 1e3}]
    report "ant_ao21_2 G to X energy" $stated $plain 0.1 fJ
}

# internal energy of an output from one related pin, at the specify point
proc check::liberty_energy {library cell pin related group} {
    foreach power [specify::children [lindex [liberty_pin_group $library $cell $pin] 3] group internal_power] {
        if {[specify::attribute [lindex $power 3] related_pin] eq $related} {
            set table [specify::children [lindex $power 3] group $group]
            if {[llength $table] == 1} {
                return [specify::table_value [lindex $table 0]]
            }
        }
    }
    error "$library: no $group from $related on $cell/$pin"
}

proc check::main {} {
    variable failures
    set estimate [input_estimate build/extracted/ocpla__inv_4.spice A Y]
    report "inv_4 A capacitance" [expr {[liberty_pin lib/ocpla__tt_025C_1v80.lib ocpla__inv_4 A capacitance] * 1e3}] $estimate 0.25 fF
    dip
    limits
    data_energy
    if {$failures > 0} {
        error "$failures figures differ from their check"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {check::main} message]} {
        puts stderr "char check: $message"
        exit 1
    }
}
