# Dip bench figure: the deepest fall of a held-high output, from the lows in run.log

source [file join [file dirname [file normalize [info script]]] bench_log.tcl]

namespace eval dip {}

# supply and lowest levels that a dip deck printed, as {vdd lows}, where
# ngspice prints a measure as "low_x_5 = 1.79e+00 at= 5.52e-09"
proc dip::parse {text} {
    set vdd {}
    set lows [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^vdd\s*=} $line]} {
            set vdd [bench_log::supply $line [expr {$vdd ne {}}]]
        } elseif {[regexp {^low_\w+\s*=} $line]} {
            if {![regexp {^(low_\w+_\d+)\s*=\s*(\S+)(?:\s+at=\s*\S+)?$} $line -> name value]} {
                error "garbled line '$line'"
            }
            if {[dict exists $lows $name]} {
                error "$name printed twice"
            }
            dict set lows $name [bench_log::number $value $name]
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

# Writes a plain deck to folder/name.sp and runs it; ngspice's output
# model lines of a plain deck: the kit's full library at one process, and
# the temperature
proc dip::models {process celsius} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return ".lib \"$pdk/sky130A/libs.tech/combined/sky130.lib.spice\" $process\n.temp $celsius\n"
}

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
    lassign [parse [bench_log::read_log [file join $::env(SIGNOFF_DIR) run.log]]] vdd lows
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
