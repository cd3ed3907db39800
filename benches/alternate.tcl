# ==============================================================================
# alternate.tcl -- ten back-to-back decisions around the trip point
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

# ------------------------------------------------------------------------------
# Trim, then ten launches at the converter's cadence
# ------------------------------------------------------------------------------

# The trimmed trip point lies within 1.5 mV below vtrim, so T alternates
# 3 mV above and below vtrim, starting above. The first launch follows
# 2.5 idle cycles, as the MSB of a conversion does.
set vtrim  [spice::parameter vtrim]
set period [expr {1.0 / [spice::parameter fclk]}]
set offset 0.003
set code   [trim::search]

set levels   {}
set expected {}
for {set index 0} {$index < 10} {incr index} {
    set above [expr {$index % 2 == 0}]
    lappend levels [expr {$above ? $vtrim + $offset : $vtrim - $offset}]
    lappend expected $above
}
set found [trim::decisions $code $levels [expr {2.5 * $period}]]

set errors 0
foreach level $levels decision $found wanted $expected {
    puts [format "T %.4f V decision %d" $level $decision]
    if {$decision != $wanted} {
        incr errors
    }
}
puts "alternate_errors = $errors"
puts "cur = [dict get $code cur]"
puts "inv = [dict get $code inv]"
puts "del = [dict get $code del]"
