# ANT models against the extracted cells, inputs falling while CLK is high

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char cells.tcl]
source [file join $root char run.tcl]
source [file join $root char static.tcl]
source [file join $root benches dip.tcl]

namespace eval follow {
    variable corner tt_025C_1v80
    variable load 10f
    # ns: CLK rise and fall starts, the move's start, the two reads
    variable clock_rise 1.0
    variable clock_fall 1.5
    variable move 1.3
    variable edge 0.05
    variable reads {early 1.45 late 1.9}
    variable stop 2.0
}

# "PIN=V" words as a dict; allowed lists the values each may take
proc follow::pins {text allowed what} {
    if {[catch {llength $text} count] || $count == 0} {
        error "garbled $what '$text'"
    }
    set result {}
    foreach word $text {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> pin value] || $value ni $allowed} {
            error "garbled $what '$word'"
        }
        if {[dict exists $result $pin]} {
            error "$pin given twice in $what"
        }
        dict set result $pin $value
    }
    return $result
}

# cases: name cell inputs moves early late, one line each
proc follow::read_cases {text} {
    set cases {}
    set names {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 6} {
            error "garbled case '$line'"
        }
        lassign $line name cell inputs moves early late
        if {$name in $names} {
            error "case $name given twice"
        }
        lappend names $name
        if {![regexp {^ocpla__\w+$} $cell]} {
            error "case $name: garbled cell '$cell'"
        }
        lappend cases [dict create name $name cell $cell \
            inputs [pins $inputs {0 1} "inputs of $name"] \
            moves [pins $moves {0 1} "moves of $name"] \
            early [pins $early {0 1 -} "outputs of $name at the first read"] \
            late [pins $late {0 1 -} "outputs of $name at the second read"]]
    }
    if {[llength $cases] == 0} {
        error "no case"
    }
    return $cases
}

# inputs and outputs of a model's module, CLK and power pins aside
proc follow::ports {text cell} {
    if {![regexp "\\mmodule\\s+$cell\\s*\\((.*?)\\);" $text -> header]} {
        error "no module $cell"
    }
    set inputs {}
    set outputs {}
    set clock 0
    foreach {-> direction name} [regexp -all -inline {\m(input|output)\s+(?:reg\s+|wire\s+)?([A-Za-z_][A-Za-z0-9_]*)} $header] {
        if {$name eq "CLK"} {
            set clock 1
        } elseif {$direction eq "input"} {
            lappend inputs $name
        } else {
            lappend outputs $name
        }
    }
    if {!$clock} {
        error "$cell has no CLK input"
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        error "$cell has no data input or no output"
    }
    return [list $inputs $outputs]
}

# a case names every data input and output once, each move changes its pin,
# and at least one read is judged
proc follow::fit {case inputs outputs} {
    set name [dict get $case name]
    if {[lsort [dict keys [dict get $case inputs]]] ne [lsort $inputs]} {
        error "case $name sets [dict keys [dict get $case inputs]], the model's inputs are $inputs"
    }
    dict for {pin value} [dict get $case moves] {
        if {$pin ni $inputs} {
            error "case $name moves $pin, which is no input"
        }
        if {$value == [dict get $case inputs $pin]} {
            error "case $name moves $pin to the value it has"
        }
    }
    foreach read {early late} {
        if {[lsort [dict keys [dict get $case $read]]] ne [lsort $outputs]} {
            error "case $name reads [dict keys [dict get $case $read]], the model's outputs are $outputs"
        }
    }
    if {"-" eq [lsort -unique [concat [dict values [dict get $case early]] [dict values [dict get $case late]]]]} {
        error "case $name judges no read"
    }
}

# logic level of a voltage: within 10% of a rail, else ?
proc follow::level {vdd volts} {
    if {![string is double -strict $volts]} {
        error "'$volts' is not a voltage"
    }
    if {$volts >= 0.9 * $vdd} {
        return 1
    }
    if {$volts <= 0.1 * $vdd} {
        return 0
    }
    return ?
}

# the characteriser's instance, with loads on the outputs
proc follow::instance {netlist cell outputs} {
    variable load
    set ports [char::ports $netlist $cell]
    set text "[char::instance $netlist $cell]\n"
    foreach output $outputs {
        set net [string tolower $output]
        if {$net ni $ports} {
            error "no port $output on $cell"
        }
        append text "c$net $net 0 $load\n"
    }
    return $text
}

proc follow::deck {case netlist outputs} {
    variable corner
    variable clock_rise
    variable clock_fall
    variable move
    variable edge
    variable reads
    variable stop
    set vdd [dict get [char::corner $corner] vdd]
    set text [char::header "[dict get $case name]: inputs falling while CLK is high" $corner $netlist]
    append text [instance $netlist [dict get $case cell] $outputs]

    set points [list 0 0 $clock_rise 0 [expr {$clock_rise + $edge}] $vdd \
        $clock_fall $vdd [expr {$clock_fall + $edge}] 0]
    append text "vclk clk 0 pwl([join [lmap {t v} $points {format "%gn %g" $t $v}]])\n"
    dict for {pin value} [dict get $case inputs] {
        set net [string tolower $pin]
        set start [expr {$value * $vdd}]
        if {[dict exists $case moves $pin]} {
            set end [expr {[dict get $case moves $pin] * $vdd}]
            append text [format "v%s %s 0 pwl(0 %g %gn %g %gn %g)\n" $net $net $start $move $start \
                [expr {$move + $edge}] $end]
        } else {
            append text [format "v%s %s 0 %g\n" $net $net $start]
        }
    }

    append text ".control\nset num_threads=1\ntran 1p ${stop}n 0 5p\n"
    foreach output $outputs {
        set net [string tolower $output]
        foreach {read time} $reads {
            append text "meas tran ${net}_$read find v($net) at=${time}n\n"
            append text "echo \"@res ${net}_$read \$&${net}_$read\"\n"
        }
    }
    append text "echo @end\n.endc\n.end\n"
    return $text
}

# Icarus testbench: each event at its time from 0.  CLK and the moved pins
# switch at the middle of the deck's ramps.
proc follow::bench {case inputs outputs} {
    variable clock_rise
    variable clock_fall
    variable move
    variable edge
    variable reads
    set cell [dict get $case cell]
    set text "`timescale 1ns / 1ps\nmodule follow_tb;\n    reg CLK = 1'b0;\n"
    foreach pin $inputs {
        append text "    reg $pin = 1'b[dict get $case inputs $pin];\n"
    }
    foreach pin $outputs {
        append text "    wire $pin;\n"
    }
    set connections [lmap pin [concat $inputs CLK $outputs] {format ".%s(%s)" $pin $pin}]
    append text "    $cell dut ([join $connections {, }]);\n"

    set half [expr {$edge / 2}]
    append text [format "    initial #%g CLK = 1'b1;\n" [expr {$clock_rise + $half}]]
    append text [format "    initial #%g CLK = 1'b0;\n" [expr {$clock_fall + $half}]]
    dict for {pin value} [dict get $case moves] {
        append text [format "    initial #%g %s = 1'b%s;\n" [expr {$move + $half}] $pin $value]
    }
    append text "    initial begin\n"
    set now 0
    foreach {read time} $reads {
        append text [format "        #%g;\n" [expr {$time - $now}]]
        foreach pin $outputs {
            append text "        \$display(\"@model $read $pin %b\", $pin);\n"
        }
        set now $time
    }
    append text "        \$finish;\n    end\nendmodule\n"
    return $text
}

# "@model read pin value" lines as a dict read -> pin -> value
proc follow::model_values {text outputs} {
    variable reads
    set found {}
    foreach line [split $text \n] {
        if {![string match "@model*" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4} {
            error "garbled model line '$line'"
        }
        lassign $line -> read pin value
        if {![dict exists $reads $read] || $pin ni $outputs || ![regexp {^[01xz]$} $value]} {
            error "garbled model line '$line'"
        }
        if {[dict exists $found $read $pin]} {
            error "$pin at the $read read given twice"
        }
        dict set found $read $pin $value
    }
    foreach {read time} $reads {
        foreach pin $outputs {
            if {![dict exists $found $read $pin]} {
                error "no model value of $pin at the $read read"
            }
        }
    }
    return $found
}

# Rows {read pin expected cell model verdict}.  The cell must give what the
# stage was worked to give, and the model what the cell gives.
proc follow::compare {case cell_levels model} {
    set rows {}
    foreach read {early late} {
        dict for {pin expected} [dict get $case $read] {
            set measured [dict get $cell_levels $read $pin]
            set modelled [dict get $model $read $pin]
            if {$expected eq "-"} {
                set verdict "not judged"
            } elseif {$measured ne $expected} {
                set verdict "cell differs"
            } elseif {$modelled ne $measured} {
                set verdict "model differs"
            } else {
                set verdict ok
            }
            lappend rows [list $read $pin $expected $measured $modelled $verdict]
        }
    }
    return $rows
}

proc follow::run_case {case folder} {
    variable corner
    variable reads
    set cell [dict get $case cell]
    set name [dict get $case name]
    lassign [ports [bench_log::read_log verilog/$cell.v] $cell] inputs outputs
    fit $case $inputs $outputs

    set deck [deck $case [file normalize build/extracted/$cell.spice] $outputs]
    set log [dip::simulate $folder $name $deck]
    set expect {}
    foreach output $outputs {
        foreach {read time} $reads {
            lappend expect [string tolower $output]_$read
        }
    }
    if {[catch {char::parse $log $expect} volts]} {
        error "$name: $volts"
    }
    set vdd [dict get [char::corner $corner] vdd]
    set cell_volts {}
    set cell_levels {}
    foreach output $outputs {
        foreach {read time} $reads {
            set value [dict get $volts [string tolower $output]_$read]
            dict set cell_volts $read $output $value
            dict set cell_levels $read $output [level $vdd $value]
        }
    }

    set bench [file join $folder ${name}_tb.v]
    set f [open $bench w]
    puts -nonewline $f [bench $case $inputs $outputs]
    close $f
    set compiled [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -gspecify -o $compiled $bench verilog/$cell.v 2>@1} message]} {
        error "$name: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $compiled 2>@1} log]} {
        error "$name: vvp failed: $log"
    }
    set model [model_values $log $outputs]
    return [list [compare $case $cell_levels $model] $cell_volts]
}

proc follow::main {} {
    variable reads
    set cases [read_cases [bench_log::read_log tests/cases/model_follow.txt]]
    set folder build/follow_check
    file delete -force $folder
    file mkdir $folder

    set failed 0
    puts [format "%-14s %-5s %-4s %-8s %-9s %-8s %-6s %s" case read pin expected "cell (V)" cell model verdict]
    foreach case $cases {
        lassign [run_case $case $folder] rows volts
        foreach row $rows {
            lassign $row read pin expected measured modelled verdict
            puts [format "%-14s %-5s %-4s %-8s %-9.3f %-8s %-6s %s" [dict get $case name] $read $pin \
                $expected [dict get $volts $read $pin] $measured $modelled $verdict]
            if {$verdict ni {ok "not judged"}} {
                incr failed
            }
        }
    }
    if {$failed} {
        puts "follow check: FAIL, $failed reads differ"
        exit 1
    }
    puts "follow check: PASS, [llength $cases] cases"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {follow::main} message]} {
        puts stderr "follow check: $message"
        exit 1
    }
}
