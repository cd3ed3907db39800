# ==============================================================================
# trim.test -- known answers for the trim code order and bisection
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

# Fake trial: answers first up to index switch, the other value after it.
proc step_at {switch first index} {
    incr ::asked
    expr {$index <= $switch ? $first : 1 - $first}
}

proc listed {answers index} {
    lindex $answers $index
}

proc range {count} {
    set values {}
    for {set value 0} {$value < $count} {incr value} {
        lappend values $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# Code weights
# ------------------------------------------------------------------------------

test weight-inv {INV bits select 1, 2 and 5 pairs after 2 fixed ones} -body {
    lmap inv {0 1 2 4 7} {trim::pairs $inv}
} -result {2.0 3.0 4.0 7.0 10.0}

test weight-cur {CUR bits add 1/32 to 1/4 of the base current} -body {
    lmap cur {0 1 2 8 15} {trim::units $cur}
} -result {16.0 16.5 17.0 20.0 23.5}

test weight-range {a code outside its field fails} -body {
    trim::weight del 16
} -returnCodes error -match glob -result {del code '16' is out of range}

test weight-garbled {a code that is not an integer fails} -body {
    trim::weight cur 1.5
} -returnCodes error -match glob -result {cur code '1.5' is out of range}

# ------------------------------------------------------------------------------
# Order of each field
# ------------------------------------------------------------------------------

foreach field {cur inv del} {
    test order-cover-$field "the $field order holds each code exactly once" -body {
        lsort -integer [trim::order $field]
    } -result [range [expr {1 << [trim::width $field]}]]

    test order-monotone-$field "the nominal delay rises along the $field order" -body {
        set code {cur 5 inv 3 del 6}
        set previous -1
        set rising 1
        foreach value [trim::order $field] {
            dict set code $field $value
            set delay [trim::delay $code]
            if {$delay <= $previous} {
                set rising 0
            }
            set previous $delay
        }
        set rising
    } -result 1
}

test order-ends {fastest and slowest codes of each field} -body {
    list [lindex [trim::order cur] 0] [lindex [trim::order cur] end] \
        [lindex [trim::order inv] 0] [lindex [trim::order inv] end] \
        [lindex [trim::order del] 0] [lindex [trim::order del] end]
} -result {15 0 0 7 0 15}

test delay-scale {the starved part scales with the inverse of the current} -body {
    set slow [trim::delay {cur 0 inv 0 del 0}]
    set fast [trim::delay {cur 15 inv 0 del 0}]
    expr {abs($slow / $fast - 23.5 / 16) < 1e-9}
} -result 1

# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

test bisect-falling {finds the last 1 before the 0s} -body {
    lmap switch {0 1 7 14 15} {trim::bisect 16 [list step_at $switch 1]}
} -result {0 1 7 14 15}

test bisect-odd {works on an odd count} -body {
    lmap switch {0 2 3 5 6} {trim::bisect 7 [list step_at $switch 1]}
} -result {0 2 3 5 6}

test bisect-cost {asks four of sixteen codes, and index 0 only where it ends there} -body {
    set counts {}
    foreach switch {-1 0 1 9 14 15} {
        set ::asked 0
        trim::bisect 16 [list step_at $switch 1]
        lappend counts $::asked
    }
    set counts
} -result {5 5 4 4 4 4}

test bisect-slow {answers -1 when index 0 answers 0} -body {
    list [trim::bisect 8 [list listed {0 0 0 0 0 0 0 0}]] [trim::bisect 8 [list step_at -1 1]]
} -result {-1 -1}

test bisect-constant {answers the last index when every code answers 1} -body {
    trim::bisect 8 [list listed {1 1 1 1 1 1 1 1}]
} -result 7

test bisect-garbled {fails on an answer that is not 0 or 1} -body {
    trim::bisect 8 [list listed {1 1 1 0.6 0 0 0 0}]
} -returnCodes error -match glob -result {trial 3 answered '0.6', not 0 or 1}

test bisect-missing {fails on an empty answer} -body {
    trim::bisect 8 [list listed {1 1 1}]
} -returnCodes error -match glob -result {trial 4 answered '', not 0 or 1}

test bisect-short {fails on fewer than two codes} -body {
    trim::bisect 1 [list step_at 0 1]
} -returnCodes error -match glob -result {a bisection needs at least two codes*}

# ------------------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------------------

# Fake comparator: decides 1 at and above its trip point.
proc comparator_at {trip level} {
    expr {$level >= $trip ? 1 : 0}
}

test trip-found {converges on the trip point within the resolution} -body {
    lmap trip {0.4951 0.5 0.50731} {
        set found [trim::trip 0.49 0.51 0.0001 [list comparator_at $trip]]
        expr {abs($found - $trip) <= 0.0001}
    }
} -result {1 1 1}

test trip-ends {fails when an end does not decide as expected} -body {
    trim::trip 0.49 0.51 0.0001 [list comparator_at 0.52]
} -returnCodes error -match glob -result {the decision does not switch from 0 to 1*}

test trip-inverted {an inverted comparator fails at its ends} -body {
    trim::trip 0.49 0.51 0.0001 [list apply {{level} {expr {$level >= 0.5 ? 0 : 1}}}]
} -returnCodes error -match glob -result {the decision does not switch*}

test trip-garbled {fails on an answer that is not 0 or 1} -body {
    trim::trip 0.49 0.51 0.0001 [list apply {{level} {
        expr {$level <= 0.49 ? 0 : ($level >= 0.51 ? 1 : "x")}
    }}]
} -returnCodes error -match glob -result {trial at 0.5 V answered 'x', not 0 or 1}

# ------------------------------------------------------------------------------
# Search and trip point against a fake comparator
# ------------------------------------------------------------------------------

# Fake trial decks: the history decides 1 and 0, and the trial decides 1
# where T lies above the trip point, which rises 0.1 mV a nanosecond of
# nominal delay beyond ::budget. Counts the decks in ::runs.
set ::env(SIGNOFF_VTRIM) 0.5
proc fake_decisions {code levels idle} {
    incr ::runs
    set trip [expr {0.5 + 1e-4 * ([trim::delay $code] - $::budget)}]
    return [list 1 0 [expr {[lindex $levels end] >= $trip ? 1 : 0}]]
}

proc faked {script} {
    rename trim::decisions real_decisions
    rename fake_decisions trim::decisions
    set trim::decided [dict create]
    set ::runs 0
    set failed [catch {uplevel 1 $script} result options]
    rename trim::decisions fake_decisions
    rename real_decisions trim::decisions
    return -options $options $result
}

# Expected code by a scan of every field: the slowest INV at the fastest
# CUR, then the slowest CUR, then the slowest DEL that still decide 1.
proc scanned {} {
    set code [dict create cur [lindex [trim::order cur] 0] inv [lindex [trim::order inv] 0] del [lindex [trim::order del] 0]]
    foreach field {inv cur del} {
        foreach value [trim::order $field] {
            set trial [dict replace $code $field $value]
            if {[trim::delay $trial] > $::budget} {
                break
            }
            dict set code $field $value
        }
    }
    return $code
}

test search-known {the search finds the scanned code at each delay budget} -body {
    set wrong {}
    for {set start 131} {$start <= 628} {incr start 3} {
        set ::budget [expr {$start + 0.37}]
        set expected [scanned]
        if {[dict get $expected del] == 15} {
            continue
        }
        set found [faked {trim::search}]
        if {$found ne $expected} {
            lappend wrong $start $found $expected
        }
    }
    set wrong
} -result {}

test search-cost {the search runs 3 + 4 + 4 decks, and the fastest code where INV ends there} -body {
    set worst 0
    for {set start 131} {$start <= 628} {incr start 3} {
        set ::budget [expr {$start + 0.37}]
        if {[dict get [scanned] del] == 15} {
            continue
        }
        faked {trim::search}
        set worst [expr {max($worst, $::runs)}]
    }
    set worst
} -result 12

test search-typical {a search that ends inside every field runs 11 decks} -body {
    set ::budget 260.0
    set found [faked {trim::search}]
    list $found $::runs
} -result {{cur 11 inv 3 del 1} 11}

test search-slow {a comparator too slow at the fastest code fails} -body {
    set ::budget 100.0
    faked {trim::search}
} -returnCodes error -match glob -result {trim search: inv 0 with cur 15 del 0 decides 0, the comparator is too slow*}

test search-fast {a comparator that decides 1 at the slowest DEL fails} -body {
    set ::budget 700.0
    faked {trim::search}
} -returnCodes error -match glob -result {trim search: code * still decides 1 at vtrim, DEL does not bridge*}

test trial-known {a level above a known 1 or below a known 0 runs no deck} -body {
    set ::budget 320.0
    faked {
        set code {cur 3 inv 3 del 1}
        set answers [list [trim::trial $code 0.5] [trim::trial $code 0.49]]
        set before $::runs
        lappend answers [trim::trial $code 0.502] [trim::trial $code 0.48] [trim::trial $code 0.5]
        list $answers $before $::runs
    }
} -result {{1 0 1 0 1} 2 2}

test trip-search {the trip bisection after a search runs no deck at or above vtrim} -body {
    set ::budget 260.0
    faked {
        set code [trim::search]
        set searched $::runs
        set trip [trim::trip 0.492 0.502 0.0001 [list trim::trial $code]]
        set expected [expr {0.5 + 1e-4 * ([trim::delay $code] - $::budget)}]
        list [expr {abs($trip - $expected) <= 0.0001}] [expr {$::runs - $searched}]
    }
} -result {1 6}

# ------------------------------------------------------------------------------
# Trial answers
# ------------------------------------------------------------------------------

test judge-cadence {a history that alternates gives the trial's decision} -body {
    lmap answer {0 1} {trim::judge {} 0.5 {0.25 -0.25} {0.75 0.25} [list 1 0 $answer]}
} -result {0 1}

test judge-fast {a code that decides 1 at the lower history is 1} -body {
    trim::judge {} 0.5 {0.25 -0.25} {0.75 0.25} {1 1 1}
} -result 1

test judge-slow {a code that decides 0 at the upper history is 0} -body {
    trim::judge {} 0.5 {0.25 -0.25} {0.75 0.25} {0 0 0}
} -result 0

test judge-non-monotone {a trial against a history decided alike fails} -body {
    trim::judge {} 0.5 {0.25 -0.25} {0.75 0.25} {1 1 0}
} -returnCodes error -match glob -result {code * decided 1 at T near 0.2500 V in the history of a trial at 0.5 V, and 0 at 0.5 V}

test judge-inverted {a history decided the wrong way round fails} -body {
    trim::judge {} 0.5 {0.25 -0.25} {0.75 0.25} {0 1 1}
} -returnCodes error -match glob -result {code * decided 0 at T near 0.7500 V in the history*}

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

test schedule-cadence {one launch a cycle, from F to R, decision read before the next R} -body {
    lassign [trim::schedule {fclk 1e6} 3 0.5e-6] rises falls samples stop
    list [lmap time $rises {format %.3g $time}] [lmap time $falls {format %.3g $time}] \
        [lmap time $samples {format %.4g $time}] [format %.4g $stop]
} -result {{5e-07 1.5e-06 2.5e-06} {1e-06 2e-06 3e-06} {1.4e-06 2.4e-06 3.005e-06} 3.006e-06}

# ------------------------------------------------------------------------------
# DAC codes of a trial
# ------------------------------------------------------------------------------

test dac-code-history {the history steps set bit 8 with bit 9 low, then bits 9 and 8} -body {
    lmap offset {0.25 -0.25 0} {trim::dac_code $offset 1.0}
} -result {256 768 512}

test dac-code-small {a few millivolts move only the low bits, at the nearest code} -body {
    lmap offset {-0.003 0.003} {trim::dac_code $offset 1.0}
} -result {515 509}

test dac-code-range {an offset beyond the array fails} -body {
    trim::dac_code 0.6 1.0
} -returnCodes error -match glob -result {the DAC cannot move T by 0.6000 V*}

# ------------------------------------------------------------------------------
# Analysis time
# ------------------------------------------------------------------------------

test analysis-seconds {reads the analysis time, not the elapsed time} -body {
    spice::analysis_seconds "decision2 = 1.2\n\nTotal analysis time (seconds) = 8.76186\n\nTotal elapsed time (seconds) = 9.422 \n"
} -result 8.76186

test analysis-missing {a log without an analysis time fails} -body {
    spice::analysis_seconds "decision2 = 1.2\nTotal elapsed time (seconds) = 9.422\n"
} -returnCodes error -match glob -result {the log gives no analysis time}

cleanupTests
