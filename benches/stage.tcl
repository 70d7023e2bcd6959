# ant_stage table from one ngspice log per corner; a missing or non-numeric figure fails

namespace eval stage {
    variable figures {dip_pct rise_ps fall_ps supply_fc clk_fc}
    variable cases {}
    foreach kind {paper switched} {
        foreach block {g pc} {
            foreach load {05 12} {
                lappend cases ${kind}_${block}_${load}
            }
        }
    }
}

# "case NAME dip rise fall supply clock" lines of one log
proc stage::read_log {path} {
    variable figures
    variable cases
    set channel [open $path]
    set text [read $channel]
    close $channel

    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "case" || [lindex $line 1] eq "dip_pct"} {
            continue
        }
        set name [lindex $line 1]
        set values [lrange $line 2 end]
        if {[llength $values] != [llength $figures]} {
            error "$path: $name has [llength $values] figures, not [llength $figures]"
        }
        foreach figure $figures value $values {
            if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
                error "$path: $name $figure is not a number: '$value'"
            }
        }
        dict set found $name $values
    }
    foreach name $cases {
        if {![dict exists $found $name]} {
            error "$path: no figures for $name"
        }
    }
    return $found
}

proc stage::label {name} {
    lassign [split $name _] kind block load
    set load [expr {$load eq "05" ? "0.5" : $load}]
    return [format "%-8s %-2s %4s fF" $kind [string toupper $block] $load]
}

proc stage::run {paths} {
    variable figures
    variable cases
    if {[llength $paths] == 0} {
        error "usage: stage.tcl LOG..."
    }
    set table {}
    foreach path $paths {
        dict set table [file tail [file dirname $path]] [read_log $path]
    }

    puts "ant_stage on the ant_ao21_2 N-block: held-high dip, CLK to X delays, charge of a held-high cycle"
    puts [format "%-12s %-19s %8s %8s %8s %10s %7s" corner case {*}$figures]
    dict for {corner found} $table {
        foreach name $cases {
            puts [format "%-12s %-19s %8s %8s %8s %10s %7s" $corner [label $name] {*}[dict get $found $name]]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "stage.tcl"} {
    if {[catch {stage::run $argv} message]} {
        puts stderr "stage: $message"
        exit 1
    }
}
