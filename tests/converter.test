# ==============================================================================
# converter.test -- known answers for supply power, replayed edges, conversions
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl converter.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc instants {stop step} {
    set times {}
    for {set index 0} {$index <= round($stop / $step)} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# Samples of a piecewise-linear signal {time value ...}, held before its
# first point and after its last.
proc signal {times points} {
    set values {}
    foreach time $times {
        set value [lindex $points end]
        if {$time <= [lindex $points 0]} {
            set value [lindex $points 1]
        }
        foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
            if {$time > $t0 && $time <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            }
        }
        lappend values $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# Average power of one supply
# ------------------------------------------------------------------------------

# ngspice gives a source's branch current as negative while it delivers
# power, so -1 uA at 1.2 V is +1.2 uW drawn.
test power-known {-1 uA for 10 us at 1.2 V is +1.2 uW} -body {
    set power [converter::average_power {0 2.5e-6 5e-6 7.5e-6 1e-5} [lrepeat 5 -1e-6] 1.2 0 1e-5]
    near $power 1.2 1e-9
} -result 1

test power-returned {a current into the source is negative power} -body {
    near [converter::average_power {0 1e-5} {2e-6 2e-6} 1.2 0 1e-5] -2.4 1e-9
} -result 1

# The window starts a quarter into the first interval and ends halfway into
# the last, where the current is -0.5 and -1 uA: 59/16 pC over 2.25 us.
test power-partial {a window that cuts sample intervals interpolates at its ends} -body {
    set power [converter::average_power {0 1e-6 2e-6 3e-6} {0 -2e-6 -2e-6 0} 1.2 0.25e-6 2.5e-6]
    near $power [expr {59.0 / 30}] 1e-9
} -result 1

test power-inside {a window inside one sample interval} -body {
    near [converter::average_power {0 1e-6} {0 -4e-6} 1.2 0.25e-6 0.75e-6] 2.4 1e-9
} -result 1

test power-before {a window that starts before the waveform fails} -body {
    converter::average_power {0 1e-5} {-1e-6 -1e-6} 1.2 -1e-6 1e-5
} -returnCodes error -match glob -result {*lies outside the waveform}

test power-after {a window that ends after the waveform fails} -body {
    converter::average_power {0 1e-5} {-1e-6 -1e-6} 1.2 0 1.1e-5
} -returnCodes error -match glob -result {*lies outside the waveform}

test power-empty {an empty window fails} -body {
    converter::average_power {0 1e-5} {-1e-6 -1e-6} 1.2 5e-6 5e-6
} -returnCodes error -match glob -result {*is empty}

test power-reversed {a window that ends before it starts fails} -body {
    converter::average_power {0 1e-5} {-1e-6 -1e-6} 1.2 6e-6 4e-6
} -returnCodes error -match glob -result {*is empty}

test power-short {a current with fewer samples than the times fails} -body {
    converter::average_power {0 5e-6 1e-5} {-1e-6 -1e-6} 1.2 0 1e-5
} -returnCodes error -match glob -result {*empty string*}

test power-garbled {a garbled current fails} -body {
    converter::average_power {0 5e-6 1e-5} {-1e-6 -1.Oe-6 -1e-6} 1.2 0 1e-5
} -returnCodes error -match glob -result {*non-numeric*}

# ------------------------------------------------------------------------------
# Power of the three supplies
# ------------------------------------------------------------------------------

set supply_waves [dict create \
    time    {0 5e-6 1e-5} \
    i(vddd) {-1e-6 -1e-6 -1e-6} \
    i(vdda) {-2e-6 -2e-6 -2e-6} \
    i(vref) {-3e-6 -3e-6 -3e-6}]
set supply_corner {vdd 1.2 vref 0.9}

test power-supplies {logic and analog at VDD, reference at VREF} -body {
    set power [converter::power $supply_waves $supply_corner 0 1e-5]
    list [lsort [dict keys $power]] \
        [near [dict get $power logic] 1.2 1e-9] \
        [near [dict get $power analog] 2.4 1e-9] \
        [near [dict get $power vref] 2.7 1e-9]
} -result {{analog logic vref} 1 1 1}

test power-no-supply {a waveform without the reference current fails} -body {
    converter::power [dict remove $supply_waves i(vref)] $supply_corner 0 1e-5
} -returnCodes error -match glob -result {*i(vref)*}

test power-no-level {a corner without VREF fails} -body {
    converter::power $supply_waves {vdd 1.2} 0 1e-5
} -returnCodes error -match glob -result {*vref*}

# ------------------------------------------------------------------------------
# Replayed logic edges
# ------------------------------------------------------------------------------

# Crossings of 0.6 V at 13.33 and 43.33 ns. The points are compared as the
# text of the PWL source, where {vdd} is the deck's supply parameter.
set replay_times {0 10e-9 20e-9 30e-9 40e-9 50e-9}

test replay-low {a pulse from low, its edges centred on the crossings} -body {
    join [converter::replay $replay_times {0 0.3 1.2 1.2 0.9 0} 1.2 1e-9] { }
} -result {0 0 1.28333333e-08 0 1.38333333e-08 {vdd} 4.28333333e-08 {vdd} 4.38333333e-08 0}

test replay-high {a gap from high, reached from 0 V in one edge} -body {
    join [converter::replay $replay_times {1.2 0.9 0 0 0.3 1.2} 1.2 1e-9] { }
} -result {0 0 1e-09 {vdd} 1.28333333e-08 {vdd} 1.38333333e-08 0 4.28333333e-08 0 4.38333333e-08 {vdd}}

test replay-constant {a signal that never crosses holds its level after one edge} -body {
    join [converter::replay $replay_times [lrepeat 6 1.2] 1.2 1e-9] { }
} -result {0 0 1e-09 {vdd}}

test replay-close {edges closer than the replayed edge fail} -body {
    converter::replay {0 10e-9 10.4e-9 10.8e-9 20e-9} {0 0 1.2 0 0} 1.2 1e-9
} -returnCodes error -match glob -result {*closer than the replayed edge}

test replay-start {a crossing within one edge of the start sets the start level} -body {
    join [converter::replay {0 0.6e-9 10e-9} {0 1.2 1.2} 1.2 1e-9] { }
} -result {0 0 1e-09 {vdd}}

test replay-garbled {a garbled supply fails} -body {
    converter::replay $replay_times {0 0.3 1.2 1.2 0.9 0} 1.2V 1e-9
} -returnCodes error -match glob -result {*non-numeric*}

# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

# 1 MHz clock, 0.1 us samples up to 20 us, every edge a 0.3 us ramp. SMP
# falls at 2.05 and 14.05 us and DONE rises at 13.05, 18.95 and 19.75 us.
# DATA holds 402, then 617 from 13.25 us, 0 from 13.85 us and 1023 from
# 19.15 us, so a read at DONE or a full cycle after it gives another code.
# VIN ramps from 0.1 V at 0 to 0.5 V at 20 us.
proc conversion_waves {} {
    set times [instants 20e-6 1e-7]
    set waves [dict create time $times]
    dict set waves v(xdut.smp) [signal $times {0 1.2 1.9e-6 1.2 2.2e-6 0 12.9e-6 0 13.2e-6 1.2 13.9e-6 1.2 14.2e-6 0}]
    dict set waves v(done) [signal $times {0 0 12.9e-6 0 13.2e-6 1.2 13.9e-6 1.2 14.2e-6 0 \
        18.8e-6 0 19.1e-6 1.2 19.2e-6 1.2 19.5e-6 0 19.6e-6 0 19.9e-6 1.2}]
    for {set bit 0} {$bit < 10} {incr bit} {
        set levels [lmap code {402 617 0 1023} {expr {($code >> $bit) & 1 ? 1.2 : 0.0}}]
        lassign $levels before during after last
        dict set waves v(data$bit) [signal $times [list 0 $before 13.1e-6 $before 13.4e-6 $during \
            13.7e-6 $during 14.0e-6 $after 19.0e-6 $after 19.3e-6 $last]]
    }
    dict set waves v(vin_source) [signal $times {0 0.1 20e-6 0.5}]
    return $waves
}

set conversion_corner {vdd 1.2 fclk 1e6}

test conversions-known {DATA half a cycle after DONE, the sample eleven cycles before} -body {
    set results [converter::conversions [conversion_waves] $conversion_corner]
    lassign $results first second
    list [llength $results] \
        [near [dict get $first done] 13.05e-6 1e-12] [dict get $first code] \
        [near [dict get $first sample] 2.05e-6 1e-12] [near [dict get $first input] 0.141 1e-9] \
        [near [dict get $second done] 18.95e-6 1e-12] [dict get $second code] \
        [dict get $second sample] [dict get $second input]
} -result {2 1 617 1 1 1 1023 {} {}}

test conversions-no-bit {a waveform without DATA9 fails} -body {
    converter::conversions [dict remove [conversion_waves] v(data9)] $conversion_corner
} -returnCodes error -match glob -result {*v(data9)*}

test conversions-no-clock {a corner without fclk fails} -body {
    converter::conversions [conversion_waves] {vdd 1.2}
} -returnCodes error -match glob -result {*fclk*}

test conversions-middle-bit {a DATA bit between the rails at the read fails} -body {
    set waves [conversion_waves]
    dict set waves v(data4) [lrepeat [llength [dict get $waves time]] 0.6]
    converter::conversions $waves $conversion_corner
} -returnCodes error -match glob -result {*neither 0 nor 1*}

cleanupTests
