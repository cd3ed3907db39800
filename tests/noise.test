# ==============================================================================
# noise.test -- known answers for the noise referral through the delay
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl noise.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Corner settings of the deck builders, put back after each test
proc corner_settings {} {
    set ::saved [array get ::env SIGNOFF_*]
    lappend ::saved {*}[array get ::env PDK_ROOT]
    foreach {name value} {
        DIR     /nonexistent
        HEADER  /nonexistent/header.spice
        NETLIST /nonexistent/cells.spice
        VDD     1.2
        VREF    1.0
        VTRIM   0.5
        FCLK    1.2e6
        RSOURCE 1000
    } {
        set ::env(SIGNOFF_$name) $value
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /nonexistent
    }
}

proc corner_removal {} {
    array unset ::env SIGNOFF_*
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $::saved
}

# A noise2 'print all' as ngspice writes it for one kit NMOS, a resistor and
# the total; the device line of the NMOS holds a wrong value, as ngspice's does.
set printed {
inoise_total = 4.1694526940e-04
inoise_total_n.xdut.xcore.xmin.nsg13_lv_nmos = 9.0196500577e-05
onoise_total = 5.0000000000e-01
onoise_total_n.xdut.xcore.xmin.nsg13_lv_nmos = 9.9000000000e+00
onoise_total_n.xdut.xcore.xmin.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_total_n.xdut.xcore.xmin.nsg13_lv_nmos_flicker = 3.0000000000e-01
onoise_total_n.xdut.xcore.xmin.nsg13_lv_nmos_idid = 4.0000000000e-01
onoise_total_rcur0 = 0.0000000000e+00
}

# ------------------------------------------------------------------------------
# Starved path
# ------------------------------------------------------------------------------

test path-fixed {INV 0 keeps the four fixed stages} -body {
    noise::path 0
} -result {1 2 3 4}

test path-segments {INV 5 adds the first and last segments} -body {
    noise::path 5
} -result {1 2 3 4 5 6 11 12 13 14 15 16 17 18 19 20}

test path-pairs {every code has two stages a pair of trim::pairs} -body {
    set matched 1
    for {set inv 0} {$inv < 8} {incr inv} {
        if {[llength [noise::path $inv]] != 2 * [trim::pairs $inv]} {
            set matched 0
        }
    }
    set matched
} -result 1

test path-range {an INV code outside its field fails} -body {
    noise::path 8
} -returnCodes error -match glob -result {inv code '8' is out of range}

test path-polarity {odd stages are NMOS-starved, even ones PMOS-starved} -body {
    list [noise::node 7] [noise::polarity 1] [noise::polarity 20]
} -result {c07 n p}

# ------------------------------------------------------------------------------
# Delays, slope and band
# ------------------------------------------------------------------------------

test delays-steps {LAUNCH to the first node, node to node, the last to EDGE, in ns} -body {
    set log "time_launch = 1.0e-06\ntime_c01 = 1.047e-06\ntime_c02 = 1.068e-06\ntime_c03 = 1.09e-06\ntime_c04 = 0.5e-06\ntime_edge = 1.1e-06\n"
    lmap delay [noise::delays $log {1 2 3 4}] {format %.3f $delay}
} -result {47.000 21.000 22.000 10.000}

test delays-order {a node that crosses before the one ahead of it fails} -body {
    noise::delays "time_launch = 1e-06\ntime_c01 = 0.9e-06\ntime_edge = 2e-06\n" {1 2}
} -returnCodes error -match glob -result {c01 crosses at 0.9e-06 s, not after*}

test delays-missing {a node that never crossed fails} -body {
    noise::delays "time_launch = 1e-06\ntime_c01 = 1.1e-06\n" {1 2}
} -returnCodes error -match glob -result {the log printed no 'time_edge = number'}

test slope-value {4 ns less over 4 mV is 1 ns/mV} -body {
    noise::slope {100 200 110} {99 198 109} 0.004
} -result 1.0

test slope-sign {a delay that rises with T fails} -body {
    noise::slope {100 200} {101 200} 0.004
} -returnCodes error -match glob -result {the chain delay does not fall as T rises*}

test slope-lengths {launches of different paths fail} -body {
    noise::slope {100 200} {100} 0.004
} -returnCodes error -match glob -result {launches of 2 and 1 stages give no slope}

test band-window {a 25 ns window has a 20 MHz noise bandwidth} -body {
    near [noise::band 25] 20e6 1e-3
} -result 1

test band-zero {a stage without delay fails} -body {
    noise::band 0
} -returnCodes error -match glob -result {a stage delay of 0 ns gives no band}

# ------------------------------------------------------------------------------
# Printed contributions
# ------------------------------------------------------------------------------

test contributions-sources {sources are kept in order, the device line is not} -body {
    noise::contributions $printed
} -result {{n.xdut.xcore.xmin.nsg13_lv_nmos flicker 0.0000000000e+00} {n.xdut.xcore.xmin.nsg13_lv_nmos flicker 3.0000000000e-01} {n.xdut.xcore.xmin.nsg13_lv_nmos idid 4.0000000000e-01} {rcur0 {} 0.0000000000e+00}}

test contributions-nan {a source that is not a number fails} -body {
    noise::contributions "onoise_total_rcur0 = nan\n"
} -returnCodes error -match glob -result {the noise of rcur0 is 'nan', not a finite rms value}

test contributions-garbled {a line broken by another message fails} -body {
    noise::contributions "onoise_total_rdel3 = 1e-50\nonoise_total_rdel3_thermal = 1.Note: Starting dynamic gmin stepping\n"
} -returnCodes error -match glob -result {unreadable noise line*}

test contributions-empty {a log without contributions fails} -body {
    noise::contributions "onoise_total = 5.0e-01\n"
} -returnCodes error -result {the log holds no noise contributions}

test check-total {the sources add in power to the total} -body {
    noise::check [noise::contributions $printed] 0.5 run
} -result {}

test check-mismatch {sources that miss the total fail} -body {
    noise::check [noise::contributions $printed] 0.6 run
} -returnCodes error -match glob -result {the contributions of run add to 0.5, not to its total of 0.6}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

test group-bias {bias devices fall in their groups} -body {
    lmap instance {xmin xmsw xmpd xmu4 xmk2 xmnd xmnu xmpu} {
        noise::group n.xdut.xcore.$instance.nsg13_lv_nmos {1 2 3 4}
    }
} -result {xmin xmin mirror mirror mirror nbdn nbup nbup}

test group-stage {a path stage is its own group, a bypassed one is not} -body {
    list [noise::group n.xdut.xcore.xs03.xms.nsg13_lv_nmos {1 2 3 4}] \
        [noise::group n.xdut.xcore.xs07.xms.nsg13_lv_nmos {1 2 3 4}]
} -result {stage03 other}

test group-other {the latch, the buffer chain and the pins are other} -body {
    lmap device {n.xdut.xcore.xmln1.nsg13_lv_nmos n.xdut.xdelay.xp00.xmps.nsg13_lv_pmos rcur0} {
        noise::group $device {1 2 3 4}
    }
} -result {other other other}

# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------

# One device of each bias group, then one starver of each stage of INV 0
proc bias_devices {scale} {
    set found {}
    foreach instance {xmin xmpd xmnd xmnu} {
        lappend found [list n.xdut.xcore.$instance.nsg13_lv_nmos flicker [expr {0.1 * $scale}]]
        lappend found [list n.xdut.xcore.$instance.nsg13_lv_nmos idid [expr {0.2 * $scale}]]
    }
    return $found
}

proc bias_run {scale} {
    set found [bias_devices $scale]
    foreach stage {1 2 3 4} {
        lappend found [list n.xdut.xcore.xs0$stage.xms.nsg13_lv_nmos idid 9.0]
    }
    return $found
}

proc stage_run {stage value} {
    set found [bias_devices 10]
    foreach number {1 2 3 4} {
        lappend found [list n.xdut.xcore.xs0$number.xms.nsg13_lv_nmos idid [expr {$number == $stage ? $value : 7.0}]]
    }
    return $found
}

proc fake_runs {} {
    set runs [dict create {n bias} [bias_run 1] {p bias} [bias_run 2]]
    foreach stage {1 2 3 4} {
        dict set runs [list stage $stage] [stage_run $stage [expr {0.1 * $stage}]]
    }
    return $runs
}

test coherent-sum {a source heard in two runs adds in amplitude} -body {
    set amplitudes [noise::coherent [list [bias_run 1] [bias_run 2]]]
    dict get $amplitudes {n.xdut.xcore.xmin.nsg13_lv_nmos 2}
} -result {idid 0.6000000000000001}

test coherent-order {two runs that list a device's sources in another order fail} -body {
    noise::coherent [list {{d flicker 1} {d idid 2}} {{d idid 1} {d flicker 2}}]
} -returnCodes error -match glob -result {d lists source 'idid' where another run lists 'flicker'}

test combine-bias {bias groups add both polarities in amplitude, with their flicker} -body {
    set found [noise::combine [fake_runs] {1 2 3 4}]
    lassign [dict get $found xmin] power flicker
    list [near $power [expr {0.3 ** 2 + 0.6 ** 2}] 1e-12] [near $flicker 0.09 1e-12]
} -result {1 1}

test combine-stage {each stage comes from its own run and band only} -body {
    set found [noise::combine [fake_runs] {1 2 3 4}]
    lmap stage {1 2 3 4} {format %.4f [lindex [dict get $found stage0$stage] 0]}
} -result {0.0100 0.0400 0.0900 0.1600}

test combine-sum {the total holds every group once} -body {
    set found [noise::combine [fake_runs] {1 2 3 4}]
    lassign [noise::sum $found *] power flicker
    list [format %.4f $power] [format %.4f $flicker] [format %.4f [lindex [noise::sum $found stage*] 0]]
} -result {2.1000 0.3600 0.3000}

test combine-missing-run {a stage without its run fails} -body {
    set runs [fake_runs]
    dict unset runs {stage 3}
    noise::combine $runs {1 2 3 4}
} -returnCodes error -result {no noise run for 'stage 3'}

test combine-missing-group {a netlist whose names miss a group fails} -body {
    set runs [fake_runs]
    dict set runs {n bias} [lsearch -all -inline -not -glob [dict get $runs {n bias}] *xmnu*]
    dict set runs {p bias} [lsearch -all -inline -not -glob [dict get $runs {p bias}] *xmnu*]
    noise::combine $runs {1 2 3 4}
} -returnCodes error -match glob -result {no noise from nbup: *}

test lsb-scale {2.5 ns rms at 2.5 ns/mV is 1 mV, 1.024 LSB of a 1 V reference} -body {
    near [noise::lsb 6.25 2.5 1.0] 1.024 1e-12
} -result 1

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test deck-held {sensed stages sit at VDD/2, the others at the rail they reach} -setup {
    corner_settings
} -cleanup {
    corner_removal
} -body {
    set falling [noise::deck {cur 8 inv 0 del 1} n {47 21 22 23} 1.2e6]
    set rising [noise::deck {cur 8 inv 0 del 1} p {47 21 22 23} 1.2e6]
    list [regexp {vsense_c01 xdut\.xcore\.c01\s+0 \{vdd / 2\}} $falling] \
        [regexp {vhold_c04\s+xdut\.xcore\.c04\s+0 \{vdd\}} $falling] \
        [regexp {vsense_c04 xdut\.xcore\.c04\s+0 \{vdd / 2\}} $rising] \
        [regexp {vhold_c03\s+xdut\.xcore\.c03\s+0 0\n} $rising]
} -result {1 1 1 1}

test deck-delay {the delay node sums tau ln|I| over the sensed stages} -setup {
    corner_settings
} -cleanup {
    corner_removal
} -body {
    set deck [noise::deck {cur 8 inv 0 del 1} p {47 21 22 23} 1.2e6]
    list [regexp {21 \* ln\(abs\(i\(vsense_c02\)\)\) \+\n\+ 23 \* ln\(abs\(i\(vsense_c04\)\)\)} $deck] \
        [regexp {vsense_c01} $deck]
} -result {1 0}

test deck-solver {the noise deck runs on the Sparse solver with summaries} -setup {
    corner_settings
} -cleanup {
    corner_removal
} -body {
    set deck [noise::deck {cur 8 inv 0 del 1} n {47 21 22 23} 2e7]
    list [regexp -line {^\.option sparse$} $deck] [regexp -line -nocase {^\.option.*klu} $deck] \
        [regexp -line {^noise v\(delay\) vtop dec 20 10 2e\+07 1$} $deck]
} -result {1 0 1}

test deck-delays {a delay list of another length fails} -setup {
    corner_settings
} -cleanup {
    corner_removal
} -body {
    noise::deck {cur 8 inv 0 del 1} n {47 21} 1.2e6
} -returnCodes error -result {2 delays for a path of 4 stages}

test slope-deck-crossings {every path node but the last, then EDGE, is measured after the trial launch} -setup {
    corner_settings
} -cleanup {
    corner_removal
} -body {
    set deck [noise::slope_deck {cur 8 inv 1 del 1} 0.5]
    lassign [trim::schedule [trim::corner] 3 60e-9] rises
    set start [trim::time [lindex $rises end]]
    list [llength [regexp -all -inline {\.meas tran time_c0\d when} $deck]] \
        [regexp "time_c05 when v\\(xcomparator\\.xcore\\.c05\\)=0\\.6 cross=1 td=$start" $deck] \
        [regexp "time_launch when v\\(launch\\)=0\\.6 rise=1 td=$start" $deck] \
        [regexp "time_edge when v\\(xcomparator\\.edge\\)=0\\.6 rise=1 td=$start" $deck] \
        [regexp -line {^\.tran 1n \S+ 0 2\.5e-10$} $deck]
} -result {5 1 1 1 1}

cleanupTests
