# drawing package, run in plain tclsh with Magic's commands stubbed
package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl ocpla ocpla.tcl]

# Magic stubs: record what is painted and labelled
set ::box {0 0 0 0}
set ::painted {}
set ::labels {}
proc box {args} {
    if {[lindex $args 0] eq "values"} { set args [lrange $args 1 end] }
    set ::box $args
}
proc paint {layer} { lappend ::painted [list $layer {*}$::box] }
proc erase {args} {}
proc load {args} {}
proc select {args} {}
proc property {args} {}
proc label {name args} { lappend ::labels [list $name {*}$::box] }
proc port {args} {}

proc painted {layer} {
    set out {}
    foreach p $::painted {
        if {[lindex $p 0] eq $layer} { lappend out [lrange $p 1 end] }
    }
    return $out
}
proc reset {} {
    set ::painted {}
    set ::labels {}
    set ocpla::cell ""
    set ocpla::width 0
}

# grid
test units-1 {a value on the 5 nm grid} -body {
    ocpla::units 0.46
} -result 92
test units-2 {just off the 5 nm grid} -body {
    ocpla::units 0.4625
} -returnCodes error -match glob -result {*off the 5 nm grid}
test units-3 {garbled number} -body {
    ocpla::units 0.4x
} -returnCodes error -match glob -result {not a number*}
test units-4 {missing number} -body {
    ocpla::units
} -returnCodes error -match glob -result {wrong # args*}

# widths
test sites-1 {whole number of sites} -body {
    ocpla::sites 16.10
} -result 35
test sites-2 {just past a whole number of sites} -body {
    ocpla::sites 0.465
} -returnCodes error -match glob -result {*not a whole number of sites}
test sites-3 {just short of a whole number of sites} -body {
    ocpla::sites 0.455
} -returnCodes error -match glob -result {*not a whole number of sites}
test sites-4 {zero width} -body {
    ocpla::sites 0
} -returnCodes error -match glob -result {*not a whole number of sites}
test begin-1 {begin refuses a width past a whole number of sites} -setup reset -body {
    ocpla::begin x_1 0.925 {A Y}
} -returnCodes error -match glob -result {*not a whole number of sites}
test begin-2 {begin needs a port order} -setup reset -body {
    ocpla::begin x_1 0.92 {}
} -returnCodes error -result {no port order given}
test begin-3 {begin refuses an unknown class} -setup reset -body {
    ocpla::begin x_1 0.92 {A} BLOCK
} -returnCodes error -result {unknown cell class 'BLOCK'}

# template
test template-1 {rails 0.96 um wide centred on the edges} -setup reset -body {
    ocpla::begin x_1 0.92 {A VGND VPWR}
    painted metal1
} -result {{0 -96 184 96} {0 992 184 1184}}
test template-2 {nwell from 2.72 um to 0.19 um over the top} -setup reset -body {
    ocpla::begin x_1 0.92 {A VGND VPWR}
    painted nwell
} -result {{0 544 184 1126}}
test template-4 {nwell of a one-site cell widened to 0.84 um about its centre} -setup reset -body {
    ocpla::begin x_1 0.46 {VGND VPWR} SPACER
    painted nwell
} -result {{-38 544 130 1126}}
test template-5 {nwell of a two-site cell kept to the cell} -setup reset -body {
    ocpla::begin x_1 0.92 {VGND VPWR} SPACER
    painted nwell
} -result {{0 544 184 1126}}
test template-6 {spacer gets the row cell's implants} -setup reset -body {
    ocpla::begin x_1 0.46 {VGND VPWR} SPACER
    dict keys $ocpla::hints
} -result {NSDM PSDM LVTN STDCELL}
test template-3 {one rail contact a site on each rail} -setup reset -body {
    ocpla::begin x_1 1.38 {A VGND VPWR}
    llength [painted viali]
} -result 6

# pins
test pin-1 {pin on the site grid is labelled there} -setup {
    reset
    ocpla::begin x_1 1.84 {A Y VGND VPWR}
} -body {
    ocpla::pin A 0.69 1.0 2.0
    set ::labels
} -result {{A 121 200 155 400}}
test pin-2 {pin just right of the site grid} -setup {
    reset
    ocpla::begin x_1 1.84 {A Y VGND VPWR}
} -body {
    ocpla::pin A 0.695 1.0 2.0
} -returnCodes error -match glob -result {*off the site grid}
test pin-3 {pin just left of the site grid} -setup {
    reset
    ocpla::begin x_1 1.84 {A Y VGND VPWR}
} -body {
    ocpla::pin A 0.685 1.0 2.0
} -returnCodes error -match glob -result {*off the site grid}
test pin-4 {pin outside the cell} -setup {
    reset
    ocpla::begin x_1 1.84 {A Y VGND VPWR}
} -body {
    ocpla::pin A 2.07 1.0 2.0
} -returnCodes error -match glob -result {*outside the cell}
test pin-5 {pin with an argument missing} -setup {
    reset
    ocpla::begin x_1 1.84 {A Y VGND VPWR}
} -body {
    ocpla::pin A 0.69 1.0
} -returnCodes error -match glob -result {wrong # args*}
test pin-6 {pin with a garbled coordinate} -setup {
    reset
    ocpla::begin x_1 1.84 {A Y VGND VPWR}
} -body {
    ocpla::pin A 0.69 1,0 2.0
} -returnCodes error -match glob -result {not a number*}
test pin-7 {pin not in the port order} -setup {
    reset
    ocpla::begin x_1 1.84 {A Y VGND VPWR}
} -body {
    ocpla::pin B 0.69 1.0 2.0
} -returnCodes error -match glob -result {pin B is not in the port order*}
test pin-8 {pin before any cell} -setup reset -body {
    ocpla::pin A 0.69 1.0 2.0
} -returnCodes error -result {no cell begun}
test pin-9 {pin with an unknown direction} -setup {
    reset
    ocpla::begin x_1 1.84 {A Y VGND VPWR}
} -body {
    ocpla::pin A 0.69 1.0 2.0 sideways
} -returnCodes error -result {unknown pin direction 'sideways'}

# devices
test fet-1 {device just under the model's 0.42 um} -setup reset -body {
    ocpla::fet n 0.69 0.36 0.415
} -returnCodes error -match glob -result {*below the 0.42 um model limit}
test fet-2 {device at 0.42 um with its endcaps} -setup reset -body {
    ocpla::fet n 0.69 0.36 0.42
    list [painted nmoslvt] [painted poly]
} -result {{{123 72 153 156}} {{123 46 153 72} {123 156 153 182}}}
test fet-3 {unknown device type} -setup reset -body {
    ocpla::fet q 0.69 0.36 1.0
} -returnCodes error -result {unknown device type 'q'}
test fet-4 {device just under the 0.15 um length} -setup reset -body {
    ocpla::fet n 0.69 0.36 0.42 0.145
} -returnCodes error -result {length 0.145 um is below the 0.15 um minimum}
test fet-5 {longer device: gate and endcaps as long} -setup reset -body {
    ocpla::fet p 0.69 4.64 0.42 0.25
    list [painted pmos] [lsort -unique [lmap r [painted poly] {expr {[lindex $r 2] - [lindex $r 0]}}]]
} -result {{{113 928 163 1012}} 50}
test fet-6 {garbled length} -setup reset -body {
    ocpla::fet n 0.69 0.36 0.42 long
} -returnCodes error -result {length long um is below the 0.15 um minimum}
test pair-1 {delay pair sizes without the length of the last P} -setup reset -body {
    ocpla::delay_pair 0.33 {wn 0.42 wp 0.42 n1 0.4 p1 0.15 n2 0.15}
} -returnCodes error -result {delay pair sizes lack p2}
test pair-2 {delay pair P device taller than its row} -setup reset -body {
    ocpla::delay_pair 0.33 {wn 0.42 wp 1.05 n1 0.15 p1 0.15 n2 0.15 p2 0.15}
} -returnCodes error -result {delay pair widths 0.42 and 1.05 do not fit their rows}
test pair-3 {delay pair columns and each gate at its own length} -setup reset -body {
    array set column [ocpla::delay_pair 0.33 {wn 0.5 wp 0.6 n1 0.4 p1 0.15 n2 0.2 p2 0.3}]
    list [lmap k {0 1 2 3 4} {format %.3f $column($k)}] [painted nmoslvt] [painted pmos]
} -result {{0.330 0.675 1.020 1.365 1.710} {{95 72 175 172} {253 72 293 172}} {{120 892 150 1012} {243 892 303 1012}}}
test stage-4 {N5 one site past N4, K and the rest one site further out} -setup reset -body {
    array set stage [ocpla::ant_fixed 2.30 1]
    lmap h {2 3 n5 4 6 10} {format %.3f $stage($h)}
} -result {2.990 3.335 3.795 4.140 4.830 6.210}
test stage-5 {mirrored stage: N5 towards the N block} -setup reset -body {
    array set stage [ocpla::ant_fixed 6.44 -1]
    lmap h {2 3 n5 4 10} {format %.3f $stage($h)}
} -result {5.750 5.405 4.945 4.600 2.530}
test stage-1 {stage direction must be 1 or -1} -setup reset -body {
    ocpla::ant_fixed 1 2
} -returnCodes error -result {direction must be 1 or -1}
test stage-2 {stage origin off the 5 nm grid} -setup reset -body {
    ocpla::ant_fixed 5.9825 1
} -returnCodes error -match glob -result {*off the 5 nm grid}
test stage-3 {stage with its origin missing} -setup reset -body {
    ocpla::ant_fixed 1
} -returnCodes error -match glob -result {wrong # args*}
test widths-1 {output widths at their limits: P2 reaches down, N5's pad rises clear} -setup reset -body {
    ocpla::ant_fixed 2.30 1 {n 1.35 p 1.8}
    set tall [lmap p [painted nmoslvt] {expr {([lindex $p 3] - [lindex $p 1]) / 200.0}}]
    set p2 [lindex [painted pmos] 0]
    set pads [lmap p [painted polycont] {expr {([lindex $p 1] + [lindex $p 3]) / 400.0}}]
    list $tall [expr {[lindex $p2 1] / 200.0}] [lindex $pads end]
} -result {{1.35 1.35 1.35 1.0 1.0} 3.26 1.985}
test widths-2 {N just past its limit is refused} -setup reset -body {
    ocpla::ant_fixed 2.30 1 {n 1.355}
} -returnCodes error -result {output width '1.355' is outside 1.0 to 1.35 um}
test widths-3 {P2 just past its limit is refused} -setup reset -body {
    ocpla::ant_fixed 2.30 1 {p 1.805}
} -returnCodes error -result {output width '1.805' is outside 1.0 to 1.8 um}
test widths-4 {narrower than the template's row is refused} -setup reset -body {
    ocpla::ant_fixed 2.30 1 {n 0.95}
} -returnCodes error -result {output width '0.95' is outside 1.0 to 1.35 um}
test widths-5 {garbled and unknown widths are refused} -setup reset -body {
    list [catch {ocpla::ant_fixed 2.30 1 {n wide}} a] $a [catch {ocpla::ant_fixed 2.30 1 {n 1.2 k 1.0}} b] $b
} -result {1 {output width 'wide' is outside 1.0 to 1.35 um} 1 {output widths must be n and p, not 'n p k'}}
test single-1 {single stage with a gate missing its x} -setup reset -body {
    ocpla::ant_single {G 4.37 P} {5.06 F}
} -returnCodes error -result {gates must be pairs of pin and x}
test single-2 {single stage with a strip contact on an unknown net} -setup reset -body {
    ocpla::ant_single {G 6.67} {6.90 K}
} -returnCodes error -result {strip contact net must be F or A, not 'K'}
test single-3 {single stage with no strip contact} -setup reset -body {
    ocpla::ant_single {G 4.37} {}
} -returnCodes error -result {contacts must be pairs of x and net}
test single-4 {single stage with a gate just off the site grid} -setup {
    reset
    ocpla::begin c 8.28 {C CLK G P VGND VNB VPB VPWR X}
} -body {
    ocpla::ant_single {G 6.675} {6.90 F}
} -returnCodes error -match glob -result {*off the site grid}
test single-5 {pads alternate and every pin is labelled} -setup {
    reset
    ocpla::begin c 8.28 {C CLK G P VGND VNB VPB VPWR X}
} -body {
    ocpla::ant_single {P 6.67 C 7.13 G 7.59} {7.36 F 7.82 A}
    set pads [lmap p [painted polycont] {expr {[lindex $p 1] / 200.0}}]
    list [lsort -unique [lrange $pads end-2 end]] [lsort [lmap l $::labels {lindex $l 0}]]
} -result {{1.785 2.465} {C CLK G P X}}
test or-1 {OR stage of no inputs is refused} -setup reset -body {
    ocpla::ant_or c 0
} -returnCodes error -result {an ANT OR stage takes 1 to 9 inputs, not '0'}
test or-2 {OR stage of ten inputs is refused} -setup reset -body {
    ocpla::ant_or c 10
} -returnCodes error -result {an ANT OR stage takes 1 to 9 inputs, not '10'}
test or-3 {OR stage with a garbled count is refused} -setup reset -body {
    list [catch {ocpla::ant_or c 4x} a] $a [catch {ocpla::ant_or c 4.0} b] $b [catch {ocpla::ant_or c {}} c] $c
} -result {1 {an ANT OR stage takes 1 to 9 inputs, not '4x'} 1 {an ANT OR stage takes 1 to 9 inputs, not '4.0'} 1 {an ANT OR stage takes 1 to 9 inputs, not ''}}
test or-4 {OR widths from one to nine inputs} -body {
    lmap n {1 4 9} {ocpla::or_width $n}
} -result {4.60 5.06 7.36}
test or-5 {four-input row: pins on the site grid, block gates and contacts A and F in turn} -setup reset -body {
    set width [ocpla::ant_or c 4]
    set gates [lmap p [lrange [painted nmoslvt] 0 3] {expr {([lindex $p 0] + [lindex $p 2]) / 400.0}}]
    set contacts [lmap p [lrange [painted ndiffc] 0 4] {expr {([lindex $p 0] + [lindex $p 2]) / 400.0}}]
    set nets {}
    foreach x $contacts {
        foreach p [painted viali] {
            if {abs(([lindex $p 0] + [lindex $p 2]) / 400.0 - $x) < 1e-6} {
                set y [expr {([lindex $p 1] + [lindex $p 3]) / 400.0}]
                if {[dict exists {0.735 F 1.06 A} $y]} { lappend nets [dict get {0.735 F 1.06 A} $y] }
            }
        }
    }
    set pins {}
    foreach l $::labels {
        if {[lindex $l 0] in {A B C D}} {
            lappend pins [expr {([lindex $l 1] + [lindex $l 3]) / 400.0}]
        }
    }
    list $width [lsort [lmap l $::labels {lindex $l 0}]] $pins $gates $contacts $nets
} -result {5.06 {A B C CLK D VGND VNB VPB VPWR X} {0.69 1.15 1.61 2.07} {0.53 0.99 1.45 1.91} {0.3 0.76 1.22 1.68 2.14} {A F A F A}}
test or-6 {nine-input row: inputs A to I, N strip to 7.225 um} -setup reset -body {
    set width [ocpla::ant_or c 9]
    set right [tcl::mathfunc::max {*}[lmap p [painted ndiff] {lindex $p 2}]]
    list $width [ocpla::or_inputs 9] [expr {$right / 200.0}]
} -result {7.36 {A B C D E F G H I} 7.225}
test or-7 {OR stage output widths: 1.3 um drawn, just either side refused} -setup reset -body {
    set drawn [catch {ocpla::ant_or c 4 {} {n 1.3}}]
    reset
    list $drawn [catch {ocpla::ant_or c 4 {} {n 1.305}} a] $a [catch {ocpla::ant_or c 4 {} {n 1.295}} b] $b \
        [catch {ocpla::ant_or c 4 {} {n wide}} c] $c
} -result {0 1 {the OR stage draws N4, N5 and N2 1.3 um wide only, not '1.305'} 1 {the OR stage draws N4, N5 and N2 1.3 um wide only, not '1.295'} 1 {the OR stage draws N4, N5 and N2 1.3 um wide only, not 'wide'}}
test or-8 {OR stage refuses a pair and a P2 it cannot draw} -setup reset -body {
    list [catch {ocpla::ant_or c 4 {n2 0.16}} a] $a [catch {ocpla::ant_or c 4 {} {p 1.2}} b] $b \
        [catch {ocpla::ant_or c 4 {} {n 1.3 k 1.0}} c] $c
} -result {1 {the OR stage draws its delay pair 0.42 um wide, and all but ND1 0.15 um long} 1 {the OR stage draws P2 1.0 um wide only} 1 {output widths must be n and p, not 'n p k'}}
test or-9 {four-input row with a 0.26 um ND1: still 11 sites, ND1 on the pair strip} -setup reset -body {
    set width [ocpla::ant_or c 4 {n1 0.26} {n 1.3}]
    set pair {}
    foreach p [painted nmoslvt] {
        if {[lindex $p 1] == 386} {
            lappend pair [expr {([lindex $p 2] - [lindex $p 0]) / 200.0}] [expr {([lindex $p 3] - [lindex $p 1]) / 200.0}]
        }
    }
    list $width [ocpla::sites $width] $pair
} -result {5.06 11 {0.26 0.42 0.15 0.42}}
test or-10 {OR stage ND1 just past either limit refused} -setup reset -body {
    list [catch {ocpla::ant_or c 4 {n1 0.265}} a] $a [catch {ocpla::ant_or c 4 {n1 0.145}} b] $b
} -result {1 {the OR stage draws ND1 0.15 to 0.26 um long, not '0.265'} 1 {the OR stage draws ND1 0.15 to 0.26 um long, not '0.145'}}
test or-11 {OR stage with a garbled ND1 length is refused} -setup reset -body {
    list [catch {ocpla::ant_or c 4 {n1 0.2x}} a] $a [catch {ocpla::ant_or c 4 {n1 {}}} b] $b \
        [catch {ocpla::ant_or c 4 {n1 0.2225}} c] $c
} -result {1 {the OR stage draws ND1 0.15 to 0.26 um long, not '0.2x'} 1 {the OR stage draws ND1 0.15 to 0.26 um long, not ''} 1 {0.2225 um is off the 5 nm grid}}
test or-12 {OR stage still refuses a longer PD1 beside a longer ND1} -setup reset -body {
    list [catch {ocpla::ant_or c 4 {p1 0.2}} a] $a [catch {ocpla::ant_or c 4 {n1 0.22 p1 0.2}} b] $b
} -result {1 {the OR stage draws its delay pair 0.42 um wide, and all but ND1 0.15 um long} 1 {the OR stage draws its delay pair 0.42 um wide, and all but ND1 0.15 um long}}
test or-13 {OR pair columns: unchanged at 0.15 um, ND1 grows left to its limit, then right} -body {
    lmap nd1 {0.15 0.22 0.26} {
        set cols [dict get [ocpla::or_plan 4 $nd1] cols]
        lmap key {clkb nd1_left nd1_right rail nd2 clkd n2_col} { dict get $cols $key }
    }
} -result {{2.600 2.740 2.890 3.030 3.245 3.460 3.735} {2.530 2.670 2.890 3.030 3.245 3.460 3.735} {2.495 2.635 2.895 3.035 3.250 3.465 3.740}}
test mcon-1 {garbled mcon pad direction} -setup reset -body {
    ocpla::mcon 0.69 2.0 horizontal
} -returnCodes error -result {mcon pad direction must be h or v}
test strip-1 {strip of one contact column} -setup reset -body {
    ocpla::strip n 1 0.36 1.0 {Y}
} -returnCodes error -result {a strip needs at least two contact columns}
test strip-2 {strip gates halfway between contacts} -setup reset -body {
    lmap x [ocpla::strip p 1 3.26 1.8 {Y VPWR Y}] { format %.3f $x }
} -result {0.690 1.150}
test drc-1 {Magic DRC with no error count fails} -setup {
    reset
    proc drc {args} { if {[lrange $args 0 1] eq {list count}} { return "" } }
} -body {
    ocpla::drc_count
} -cleanup {
    rename drc {}
} -returnCodes error -result {Magic DRC gave no error count: ''}
test drc-2 {Magic DRC count of zero} -setup {
    reset
    proc drc {args} { if {[lrange $args 0 1] eq {list count}} { return 0 } }
} -body {
    ocpla::drc_count
} -cleanup {
    rename drc {}
} -result 0
test rect-1 {empty rectangle} -setup reset -body {
    ocpla::rect li1 1.0 1.0 1.0 2.0
} -returnCodes error -match glob -result {empty li1 rectangle*}

# mcon cuts as LEF obstructions
set lef_obs "MACRO x\n  PIN A\n  END A\n  OBS\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n  END\nEND x\nEND LIBRARY\n"
set lef_bare "MACRO x\n  PIN A\n  END A\nEND x\nEND LIBRARY\n"
test cuts-into-obs {cuts join the macro's obstructions} {
    ocpla::cut_obs $lef_obs x {{0.1 0.1 0.27 0.27}}
} "MACRO x\n  PIN A\n  END A\n  OBS\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n      LAYER mcon ;\n        RECT 0.100 0.100 0.270 0.270 ;\n  END\nEND x\nEND LIBRARY\n"
test cuts-new-obs {a macro without obstructions gets them} {
    ocpla::cut_obs $lef_bare x {{0.1 0.1 0.27 0.27}}
} "MACRO x\n  PIN A\n  END A\n  OBS\n      LAYER mcon ;\n        RECT 0.100 0.100 0.270 0.270 ;\n  END\nEND x\nEND LIBRARY\n"
test cuts-none {no cut leaves the text alone} {
    expr {[ocpla::cut_obs $lef_obs x {}] eq $lef_obs}
} 1
test cuts-no-end {a LEF without the macro's END fails} -body {
    ocpla::cut_obs $lef_obs y {{0.1 0.1 0.27 0.27}}
} -returnCodes error -result {no END y in the LEF}
test cuts-garbled {a garbled cut fails} -body {
    ocpla::cut_obs $lef_obs x {{0.1 0.1 0.27}}
} -returnCodes error -result {garbled cut '0.1 0.1 0.27'}
test cuts-off-grid {a cut off the 5 nm grid fails} -body {
    ocpla::cut_obs $lef_obs x {{0.1 0.1 0.27 0.2701}}
} -returnCodes error -result {0.2701 um is off the 5 nm grid}

cleanupTests
