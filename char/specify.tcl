# Verilog specify blocks from the typical Liberty:
#   tclsh char/specify.tcl LIB SOURCE_DIR OUT_DIR CELL...
# copies verilog/CELL.v to OUT_DIR with its specify block rewritten.  Each
# delay and limit is the table's value at one point, so it lies in its range.

namespace eval specify {
    # point of a 7 by 7 table (slew index, load index) and of a constraint table
    variable point {2 3}
    variable constraint_point 1
}

# Liberty text as a tree: a list of {kind name args body}, kind group or attribute
proc specify::tokens {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set tokens {}
    foreach {match} [regexp -all -inline {"[^"]*"|[A-Za-z_][A-Za-z0-9_.\-\[\]]*|-?[0-9][0-9.eE+\-]*|[(){}:;,]} $text] {
        lappend tokens $match
    }
    return $tokens
}

proc specify::parse {text} {
    set tokens [tokens $text]
    set position 0
    set tree [statements tokens position]
    if {$position != [llength $tokens]} {
        error "Liberty: unexpected '[lindex $tokens $position]'"
    }
    return $tree
}

proc specify::statements {tokensName positionName} {
    upvar 1 $tokensName tokens $positionName position
    set result {}
    while {$position < [llength $tokens] && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value [string trim [lindex $tokens $position] \"]
            incr position
            if {[lindex $tokens $position] ne ";"} {
                error "Liberty: no ';' after $name"
            }
            incr position
            lappend result [list attribute $name $value {}]
        } elseif {$next eq "("} {
            incr position
            set args {}
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "Liberty: unclosed '(' after $name"
                }
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend args [string trim $token \"]
                }
                incr position
            }
            incr position
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                set body [statements tokens position]
                if {[lindex $tokens $position] ne "\}"} {
                    error "Liberty: unclosed group $name"
                }
                incr position
                lappend result [list group $name $args $body]
            } else {
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
                lappend result [list attribute $name $args {}]
            }
        } else {
            error "Liberty: garbled statement at '$name'"
        }
    }
    return $result
}

proc specify::children {tree kind name} {
    set found {}
    foreach node $tree {
        if {[lindex $node 0] eq $kind && [lindex $node 1] eq $name} {
            lappend found $node
        }
    }
    return $found
}

proc specify::attribute {tree name} {
    set found [children $tree attribute $name]
    if {[llength $found] != 1} {
        error "Liberty: [llength $found] '$name' attributes where one is due"
    }
    return [lindex $found 0 2]
}

# value of a table at the chosen point
proc specify::table_value {group} {
    variable point
    variable constraint_point
    set body [lindex $group 3]
    set rows [lmap row [lindex [children $body attribute values] 0 2] {split [string map {" " ""} $row] ,}]
    if {[llength $rows] == 0} {
        error "Liberty: table [lindex $group 1] has no values"
    }
    if {[llength $rows] == 1} {
        set value [lindex $rows 0 $constraint_point]
    } else {
        set value [lindex $rows {*}$point]
    }
    if {![string is double -strict $value]} {
        error "Liberty: table [lindex $group 1] has no number at its point"
    }
    return $value
}

proc specify::table {timing name} {
    set found [children [lindex $timing 3] group $name]
    if {[llength $found] != 1} {
        error "Liberty: timing from [attribute [lindex $timing 3] related_pin] has [llength $found] $name tables"
    }
    return [table_value [lindex $found 0]]
}

proc specify::ns {value} {
    return [format %.3f $value]
}

# specify block of one cell
proc specify::block {cell} {
    set lines {}
    foreach pin [children [lindex $cell 3] group pin] {
        set name [lindex $pin 2 0]
        foreach timing [children [lindex $pin 3] group timing] {
            set body [lindex $timing 3]
            set related [attribute $body related_pin]
            set type [attribute $body timing_type]
            switch $type {
                combinational {
                    # a rise-only arc (ANT data followed while CLK is high) gets one delay
                    if {[llength [children $body group cell_fall]] == 0} {
                        lappend lines "    ($related => $name) = [ns [table $timing cell_rise]];"
                    } else {
                        lappend lines "    ($related => $name) = ([ns [table $timing cell_rise]], [ns [table $timing cell_fall]]);"
                    }
                }
                rising_edge {
                    lappend lines "    ($related => $name) = ([ns [table $timing cell_rise]], [ns [table $timing cell_fall]]);"
                }
                setup_rising - hold_rising - setup_falling - hold_falling {
                    lassign [split $type _] kind clock
                    set clock_edge [expr {$clock eq "rising" ? "posedge" : "negedge"}]
                    foreach {group edge} {rise_constraint posedge fall_constraint negedge} {
                        if {[llength [children $body group $group]] > 0} {
                            dict set checks "$clock_edge $related $name $edge" $kind [table $timing $group]
                        }
                    }
                }
                min_pulse_width {
                    lappend lines "    \$width(posedge $related, [ns [table $timing rise_constraint]]);"
                }
                default {
                    error "no specify form for timing type $type"
                }
            }
        }
    }
    if {[info exists checks]} {
        dict for {key limits} $checks {
            lassign $key clock_edge related name edge
            foreach kind {setup hold} {
                if {![dict exists $limits $kind]} {
                    error "$name: $kind of $edge $name to $clock_edge $related without its partner"
                }
            }
            lappend lines "    \$setuphold($clock_edge $related, $edge $name, [ns [dict get $limits setup]], [ns [dict get $limits hold]]);"
        }
    }
    return $lines
}

# source text with its specify block replaced, or added before endmodule
proc specify::rewrite {source lines library} {
    set block "    // specify block written by char/specify.tcl from $library\n    specify\n"
    append block [join $lines \n] \n "    endspecify\n"
    if {[regexp {\n    // specify block written by[^\n]*\n    specify\n.*?\n    endspecify\n} $source]} {
        regsub {\n    // specify block written by[^\n]*\n    specify\n.*?\n    endspecify\n} $source "\n$block" source
        return $source
    }
    set at [string last "endmodule" $source]
    if {$at < 0} {
        error "no endmodule"
    }
    return "[string range $source 0 [expr {$at - 1}]]$block[string range $source $at end]"
}

proc specify::main {argv} {
    if {[llength $argv] < 4} {
        error "usage: specify.tcl LIB SOURCE_DIR OUT_DIR CELL..."
    }
    set cells [lassign $argv library source_dir out_dir]
    set f [open $library]
    set tree [parse [read $f]]
    close $f
    set top [children $tree group library]
    if {[llength $top] != 1} {
        error "$library: no library group"
    }
    file mkdir $out_dir
    foreach name $cells {
        set found {}
        foreach cell [children [lindex $top 0 3] group cell] {
            if {[lindex $cell 2 0] eq $name} {
                set found $cell
            }
        }
        if {$found eq {}} {
            error "$library: no cell $name"
        }
        set f [open [file join $source_dir $name.v]]
        set source [read $f]
        close $f
        set lines [block $found]
        if {[llength $lines] > 0} {
            set source [rewrite $source $lines [file tail $library]]
        }
        set f [open [file join $out_dir $name.v] w]
        puts -nonewline $f $source
        close $f
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {specify::main $argv} message]} {
        puts stderr "specify: $message"
        exit 1
    }
}
