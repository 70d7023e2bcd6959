# Cells, corners and grids of the characteriser

namespace eval char {
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25}
        ss_100C_1v60 {process ss vdd 1.6 temp 100}
    }

    # input slew (20% to 80%), ns
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}

    # output load, pF: inv_4 on the kit's inv_4 grid, clkbuf_8 on its
    # clkbuf_8 grid, ANT cells on its ha_2 grid
    variable loads {
        static {0.0005 0.00161275 0.00520193 0.0167788 0.0541202 0.174565 0.563059}
        clock  {0.0005 0.00174681 0.0061027 0.0213205 0.0744858 0.260225 0.909128}
        ant    {0.0005 0.00144863 0.00419704 0.0121599 0.0352302 0.102071 0.295725}
    }

    # stage: nodes A and K behind each output of an ANT cell, as extracted.
    # rdrive: a rough output resistance in kohm, and settle: the wait in ps
    # at no load (default 300), which only set how long each step of a bench
    # waits for the output to settle.  fa_2's sn rises through three pfets
    # in series, so SUM falls 370 ps after A at ss even into 0.5 fF.
    variable cells {
        ocpla__tap {
            kind tap
        }
        ocpla__inv_4 {
            kind static
            inputs {A}
            outputs {Y {!A}}
            rdrive 4
        }
        ocpla__clkbuf_8 {
            kind static
            inputs {A}
            outputs {X {A}}
            grid clock
            rdrive 1
        }
        ocpla__fa_2 {
            kind static
            inputs {A B CIN}
            outputs {COUT {(A&B)|(A&CIN)|(B&CIN)} SUM {(A&!B&!CIN)|(!A&B&!CIN)|(!A&!B&CIN)|(A&B&CIN)}}
            rdrive 8
            settle 1000
        }
        ocpla__ha_2 {
            kind static
            inputs {A B}
            outputs {COUT {A&B} SUM {(A&!B)|(!A&B)}}
            rdrive 6
            settle 600
        }
        ocpla__conb_1 {
            kind static
            inputs {}
            outputs {HI {1} LO {0}}
            rdrive 4
        }
        ocpla__ant_gp_2 {
            kind ant
            clock CLK
            inputs {A A_N B B_N}
            pairs {{A A_N} {B B_N}}
            outputs {P_N {(A&B)|(A_N&B_N)} G_N {A_N|B_N}}
            stage {P_N {xp_a xp_k} G_N {xg_a xg_k}}
            rdrive 6
        }
        ocpla__ant_ao21_2 {
            kind ant
            clock CLK
            inputs {G P C}
            outputs {X {G|(P&C)}}
            stage {X {a k}}
            rdrive 6
        }
        ocpla__ant_xor2_2 {
            kind ant
            clock CLK
            inputs {A A_N B B_N}
            pairs {{A A_N} {B B_N}}
            outputs {X {(A&B_N)|(A_N&B)}}
            stage {X {xs_a xs_k}}
            rdrive 6
        }
        ocpla__ant_or4_2 {
            kind ant
            clock CLK
            inputs {A B C D}
            outputs {X {A|B|C|D}}
            stage {X {xs_a xs_k}}
            rdrive 6
        }
    }
}

proc char::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "unknown cell '$name'"
    }
    return [dict get $cells $name]
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name'"
    }
    return [dict get $corners $name]
}

# Liberty function as a Tcl expression over the array v
proc char::tcl_expr {function} {
    if {![regexp {^[A-Za-z0-9_&|!^() ]+$} $function]} {
        error "garbled function '$function'"
    }
    set body [string map {& && | ||} $function]
    regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $body {$v(\1)} body
    return $body
}

proc char::evaluate {function state} {
    array set v $state
    return [expr [tcl_expr $function] ? 1 : 0]
}

# every input state; the second rail of a pair is the complement of the first
proc char::states {spec} {
    set inputs [dict get $spec inputs]
    set follow {}
    if {[dict exists $spec pairs]} {
        foreach pair [dict get $spec pairs] {
            lassign $pair rail complement
            dict set follow $complement $rail
        }
    }
    set free {}
    foreach pin $inputs {
        if {![dict exists $follow $pin]} {
            lappend free $pin
        }
    }
    set result {}
    set count [llength $free]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        set bit [expr {$count - 1}]
        foreach pin $free {
            dict set state $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        set full {}
        foreach pin $inputs {
            if {[dict exists $follow $pin]} {
                dict set full $pin [expr {1 - [dict get $state [dict get $follow $pin]]}]
            } else {
                dict set full $pin [dict get $state $pin]
            }
        }
        lappend result $full
    }
    return $result
}

# Liberty "when" of a state: A&!B
proc char::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}
