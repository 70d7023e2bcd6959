# ant_or4_2 charge sharing at tt: the fall of node A as input D rises onto
# a low foot, from the capacitive divider of A and F, against plain decks of
# the extracted cell, close enough to catch a factor of 2.  A floats (P1's
# gate on VPWR in a copy of the netlist) and X is held at 0 V, because with
# P1 on the dip is a race that no divider predicts.  The bench's own
# condition is run too, and its dip must lie between 0 and the divider's.
# The bench's quiet cycle, which sets its figure, is run again as a plain
# deck and must agree within 10%.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dip.tcl]
source [file join $root benches share.tcl]

namespace eval share_check {
    variable cell ocpla__ant_or4_2
    variable vdd 1.8
    variable period 1.0
    variable load_ff 10.0
    # 10 ps from 20% to 80%, as dip_clk_slew_ps, in ns
    variable ramp [expr {0.010 / 0.6}]
    # hand dip over plain dip with A floating
    variable band {0.8 1.25}
    # bench's quiet-cycle rise against the plain deck's
    variable quiet_share 0.1
    variable folder build/share_check
}

proc share_check::netlist {} {
    variable cell
    set path [file normalize build/extracted/$cell.spice]
    if {![file exists $path]} {
        error "missing $path"
    }
    return $path
}

proc share_check::contents {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Wiring on a node from the Cw lines, as {to_ground to_other}, the second
# being the part to other, which cancels in the divider
proc share_check::wiring {node other} {
    set ground 0.0
    set between 0.0
    set found 0
    foreach line [split [contents [netlist]] \n] {
        if {![regexp {^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> one two value]} {
            continue
        }
        if {$node ni [list $one $two]} {
            continue
        }
        set value [bench_log::number $value "Cw on $node"]
        if {$other in [list $one $two]} {
            set between [expr {$between + $value}]
        } else {
            set ground [expr {$ground + $value}]
        }
        incr found
    }
    if {!$found} {
        error "no Cw line on $node in [netlist]"
    }
    return [list $ground $between]
}

# The cell with P1's gate on VPWR, so that node A floats while CLK is low.
# P1 keeps its overlap and junction, which is all it gives A when off.
proc share_check::floating {} {
    variable folder
    variable cell
    set lines {}
    set found 0
    foreach line [split [contents [netlist]] \n] {
        if {[regexp {^(X\S+)\s+(\S+)\s+CLK\s+(\S+)\s+VPB\s+(sky130_fd_pr__pfet_01v8\s.*)$} $line -> name drain source rest]
                && [lsort [list $drain $source]] eq {VPWR xs_a}} {
            set line "$name $drain VPWR $source VPB $rest"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "$found pfets from VPWR to xs_a gated by CLK in [netlist], 1 expected"
    }
    file mkdir $folder
    set path [file normalize [file join $folder ${cell}_floating.spice]]
    set f [open $path w]
    puts -nonewline $f [join $lines \n]
    close $f
    return $path
}

# ngspice on a plain deck at tt; the @ values it echoes
proc share_check::run {name netlist body} {
    variable folder
    variable vdd
    set text "* ant_or4_2 share check $name, plain deck\n"
    append text [dip::models tt 25]
    append text ".include \"$netlist\"\nvpwr vpwr 0 $vdd\n$body"
    set output [dip::simulate $folder $name $text]
    bench_log::errors $output
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^@(\w+) (\S+)$} $line -> key value]} {
            dict set result $key [bench_log::number $value "$name $key"]
        }
    }
    return $result
}

proc share_check::echo {names} {
    return [join [lmap name $names {format "echo \"@%s \$&%s\"" $name $name}] \n]
}

proc share_check::want {result name keys} {
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "$name: no $key in the ngspice output"
        }
    }
    return [lmap key $keys {dict get $result $key}]
}

# A floating from Vdd, F left low by a foot that turns off as CLK falls at
# 0.5 ns, X held at 0 V, D rising at 1 ns; A and F before D rises and 5 ns
# after
proc share_check::plain_floating {netlist} {
    variable vdd
    variable ramp
    set body ".ic v(xdut.xs_a)=$vdd\n"
    append body [format "vclk clk 0 pwl(0 %s %.5fn %s %.5fn 0)\n" $vdd [expr {0.5 - $ramp / 2}] $vdd [expr {0.5 + $ramp / 2}]]
    append body [format "vd d 0 pwl(0 0 %.5fn 0 %.5fn %s)\n" [expr {1.0 - $ramp / 2}] [expr {1.0 + $ramp / 2}] $vdd]
    append body "vx x 0 0\nxdut 0 0 0 clk d 0 0 vpwr vpwr x ocpla__ant_or4_2\n"
    append body ".control\nset num_threads=1\ntran 1p 6n\n"
    set from [format %.5fn [expr {1.0 - $ramp / 2 - 0.002}]]
    append body "meas tran a0 find v(xdut.xs_a) at=$from\nmeas tran f0 find v(xdut.xs_f) at=$from\n"
    append body "meas tran a1 find v(xdut.xs_a) at=6n\nmeas tran f1 find v(xdut.xs_f) at=6n\n"
    append body "[echo {a0 f0 a1 f1}]\n.endc\n.end\n"
    return [want [run floating $netlist $body] floating {a0 f0 a1 f1}]
}

# Charge into A and F together, from sources on both, as one node moves
# and the others hold: A from a0 to level with D low, then F from f0 to
# level, then D from 0 to vdd with A and F at level.  The A-F coupling
# cancels in the sum.  As {C_A C_F Q_D}, capacitances in farads and the
# charge D's rise pushes into the pair in coulombs.
proc share_check::capacitance {netlist a0 f0 level} {
    variable vdd
    set body "vclk clk 0 0\nvx x 0 0\n"
    append body "vna xdut.xs_a 0 pwl(0 $a0 1n $a0 2n $level)\n"
    append body "vnf xdut.xs_f 0 pwl(0 $f0 3n $f0 4n $level)\n"
    append body "vd d 0 pwl(0 0 5n 0 6n $vdd)\n"
    append body "xdut 0 0 0 clk d 0 0 vpwr vpwr x ocpla__ant_or4_2\n"
    append body ".control\nset num_threads=1\ntran 1p 7n 0 10p\n"
    append body "let pair = -(i(vna) + i(vnf))\n"
    append body "meas tran qa integ pair from=0.5n to=2.5n\n"
    append body "meas tran qf integ pair from=2.5n to=4.5n\n"
    append body "meas tran qd integ pair from=4.5n to=6.5n\n"
    append body "[echo {qa qf qd}]\n.endc\n.end\n"
    lassign [want [run capacitance $netlist $body] capacitance {qa qf qd}] qa qf qd
    return [list [expr {$qa / ($level - $a0)}] [expr {$qf / ($level - $f0)}] [expr {-$qd}]]
}

# Level of the pair once A and F have shared, from charge conservation
proc share_check::divider {ca cf qd a0 f0} {
    return [expr {($ca * $a0 + $cf * $f0 + $qd) / ($ca + $cf)}]
}

# The bench's conditions with the drawn P1: a lead-in evaluate with every
# input low, then D raised and dropped in the first slot of the low phase;
# A before D rises and its lowest point in that low phase
proc share_check::plain_bench {netlist} {
    variable vdd
    variable period
    variable ramp
    variable load_ff
    set rise [expr {$period + $period / 18}]
    set fall [expr {$period + 2 * $period / 18}]
    set body [format "vclk clk 0 pulse(0 %s %.5fn %.5fn %.5fn %.5fn %sn)\n" \
        $vdd [expr {$period / 2 - $ramp / 2}] $ramp $ramp [expr {$period / 2 - $ramp}] $period]
    append body [format "vd d 0 pwl(0 0 %.5fn 0 %.5fn %s %.5fn %s %.5fn 0)\n" \
        [expr {$rise - $ramp / 2}] [expr {$rise + $ramp / 2}] $vdd [expr {$fall - $ramp / 2}] $vdd [expr {$fall + $ramp / 2}]]
    append body "xdut 0 0 0 clk d 0 0 vpwr vpwr x ocpla__ant_or4_2\ncx x 0 ${load_ff}f\n"
    append body ".control\nset num_threads=1\ntran 1p [expr {2 * $period}]n\n"
    append body [format "meas tran before find v(xdut.xs_a) at=%.5fn\n" [expr {$rise - $ramp / 2 - 0.002}]]
    append body [format "meas tran low min v(xdut.xs_a) from=%sn to=%sn\n" $period [expr {1.5 * $period}]]
    append body "[echo {before low}]\n.endc\n.end\n"
    return [want [run bench $netlist $body] bench {before low}]
}

# The bench's quiet cycle in a plain deck: a lead-in evaluate with every
# input low, then one cycle with none moving; X at the start of the CLK
# fall and its highest point until the next fall, in percent of the supply
proc share_check::plain_quiet {netlist} {
    variable vdd
    variable period
    variable ramp
    variable load_ff
    set body [format "vclk clk 0 pulse(0 %s %.5fn %.5fn %.5fn %.5fn %sn)\n" \
        $vdd [expr {$period / 2 - $ramp / 2}] $ramp $ramp [expr {$period / 2 - $ramp}] $period]
    append body "xdut 0 0 0 clk 0 0 0 vpwr vpwr x ocpla__ant_or4_2\ncx x 0 ${load_ff}f\n"
    append body ".control\nset num_threads=1\ntran 1p [expr {2 * $period + 0.1}]n\n"
    set from [format %.5fn [expr {$period - $ramp / 2}]]
    set to [format %.5fn [expr {2 * $period - $ramp / 2}]]
    append body "meas tran start find v(x) at=$from\nmeas tran top max v(x) from=$from to=$to\n"
    append body "[echo {start top}]\n.endc\n.end\n"
    lassign [want [run quiet $netlist $body] quiet {start top}] start top
    return [expr {100.0 * ($top - $start) / $vdd}]
}

# the bench at tt through signoff, as {quiet worst order}
proc share_check::bench {} {
    variable vdd
    set corner tt_025C_1v80
    # signoff sim exits 1 when the row is missed, which is not our failure
    catch {exec signoff sim signoff/ocpla.toml ant_or4_2_share --corner $corner 2>@1} output
    if {![regexp "ant_or4_2_share $corner: vdd=" $output] || ![regexp {runs in (\S+)} $output -> runs]} {
        error "signoff sim gave no run of the bench: [string range $output end-400 end]"
    }
    lassign [share::parse [bench_log::read_log [file join $runs ant_or4_2_share $corner run.log]]] supply cycles
    if {abs($supply - $vdd) > 1e-6} {
        error "the bench ran at $supply V, the plain decks at $vdd V"
    }
    return [list [share::rise $supply [dict get $cycles quiet]] {*}[share::worst $supply $cycles]]
}

# the bench's quiet-cycle rise within quiet_share of the plain deck's
proc share_check::agree {plain bench} {
    variable quiet_share
    foreach value [list $plain $bench] {
        bench_log::number $value "quiet-cycle rise"
    }
    if {$plain <= 0 || abs($bench - $plain) > $quiet_share * $plain} {
        error [format "the bench's quiet cycle (%.3f%%) is not within %.0f%% of the plain deck's (%.3f%%)" \
            $bench [expr {100 * $quiet_share}] $plain]
    }
}

proc share_check::main {} {
    variable vdd
    variable band
    set drawn [netlist]
    lassign [wiring xs_a xs_f] wire_a between
    lassign [wiring xs_f xs_a] wire_f -
    set netlist [floating]

    lassign [plain_floating $netlist] a0 f0 a1 f1
    if {$a0 < 0.8 * $vdd || abs($f0) > 0.2 * $vdd} {
        error "floating deck: A at $a0 V and F at $f0 V before D rises, not precharged and low"
    }

    # capacitances at the shared level, found again once from the first guess
    set level [divider $wire_a $wire_f 0.0 $a0 $f0]
    foreach pass {1 2} {
        lassign [capacitance $netlist $a0 $f0 $level] ca cf qd
        if {$ca <= $wire_a || $cf <= $wire_f} {
            error [format "C_A %.3g F and C_F %.3g F are not above their wiring, %.3g F and %.3g F" $ca $cf $wire_a $wire_f]
        }
        set level [divider $ca $cf $qd $a0 $f0]
    }
    set hand [expr {$a0 - $level}]
    set plain [expr {$a0 - $a1}]
    set swapped [expr {$a0 - [divider $cf $ca $qd $a0 $f0]}]
    set wired [expr {$a0 - [divider $wire_a $wire_f 0.0 $a0 $f0]}]
    lassign [plain_bench $drawn] before low
    set drawn_dip [expr {$before - $low}]

    puts [format "share: Cw on A %.3f fF and on F %.3f fF, %.3f fF between them" \
        [expr {$wire_a * 1e15}] [expr {$wire_f * 1e15}] [expr {$between * 1e15}]]
    puts [format "share: C_A %.3f fF (devices %.3f fF), C_F %.3f fF (devices %.3f fF), D's rise pushes %.3f fC into the pair" \
        [expr {$ca * 1e15}] [expr {($ca - $wire_a) * 1e15}] [expr {$cf * 1e15}] [expr {($cf - $wire_f) * 1e15}] [expr {$qd * 1e15}]]
    puts [format "share: A floating from %.4g V onto F at %.4g V: divider %.4g V dip, plain deck %.4g V (F %.4g V, A %.4g V 5 ns on)" \
        $a0 $f0 $hand $plain $f1 $a1]
    puts [format "share: hand over plain %.3f, band %.2f to %.2f; swapped sense %.3f, Cw alone %.3f" \
        [expr {$hand / $plain}] {*}$band [expr {$swapped / $plain}] [expr {$wired / $plain}]]
    puts [format "share: bench conditions, P1 drawn: A from %.4g V down to %.4g V, a %.4g V dip (%.2f%% of the supply), %.2f of the floating one" \
        $before $low $drawn_dip [expr {100 * $drawn_dip / $vdd}] [expr {$drawn_dip / $plain}]]

    set quiet [plain_quiet $drawn]
    lassign [bench] bench_quiet worst order
    puts [format "share: quiet cycle, X up %.3f%% in the plain deck and %.3f%% in the bench (worst_pct %.3f, %s)" \
        $quiet $bench_quiet $worst [string toupper $order]]

    lassign $band least most
    agree $quiet $bench_quiet
    set ratio [expr {$hand / $plain}]
    if {$ratio < $least || $ratio > $most} {
        error [format "the divider's dip is %.3f times the plain deck's, not within %.2f to %.2f" $ratio $least $most]
    }
    if {$drawn_dip <= 0 || $drawn_dip >= $hand} {
        error [format "with P1 drawn the dip (%.4g V) is not between 0 and the divider's (%.4g V)" $drawn_dip $hand]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {share_check::main} message]} {
        puts stderr "share check: $message"
        exit 1
    }
}
