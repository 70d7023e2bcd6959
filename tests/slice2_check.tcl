# slice2_vectors at tt: the bench's settle margin of one pair and its
# phase overlap of one cycle against a plain transient of the same netlist
# and stimulus, run to that pair with a finer step, where ngspice's own
# measures find the CLK edge, the output's last crossing of half the supply
# and the phases' crossings of 20% of it.  The pair is the one with the
# least margin among the first few, since a plain run to the pair that sets
# settle_margin_ps, late in the bench, takes minutes.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches slice2_vectors.tcl]
source [file join $root benches dip.tcl]

namespace eval slice2_check {
    variable corner tt_025C_1v80
    variable process tt
    variable celsius 25
    variable vdd 1.8
    variable mhz 1000
    variable step_ps 2
    variable first_pairs 8
    # bench and plain margins agree within the larger of these
    variable within_ps 5.0
    variable within_share 0.02
    variable folder build/slice2_check
}

proc slice2_check::need {path} {
    set path [file normalize $path]
    if {![file exists $path]} {
        error "missing $path"
    }
    return $path
}

# the bench at tt through signoff, as {margin_s pair output vdd period
# least_s overlaps}: the least margin among the first pairs, with the pair
# and output, the bench's own least over every pair, and the overlap of
# each cycle by number
proc slice2_check::bench {} {
    variable corner
    variable folder
    variable first_pairs
    set out [file join $folder bench]
    file delete -force $out
    # signoff sim exits 1 when the row is missed, which is not this check's failure
    catch {exec signoff sim signoff/ocpla.toml slice2_vectors --corner $corner --out $out 2>@1} output
    if {![regexp "slice2_vectors $corner: vdd=" $output] || ![regexp {runs in (\S+)} $output -> runs]} {
        error "signoff sim gave no run of the bench: [string range $output end-400 end]"
    }
    set run [file join $runs slice2_vectors $corner]
    set log [slice2::parse_log [bench_log::read_log [file join $run run.log]]]
    set vdd [dict get $log vdd]
    set period [dict get $log period]
    set vectors [slice2_deck::read_vectors]
    set columns [slice2::parse_waves [bench_log::read_log [file join $run $slice2_deck::waves_file]]]
    set samples [slice2::sample_times $columns $vdd $period [llength $vectors]]
    lassign [slice2::settle $columns $vdd [lrange $samples 0 [expr {$first_pairs - 1}]]] margin pair output
    set least [lindex [slice2::settle $columns $vdd $samples] 0]
    set overlaps [slice2::overlaps $columns $vdd $period]
    return [list $margin $pair $output $vdd $period $least $overlaps]
}

# The bench deck's circuit as a plain deck, run to the third rising CLK
# edge after pair, with the models and the driver's netlist included by
# hand.  As {margin edge last overlap}, in seconds: the margin from the
# measures, and the overlap of ph1 and ph2 at the rising and falling edges
# of the cycle before that edge.
proc slice2_check::plain {pair output} {
    variable process
    variable celsius
    variable vdd
    variable mhz
    variable step_ps
    variable folder
    set netlist [need build/block/slice2.spice]
    set driver [need build/extracted/ocpla__clkbuf_8.spice]
    set vectors [slice2_deck::read_vectors]
    set circuit [slice2_deck::deck $vectors]
    set cut [string first "\n.tran " $circuit]
    if {$cut < 0 || [string first {$ROOT/build/block/slice2.spice} $circuit] < 0} {
        error "the bench deck has no .tran line or no include of the block"
    }
    set circuit [string map [list {$ROOT/build/block/slice2.spice} "\"$netlist\""] [string range $circuit 0 $cut]]

    set node [dict get $slice2_deck::outputs $output]
    set edge [expr {$pair + 2}]
    set half [expr {$vdd / 2.0}]
    set low [expr {$slice2::overlap_share * $vdd}]
    set cycle [expr {$edge - 1}]
    set text "* slice2 check, plain deck to pair $pair\n"
    append text [dip::models $process $celsius]
    append text ".param vdd = $vdd\n.param rated_mhz = $mhz\n"
    append text ".include \"$driver\"\n"
    append text [regsub {^\*[^\n]*\n} $circuit {}]
    append text ".tran ${step_ps}p {[expr {[slice2_deck::move_at [expr {$pair - 1}]] + 2.5}] * period}\n"
    append text ".control\nset num_threads=1\nrun\n"
    append text "meas tran edge when v(clk)=$half rise=$edge\n"
    append text "let sample = edge - $slice2_deck::sample_ps\p\n"
    append text "meas tran last when v($node)=$half cross=LAST to=\$&sample\n"
    append text "meas tran one_up when v(xblock.ph1)=$low rise=$cycle\n"
    append text "meas tran two_down when v(xblock.ph2)=$low fall=$cycle\n"
    append text "meas tran one_down when v(xblock.ph1)=$low fall=$cycle\n"
    append text "meas tran two_up when v(xblock.ph2)=$low rise=$cycle\n"
    set names {edge last one_up two_down one_down two_up}
    foreach name $names {
        append text "echo \"@$name \$&$name\"\n"
    }
    append text ".endc\n.end\n"

    set result [dip::simulate $folder plain $text]
    bench_log::errors $result
    set values {}
    foreach name $names {
        if {![regexp -line "^@$name (\\S+)$" $result -> value]} {
            error "the plain deck printed no $name: [string range $result end-400 end]"
        }
        lappend values [bench_log::number $value $name]
    }
    lassign $values edge last one_up two_down one_down two_up
    set overlap [expr {max(0.0, $two_down - $one_up) + max(0.0, $one_down - $two_up)}]
    return [list [expr {$edge - $slice2_deck::sample_ps * 1e-12 - $last}] $edge $last $overlap]
}

# a bench figure within the band of the plain deck's, both in ps
proc slice2_check::agree {what bench plain} {
    variable within_ps
    variable within_share
    foreach value [list $bench $plain] {
        bench_log::number $value $what
    }
    set band [expr {max($within_ps, $within_share * abs($plain))}]
    if {$plain <= 0 || abs($bench - $plain) > $band} {
        error [format "the bench's %s (%.1f ps) is not within %.1f ps of the plain deck's (%.1f ps)" \
            $what $bench $band $plain]
    }
}

proc slice2_check::main {} {
    variable vdd
    variable mhz
    lassign [bench] margin pair output supply period least overlaps
    if {abs($supply - $vdd) > 1e-6 || abs($period - 1e-6 / $mhz) > 1e-15} {
        error "the bench ran at $supply V and $period s, the plain deck at $vdd V and [expr {1e-6 / $mhz}] s"
    }
    lassign [plain $pair $output] plain edge last plain_overlap
    set cycle [expr {$pair + 1}]
    if {![dict exists $overlaps $cycle]} {
        error "the bench has no overlap in cycle $cycle"
    }
    set overlap [dict get $overlaps $cycle]
    puts [format "slice2 check: bench settle margin %.1f ps on %s of pair %d, the least of the first %d (settle_margin_ps %.1f)" \
        [expr {$margin * 1e12}] $output $pair $slice2_check::first_pairs [expr {$least * 1e12}]]
    puts [format "slice2 check: plain deck, CLK edge %d at %.1f ps, last crossing of %s at %.1f ps, margin %.1f ps" \
        [expr {$pair + 2}] [expr {$edge * 1e12}] $output [expr {$last * 1e12}] [expr {$plain * 1e12}]]
    puts [format "slice2 check: ph1 and ph2 above 20%% together in cycle %d, %.1f ps in the bench and %.1f ps in the plain deck" \
        $cycle [expr {$overlap * 1e12}] [expr {$plain_overlap * 1e12}]]
    agree "settle margin" [expr {$margin * 1e12}] [expr {$plain * 1e12}]
    agree "overlap" [expr {$overlap * 1e12}] [expr {$plain_overlap * 1e12}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {slice2_check::main} message]} {
        puts stderr "slice2 check: $message"
        exit 1
    }
}
