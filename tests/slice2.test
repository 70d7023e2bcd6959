# slice2 transistor-level bench: the deck writer, the reader of its run,
# the post script, and the committed deck against its generator
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches slice2_vectors.tcl]
source [file join $root tests slice2_check.tcl]

set magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech magic sky130A.magicrc]

# block/extract.tcl on a folder, as {status output}
proc extract_in {folder} {
    set status [catch {exec env BLOCK_DIR=$folder magic -dnull -noconsole -rcfile $::magicrc \
        [file join $::root block extract.tcl] < /dev/null 2>@1} output]
    return [list $status $output]
}

proc contents {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# value of a list of {time volts} breakpoints at time
proc level_at {points time} {
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$time <= $t1} {
            if {$time <= $t0 || $t1 == $t0} {
                return $v0
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# breakpoints of a clock whose 50% crossings rise at n * period + shift
proc clock_points {vdd period cycles ramp shift invert} {
    set low [expr {$invert ? $vdd : 0.0}]
    set high [expr {$invert ? 0.0 : $vdd}]
    set points [list [list 0.0 $low]]
    for {set n 1} {$n <= $cycles} {incr n} {
        set rise [expr {$n * $period + $shift}]
        set fall [expr {$rise + $period / 2.0}]
        lappend points [list [expr {$rise - $ramp / 2}] $low] [list [expr {$rise + $ramp / 2}] $high]
        lappend points [list [expr {$fall - $ramp / 2}] $high] [list [expr {$fall + $ramp / 2}] $low]
    }
    return $points
}

# A made-up run of the bench on vectors: CLK rises at each whole period,
# ph1 follows it, ph2 is its inverse late by lag, and each output takes
# the pair's value at delay after the pair's second rising edge.  levels
# overrides one output of one pair with a flat voltage: {pair node volts}.
proc synthetic {vectors args} {
    array set option {-vdd 1.8 -period 1e-9 -step 5e-12 -ramp 20e-12 -lag 30e-12 -levels {}
        -delays {s0 300e-12 s1 300e-12 co 300e-12} -cycles {}}
    array set option $args
    set vdd $option(-vdd)
    set period $option(-period)
    set ramp $option(-ramp)
    set cycles [expr {$option(-cycles) eq {} ? [llength $vectors] + 3 : $option(-cycles)}]
    set end [expr {($cycles + 0.25) * $period}]

    set waves [dict create \
        clk [clock_points $vdd $period $cycles $ramp 0.0 0] \
        ph1 [clock_points $vdd $period $cycles $ramp 0.0 0] \
        ph2 [clock_points $vdd $period $cycles $ramp $option(-lag) 1]]
    foreach node {s0 s1 co} {
        set delay [dict get $option(-delays) $node]
        set level 0.0
        set points [list [list 0.0 0.0]]
        foreach vector $vectors k [lsearch -all $vectors *] {
            lassign $vector a b ci s co
            set bit [dict get [dict create s0 [expr {$s & 1}] s1 [expr {$s >> 1}] co $co] $node]
            set next [expr {$bit ? $vdd : 0.0}]
            foreach override $option(-levels) {
                lassign $override pair name volts
                if {$pair == $k + 1 && $name eq $node} {
                    set next $volts
                }
            }
            set at [expr {($k + 2) * $period + $delay}]
            lappend points [list [expr {$at - $ramp / 2}] $level] [list [expr {$at + $ramp / 2}] $next]
            set level $next
        }
        dict set waves $node $points
    }

    set lines [list " time v(clk) v(s0) v(s1) v(co) v(xblock.ph1) v(xblock.ph2)"]
    for {set i 0} {$i * $option(-step) <= $end} {incr i} {
        set time [expr {$i * $option(-step)}]
        set row [list [format %.10e $time]]
        foreach node {clk s0 s1 co ph1 ph2} {
            lappend row [format %.10e [level_at [dict get $waves $node] $time]]
        }
        lappend lines " [join $row { }]"
    }
    return [join $lines \n]\n
}

proc run_log {vdd period pairs} {
    return "Circuit: slice2\nNo. of Data Rows : 100\nvdd = $vdd\nperiod = $period\npairs = $pairs\n"
}

# pairs in which every output toggles
set toggling {{0 0 0 0 0} {3 3 1 3 1} {0 0 0 0 0} {3 3 1 3 1}}

proc figures {vectors args} {
    set text [slice2::report [run_log 1.8 1e-9 [llength $vectors]] [synthetic $vectors {*}$args] $vectors]
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# post script on a folder's files, as {status stdout stderr}
proc post {files} {
    set folder [makeDirectory slice2_post]
    dict for {name text} $files {
        set f [open [file join $folder $name] w]
        puts -nonewline $f $text
        close $f
    }
    set errors [file join $folder stderr.txt]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $::root benches slice2_vectors.tcl] 2> $errors} output]
    if {$status} {
        set output {}
    }
    set message [string trim [contents $errors]]
    removeDirectory slice2_post
    return [list $status $output $message]
}

# vectors file

test vectors-committed {64 pairs: all 32 in counting order, then the same 32 reordered} -body {
    set vectors [slice2_deck::read_vectors]
    set counting {}
    foreach a {0 1 2 3} {
        foreach b {0 1 2 3} {
            foreach ci {0 1} {
                lappend counting [list $a $b $ci]
            }
        }
    }
    set inputs [lmap vector $vectors {lrange $vector 0 2}]
    list [llength $vectors] [expr {[lrange $inputs 0 31] eq $counting}] \
        [expr {[lsort [lrange $inputs 32 end]] eq [lsort $counting]}] \
        [expr {[lrange $inputs 32 end] ne $counting}]
} -result {64 1 1 1}

test vectors-garbled {a line with four fields fails} -body {
    slice2_deck::parse_vectors "# header\n0 0 0 0 0\n1 0 1 0\n"
} -returnCodes error -result {line 3: expected A B CI S CO, got '1 0 1 0'}

test vectors-wide {an operand past two bits fails} -body {
    slice2_deck::parse_vectors "4 0 0 0 0\n"
} -returnCodes error -result {line 1: A = '4' is not a value from 0 to 3}

test vectors-word {a word for a number fails} -body {
    slice2_deck::parse_vectors "0 0 x 0 0\n"
} -returnCodes error -result {line 1: CI = 'x' is not a value from 0 to 1}

test vectors-empty {a file with no pair fails} -body {
    slice2_deck::parse_vectors "# header only\n"
} -returnCodes error -result {no operand pair}

test vectors-missing {a missing vectors file fails} -body {
    slice2_deck::read_vectors [file join $root tests cases no_such_vectors.txt]
} -returnCodes error -match glob -result {missing *no_such_vectors.txt}

# deck

test deck-current {the committed deck is the generator's} -setup {
    set folder [makeDirectory slice2_deck]
} -body {
    set path [slice2_deck::write $folder]
    expr {[contents $path] eq [contents [file join $root benches slice2_vectors.sp]]}
} -cleanup {
    removeDirectory slice2_deck
} -result 1

test deck-pwl {a bit ramps only where it changes, at the middle of that pair's low phase} -body {
    slice2_deck::pwl {0 0 1 1 0}
} -result "pwl(0 0\n+ {2.75 * period - ramp / 2} 0\n+ {2.75 * period + ramp / 2} {vdd}\n+ {4.75 * period - ramp / 2} {vdd}\n+ {4.75 * period + ramp / 2} 0)"

test deck-pwl-still {a bit that never changes holds its first level} -body {
    slice2_deck::pwl {1 1 1}
} -result "pwl(0 {vdd})"

test deck-ports {the deck's instance follows the port order that block/extract.tcl checks} -body {
    regexp -line {^set ports \{(.*)\}$} [contents [file join $root block extract.tcl]] -> ports
    set nodes [lmap port $ports {
        expr {$port eq "VGND" ? "0" : [string tolower [string map {[ {} ] {}} $port]]}
    }]
    expr {$nodes eq $slice2_deck::ports}
} -result 1

test deck-end {the run lasts past the third rising edge after the last pair} -body {
    regexp -line {^\.tran \S+ \{(\S+) \* period\}$} [slice2_deck::deck $toggling] -> periods
    expr {$periods > [slice2_deck::move_at 3] + 3}
} -result 1

test deck-probes {the deck writes the columns that the reader expects} -body {
    regexp -line {^wrdata (\S+) (.*)$} [slice2_deck::deck $toggling] -> file probes
    list $file [regsub -all {v\((?:xblock\.)?(\w+)\)} $probes {\1}]
} -result {slice2_waves.txt {clk s0 s1 co ph1 ph2}}

# reader on made-up runs

test reader-right {every pair right} -body {
    dict get [figures $toggling] wrong
} -result 0

test reader-wrong-sum {a pair whose sum differs from the expected one is counted} -body {
    set text [slice2::report [run_log 1.8 1e-9 4] [synthetic $toggling -levels {{2 s1 0.0}}] $toggling]
    list [regexp -line {^wrong = 1$} $text] [regexp -line {^# pair 2: 3 \+ 3 \+ 1 = 1 3 \(CO S\), sampled 1 1$} $text]
} -result {1 1}

test reader-wrong-carry {a pair whose carry differs is counted once} -body {
    dict get [figures $toggling -levels {{3 co 1.8} {3 s0 1.8}}] wrong
} -result 1

test reader-half-high {a high output just above half the supply reads 1} -body {
    dict get [figures $toggling -levels {{2 s0 0.901}}] wrong
} -result 0

test reader-half-high-under {a high output just below half the supply reads 0} -body {
    dict get [figures $toggling -levels {{2 s0 0.899}}] wrong
} -result 1

test reader-half-low {a low output just below half the supply reads 0} -body {
    dict get [figures $toggling -levels {{3 co 0.899}}] wrong
} -result 0

test reader-half-low-over {a low output just above half the supply reads 1} -body {
    dict get [figures $toggling -levels {{3 co 0.901}}] wrong
} -result 1

test reader-half-exact {an output exactly at half the supply is undecided, so wrong} -body {
    dict get [figures $toggling -levels {{3 co 0.9}}] wrong
} -result 1

test reader-settle {margin from the last crossing to the sample} -body {
    # crossings 300 ps after the second edge, sampled 50 ps before the third
    dict get [figures $toggling] settle_margin_ps
} -result 650.0

test reader-settle-first {the least margin on the first output} -body {
    dict get [figures $toggling -delays {s0 420e-12 s1 300e-12 co 200e-12}] settle_margin_ps
} -result 530.0

test reader-settle-last {the least margin on the last output} -body {
    dict get [figures $toggling -delays {s0 200e-12 s1 300e-12 co 420e-12}] settle_margin_ps
} -result 530.0

test reader-settle-names {the report names the output and pair of the least margin} -body {
    set text [slice2::report [run_log 1.8 1e-9 4] [synthetic $toggling -delays {s0 200e-12 s1 300e-12 co 420e-12}] $toggling]
    regexp -line {^# 4 pairs at 1000 MHz; least settle margin on CO of pair 2$} $text
} -result 1

test reader-overlap {ph2 falling 30 ps after ph1 rises, 20 ps ramps: 42 ps above 20% together} -body {
    format %.1f [dict get [figures $toggling] overlap_ps]
} -result 42.0

test reader-overlap-falling {ph2 rising 40 ps before ph1 falls overlaps at the falling edge: 52 ps} -body {
    format %.1f [dict get [figures $toggling -lag -40e-12] overlap_ps]
} -result 52.0

test overlap-cycles {each cycle's overlap under the number of its rising edge} -body {
    set columns [dict create time {0.75 1.0 1.1 1.75 2.0 2.05 2.75} \
        ph1 {0 1 1 0 1 1 0} ph2 {1 1 0 1 1 0 1}]
    dict map {cycle total} [slice2::overlaps $columns 1.0 1.0] {format %.3f $total}
} -result {1 0.280 2 0.240}

test overlap-level-above {ph2 dipping to just above 20% still overlaps ph1 throughout} -body {
    set columns [dict create time {0.75 1.0 1.5 1.6} ph1 {1 1 1 1} ph2 {1 0.201 0.201 1}]
    lassign [slice2::overlap $columns 1.0 1.0] longest cycle
    list [format %.3f $longest] $cycle
} -result {0.850 1}

test overlap-level-below {ph2 dipping to just below 20% ends the overlap near its dip} -body {
    set columns [dict create time {0.75 1.0 1.5 1.6} ph1 {1 1 1 1} ph2 {1 0.199 0.199 1}]
    lassign [slice2::overlap $columns 1.0 1.0] longest cycle
    list [format %.3f $longest] $cycle
} -result {0.350 1}

test overlap-none {phases never both above 20% give no overlap} -body {
    set columns [dict create time {0.75 1.0 1.1 1.5 1.6} ph1 {0 0 1 1 0} ph2 {1 0.1 0.1 0.1 1}]
    slice2::overlap $columns 1.0 1.0
} -result {0.0 {}}

test crossings-interpolated {a crossing is placed linearly between points} -body {
    slice2::crossings {0 1 2 3} {0.0 1.0 0.2 0.0} 0.5
} -result {{0.5 1} {1.625 0}}

test crossings-touch {a point exactly on the level is no crossing} -body {
    slice2::crossings {0 1 2} {0.0 0.5 0.0} 0.5
} -result {}

test overlap-longest-first {the longer of two cycles' overlaps, longer first} -body {
    set columns [dict create time {0.75 1.0 1.1 1.75 2.0 2.05 2.75} \
        ph1 {0 1 1 0 1 1 0} ph2 {1 1 0 1 1 0 1}]
    lassign [slice2::overlap $columns 1.0 1.0] longest cycle
    list [format %.3f $longest] $cycle
} -result {0.280 1}

test overlap-longest-last {the longer of two cycles' overlaps, longer last} -body {
    set columns [dict create time {0.75 1.0 1.05 1.75 2.0 2.1 2.75} \
        ph1 {0 1 1 0 1 1 0} ph2 {1 1 0 1 1 0 1}]
    lassign [slice2::overlap $columns 1.0 1.0] longest cycle
    list [format %.3f $longest] $cycle
} -result {0.280 2}

# failures

test log-short {a run one pair short of the vectors file fails} -body {
    slice2::report [run_log 1.8 1e-9 3] [synthetic $toggling] $toggling
} -returnCodes error -result {the deck ran 3 pairs, the vectors file holds 4}

test waves-short {a run that ends before the last pair's sample fails} -body {
    slice2::report [run_log 1.8 1e-9 4] [synthetic $toggling -cycles 5] $toggling
} -returnCodes error -match glob -result {pair 4: the run ends at * before its third rising CLK edge}

test log-no-vdd {a log without vdd fails} -body {
    slice2::parse_log "period = 1e-9\npairs = 4\n"
} -returnCodes error -result {no vdd in the log}

test log-garbled {a garbled period fails} -body {
    slice2::parse_log "vdd = 1.8\nperiod = 1e-9x\npairs = 4\n"
} -returnCodes error -result {period: '1e-9x' is not a number}

test log-twice {a figure printed twice fails} -body {
    slice2::parse_log "vdd = 1.8\nvdd = 1.8\nperiod = 1e-9\npairs = 4\n"
} -returnCodes error -result {vdd printed twice}

test log-error {an ngspice error fails} -body {
    slice2::parse_log "Error: no such vector v(s0)\nvdd = 1.8\nperiod = 1e-9\npairs = 4\n"
} -returnCodes error -result {ngspice: Error: no such vector v(s0)}

test waves-garbled {a garbled number in the waveforms fails} -body {
    slice2::parse_waves " time v(clk) v(s0) v(s1) v(co) v(xblock.ph1) v(xblock.ph2)\n0 0 0 0 0 0 1.8\n1e-12 0 0 0 0 nan 1.8\n"
} -returnCodes error -result {line 3: 'nan' is not a number}

test waves-short-line {a line short of a column fails} -body {
    slice2::parse_waves " time v(clk) v(s0) v(s1) v(co) v(xblock.ph1) v(xblock.ph2)\n0 0 0 0 0 0 1.8\n1e-12 0 0 0 0 1.8\n"
} -returnCodes error -result {line 3: 6 columns, expected 7}

test waves-columns {columns other than the deck's fail} -body {
    slice2::parse_waves " time v(clk) v(s1) v(s0) v(co) v(xblock.ph1) v(xblock.ph2)\n0 0 0 0 0 0 1.8\n1e-12 0 0 0 0 0 1.8\n"
} -returnCodes error -match glob -result {columns are 'time v(clk) v(s1) v(s0)*', expected time clk s0 s1 co ph1 ph2}

test waves-backwards {time running backwards fails} -body {
    slice2::parse_waves " time v(clk) v(s0) v(s1) v(co) v(xblock.ph1) v(xblock.ph2)\n2e-12 0 0 0 0 0 1.8\n1e-12 0 0 0 0 0 1.8\n"
} -returnCodes error -result {line 3: time 1e-12 runs backwards}

test waves-empty {an empty waveform file fails} -body {
    slice2::parse_waves ""
} -returnCodes error -result {the waveform file holds no run}

test post-missing-waves {the post script fails without the waveform file} -body {
    post [dict create run.log [run_log 1.8 1e-9 64]]
} -match glob -result {1 {} {slice2_vectors: missing */slice2_waves.txt}}

test post-missing-log {the post script fails without run.log} -body {
    post [dict create slice2_waves.txt [synthetic $toggling]]
} -match glob -result {1 {} {slice2_vectors: missing */run.log}}

test post-vectors {the post script reads the committed vectors and fails a short run} -body {
    post [dict create run.log [run_log 1.8 1e-9 64] slice2_waves.txt [synthetic $toggling]]
} -match glob -result {1 {} {slice2_vectors: pair 6: the run ends at * before its third rising CLK edge}}

# hand check's agreement

test check-agree-inside {a bench margin 2% above the plain deck's agrees} -body {
    slice2_check::agree "settle margin" 612.0 600.0
} -result {}

test check-agree-over {a bench margin just past 2% above the plain deck's fails} -body {
    slice2_check::agree "settle margin" 612.1 600.0
} -returnCodes error -match glob -result {the bench's settle margin (612.1 ps) is not within 12.0 ps*}

test check-agree-under {a bench margin just past 2% below the plain deck's fails} -body {
    slice2_check::agree "settle margin" 587.9 600.0
} -returnCodes error -match glob -result {the bench's settle margin (587.9 ps) is not within 12.0 ps*}

test check-agree-floor {small margins agree within 5 ps} -body {
    slice2_check::agree overlap 104.9 100.0
} -result {}

test check-agree-floor-over {small margins just past 5 ps apart fail} -body {
    slice2_check::agree overlap 94.9 100.0
} -returnCodes error -match glob -result {the bench's overlap (94.9 ps) is not within 5.0 ps*}

test check-agree-garbled {a garbled margin fails} -body {
    slice2_check::agree "settle margin" 600ps 600.0
} -returnCodes error -result {settle margin: '600ps' is not a number}

test check-netlist-missing {a missing block netlist fails} -body {
    slice2_check::need [file join $root build no_such_block slice2.spice]
} -returnCodes error -match glob -result {missing */no_such_block/slice2.spice}

# extraction

test extract-no-layout {extraction without the routed GDS fails} -setup {
    set folder [file normalize [makeDirectory slice2_extract_empty]]
} -body {
    extract_in $folder
} -cleanup {
    removeDirectory slice2_extract_empty
} -match glob -result {1 *missing */slice2_extract_empty/block.gds*}

test extract-no-device {a layout with the block's ports and no device fails} -setup {
    set folder [file normalize [makeDirectory slice2_extract_bare]]
    set script [file join $folder bare.tcl]
    set f [open $script w]
    puts $f "load slice2"
    set index 0
    foreach port {A[0] A[1] B[0] B[1] CI CLK CO S[0] S[1] TC T[0] T[1] VGND VPWR} {
        set x [expr {200 * $index}]
        puts $f "box $x 0 [expr {$x + 100}] 100"
        puts $f "paint metal1"
        puts $f [list label $port c metal1]
        puts $f "select area label"
        puts $f "port make [incr index]"
        puts $f "select clear"
    }
    puts $f "gds write [file join $folder block.gds]"
    puts $f "quit -noprompt"
    close $f
    exec magic -dnull -noconsole -rcfile $::magicrc $script < /dev/null >& [file join $folder bare.log]
    set f [open [file join $folder block.def] w]
    puts $f "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN slice2 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 10000 10000 ) ;\nEND DESIGN"
    close $f
} -body {
    extract_in $folder
} -cleanup {
    removeDirectory slice2_extract_bare
} -match glob -result {1 *the extracted netlist holds no device*}

cleanupTests
