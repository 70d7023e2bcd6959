# Sessions for static cells: one 7 by 7 table per input and side state,
# and one for leakage in every input state

# port order of the extracted subcircuit
proc char::ports {netlist cell} {
    set f [open $netlist]
    set text [read $f]
    close $f
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "no subcircuit $cell in $netlist"
    }
    return [string tolower $ports]
}

proc char::instance {netlist cell} {
    return "xdut [ports $netlist $cell] $cell"
}

proc char::vector {name values} {
    return "compose $name values [join $values { }]"
}

# load grid of a static cell: its own, else inv_4's
proc char::load_grid {cell} {
    variable loads
    set spec [cell $cell]
    set grid [expr {[dict exists $spec grid] ? [dict get $spec grid] : "static"}]
    if {![dict exists $loads $grid]} {
        error "$cell: no load grid '$grid'"
    }
    return [dict get $loads $grid]
}

# a table session for pin $pin with the other inputs at $side
proc char::static_table {cell corner netlist pin side} {
    variable slews
    variable loads
    set spec [cell $cell]
    set vdd [dict get [corner $corner] vdd]
    set rdrive [dict get $spec rdrive]
    set settle [expr {[dict exists $spec settle] ? [dict get $spec settle] : 300}]
    if {![string is double -strict $settle] || $settle <= 0} {
        error "$cell: garbled settle '$settle'"
    }
    set name table_${pin}_[join [dict values $side] {}]

    set deck [header "$cell $name" $corner $netlist]
    append deck [instance $netlist $cell] \n
    append deck "vin [string tolower $pin] 0 pwl(0 0 1 0)\n"
    dict for {other value} $side {
        append deck "v_[string tolower $other] [string tolower $other] 0 [expr {$value * $vdd}]\n"
    }
    foreach {out function} [dict get $spec outputs] {
        append deck "cl_[string tolower $out] [string tolower $out] 0 1f\n"
    }

    append deck ".control\nset num_threads=1\n"
    append deck [vector slews [lmap s $slews {expr {$s * 1e-9}}]] \n
    append deck [vector loads [lmap c [load_grid $cell] {expr {$c * 1e-12}}]] \n
    append deck "let vdd = $vdd\nlet half = vdd / 2\nlet low = 0.2 * vdd\nlet high = 0.8 * vdd\n"
    append deck "let i = 0\nwhile i < [llength $slews]\nlet j = 0\nwhile j < [llength [load_grid $cell]]\n"
    append deck "let ramp = slews\[i\] / 0.6\n"
    append deck "let settle = ${settle}e-12 + 3 * ramp + 6 * $rdrive * 1e3 * loads\[j\]\n"
    append deck "let t1 = 20e-12\nlet t1e = t1 + ramp\nlet t2 = t1e + settle\nlet t2e = t2 + ramp\nlet t3 = t2e + settle\nlet t3m = t3 - 1e-12\n"
    append deck "let step = ramp / 20\nlet most = 10e-12 + ramp / 20\n"
    append deck "alter @vin\[pwl\] = \[ 0 0 \$&t1 0 \$&t1e \$&vdd \$&t2 \$&vdd \$&t2e 0 \]\n"
    foreach {out function} [dict get $spec outputs] {
        append deck "alter cl_[string tolower $out] = loads\[j\]\n"
    }
    append deck "tran \$&step \$&t3 0 \$&most\n"

    # window 1 is the input rise, window 2 its fall
    set results {}
    append deck "meas tran e1 integ i(vvpwr) from=0 to=\$&t2\nmeas tran b1 integ i(vvpb) from=0 to=\$&t2\n"
    append deck "meas tran e2 integ i(vvpwr) from=\$&t2 to=\$&t3\nmeas tran b2 integ i(vvpb) from=\$&t2 to=\$&t3\n"
    append deck "meas tran q1 integ i(vin) from=0 to=\$&t2\nmeas tran q2 integ i(vin) from=\$&t2 to=\$&t3\n"
    append deck "let energy1 = -vdd * (e1 + b1)\nlet energy2 = -vdd * (e2 + b2)\nlet charge1 = -q1\nlet charge2 = -q2\n"
    lappend results energy1 energy2 charge1 charge2
    foreach {out function} [dict get $spec outputs] {
        set o [string tolower $out]
        set high [evaluate $function [dict merge $side [list $pin 1]]]
        set low [evaluate $function [dict merge $side [list $pin 0]]]
        if {$high == $low} {
            continue
        }
        foreach window {1 2} input {rise fall} start {0 t2} {
            set edge [expr {($input eq "rise") == $high ? "rise" : "fall"}]
            set td [expr {$start eq "0" ? "0" : "\$&t2"}]
            append deck "meas tran d${o}_$window trig v([string tolower $pin]) val=\$&half $input=1 td=$td targ v($o) val=\$&half $edge=1 td=$td\n"
            append deck "meas tran a${o}_$window when v($o)=\$&low $edge=1 td=$td\n"
            append deck "meas tran b${o}_$window when v($o)=\$&high $edge=1 td=$td\n"
            append deck "let s${o}_$window = abs(b${o}_$window - a${o}_$window)\n"
            lappend results d${o}_$window s${o}_$window
        }
        append deck "meas tran v${o}_1 find v($o) at=\$&t2\nmeas tran v${o}_2 find v($o) at=\$&t3m\n"
        lappend results v${o}_1 v${o}_2
    }
    foreach result $results {
        append deck "echo \"@res $result/\$&i/\$&j \$&$result\"\n"
    }
    append deck "destroy all\nlet j = j + 1\nend\nlet i = i + 1\nend\necho @end\n.endc\n.end\n"

    set expect {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength [load_grid $cell]]} {incr j} {
            foreach result $results {
                lappend expect $result/$i/$j
            }
        }
    }
    return [job $cell/$name $cell $corner $deck $expect]
}

# Leakage in each input state, from every source.  Each state is its own
# copy of the cell with its own sources, so one operating point serves all;
# nodesets {node level ...} of each state steer its floating nodes.
proc char::leakage_job {cell corner netlist states {nodesets {}}} {
    set vdd [dict get [corner $corner] vdd]
    set ports [ports $netlist $cell]
    set deck [header "$cell leakage" $corner $netlist]
    set expect {}
    set powers {}
    set index 0
    foreach state $states {
        set nodes [lmap port $ports {expr {$port in {vgnd vnb} ? "0" : "${port}_$index"}}]
        append deck "x$index [join $nodes { }] $cell\n"
        set terms {}
        foreach port $ports {
            if {$port in {vgnd vnb}} {
                continue
            }
            set pin [string toupper $port]
            if {$port in {vpwr vpb}} {
                set level $vdd
            } elseif {[dict exists $state $pin]} {
                set level [expr {[dict get $state $pin] * $vdd}]
            } else {
                continue
            }
            append deck "v${port}_$index ${port}_$index 0 $level\n"
            lappend terms "$level * i(v${port}_$index)"
        }
        if {[llength $nodesets] > 0} {
            foreach {node level} [lindex $nodesets $index] {
                set name [expr {$node in $ports ? "${node}_$index" : "x$index.$node"}]
                append deck ".nodeset v($name)=[expr {$level * $vdd}]\n"
            }
        }
        lappend powers "let leak$index = -([join $terms { + }])"
        lappend expect leak/$index
        incr index
    }
    append deck ".control\nset num_threads=1\nop\n"
    set index 0
    foreach power $powers {
        append deck "$power\necho \"@res leak/$index \$&leak$index\"\n"
        incr index
    }
    append deck "echo @end\n.endc\n.end\n"
    return [job $cell/leakage $cell $corner $deck $expect]
}

# elementwise greatest of equally shaped tables
proc char::worst {tables} {
    if {[llength $tables] == 0} {
        error "no table to take the worst of"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {
            error "tables of unequal shape"
        }
        set rows {}
        foreach row $result other $table {
            if {[llength $row] != [llength $other]} {
                error "tables of unequal shape"
            }
            lappend rows [lmap a $row b $other {expr {max($a, $b)}}]
        }
        set result $rows
    }
    return $result
}

# rows over slews of one result, scaled
proc char::matrix {values name rows columns {scale 1}} {
    set matrix {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            lappend row [expr {[dict get $values $name/$i/$j] * $scale}]
        }
        lappend matrix $row
    }
    return $matrix
}

# the settled level of an output must be within 5% of its rail
proc char::check_settled {what values name rows columns level vdd} {
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set v [dict get $values $name/$i/$j]
            if {abs($v - $level * $vdd) > 0.05 * $vdd} {
                error "$what: output at $v V where $level is due, at slew $i, load $j"
            }
        }
    }
}

# side states of the other inputs in which $pin decides $function
proc char::sides {spec pin function} {
    set sides {}
    set others [lsearch -all -inline -not -exact [dict get $spec inputs] $pin]
    foreach state [states [dict create inputs $others]] {
        if {[evaluate $function [dict merge $state [list $pin 1]]] != [evaluate $function [dict merge $state [list $pin 0]]]} {
            lappend sides $state
        }
    }
    return $sides
}

# outputs that rise when $pin rises (window 1) or falls (window 2) at $side
proc char::rising {spec pin side window} {
    set count 0
    foreach {out function} [dict get $spec outputs] {
        set high [evaluate $function [dict merge $side [list $pin 1]]]
        set low [evaluate $function [dict merge $side [list $pin 0]]]
        if {($window == 1 && $high > $low) || ($window == 2 && $low > $high)} {
            incr count
        }
    }
    return $count
}

proc char::static_jobs {cell corner netlist} {
    set spec [cell $cell]
    set jobs {}
    set wanted {}
    foreach pin [dict get $spec inputs] {
        foreach {out function} [dict get $spec outputs] {
            foreach side [sides $spec $pin $function] {
                dict set wanted $pin [join [dict values $side] {}] $side
            }
        }
    }
    dict for {pin sides} $wanted {
        dict for {code side} $sides {
            lappend jobs [static_table $cell $corner $netlist $pin $side]
        }
    }
    lappend jobs [leakage_job $cell $corner $netlist [states $spec]]
    return $jobs
}

# Liberty model of a static cell from its sessions
proc char::static_model {cell corner results area} {
    variable slews
    variable loads
    set spec [cell $cell]
    set vdd [dict get [corner $corner] vdd]
    set load_index [load_grid $cell]
    set rows [llength $slews]
    set columns [llength $load_index]
    set model [dict create area $area supplies {VGND VNB VPB VPWR}]

    # leakage in every input state
    set states [states $spec]
    set leakage {}
    set total 0.0
    set index 0
    foreach state $states {
        set power [expr {[dict get $results $cell/leakage leak/$index] * 1e9}]
        lappend leakage [when $state] $power
        set total [expr {$total + $power}]
        incr index
    }
    # a tie cell has one state and no when
    if {[llength [dict get $spec inputs]] > 0} {
        dict set model leakage $leakage
    }
    dict set model cell_leakage [expr {$total / [llength $states]}]

    # inputs: charge over swing at the middle of the grid
    set pins {}
    foreach pin [dict get $spec inputs] {
        set rise {}
        set fall {}
        dict for {name values} $results {
            if {![string match "$cell/table_${pin}_*" $name]} {
                continue
            }
            lappend rise [expr {[dict get $values charge1/2/3] / $vdd * 1e12}]
            lappend fall [expr {-[dict get $values charge2/2/3] / $vdd * 1e12}]
        }
        if {[llength $rise] == 0} {
            error "$cell: no table for input $pin"
        }
        set rise [tcl::mathfunc::max {*}$rise]
        set fall [tcl::mathfunc::max {*}$fall]
        dict set pins $pin [dict create direction input capacitance [expr {($rise + $fall) / 2}] \
            rise_capacitance $rise fall_capacitance $fall]
    }

    # outputs: worst side state at each point
    foreach {out function} [dict get $spec outputs] {
        set o [string tolower $out]
        set timing {}
        set power {}
        foreach pin [dict get $spec inputs] {
            set sides [sides $spec $pin $function]
            if {[llength $sides] == 0} {
                continue
            }
            set senses {}
            set tables {}
            foreach side $sides {
                set values [dict get $results $cell/table_${pin}_[join [dict values $side] {}]]
                set high [evaluate $function [dict merge $side [list $pin 1]]]
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                foreach window {1 2} {
                    set edge [expr {($window == 1) == $high ? "rise" : "fall"}]
                    check_settled "$cell $out $edge" $values v${o}_$window $rows $columns [expr {$edge eq "rise"}] $vdd
                    dict lappend tables cell_$edge [matrix $values d${o}_$window $rows $columns 1e9]
                    dict lappend tables ${edge}_transition [matrix $values s${o}_$window $rows $columns 1e9]
                    # less the charge of every output load that rises in the window
                    set energy [matrix $values energy$window $rows $columns 1e12]
                    set rising [rising $spec $pin $side $window]
                    set energy [lmap row $energy {lmap e $row c $load_index {expr {$e - $rising * $c * $vdd * $vdd}}}]
                    dict lappend tables ${edge}_power $energy
                }
            }
            set senses [lsort -unique $senses]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            set delay [dict create related_pin $pin timing_type combinational timing_sense $sense tables {}]
            foreach group {cell_rise rise_transition cell_fall fall_transition} {
                dict lappend delay tables $group [list $slews $load_index [worst [dict get $tables $group]]]
            }
            lappend timing $delay
            set energy [dict create related_pin $pin tables {}]
            foreach group {rise_power fall_power} {
                dict lappend energy tables $group [list $slews $load_index [worst [dict get $tables $group]]]
            }
            lappend power $energy
        }
        dict set pins $out [dict create direction output function $function \
            max_capacitance [lindex $load_index end] max_transition 1.5 timing $timing power $power]
    }
    dict set model pins $pins
    return $model
}
