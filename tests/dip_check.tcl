# ant_ao21_2 held-high dip: a plain two-cycle deck against the dip bench,
# close enough to catch a factor of 2

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dip.tcl]
source [file join $root benches dip_deck.tcl]

namespace eval dip_check {
    variable vdd 1.8
    variable corner tt_025C_1v80
    variable share 0.2
}

# C and P high, G low, in two evaluates in a row
proc dip_check::plain {} {
    variable vdd
    set netlist [file normalize build/extracted/ocpla__ant_ao21_2.spice]
    if {![file exists $netlist]} {
        error "missing $netlist"
    }
    set text "* ant_ao21_2 held-high dip, plain deck\n"
    append text [dip::models tt 25]
    append text ".include \"$netlist\"\n"
    append text "vpwr vpwr 0 $vdd\nxdut c clk g p 0 0 vpwr vpwr x ocpla__ant_ao21_2\n"
    append text "vc c 0 $vdd\nvg g 0 0\nvp p 0 $vdd\n"
    # CLK at dip_clk_slew_ps (10 ps) from 20% to 80%, as in the bench
    set ramp [expr {10.0 / 0.6}]
    append text [format "vclk clk 0 pulse(0 %s %.4fp %.4fp %.4fp %.4fp 1n)\n" \
        $vdd [expr {500 - $ramp / 2}] $ramp $ramp [expr {500 - $ramp}]]
    append text "cx x 0 0.5f\n"
    append text ".control\nset num_threads=1\ntran 1p 2.25n\n"
    append text "meas tran first find v(x) at=0.95n\n"
    append text "meas tran low min v(x) from=1.475n to=2.025n\n"
    append text "echo \"@res first \$&first\"\necho \"@res low \$&low\"\n.endc\n.end\n"

    set output [dip::simulate [file join build dip_check] ant_ao21_2_plain $text]
    foreach name {first low} {
        if {![regexp -line "^@res $name (\\S+)\$" $output -> $name]} {
            error "plain deck: no $name in the ngspice output"
        }
        bench_log::number [set $name] "plain deck $name"
    }
    if {$first < 0.9 * $vdd} {
        error "plain deck: X is not high after the first evaluate ($first V)"
    }
    return $low
}

# lowest X of the bench's cycle in which C G P = 101 follows itself
proc dip_check::bench {} {
    variable corner
    set states [dip_deck::sequence 8]
    set cycle [lsearch -exact [lmap before [lrange $states 1 end-1] after [lrange $states 2 end] {
        expr {$before == 5 && $after == 5}
    }] 1]
    if {$cycle < 0} {
        error "no cycle of the sequence holds C G P = 101 twice"
    }
    incr cycle 2

    # signoff sim exits 1 when the row is missed, which is not our failure
    catch {exec signoff sim signoff/ocpla.toml ant_ao21_2_dip --corner $corner 2>@1} output
    if {![regexp "ant_ao21_2_dip $corner: \[^\n\]*dip_pct=" $output] || ![regexp {runs in (\S+)} $output -> runs]} {
        error "signoff sim gave no dip_pct: [string range $output end-400 end]"
    }
    lassign [dip::parse [bench_log::read_log [file join $runs ant_ao21_2_dip $corner run.log]]] vdd lows
    if {![dict exists $lows low_x_$cycle]} {
        error "the bench measured no low_x_$cycle"
    }
    return [list $vdd [dict get $lows low_x_$cycle] $cycle]
}

proc dip_check::main {} {
    variable vdd
    variable share
    lassign [bench] bench_vdd bench_low cycle
    if {abs($bench_vdd - $vdd) > 1e-6} {
        error "the bench ran at $bench_vdd V, the plain deck at $vdd V"
    }
    set plain_low [plain]
    set bench_dip [expr {100 * ($vdd - $bench_low) / $vdd}]
    set plain_dip [expr {100 * ($vdd - $plain_low) / $vdd}]
    set ok [expr {abs($plain_dip - $bench_dip) <= $share * abs($bench_dip)}]
    puts [format "ant_ao21_2 X held high, C G P = 101: bench %.4g V (%.3f %%, cycle %d), plain %.4g V (%.3f %%)" \
        $bench_low $bench_dip $cycle $plain_low $plain_dip]
    puts [format "dip %s within %.0f%%" [expr {$ok ? "agrees" : "DIFFERS"}] [expr {$share * 100}]]
    if {!$ok} {
        error "the plain deck's dip differs from the bench's"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {dip_check::main} message]} {
        puts stderr "dip check: $message"
        exit 1
    }
}
