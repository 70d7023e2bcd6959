# OpenSTA timing of the routed slice2 block at both corners

source [file join [file dirname [info script]] report.tcl]

set out_dir [env_or BLOCK_DIR build/block]
set corners {tt_025C_1v80 ss_100C_1v60}

foreach file [list $out_dir/slice2.v $out_dir/block.spef block/slice2.sdc] {
    if {![file exists $file]} {
        error "missing $file"
    }
}

# views
define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner lib/ocpla__$corner.lib
}
read_verilog $out_dir/slice2.v
link_design slice2

# OpenSTA makes a black box of a cell it has no Liberty for, and would then
# find no paths through it.
foreach inst [get_cells *] {
    set ref [get_property $inst ref_name]
    if {[get_lib_cells -quiet */$ref] eq {}} {
        error "no Liberty for $ref ([get_full_name $inst])"
    }
}

read_spef $out_dir/block.spef
read_sdc block/slice2.sdc

# endpoints by phase
# A phase is the set of ANT data pins whose CLK is on that net. The sum and
# carry ports are kept apart as outputs, and T and TC of the static path as
# static.
proc phase_pins {net} {
    set pins {}
    foreach clock_pin [get_pins -of_objects [get_nets $net]] {
        if {[get_property $clock_pin lib_pin_name] ne "CLK"} {
            continue
        }
        set inst [get_cells -of_objects $clock_pin]
        foreach pin [get_pins -of_objects $inst -filter "direction == input"] {
            if {[get_property $pin lib_pin_name] ne "CLK"} {
                lappend pins $pin
            }
        }
    }
    if {$pins eq {}} {
        error "no ANT cell is clocked by $net"
    }
    return $pins
}

set groups [list \
    ph1 [phase_pins ph1] \
    ph2 [phase_pins ph2] \
    outputs [get_ports {S[*] CO}] \
    static [get_ports {T[*] TC}]]

# The margin of a latch check is taken to the edge that closes it: the fall
# of its CLK pin for a rising input, the rise for a falling one.
proc closing_margin {end} {
    set slack [sta::format_time [$end slack] 6]
    if {![$end is_latch_check]} {
        return $slack
    }
    sta::redirect_string_begin
    sta::report_path_end $end
    return [report::borrow_margin [sta::redirect_string_end]]
}

# worst slack of a group, and for setup its least closing margin and the pin
proc worst {pins corner delay} {
    set ends [find_timing_paths -to $pins -corner $corner -path_delay $delay \
        -group_path_count 10000 -endpoint_path_count 1]
    set slack {}
    set margin {}
    foreach end $ends {
        lappend slack [sta::format_time [$end slack] 6]
        if {$delay eq "max"} {
            lappend margin [closing_margin $end]
        }
    }
    set worst [list [format %.3f [report::least $slack "$corner $delay slack"]]]
    if {$delay eq "max"} {
        set at [report::least_at $margin "$corner closing margin"]
        lappend worst [format %.3f [lindex $margin $at]] [[lindex $ends $at] pin]
    }
    return $worst
}

# summary
set period [format %.2f [get_property [get_clocks CLK] period]]
puts "slice2 at a $period ns clock, worst slack in ns"
puts "closing: setup margin to the latch's closing edge, borrowing taken out"
puts ""
puts [format "%-14s %-8s %8s %8s %8s  %s" corner group setup closing hold "least closing at"]
set closing_pins {}
foreach corner $corners {
    foreach {group pins} $groups {
        lassign [worst $pins $corner max] setup closing pin
        lassign [worst $pins $corner min] hold
        puts [format "%-14s %-8s %8s %8s %8s  %s" $corner $group $setup $closing $hold [get_full_name $pin]]
        dict set closing_pins $corner $group $pin
    }
}

# paths: setup to the pin of least closing margin, worst hold
foreach corner $corners {
    foreach {group pins} $groups {
        puts "\n-- $corner $group setup"
        report_checks -to [dict get $closing_pins $corner $group] \
            -corner $corner -path_delay max -fields {slew cap} -digits 3
        puts "\n-- $corner $group hold"
        report_checks -to $pins -corner $corner -path_delay min -fields {slew cap} -digits 3
    }
}

puts "\n-- clock pulse width"
report_check_types -min_pulse_width -violators
