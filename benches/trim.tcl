# ==============================================================================
# trim.tcl -- comparator trim search and trip-point error
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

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
set trimmed [trim::trip [expr {$vtrim - 0.008}] [expr {$vtrim + 0.002}] 0.0001 [list trim::trial $code]]

puts "trip_v = [format %.5f $trimmed]"
puts "trip_error_mv = [format %.3f [expr {abs($trimmed - $vtrim) * 1e3}]]"

# The untrimmed trip point of the middle code is reported at each corner.
# Its row takes no mismatch samples, so a mismatch sample (SIGNOFF_SEED
# set) skips this bisection of about nine trial decks. The history launches
# sit about 0.25 V above and below each trial level, so trials within 0.12 V
# of vtrim keep both on their side of a trip point up to 0.12 V away from
# vtrim.
if {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""} {
    set middle {cur 8 inv 4 del 8}
    set untrimmed [trim::trip [expr {$vtrim - 0.12}] [expr {$vtrim + 0.12}] 0.0005 [list trim::trial $middle]]
    puts "untrimmed_trip_v = [format %.4f $untrimmed]"
    puts "untrimmed_error_mv = [format %.2f [expr {abs($untrimmed - $vtrim) * 1e3}]]"
}
puts "cur = [dict get $code cur]"
puts "inv = [dict get $code inv]"
puts "del = [dict get $code del]"
puts "search_runs = $trials"
puts "search_cpu_s = [format %.1f $seconds]"
