# ==============================================================================
# measure.test -- known answers for code error, codes and premature DONEs
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ramp {count offset gain} {
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        lappend codes [expr {$offset + $gain * $index}]
    }
    return $codes
}

# ------------------------------------------------------------------------------
# Fitted line
# ------------------------------------------------------------------------------

test line-rising {offset and gain of an exact rising line} -body {
    lassign [measure::line {0.1 0.3 0.5 0.9} {112 316 520 928}] offset gain
    list [near $offset 10 1e-9] [near $gain 1020 1e-9]
} -result {1 1}

test line-falling {a falling line keeps the sign of its gain} -body {
    lassign [measure::line {0 1 2 3} {1000 900 800 700}] offset gain
    list [near $offset 1000 1e-9] [near $gain -100 1e-9]
} -result {1 1}

# ------------------------------------------------------------------------------
# Code error
# ------------------------------------------------------------------------------

test error-exact {codes on a line have no error} -body {
    near [measure::code_error {0.05 0.2 0.35 0.5 0.65 0.8 0.95} \
        [lmap x {0.05 0.2 0.35 0.5 0.65 0.8 0.95} {expr {3 + 1000 * $x}}]] 0 1e-9
} -result 1

# One code 4 LSB high among eight on a line: the fit takes up 11/21 of it,
# so 73/21 LSB are left.
test error-one-code {the residual of one raised code} -body {
    set codes [ramp 8 100 10]
    lset codes 3 [expr {[lindex $codes 3] + 4}]
    set residuals [measure::residuals [ramp 8 0 1] $codes]
    list [near [measure::code_error [ramp 8 0 1] $codes] [expr {73.0 / 21}] 1e-9] \
        [expr {[lindex $residuals 3] > 0}]
} -result {1 1}

test error-lowered-code {a lowered code gives a negative residual and the same size} -body {
    set codes [ramp 8 100 10]
    lset codes 3 [expr {[lindex $codes 3] - 4}]
    set residuals [measure::residuals [ramp 8 0 1] $codes]
    list [near [measure::code_error [ramp 8 0 1] $codes] [expr {73.0 / 21}] 1e-9] \
        [expr {[lindex $residuals 3] < 0}]
} -result {1 1}

# Two unequal errors, +2 at x = 2 and -4 at x = 5, in both orders: the
# worst is 24/7 LSB either way.
test error-worst-order-1 {the larger of two errors, negative one second} -body {
    set codes [ramp 8 100 10]
    lset codes 2 [expr {[lindex $codes 2] + 2}]
    lset codes 5 [expr {[lindex $codes 5] - 4}]
    near [measure::code_error [ramp 8 0 1] $codes] [expr {24.0 / 7}] 1e-9
} -result 1

test error-worst-order-2 {the larger of two errors, negative one first} -body {
    set codes [ramp 8 100 10]
    lset codes 2 [expr {[lindex $codes 2] - 4}]
    lset codes 5 [expr {[lindex $codes 5] + 2}]
    near [measure::code_error [ramp 8 0 1] $codes] [expr {24.0 / 7}] 1e-9
} -result 1

# ------------------------------------------------------------------------------
# First against steady code
# ------------------------------------------------------------------------------

test difference-worst {the largest difference, in both orders} -body {
    list [near [measure::largest_difference {510 512 1020} {511 512 1023}] 3 1e-12] \
        [near [measure::largest_difference {1023 512 511} {1020 512 510}] 3 1e-12]
} -result {1 1}

# ------------------------------------------------------------------------------
# Reading a code
# ------------------------------------------------------------------------------

test code-lsb-first {bits are read LSB first} -body {
    measure::code {1.2 0 1.19 0 0 0 0 0 0 1.21} 1.2
} -result 517

test code-all-ones {ten ones read 1023} -body {
    measure::code [lrepeat 10 1.3] 1.32
} -result 1023

# ------------------------------------------------------------------------------
# Premature DONE pulses
# ------------------------------------------------------------------------------

proc conversion {done sample} {
    dict create done $done code 512 sample $sample input [expr {$sample eq "" ? "" : 0.5}]
}

test premature-no-sample {a DONE without a sample counts} -body {
    measure::premature_dones [list [conversion 30e-6 {}]] 20e-6
} -result 1

test premature-early-sample {a sample that ended before the release counts} -body {
    measure::premature_dones [list [conversion 30e-6 19e-6]] 20e-6
} -result 1

test premature-late-sample {a sample that ended after the release does not count} -body {
    measure::premature_dones [list [conversion 30e-6 21e-6]] 20e-6
} -result 0

test premature-episode {each premature DONE counts once, in both orders} -body {
    set episode [list [conversion 30e-6 {}] [conversion 40e-6 19e-6] [conversion 50e-6 21e-6] [conversion 60e-6 31e-6]]
    list [measure::premature_dones $episode 20e-6] [measure::premature_dones [lreverse $episode] 20e-6]
} -result {2 2}

test premature-empty {an episode without conversions has none} -body {
    measure::premature_dones {} 20e-6
} -result 0

test premature-garbled-sample {a garbled sample fails} -body {
    measure::premature_dones [list [conversion 30e-6 2l.5e-6]] 20e-6
} -returnCodes error -match glob -result {*not a finite number*}

test premature-garbled-release {a release with a unit fails} -body {
    measure::premature_dones [list [conversion 30e-6 21e-6]] 20us
} -returnCodes error -result {the release holds '20us', not a finite number}

test premature-no-key {a conversion without its sample fails} -body {
    measure::premature_dones [list {done 30e-6 code 512}] 20e-6
} -returnCodes error -match glob -result {*sample*}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

test refuse-empty {no inputs} -body {
    measure::code_error {} {}
} -returnCodes error -match glob -result {*empty*}

test refuse-lengths {inputs and codes of unequal length} -body {
    measure::code_error {0.1 0.2 0.3 0.4} {1 2 3}
} -returnCodes error -match glob -result {*against*}

test refuse-garbled {a garbled code} -body {
    measure::code_error {0.1 0.2 0.3} {102 2O5 307}
} -returnCodes error -match glob -result {*not a finite number*}

test refuse-nan {a code that is not a number} -body {
    measure::code_error {0.1 0.2 0.3} {102 NaN 307}
} -returnCodes error -match glob -result {*not a finite number*}

test refuse-two {two points leave nothing to judge} -body {
    measure::code_error {0.1 0.2} {102 205}
} -returnCodes error -match glob -result {*leaves no error*}

test refuse-flat {one input repeated fits no gain} -body {
    measure::code_error {0.5 0.5 0.5} {511 512 513}
} -returnCodes error -match glob -result {*all the same*}

test refuse-middle-level {a bit between the rails} -body {
    measure::code {1.2 0.6 0 0 0 0 0 0 0 0} 1.2
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test refuse-difference-lengths {first and steady codes of unequal length} -body {
    measure::largest_difference {1 2} {1 2 3}
} -returnCodes error -match glob -result {*against*}

cleanupTests
