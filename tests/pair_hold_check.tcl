# ant_xor2_2 rail-pair hold bench at tt against plain transients: its worst
# move 10 ps either side of the bisected edge and at hold_ps, and its least
# follow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dip.tcl]
source [file join $root benches pair_hold.tcl]
source [file join $root benches pair_hold_deck.tcl]

namespace eval pair_hold_check {
    variable cell ant_xor2_2
    variable corner tt_025C_1v80
    variable vdd 1.8
    variable step_ps 10.0
    # follows, in points of percent
    variable follow_points 2.0
}

# bench figures and the walk of its deck
proc pair_hold_check::bench {} {
    variable cell
    variable corner
    catch {exec signoff sim signoff/ocpla.toml ${cell}_pair_hold --corner $corner 2>@1} output
    if {![regexp "${cell}_pair_hold $corner: \[^\n\]*vdd=" $output] || ![regexp {runs in (\S+)} $output -> runs]} {
        error "signoff sim gave no run: [string range $output end-400 end]"
    }
    set text [bench_log::read_log [file join $runs ${cell}_pair_hold $corner run.log]]
    set figures [pair_hold::figures $text]
    set inputs [dict get $dip_deck::cells $cell inputs]
    set states [pair_hold_deck::sequence [expr {1 << [llength $inputs]}]]
    set table [lmap state $states {join [dip_deck::values $inputs $state] ""}]
    return [list $figures $table]
}

# Plain three-cycle deck: evaluate prior, then held, whose move to next
# starts at move_ps about the second CLK fall less half a ramp.  Returns the
# output at the move's start, its extreme from the move or the fall to the
# next CLK rise, and its level there.
proc pair_hold_check::plain {name prior held next move_ps} {
    variable cell
    variable vdd
    set netlist [file normalize build/extracted/ocpla__$cell.spice]
    if {![file exists $netlist]} {
        error "missing $netlist"
    }
    set function [dict get $dip_deck::cells $cell outputs X]
    set inputs [dict get $dip_deck::cells $cell inputs]
    set level [dip_deck::output $function $inputs [split $held ""]]
    set move [expr {2.0 + $move_ps * 1e-3 - 0.025}]
    set from [expr {min($move, 2.0)}]

    set text "* ant_xor2_2 rail-pair move, plain deck\n"
    append text [dip::models tt 25]
    append text ".include \"$netlist\"\n"
    append text "vpwr vpwr 0 $vdd\nxdut a a_n b b_n clk 0 0 vpwr vpwr x ocpla__$cell\ncx x 0 0.5f\n"
    append text "vclk clk 0 pulse(0 $vdd 0.475n 50p 50p 0.45n 1n)\n"
    foreach input $inputs index {0 1} {
        set levels [lmap state [list $prior $held $next] {string index $state $index}]
        lassign $levels first second third
        set points [list 0 $first 1.225 $first 1.275 $second [format %.4f $move] $second \
            [format %.4f [expr {$move + 0.05}]] $third]
        set net [string tolower $input]
        append text "v$net $net 0 pwl([join [lmap {t v} $points {format "%sn %s" $t [expr {$v * $vdd}]}] " "])\n"
        append text "v${net}_n ${net}_n 0 pwl([join [lmap {t v} $points {format "%sn %s" $t [expr {(1 - $v) * $vdd}]}] " "])\n"
    }
    append text ".control\nset num_threads=1\ntran 1p 2.5n 0 5p\n"
    append text "meas tran before find v(x) at=[format %.4f $move]n\n"
    append text "meas tran extreme [expr {$level ? "min" : "max"}] v(x) from=[format %.4f $from]n to=2.475n\n"
    append text "meas tran after find v(x) at=2.475n\n"
    append text "echo \"@res \$&before \$&extreme \$&after\"\n.endc\n.end\n"

    set output [dip::simulate [file join build pair_hold_check] $name $text]
    if {![regexp -line {^@res (\S+) (\S+) (\S+)$} $output -> before extreme after]} {
        error "$name: no result in the ngspice output"
    }
    foreach value [list $before $extreme $after] {
        bench_log::number $value "$name result"
    }
    return [list $level $before $extreme $after]
}

# whether a stored level holds within 10% of the supply
proc pair_hold_check::holds {level extreme} {
    variable vdd
    if {$level} {
        return [expr {$extreme > 0.9 * $vdd}]
    }
    return [expr {$extreme < 0.1 * $vdd}]
}

proc pair_hold_check::main {} {
    variable vdd
    variable step_ps
    variable follow_points
    lassign [bench] figures table
    dict with figures {}
    if {$cycle < 1} {
        error "the worst move is in the first cycle, which has no prior state"
    }
    lassign [split $move " "] from - to
    set prior [lindex $table [expr {$cycle - 1}]]
    set failed 0
    foreach {name at want} [list early [expr {$edge_ps - $step_ps}] 0 late [expr {$edge_ps + $step_ps}] 1 \
            hold $hold_ps 1] {
        lassign [plain $name $prior $from $to $at] level before extreme
        set held [holds $level $extreme]
        puts [format "move %s to %s at %+.2f ps about the CLK fall: X %s %.4g V, %s" $from $to $at \
            [expr {$level ? "falls to" : "rises to"}] $extreme [expr {$held ? "holds" : "fails"}]]
        if {$held != $want} {
            set failed 1
        }
    }
    puts [format "bench: every move from %.2f ps holds, hold_ps = %.2f" $edge_ps $hold_ps]
    if {$failed} {
        error "the plain decks disagree with the bench's edge"
    }

    lassign $follow_move follow_cycle
    set follow_from [lindex $table $follow_cycle]
    set follow_to [lindex $table [expr {$follow_cycle + 1}]]
    set follow_prior [lindex $table [expr {$follow_cycle - 1}]]
    lassign [plain follow $follow_prior $follow_from $follow_to -250] level before extreme after
    set plain_pct [expr {100.0 * ($after - $before) / $vdd}]
    set ok [expr {abs($plain_pct - $follows_pct) <= $follow_points}]
    puts [format "follow of %s to %s in the middle of the high phase: bench %.2f%%, plain %.2f%%, %s within %.0f points" \
        $follow_from $follow_to $follows_pct $plain_pct [expr {$ok ? "agree" : "DIFFER"}] $follow_points]
    if {!$ok} {
        error "the plain deck's follow differs from the bench's"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {pair_hold_check::main} message]} {
        puts stderr "pair hold check: $message"
        exit 1
    }
}
