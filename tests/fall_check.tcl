# ant_ao21_2 CLK to X fall of the Liberty against a plain deck

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char specify.tcl]
source [file join $root char run.tcl]
source [file join $root benches dip.tcl]

namespace eval fall_check {
    variable cell ocpla__ant_ao21_2
    variable corner tt_025C_1v80
    variable vdd 1.8
    # slew (ns) and load (pF) points 2 and 3 of the ANT grid
    variable slew 0.0531329
    variable load 0.0121599
    variable share 0.05
}

# groups of a Liberty tree by name and first argument
proc fall_check::named {tree name argument} {
    set found {}
    foreach node [specify::children $tree group $name] {
        if {[lindex $node 2 0] eq $argument} {
            lappend found $node
        }
    }
    return $found
}

proc fall_check::one {nodes what} {
    switch [llength $nodes] {
        0 { error "no $what" }
        1 { return [lindex $nodes 0] }
        default { error "$what given [llength $nodes] times" }
    }
}

# value of an attribute, empty when it is missing or repeated
proc fall_check::value {tree name} {
    set found [specify::children $tree attribute $name]
    if {[llength $found] != 1} {
        return {}
    }
    return [lindex $found 0 2]
}

# library time unit in ns and load unit in pF
proc fall_check::units {tree} {
    set time [value $tree time_unit]
    if {![regexp {^([0-9.]+)(ps|ns)$} $time -> count unit] || ![string is double -strict $count]} {
        error "time_unit '$time' is not ps or ns"
    }
    set load [value $tree capacitive_load_unit]
    lassign $load size kind
    set kind [string tolower $kind]
    if {[llength $load] != 2 || ![string is double -strict $size] || $kind ni {ff pf}} {
        error "capacitive_load_unit '$load' is not ff or pf"
    }
    return [list [expr {$count * [dict get {ps 0.001 ns 1.0} $unit]}] \
        [expr {$size * [dict get {ff 0.001 pf 1.0} $kind]}]]
}

# a comma-separated list of plain decimals, each times scale
proc fall_check::numbers {text scale what} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $item]} {
            error "garbled $what: '$item'"
        }
        lappend result [expr {$item * $scale}]
    }
    return $result
}

proc fall_check::check_shape {slews loads rows} {
    foreach index [list $slews $loads] name {index_1 index_2} {
        if {[llength $index] < 2} {
            error "$name has [llength $index] points"
        }
        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
            if {$high <= $low} {
                error "$name does not increase"
            }
        }
    }
    if {[llength $rows] != [llength $slews]} {
        error "cell_fall has [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "cell_fall has a row of [llength $row] values for [llength $loads] loads"
        }
    }
}

# cell_fall of an output from the rising clock as {slews loads rows}, in ns and pF
proc fall_check::table {text cell pin clock} {
    set top [lindex [one [specify::children [specify::parse $text] group library] "library group"] 3]
    lassign [units $top] time_scale load_scale

    set body [lindex [one [named $top cell $cell] "cell $cell"] 3]
    set body [lindex [one [named $body pin $pin] "pin $pin on $cell"] 3]
    set timings {}
    foreach timing [specify::children $body group timing] {
        set attributes [lindex $timing 3]
        if {[value $attributes related_pin] eq $clock && [value $attributes timing_type] eq "rising_edge"} {
            lappend timings $timing
        }
    }
    set body [lindex [one $timings "$clock rising_edge timing on $cell/$pin"] 3]
    set body [lindex [one [specify::children $body group cell_fall] "cell_fall from $clock on $cell/$pin"] 3]

    set slews [numbers [join [lindex [one [specify::children $body attribute index_1] index_1] 2] ,] $time_scale index_1]
    set loads [numbers [join [lindex [one [specify::children $body attribute index_2] index_2] 2] ,] $load_scale index_2]
    set rows {}
    foreach row [lindex [one [specify::children $body attribute values] values] 2] {
        lappend rows [numbers $row $time_scale values]
    }
    check_shape $slews $loads $rows
    return [list $slews $loads $rows]
}

# lower grid point of a value and its fraction of the step to the next
proc fall_check::bracket {index value name unit} {
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$name $value $unit is outside the table, [lindex $index 0] to [lindex $index end] $unit"
    }
    set i 0
    while {$i < [llength $index] - 2 && $value > [lindex $index $i+1]} {
        incr i
    }
    set low [lindex $index $i]
    return [list $i [expr {($value - $low) / ([lindex $index $i+1] - $low)}]]
}

# bilinear between the four neighbours, exact on a grid point
proc fall_check::lookup {table slew load} {
    lassign $table slews loads rows
    lassign [bracket $slews $slew slew ns] i t
    lassign [bracket $loads $load load pF] j u
    set near [lindex $rows $i]
    set far [lindex $rows $i+1]
    return [expr {(1 - $t) * ((1 - $u) * [lindex $near $j] + $u * [lindex $near $j+1])
        + $t * ((1 - $u) * [lindex $far $j] + $u * [lindex $far $j+1])}]
}

# a figure within a share of its reference
proc fall_check::within {value reference share} {
    if {![string is double -strict $value] || ![string is double -strict $reference] || $reference <= 0} {
        error "cannot compare '$value' with '$reference'"
    }
    return [expr {abs($value - $reference) <= $share * $reference}]
}

# instance line from the ports of the netlist's .subckt line
proc fall_check::instance {text cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "no .subckt $cell"
    }
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes 0 }
            C - CLK - G - P - X { lappend nodes [string tolower $port] }
            default { error "unknown port $port on $cell" }
        }
    }
    foreach pin {c clk g p x} {
        if {$pin ni $nodes} {
            error "no port [string toupper $pin] on $cell"
        }
    }
    return "xdut [join $nodes] $cell"
}

# Three evaluates at 1, 3.4 and 5.8 ns in which X stays low (G P C = 000),
# rises (011) and falls (000).  We take the fall from 011 because it is the
# slowest of the three falls in the characteriser's sequence (its cycle 2),
# though only by a fraction of a ps.
proc fall_check::deck {netlist instance slew load} {
    variable vdd
    set ramp [format %.6g [expr {$slew / 0.6}]]
    set half [expr {$vdd / 2}]
    set text "* ant_ao21_2 CLK to X fall, plain deck\n"
    append text [dip::models tt 25]
    append text ".include \"$netlist\"\n"
    append text "vpwr vpwr 0 $vdd\n$instance\n"

    append text "vclk clk 0 pulse(0 $vdd 1n ${ramp}n ${ramp}n 1n 2.4n)\n"
    append text "vg g 0 0\n"
    foreach pin {p c} {
        append text "v$pin $pin 0 pwl(0 0 2.7n 0 2.78n $vdd 5.1n $vdd 5.18n 0)\n"
    }
    append text "cx x 0 [format %.6g [expr {$load * 1e-12}]]\n"

    append text ".control\nset num_threads=1\ntran 1p 7n\n"
    append text "meas tran before find v(x) at=5.8n\n"
    append text "meas tran fall trig v(clk) val=$half rise=3 targ v(x) val=$half fall=1 td=5.8n\n"
    append text "meas tran after find v(x) at=[format %.6g [expr {5.8 + $ramp + 0.9}]]n\n"
    foreach name {before fall after} {
        append text "echo \"@res $name \$&$name\"\n"
    }
    append text "echo @end\n.endc\n.end\n"
    return $text
}

proc fall_check::main {} {
    variable cell
    variable corner
    variable vdd
    variable slew
    variable load
    variable share
    set library lib/ocpla__$corner.lib
    set netlist [file normalize build/extracted/$cell.spice]

    set text [bench_log::read_log $library]
    if {[catch {lookup [table $text $cell X CLK] $slew $load} stated]} {
        error "$library: $stated"
    }
    set instance [instance [bench_log::read_log $netlist] $cell]

    set output [dip::simulate build/fall_check ant_ao21_2 [deck $netlist $instance $slew $load]]
    if {[catch {char::parse $output {before fall after}} found]} {
        error "plain deck: $found"
    }
    if {[dict get $found before] < 0.9 * $vdd} {
        error "plain deck: X is not high before the falling evaluate ([dict get $found before] V)"
    }
    if {[dict get $found after] > 0.1 * $vdd} {
        error "plain deck: X is not low at the end of the falling evaluate ([dict get $found after] V)"
    }
    set plain [expr {[dict get $found fall] * 1e9}]

    set ok [within $plain $stated $share]
    puts [format "ant_ao21_2 CLK to X fall, %s, %.0f ps, %.1f fF: lib %.1f ps, plain deck %.1f ps (%s %g%%)" \
        [lindex [split $corner _] 0] [expr {$slew * 1e3}] [expr {$load * 1e3}] \
        [expr {$stated * 1e3}] [expr {$plain * 1e3}] [expr {$ok ? "within" : "DIFFERS by more than"}] [expr {$share * 100}]]
    if {!$ok} {
        error "the plain deck's fall differs from the Liberty's by more than [format %g [expr {$share * 100}]]%"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {fall_check::main} message]} {
        puts stderr "fall check: $message"
        exit 1
    }
}
