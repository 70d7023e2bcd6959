# ngspice sessions: decks, a worker pool and the result reader

namespace eval char {
    variable starts {}
    variable running 0
    variable failures {}
    variable queue {}
    variable results {}
    variable sessions {}
}

# Each job is one ngspice session: a dict of name, cell, corner, deck and expect.
proc char::job {name cell corner deck expect} {
    return [dict create name $name cell $cell corner $corner deck $deck expect $expect]
}

# deck header: the kit's combined models, the corner, supplies and the extracted
# cell.  Only the MOSFET parts of the combined library are included, since
# sky130.lib.spice takes about 7 s to read its other device families.
proc char::header {title corner netlist} {
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models $pdk/sky130A/libs.tech/combined/continuous
    set lines [list "* $title" \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach name [list parameters_fet_[dict get $c process] parameters_res_nom parameters_cap_nom \
            models_global models_fet] {
        lappend lines ".include \"$models/$name.spice\""
    }
    lappend lines \
        ".temp [dict get $c temp]" \
        ".include \"$netlist\"" \
        "vvpwr vpwr 0 $vdd" \
        "vvpb vpb 0 $vdd" \
        "vvgnd vgnd 0 0" \
        "vvnb vnb 0 0" \
        ".option method=gear reltol=1e-4 trtol=1 noinit" \
        ""
    return [join $lines \n]
}

# "@res name value" lines; every expected name once, as a number, and the closing "@end"
proc char::parse {text expect} {
    set found {}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Error\M} $line] || [regexp {^\s*Fatal\M} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[string match "@error*" $line]} {
            error [string trim [string range $line 6 end]]
        }
        if {[string trim $line] eq "@end"} {
            set ended 1
            continue
        }
        if {![string match "@res*" $line]} {
            continue
        }
        if {[llength $line] != 3} {
            error "garbled result line '$line'"
        }
        lassign $line -> name value
        if {![string is double -strict $value]} {
            error "result $name is not a number: '$value'"
        }
        if {[dict exists $found $name]} {
            error "result $name given twice"
        }
        dict set found $name $value
    }
    if {!$ended} {
        error "the session did not end"
    }
    foreach name $expect {
        if {![dict exists $found $name]} {
            error "no result $name"
        }
    }
    return $found
}

proc char::launch {dir} {
    return [open [list | ngspice -b deck.sp 2>@1] r]
}

# results of an earlier run, read back from its logs
proc char::read_jobs {jobs rundir} {
    set results {}
    foreach job $jobs {
        set log [file join $rundir [dict get $job corner] [dict get $job name] log.txt]
        if {![file exists $log]} {
            error "no log $log to reuse"
        }
        set f [open $log]
        set text [read $f]
        close $f
        dict set results [dict get $job corner] [dict get $job name] [parse $text [dict get $job expect]]
    }
    return $results
}

# wall time of one session, as "NAME CORNER CELL 12.3 s"
proc char::session_text {session} {
    lassign $session name corner cell milliseconds
    return [format "%s %s %s %.1f s" $name $corner $cell [expr {$milliseconds / 1000.0}]]
}

# sessions {name corner cell milliseconds} longest first, at most count of them
proc char::longest {sessions {count 10}} {
    return [lrange [lsort -integer -decreasing -index 3 $sessions] 0 [expr {$count - 1}]]
}

# run every job, at most $workers at once, each in its own folder
proc char::run_jobs {jobs workers rundir} {
    variable starts
    variable running 0
    variable failures {}
    variable queue $jobs
    variable results {}
    variable done 0
    variable sessions {}

    set here [pwd]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set queue [lassign $queue job]
            set dir [file join $rundir [dict get $job corner] [dict get $job name]]
            file delete -force $dir
            file mkdir $dir
            set f [open [file join $dir deck.sp] w]
            puts -nonewline $f [dict get $job deck]
            close $f
            cd $dir
            set started [clock milliseconds]
            set channel [launch $dir]
            cd $here
            dict incr starts "[dict get $job cell]/[dict get $job corner]"
            fconfigure $channel -blocking 0
            fileevent $channel readable [list char::collect $channel $job $dir {} $started]
            incr running
        }
        vwait char::done
    }

    if {[llength $sessions] > 0} {
        puts "char: longest sessions"
        foreach session [longest $sessions] {
            puts "  [session_text $session]"
        }
    }
    if {[llength $failures] > 0} {
        error "characterisation failed:\n[join $failures \n]"
    }
    return $results
}

proc char::collect {channel job dir text started} {
    variable running
    variable failures
    variable results
    variable done
    variable sessions
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list char::collect $channel $job $dir $text $started]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set session [list [dict get $job name] [dict get $job corner] [dict get $job cell] \
        [expr {[clock milliseconds] - $started}]]
    lappend sessions $session
    puts "char: session [session_text $session]"
    set f [open [file join $dir log.txt] w]
    puts -nonewline $f $text
    close $f
    set name [dict get $job name]
    if {$status} {
        lappend failures "$name ([dict get $job corner]): ngspice failed, see $dir/log.txt"
    } elseif {[catch {parse $text [dict get $job expect]} values]} {
        lappend failures "$name ([dict get $job corner]): $values, see $dir/log.txt"
    } else {
        dict set results [dict get $job corner] $name $values
    }
    incr running -1
    set done 1
}
