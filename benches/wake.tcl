# ==============================================================================
# wake.tcl -- first conversion after power-down against steady state
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tcl converter.tcl]

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# Three power-down episodes of 20 us, each released at another clock phase
# and followed by two conversions. The input is changed during power-down
# and tracked until the first sample ends. The middle input lies within
# 2 LSB of the trip level.
set corner  [converter::corner]
set period  [expr {1.0 / [dict get $corner fclk]}]
set inputs  {0.03 0.5012 0.97}
set phases  {0.13 0.47 0.81}
set asleep  20e-6
set runs    2

set pd       {0 1}
set vin      [list 0 [lindex $inputs 0]]
set previous [lindex $inputs 0]
set time     0.0
set releases {}
foreach input $inputs phase $phases {
    set release [expr {(ceil(($time + $asleep) / $period) + $phase) * $period}]
    lappend releases $release
    lappend vin [format %.6g [expr {$time + 1e-6}]] $previous [format %.6g [expr {$time + 1.1e-6}]] $input
    lappend pd [format %.6g $release] 1 [format %.6g [expr {$release + 1e-9}]] 0
    set time [expr {$release + (4 + 12 * $runs) * $period}]
    lappend pd [format %.6g $time] 0 [format %.6g [expr {$time + 1e-9}]] 1
    set previous $input
}
set stop [expr {$time + $period}]

set code [converter::trim]
set input "pwl([join $vin { }])"
lassign [converter::run wake $code $input $pd $stop] log waves

# ------------------------------------------------------------------------------
# First and steady codes of each episode
# ------------------------------------------------------------------------------

# The first code is DATA at the first DONE after the release, whatever it
# reports; the steady code is that of the last conversion of the episode.
set results [converter::conversions $waves $corner]
set first {}
set steady {}
set premature 0
foreach input $inputs release $releases {
    set end [expr {$release + (4 + 12 * $runs) * $period}]
    set episode {}
    foreach result $results {
        if {[dict get $result done] > $release && [dict get $result done] < $end} {
            lappend episode $result
        }
    }
    if {[llength $episode] < 2} {
        error "the episode released at [format %.4g $release] s gave [llength $episode] conversions"
    }
    incr premature [measure::premature_dones $episode $release]
    set codes [lmap result $episode {dict get $result code}]
    puts [format "input %.4f V released at %.4f us codes %s" $input [expr {$release * 1e6}] $codes]
    lappend first [lindex $codes 0]
    lappend steady [lindex $codes end]
}
puts "first_error_lsb = [measure::largest_difference $first $steady]"
puts "premature_dones = $premature"
puts "cur = [dict get $code cur]"
puts "inv = [dict get $code inv]"
puts "del = [dict get $code del]"
