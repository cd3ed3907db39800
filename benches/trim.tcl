# ==============================================================================
# trim.tcl -- comparator trim search and trip-point error
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

# ------------------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------------------

# T at which a code switches from 0 to 1, by bisection between low and high
# down to resolution volts. Each end must decide as expected.
proc trip {code low high resolution} {
    if {[trim::trial $code $low] != 0 || [trim::trial $code $high] != 1} {
        error "code $code does not switch between $low and $high V"
    }
    while {$high - $low > $resolution} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[trim::trial $code $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ------------------------------------------------------------------------------
# Search, then the trip points of the found and the mid code
# ------------------------------------------------------------------------------

set vtrim [spice::parameter vtrim]
set start [clock milliseconds]
set code [trim::search]
set trials $trim::count
set seconds $trim::seconds
puts [format "search: %d runs, %.0f s" $trials [expr {([clock milliseconds] - $start) / 1000.0}]]

# The found code trips below vtrim by less than one DEL step.
set trimmed [trip $code [expr {$vtrim - 0.008}] [expr {$vtrim + 0.002}] 0.0001]

# The history launches sit about 0.25 V above and below each trial level,
# so trials within 0.12 V of vtrim keep both on their side of a trip point
# up to 0.12 V away from vtrim.
set middle {cur 8 inv 4 del 8}
set untrimmed [trip $middle [expr {$vtrim - 0.12}] [expr {$vtrim + 0.12}] 0.0005]

puts "trip_v = [format %.5f $trimmed]"
puts "untrimmed_trip_v = [format %.4f $untrimmed]"
puts "trip_error_mv = [format %.3f [expr {abs($trimmed - $vtrim) * 1e3}]]"
puts "untrimmed_error_mv = [format %.2f [expr {abs($untrimmed - $vtrim) * 1e3}]]"
puts "cur = [dict get $code cur]"
puts "inv = [dict get $code inv]"
puts "del = [dict get $code del]"
puts "search_runs = $trials"
puts "search_cpu_s = [format %.1f $seconds]"
