# Margin benches against a second calculation: the held-low drift of
# ant_ao21_2 at ss against leakage current times phase over capacitance, the
# glitch tolerance of ant_gp_2 at tt against plain transients one search
# step either side, and the fmax of ant_xor2_2 at tt against plain
# transients at 0.95 and 1.05 times it

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dip.tcl]
source [file join $root benches margin.tcl]
source [file join $root benches margin_deck.tcl]

namespace eval margin_check {
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25 rated_mhz 1000}
        ss_100C_1v60 {process ss vdd 1.6 temp 100 rated_mhz 500}
    }
    variable low_phase_ns 100.0
    variable load_ff 10.0
    variable glitch_ps 100.0
    variable ramp_ps 50.0
    # hand drift over bench drift
    variable drift_ratio {0.7 1.43}
}

proc margin_check::corner {corner key} {
    variable corners
    return [dict get $corners $corner $key]
}

# run.log of a bench through signoff sim
proc margin_check::bench {bench corner} {
    catch {exec signoff sim signoff/ocpla.toml $bench --corner $corner 2>@1} output
    if {![regexp "$bench $corner: \[^\n\]*vdd=" $output] || ![regexp {runs in (\S+)} $output -> runs]} {
        error "signoff sim gave no run of $bench: [string range $output end-400 end]"
    }
    return [bench_log::read_log [file join $runs $bench $corner run.log]]
}

proc margin_check::netlist {cell} {
    set path [file normalize build/extracted/ocpla__$cell.spice]
    if {![file exists $path]} {
        error "missing $path"
    }
    return $path
}

# ngspice on a plain deck with the full model library; the @ lines it echoes
proc margin_check::run {name corner cell body} {
    set text "* $cell margin check $name, plain deck\n"
    append text [dip::models [corner $corner process] [corner $corner temp]]
    append text ".include \"[netlist $cell]\"\n"
    append text "vpwr vpwr 0 [corner $corner vdd]\n$body.end\n"
    set output [dip::simulate [file join build margin_check] $name $text]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^@(\w+) (\S+)$} $line -> key value]} {
            dict set result $key [bench_log::number $value "$name $key"]
        }
    }
    return $result
}

# ---------------------------------------------------------------- hold

# capacitance on a net in the extracted netlist, in farads
proc margin_check::wiring {cell net} {
    set f [open [netlist $cell]]
    set text [read $f]
    close $f
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> one two value] && $net in [list $one $two]} {
            set total [expr {$total + [bench_log::number $value "capacitor on $net"]}]
            incr found
        }
    }
    if {!$found} {
        error "no capacitor on $net in the extracted ocpla__$cell"
    }
    return $total
}

# Leakage into the output held at level by a source, the clock low and
# the inputs at the state: from an operating point, and averaged over a
# plain transient of one rated evaluate and the long low phase, in which
# N4 passes part of it on to J, which the CLK fall leaves below ground
proc margin_check::leakage {cell corner state output level} {
    variable low_phase_ns
    variable ramp_ps
    variable load_ff
    set vdd [corner $corner vdd]
    set period [expr {1e3 / [corner $corner rated_mhz]}]
    set ramp [expr {$ramp_ps * 1e-3}]
    set sources ""
    foreach input [dict get $dip_deck::cells $cell inputs] value [split $state ""] {
        append sources "v[string tolower $input] [string tolower $input] 0 [expr {$value * $vdd}]\n"
    }
    append sources "v$output $output 0 $level\n[dip_deck::instance $cell ${load_ff}f]"

    set body "vclk clk 0 0\n$sources.control\nset num_threads=1\nop\n"
    append body "let current = i(v$output)\necho \"@current \$&current\"\n.endc\n"
    set still [dict get [run hold_leak_op $corner $cell $body] current]

    set fall [expr {$period + $low_phase_ns}]
    set points [list 0 0 [expr {$period / 2 - $ramp / 2}] 0 [expr {$period / 2 + $ramp / 2}] $vdd \
        [expr {$period - $ramp / 2}] $vdd [expr {$period + $ramp / 2}] 0]
    set body "vclk clk 0 pwl([join [lmap {t v} $points {format "%.4fn %s" $t $v}] " "])\n$sources"
    append body ".control\nset num_threads=1\ntran 10p [expr {$fall - $ramp / 2}]n 0 50p\n"
    append body "meas tran current avg i(v$output) from=[expr {1.5 * $period - $ramp / 2}]n to=[expr {$fall - $ramp / 2}]n\n"
    append body "echo \"@current \$&current\"\n.endc\n"
    set moving [dict get [run hold_leak_tran $corner $cell $body] current]
    return [list $still $moving]
}

proc margin_check::hold {} {
    variable low_phase_ns
    variable load_ff
    variable drift_ratio
    set cell ant_ao21_2
    set corner ss_100C_1v60
    set vdd [corner $corner vdd]
    lassign [dict get [margin::hold [bench ${cell}_hold $corner]] low] percent output state from to
    lassign [leakage $cell $corner $state $output [expr {($from + $to) / 2}]] still moving

    set phase [expr {($low_phase_ns - 1e3 / [corner $corner rated_mhz] / 2) * 1e-9}]
    set capacitance [expr {$load_ff * 1e-15 + [wiring $cell [string toupper $output]]}]
    set signed [expr {100.0 * ($to - $from) / $vdd}]
    foreach {name current} [list operating $still transient $moving] {
        set hand($name) [expr {100.0 * $current * $phase / $capacitance / $vdd}]
        puts [format "hold: %s leakage %.3g A x %.1f ns / %.2f fF = %.4f%% of the supply, %.2f times the bench" \
            $name $current [expr {$phase * 1e9}] [expr {$capacitance * 1e15}] $hand($name) [expr {$hand($name) / $signed}]]
    }
    puts [format "hold: bench %s %s in state %s at %s moves %.4f%%, from %.4g V to %.4g V" \
        $cell $output $state $corner $signed $from $to]
    set ratio [expr {$hand(transient) / $signed}]
    lassign $drift_ratio least most
    if {$ratio < $least || $ratio > $most} {
        error "the hand drift from the transient's leakage is [format %.2f $ratio] times the bench's, not within $least to $most"
    }
}

# ---------------------------------------------------------------- glitch

# Plain deck: one clean evaluate of the state, then an evaluate with the
# glitch of height fraction in its middle; the output's extreme from the
# glitch's start to the end of the CLK fall
proc margin_check::glitch_plain {name cell corner state pin fraction} {
    variable glitch_ps
    variable ramp_ps
    variable load_ff
    set vdd [corner $corner vdd]
    set period [expr {1e3 / [corner $corner rated_mhz]}]
    set ramp [expr {$ramp_ps * 1e-3}]
    set width [expr {$glitch_ps * 1e-3}]
    set pins [margin_deck::pins $cell]
    set inputs [dict get $dip_deck::cells $cell inputs]
    set values [split $state ""]
    set outputs [dict keys [dict get $dip_deck::cells $cell outputs]]

    set body "vclk clk 0 pulse(0 $vdd [expr {$period / 2 - $ramp / 2}]n ${ramp}n ${ramp}n [expr {$period / 2 - $ramp}]n ${period}n)\n"
    set start [expr {1.75 * $period - $width / 2 - $ramp / 2}]
    foreach entry $pins {
        lassign $entry name input complement
        set level [expr {[lindex $values [lsearch -exact $inputs $input]] ^ $complement}]
        set base [expr {$level * $vdd}]
        if {$name eq $pin} {
            set top [expr {$level ? $vdd * (1 - $fraction) : $vdd * $fraction}]
            set points [list 0 $base $start $base [expr {$start + $ramp}] $top \
                [expr {$start + $width}] $top [expr {$start + $width + $ramp}] $base]
            append body "v[string tolower $name] [string tolower $name] 0 pwl([join [lmap {t v} $points {format "%.4fn %.5f" $t $v}] " "])\n"
        } else {
            append body "v[string tolower $name] [string tolower $name] 0 $base\n"
        }
    }
    append body [dip_deck::instance $cell ${load_ff}f]
    append body ".control\nset num_threads=1\ntran 1p [expr {2.25 * $period}]n 0 5p\n"
    set end [expr {2 * $period + $ramp / 2}]
    foreach output $outputs {
        set net [string tolower $output]
        set kind [expr {[margin_deck::level $cell $output [scan $state %b]] ? "min" : "max"}]
        append body "meas tran $net $kind v($net) from=${start}n to=${end}n\necho \"@$net \$&$net\"\n"
    }
    append body ".endc\n"
    set result [run $name $corner $cell $body]
    set held 1
    foreach output $outputs {
        set net [string tolower $output]
        if {![dict exists $result $net]} {
            error "$name: no extreme of $net"
        }
        set extreme [dict get $result $net]
        if {[margin_deck::level $cell $output [scan $state %b]]} {
            set held [expr {$held && $extreme > 0.9 * $vdd}]
        } else {
            set held [expr {$held && $extreme < 0.1 * $vdd}]
        }
    }
    return [list $held $result]
}

proc margin_check::glitch {} {
    variable glitch_ps
    set cell ant_gp_2
    set corner tt_025C_1v80
    lassign [margin::glitch [bench ${cell}_glitch $corner]] percent full state pin sense
    set step [expr {100.0 / (1 << $margin_deck::steps)}]
    set failed 0
    foreach {name offset want} [list glitch_below -1 1 glitch_above 1 0] {
        set fraction [expr {($percent + $offset * $step) / 100.0}]
        lassign [glitch_plain $name $cell $corner $state $pin $fraction] held result
        puts [format "glitch: %s %s %s in state %s at %.3f%% of the supply: %s (%s)" $cell $pin \
            [expr {$sense eq "rise" ? "rising" : "falling"}] $state [expr {100 * $fraction}] \
            [expr {$held ? "holds" : "fails"}] [join [lmap {net value} $result {format "%s %.4g V" $net $value}] ", "]]
        if {$held != $want} {
            set failed 1
        }
    }
    puts [format "glitch: bench tolerance_pct = %.3f, search step %.3f%%" $percent $step]
    if {$failed} {
        error "the plain decks disagree with the bench's glitch tolerance"
    }
}

# ---------------------------------------------------------------- fmax

# Plain deck of the fmax walk at a clock of mhz; the samples that fail
proc margin_check::fmax_plain {name cell corner mhz} {
    variable ramp_ps
    variable load_ff
    set vdd [corner $corner vdd]
    set period [expr {1e3 / $mhz}]
    set ramp [expr {$ramp_ps * 1e-3}]
    set states [margin_deck::fmax_walk $cell]
    set outputs [dict keys [dict get $dip_deck::cells $cell outputs]]

    set body "vclk clk 0 pulse(0 $vdd [expr {$period / 2 - $ramp / 2}]n ${ramp}n ${ramp}n [expr {$period / 2 - $ramp}]n ${period}n)\n"
    foreach entry [margin_deck::pins $cell] {
        set points {}
        set previous {}
        foreach state $states cycle [lsearch -all $states *] {
            set level [expr {[margin_deck::pin_level $cell $entry $state] * $vdd}]
            if {$previous eq {}} {
                lappend points 0 $level
            } elseif {$level != $previous} {
                set middle [expr {($cycle + 0.25) * $period}]
                lappend points [expr {$middle - $ramp / 2}] $previous [expr {$middle + $ramp / 2}] $level
            }
            set previous $level
        }
        set net [string tolower [lindex $entry 0]]
        append body "v$net $net 0 pwl([join [lmap {t v} $points {format "%.5fn %.4f" $t $v}] " "])\n"
    }
    append body [dip_deck::instance $cell ${load_ff}f]
    append body ".control\nset num_threads=1\ntran 1p [expr {([llength $states] + 0.5) * $period}]n 0 5p\n"
    foreach cycle [lrange [lsearch -all $states *] 1 end] {
        foreach output $outputs {
            set net [string tolower $output]
            set evaluate [expr {($cycle + 1) * $period - $ramp / 2}]
            foreach {at time} [list s $evaluate h [expr {$evaluate + $period / 2}]] {
                append body "meas tran ${at}_${net}_$cycle find v($net) at=[format %.5f $time]n\n"
                append body "echo \"@${at}_${net}_$cycle \$&${at}_${net}_$cycle\"\n"
            }
        }
    }
    append body ".endc\n"
    set result [run $name $corner $cell $body]
    set fails {}
    foreach cycle [lrange [lsearch -all $states *] 1 end] {
        set state [lindex $states $cycle]
        foreach output $outputs {
            set net [string tolower $output]
            set level [margin_deck::level $cell $output $state]
            foreach at {s h} {
                set key ${at}_${net}_$cycle
                if {![dict exists $result $key]} {
                    error "$name: no sample $key"
                }
                set value [dict get $result $key]
                if {$level ? $value <= 0.9 * $vdd : $value >= 0.1 * $vdd} {
                    lappend fails [format "%s %s of cycle %d (%s) at %.3g V" $output \
                        [expr {$at eq "s" ? "end of evaluate" : "end of hold"}] $cycle \
                        [margin_deck::label $cell $state] $value]
                }
            }
        }
    }
    return $fails
}

proc margin_check::fmax {} {
    set cell ant_xor2_2
    set corner tt_025C_1v80
    lassign [margin::fmax [bench ${cell}_fmax $corner]] mhz bound
    set failed 0
    foreach {name scale want} {fmax_slow 0.95 0 fmax_fast 1.05 1} {
        set fails [fmax_plain $name $cell $corner [expr {$mhz * $scale}]]
        puts [format "fmax: %s at %.1f MHz (%.2f x fmax): %s" $cell [expr {$mhz * $scale}] $scale \
            [expr {[llength $fails] ? "fails, [llength $fails] samples, first [lindex $fails 0]" : "passes"}]]
        if {([llength $fails] > 0) != $want} {
            set failed 1
        }
    }
    puts [format "fmax: bench fmax_mhz = %.2f" $mhz]
    if {$failed} {
        error "the plain decks disagree with the bench's fmax"
    }
}

proc margin_check::main {} {
    set failed {}
    foreach part {hold glitch fmax} {
        if {[catch {$part} message]} {
            puts "$part: $message"
            lappend failed $part
        }
    }
    if {[llength $failed]} {
        error "failed: [join $failed ", "]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {margin_check::main} message]} {
        puts stderr "margin check: $message"
        exit 1
    }
}
