# ==============================================================================
# spice.test -- known answers for waveform and log reading
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set folder [file dirname [file normalize [info script]]]
set cases  [file join $folder cases]
source [file join $folder .. tcl spice.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case_text {name} {
    set stream [open [file join $::cases $name] r]
    set text [read $stream]
    close $stream
    return $text
}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Rises from 0.3 to 1.2 V between 1 and 2 s and falls from 0.9 to 0 V between
# 4 and 5 s, so each edge crosses 0.6 V a third of the way into its interval.
set edge_times  {0 1 2 3 4 5}
set edge_values {0 0.3 1.2 1.2 0.9 0}

test crossings-rise {the rising edge, interpolated} -body {
    set found [spice::crossings $edge_times $edge_values 0.6 rise]
    list [llength $found] [near [lindex $found 0] [expr {4.0 / 3}] 1e-12]
} -result {1 1}

test crossings-fall {the falling edge, interpolated} -body {
    set found [spice::crossings $edge_times $edge_values 0.6 fall]
    list [llength $found] [near [lindex $found 0] [expr {13.0 / 3}] 1e-12]
} -result {1 1}

test crossings-order {two pulses give their rises in time order} -body {
    lmap time [spice::crossings {0 1 2 3 4 5 6} {0 1.2 0 0 0.9 1.2 0} 0.6 rise] {format %.6g $time}
} -result {0.5 3.66667}

test crossings-level {a level above the whole signal is never crossed} -body {
    spice::crossings $edge_times $edge_values 1.3 rise
} -result {}

test crossings-garbled {a garbled sample fails} -body {
    spice::crossings {0 1 2} {0 O.9 1.2} 0.6 rise
} -returnCodes error -match glob -result {*non-numeric*}

test crossings-direction {a direction other than rise or fall fails} -body {
    spice::crossings $edge_times $edge_values 0.6 up
} -returnCodes error -match glob -result {*up*}

test crossings-missing {a signal without samples fails} -body {
    spice::crossings $edge_times {} 0.6 rise
} -returnCodes error -match glob -result {*no crossings to find*}

# ------------------------------------------------------------------------------
# Value at a time
# ------------------------------------------------------------------------------

test at-interpolated {interpolation on unequal steps and at the ends} -body {
    lmap time {0 0.25 1 3 3.5 4} {format %.6g [spice::at {0.0 1.0 2.0 4.0} {0.0 10.0 20.0 0.0} $time]}
} -result {0 2.5 10 10 5 0}

test at-before {a time before the waveform fails} -body {
    spice::at {0.0 1.0 2.0 4.0} {0.0 10.0 20.0 0.0} -0.1
} -returnCodes error -match glob -result {time -0.1 is outside the waveform}

test at-after {a time after the waveform fails} -body {
    spice::at {0.0 1.0 2.0 4.0} {0.0 10.0 20.0 0.0} 4.1
} -returnCodes error -match glob -result {time 4.1 is outside the waveform}

test at-empty {an empty waveform fails} -body {
    spice::at {} {} 0
} -returnCodes error -match glob -result {*outside the waveform}

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

test waveforms-good {columns by name, time first} -body {
    set waves [spice::waveforms [file join $cases waves_good.data]]
    list [dict keys $waves] [dict get $waves time] [dict get $waves v(done)] [dict get $waves i(vddd)]
} -result {{time v(done) i(vddd)} {0.00000000e+00 1.00000000e-09 3.00000000e-09} {0.00000000e+00 6.00000000e-01 1.20000000e+00} {-1.00000000e-06 -1.50000000e-06 -2.00000000e-06}}

test waveforms-garbled {a garbled number fails} -body {
    spice::waveforms [file join $cases waves_garbled.data]
} -returnCodes error -match glob -result {*line 3 holds '6.OOOOOOOOe-01', not a number}

test waveforms-short-row {a row with a missing column fails} -body {
    spice::waveforms [file join $cases waves_short_row.data]
} -returnCodes error -match glob -result {*line 3 has 2 columns, not 3}

test waveforms-no-time {a header that does not start with time fails} -body {
    spice::waveforms [file join $cases waves_no_time.data]
} -returnCodes error -match glob -result {*does not start with a header of time and vectors}

test waveforms-missing {a missing file fails} -body {
    spice::waveforms [file join $cases no_such.data]
} -returnCodes error -match glob -result {no waveform file *no_such.data}

test waveforms-nan {a NaN sample fails} -body {
    spice::waveforms [file join $cases waves_nan.data]
} -returnCodes error -match glob -result {*line 3 holds '-nan'*}

test waveforms-header-only {a file without samples fails} -body {
    spice::waveforms [file join $cases waves_header_only.data]
} -returnCodes error -match glob -result {*holds no samples*}

# ------------------------------------------------------------------------------
# Error lines of a log
# ------------------------------------------------------------------------------

# spice::run refuses a log with any of these lines even when ngspice exits 0.
test errors-timestep {a run stopped by timestep too small} -body {
    spice::errors [case_text timestep_too_small.log]
} -result {{doAnalyses: TRAN:  Timestep too small; time = 3.65123e-05, timestep = 1.25e-19: trouble with node "xdut.t"} {tran simulation(s) aborted}}

test errors-measure {a failed measure and its failed value} -body {
    spice::errors [case_text measure_failed.log]
} -result {{measure tdecision failed: out of interval} {tdecision           =  failed}}

test errors-clean {a clean log has no error lines} -body {
    spice::errors [case_text clean.log]
} -result {}

# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

test values-clean {every printed number, names in lower case, the later line winning} -body {
    spice::values [case_text clean.log]
} -result {decision0 1.000000e+00 decision1 1.000000e+00 tlaunch 2.500000e-07}

test values-failed {a failed measure prints no value} -body {
    spice::values [case_text measure_failed.log]
} -result {decision0 1.000000e+00}

test value-found {one value, whatever the case of its name} -body {
    list [spice::value [case_text clean.log] DECISION1] [spice::value [case_text clean.log] tlaunch]
} -result {1.000000e+00 2.500000e-07}

test value-missing {a name the log did not print fails} -body {
    spice::value [case_text clean.log] decision2
} -returnCodes error -result {the log printed no 'decision2 = number'}

test value-failed {a name printed as failed fails} -body {
    spice::value [case_text measure_failed.log] tdecision
} -returnCodes error -result {the log printed no 'tdecision = number'}

cleanupTests
