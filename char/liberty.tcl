# Liberty writer
#
# A cell model is a dict: area, leakage {when value ...}, cell_leakage, latches
# {{state data_in} ...}, and pins, an ordered dict of pin name to pin dict
# (direction, capacitance, rise_capacitance, fall_capacitance, clock,
# function, max_capacitance, max_transition, timing, power).  A timing or
# power entry is a dict of its attributes and tables {group {index_1 index_2
# values} ...}; index_2 is empty in a one-dimensional table.

namespace eval char {
    variable units {time 1ns voltage 1V leakage 1nW current 1mA resistance 1kohm capacitance pf}
}

proc char::number {value} {
    if {![string is double -strict $value]} {
        error "not a number: '$value'"
    }
    set text [format %.7f $value]
    if {$text eq "-0.0000000"} {
        set text 0.0000000
    }
    return $text
}

proc char::numbers {values} {
    return [join [lmap value $values {number $value}] {, }]
}

proc char::table_text {group table indent} {
    lassign $table index1 index2 values
    set pad [string repeat " " $indent]
    if {[llength $index2] > 0} {
        set template [expr {[string match *power $group] ? "power_7_7" : "delay_7_7"}]
        if {[llength $values] != [llength $index1]} {
            error "$group: [llength $values] rows for [llength $index1] slews"
        }
        foreach row $values {
            if {[llength $row] != [llength $index2]} {
                error "$group: a row of [llength $row] values for [llength $index2] loads"
            }
        }
    } else {
        set template [expr {[string match *power $group] ? "power_7" : "constraint_3"}]
        if {[llength $values] != 1 || [llength [lindex $values 0]] != [llength $index1]} {
            error "$group: values do not match the index"
        }
    }
    set text "$pad$group (\"$template\") {\n"
    append text "$pad    index_1(\"[numbers $index1]\");\n"
    if {[llength $index2] > 0} {
        append text "$pad    index_2(\"[numbers $index2]\");\n"
    }
    set rows [lmap row $values {format {"%s"} [numbers $row]}]
    append text "$pad    values([join $rows ", \\\n$pad        "]);\n"
    append text "$pad}\n"
    return $text
}

proc char::group_text {kind entry indent} {
    set pad [string repeat " " $indent]
    set text "$pad$kind () {\n"
    foreach key {related_pin timing_type timing_sense when} {
        if {[dict exists $entry $key]} {
            append text "$pad    $key : \"[dict get $entry $key]\";\n"
        }
    }
    foreach {group table} [dict get $entry tables] {
        append text [table_text $group $table [expr {$indent + 4}]]
    }
    append text "$pad}\n"
    return $text
}

proc char::pin_text {name pin} {
    set text "        pin (\"$name\") {\n"
    append text "            direction : \"[dict get $pin direction]\";\n"
    foreach key {capacitance rise_capacitance fall_capacitance max_capacitance max_transition} {
        if {[dict exists $pin $key]} {
            append text "            $key : [number [dict get $pin $key]];\n"
        }
    }
    if {[dict exists $pin clock] && [dict get $pin clock]} {
        append text "            clock : \"true\";\n"
    }
    if {[dict exists $pin function]} {
        append text "            function : \"[dict get $pin function]\";\n"
    }
    append text "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
    if {[dict exists $pin power]} {
        foreach entry [dict get $pin power] {
            append text [group_text internal_power $entry 12]
        }
    }
    if {[dict exists $pin timing]} {
        foreach entry [dict get $pin timing] {
            append text [group_text timing $entry 12]
        }
    }
    append text "        }\n"
    return $text
}

proc char::cell_text {name model} {
    set text "    cell (\"$name\") {\n"
    append text "        area : [number [dict get $model area]];\n"
    if {[dict exists $model attributes]} {
        foreach {key value} [dict get $model attributes] {
            append text "        $key : $value;\n"
        }
    }
    if {[dict exists $model cell_leakage]} {
        append text "        cell_leakage_power : [number [dict get $model cell_leakage]];\n"
    }
    if {[dict exists $model leakage]} {
        foreach {when value} [dict get $model leakage] {
            append text "        leakage_power () {\n            when : \"$when\";\n            value : [number $value];\n        }\n"
        }
    }
    set supplies [dict get $model supplies]
    foreach {pg type voltage bias} {
        VGND primary_ground VGND VNB
        VNB pwell VNB {}
        VPB nwell VPB {}
        VPWR primary_power VPWR VPB
    } {
        if {$pg ni $supplies} {
            continue
        }
        append text "        pg_pin (\"$pg\") {\n            pg_type : \"$type\";\n            voltage_name : \"$voltage\";\n"
        if {$bias eq ""} {
            append text "            physical_connection : \"device_layer\";\n"
        } elseif {$bias in $supplies} {
            append text "            related_bias_pin : \"$bias\";\n"
        }
        append text "        }\n"
    }
    if {[dict exists $model latches]} {
        foreach latch [dict get $model latches] {
            lassign $latch state data_in
            append text "        latch (\"$state\", \"${state}N\") {\n            enable : \"CLK\";\n            data_in : \"$data_in\";\n        }\n"
        }
    }
    if {[dict exists $model pins]} {
        dict for {pin entry} [dict get $model pins] {
            append text [pin_text $pin $entry]
        }
    }
    append text "    }\n"
    return $text
}

# header of library $name for one corner, then every cell
proc char::library_text {name corner models {generator {}}} {
    variable slews
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set process [dict get {tt 1.0 ss 1.0 ff 1.0} [dict get $c process]]
    set text ""
    if {$generator ne ""} {
        append text "/* $generator */\n"
    }
    append text "library (\"$name\") {\n"
    append text "    technology (\"cmos\");\n    delay_model : \"table_lookup\";\n"
    append text "    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n"
    append text "    leakage_power_unit : \"1nW\";\n    pulling_resistance_unit : \"1kohm\";\n"
    append text "    capacitive_load_unit (1.0, \"pf\");\n"
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        append text "    $key : 50.0;\n"
    }
    foreach edge {rise fall} {
        append text "    slew_lower_threshold_pct_$edge : 20.0;\n    slew_upper_threshold_pct_$edge : 80.0;\n"
    }
    append text "    slew_derate_from_library : 1.0;\n"
    append text "    default_max_transition : 1.5;\n"
    append text "    nom_process : $process;\n    nom_voltage : [number $vdd];\n    nom_temperature : [number [dict get $c temp]];\n"
    append text "    default_operating_conditions : \"$corner\";\n"
    append text "    operating_conditions (\"$corner\") {\n        process : $process;\n"
    append text "        voltage : [number $vdd];\n        temperature : [number [dict get $c temp]];\n    }\n"
    foreach {supply value} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
        append text "    voltage_map (\"$supply\", [number $value]);\n"
    }
    set dummy7 {"1, 2, 3, 4, 5, 6, 7"}
    append text "    lu_table_template (\"delay_7_7\") {\n        variable_1 : input_net_transition;\n"
    append text "        variable_2 : total_output_net_capacitance;\n        index_1($dummy7);\n        index_2($dummy7);\n    }\n"
    append text "    lu_table_template (\"constraint_3\") {\n        variable_1 : related_pin_transition;\n        index_1(\"1, 2, 3\");\n    }\n"
    append text "    power_lut_template (\"power_7_7\") {\n        variable_1 : input_transition_time;\n"
    append text "        variable_2 : total_output_net_capacitance;\n        index_1($dummy7);\n        index_2($dummy7);\n    }\n"
    append text "    power_lut_template (\"power_7\") {\n        variable_1 : input_transition_time;\n        index_1($dummy7);\n    }\n"
    foreach {cell model} $models {
        append text [cell_text $cell $model]
    }
    append text "}\n"
    return $text
}
