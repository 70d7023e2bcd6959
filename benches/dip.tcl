# Dip bench figure: the deepest fall of a held-high output, from the lows in run.log

namespace eval dip {}

proc dip::number {value what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# supply from a "vdd = 1.8" line; seen says one came before
proc dip::supply {line seen} {
    if {![regexp {^vdd\s*=\s*(\S+)$} $line -> value]} {
        error "garbled line '$line'"
    }
    if {$seen} {
        error "vdd printed twice"
    }
    set vdd [number $value vdd]
    if {$vdd <= 0} {
        error "vdd: '$vdd' is not a supply"
    }
    return $vdd
}

proc dip::count {value what} {
    if {![string is integer -strict $value] || $value < 0} {
        error "$what: '$value' is not a count"
    }
    return $value
}

# Lines of a searched deck's log, as a dict with vdd and the list of each
# kind of @ line under @kind.  kinds maps each @ name to its word count; a measure
# line "name = value" is kept under measures when it matches pattern.
proc dip::log {text kinds {pattern {}}} {
    set result [dict create measures {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^@error\s+(.*)$} $line -> message]} {
            error "the bench says: $message"
        } elseif {[regexp {^vdd\s*=} $line]} {
            dict set result vdd [supply $line [dict exists $result vdd]]
        } elseif {[regexp {^@(\w+)} $line -> kind]} {
            if {![dict exists $kinds $kind]} {
                error "unknown line '$line'"
            }
            if {[catch {llength $line} words] || $words != [dict get $kinds $kind]} {
                error "garbled line '$line'"
            }
            dict lappend result @$kind [lrange $line 1 end]
        } elseif {$pattern ne {} && [regexp "^${pattern}\\s*=" $line]} {
            if {![regexp "^(${pattern})\\s*=\\s*(\\S+)\$" $line -> name value]} {
                error "garbled line '$line'"
            }
            if {[dict exists $result measures $name]} {
                error "$name printed twice"
            }
            dict set result measures $name [number $value $name]
        }
    }
    if {![dict exists $result vdd]} {
        error "no vdd in the log"
    }
    return $result
}

proc dip::once {log kind} {
    if {![dict exists $log @$kind]} {
        error "no @$kind line in the log"
    }
    if {[llength [dict get $log @$kind]] != 1} {
        error "@$kind printed twice"
    }
    return [lindex [dict get $log @$kind] 0]
}

proc dip::lines {log kind} {
    if {![dict exists $log @$kind]} {
        error "no @$kind line in the log"
    }
    return [dict get $log @$kind]
}

# supply and lowest levels that a dip deck printed, as {vdd lows}, where
# ngspice prints a measure as "low_x_5 = 1.79e+00 at= 5.52e-09"
proc dip::parse {text} {
    set vdd {}
    set lows [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^vdd\s*=} $line]} {
            set vdd [supply $line [expr {$vdd ne {}}]]
        } elseif {[regexp {^low_\w+\s*=} $line]} {
            if {![regexp {^(low_\w+_\d+)\s*=\s*(\S+)(?:\s+at=\s*\S+)?$} $line -> name value]} {
                error "garbled line '$line'"
            }
            if {[dict exists $lows $name]} {
                error "$name printed twice"
            }
            dict set lows $name [number $value $name]
        }
    }
    if {$vdd eq {}} {
        error "no vdd in the log"
    }
    if {[dict size $lows] == 0} {
        error "no low_ measure in the log"
    }
    return [list $vdd $lows]
}

# deepest dip in percent of the supply, with its measure and low, the first
# of equals.  An output that stays above the supply counts as 0, because
# signoff takes a negative figure under a lone max for a sign error.
proc dip::worst {vdd lows} {
    if {[dict size $lows] == 0} {
        error "nothing to take the worst of"
    }
    set worst {}
    dict for {name low} $lows {
        set percent [expr {max(0.0, 100.0 * ($vdd - $low) / $vdd)}]
        if {$worst eq {} || $percent > [lindex $worst 0]} {
            set worst [list $percent $name $low]
        }
    }
    return $worst
}

proc dip::read_log {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Writes a plain deck to folder/name.sp and runs it; ngspice's output
proc dip::simulate {folder name text} {
    file mkdir $folder
    set path [file join $folder $name.sp]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "$name: ngspice failed: [string range $output end-400 end]"
    }
    return $output
}

proc dip::main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    lassign [parse [read_log [file join $::env(SIGNOFF_DIR) run.log]]] vdd lows
    lassign [worst $vdd $lows] percent name low
    regexp {^low_(\w+)_(\d+)$} $name -> output cycle
    puts [format "dip_pct = %.3f" $percent]
    puts [format "# worst: %s at %.4g V in the evaluate of cycle %d, of %d measured" \
        $output $low $cycle [dict size $lows]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dip::main} message]} {
        puts stderr "dip: $message"
        exit 1
    }
}
