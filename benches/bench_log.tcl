# Bench log reader: vdd, @ lines and measures

namespace eval bench_log {}

# ngspice's own complaints, which a post script sees before signoff does
proc bench_log::errors {text} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\y|failed!$|simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice: $line"
        }
    }
}

proc bench_log::number {value what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# supply from a "vdd = 1.8" line; seen says one came before
proc bench_log::supply {line seen} {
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

proc bench_log::count {value what} {
    if {![string is integer -strict $value] || $value < 0} {
        error "$what: '$value' is not a count"
    }
    return $value
}

# Lines of a searched deck's log, as a dict with vdd and the list of each
# kind of @ line under @kind.  kinds maps each @ name to its word count; a measure
# line "name = value" is kept under measures when it matches pattern.
proc bench_log::log {text kinds {pattern {}}} {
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

proc bench_log::once {log kind} {
    if {![dict exists $log @$kind]} {
        error "no @$kind line in the log"
    }
    if {[llength [dict get $log @$kind]] != 1} {
        error "@$kind printed twice"
    }
    return [lindex [dict get $log @$kind] 0]
}

proc bench_log::lines {log kind} {
    if {![dict exists $log @$kind]} {
        error "no @$kind line in the log"
    }
    return [dict get $log @$kind]
}

proc bench_log::read_log {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# one log a corner, folder/CORNER/name, each read by parser, as a dict by
# corner; a failure names the file
proc bench_log::corner_logs {folder corners name parser} {
    set logs {}
    foreach corner $corners {
        set path [file join $folder $corner $name]
        if {[catch {$parser [read_log $path]} log]} {
            error "$path: $log"
        }
        dict set logs $corner $log
    }
    return $logs
}

# whether each named value lies in its range of limits, a dict of
# {low high} by name; a name without a range is free
proc bench_log::within {names values limits} {
    foreach name $names value $values {
        if {![dict exists $limits $name]} {
            continue
        }
        lassign [dict get $limits $name] low high
        if {$value < $low - 1e-6 || $value > $high + 1e-6} {
            return 0
        }
    }
    return 1
}
