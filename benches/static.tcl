# ==============================================================================
# static.tcl -- converter codes at eight DC inputs
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tcl converter.tcl]

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# Eight inputs from 0.05 to 0.95 V, one a conversion. Each level is applied in
# the middle of the conversion before its own, while the switch is open, so
# it has settled for five conversion cycles when its sample begins.
set corner  [converter::corner]
set period  [expr {1.0 / [dict get $corner fclk]}]
set frame   [expr {12 * $period}]
set inputs  {}
for {set index 0} {$index < 8} {incr index} {
    lappend inputs [expr {0.05 + 0.9 * $index / 7.0}]
}

# Extremes (0.01 and 0.99 V) are converted after the eight when the bench
# runs with --at extremes=1; their codes are printed, not fitted.
set extremes [expr {[info exists env(SIGNOFF_EXTREMES)] && $env(SIGNOFF_EXTREMES)}]
set levels $inputs
if {$extremes} {
    lappend levels 0.01 0.99
}

set release [expr {2e-6 + 0.61 * $period}]
set first   [expr {$release + 3 * $period}]
set points  [list 0 [lindex $levels 0]]
set index   0
foreach level [lrange $levels 1 end] {
    incr index
    set time [expr {$first + ($index - 0.5) * $frame}]
    lappend points [format %.6g $time] [lindex $levels [expr {$index - 1}]] \
        [format %.6g [expr {$time + 20e-9}]] $level
}
set stop [expr {$release + (4 + 12 * [llength $levels] + 1) * $period}]

set code [converter::trim]
set input "pwl([join $points { }])"
lassign [converter::run static $code $input [list 0 1 $release 1 [expr {$release + 1e-9}] 0] $stop] log waves

# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

set results [converter::sampled [converter::conversions $waves $corner]]
if {[llength $results] < [llength $levels]} {
    error "[llength $results] conversions finished, not [llength $levels]"
}
set index 0
foreach level $levels result $results {
    set sampled [dict get $result input]
    if {abs($sampled - $level) > 1e-6} {
        error "conversion $index sampled [format %.6f $sampled] V, not its level $level V"
    }
    incr index
}
set codes [lmap result [lrange $results 0 7] {dict get $result code}]
foreach input $inputs value $codes residual [measure::residuals $inputs $codes] {
    puts [format "input %.4f V code %4d residual %+.3f LSB" $input $value $residual]
}
lassign [measure::line $inputs $codes] offset gain
puts "offset_lsb = [format %.3f $offset]"
puts "gain_lsb_per_v = [format %.3f $gain]"
puts "code_error_lsb = [format %.4f [measure::code_error $inputs $codes]]"
if {$extremes} {
    puts "code_low = [dict get [lindex $results 8] code]"
    puts "code_high = [dict get [lindex $results 9] code]"
}
puts "cur = [dict get $code cur]"
puts "inv = [dict get $code inv]"
puts "del = [dict get $code del]"
