# ==============================================================================
# sine.tcl -- converter codes and power of a 10 kHz sine
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tcl converter.tcl]

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# One period of a 10 kHz sine at 100 kS/s gives ten samples. The phase puts
# the first sample 9 degrees off a multiple of 18, so no two samples fall on
# one level.
set corner   [converter::corner]
set period   [expr {1.0 / [dict get $corner fclk]}]
set count    10
set signal   10e3
set level    -0.5
set release  [expr {2e-6 + 0.37 * $period}]
set first    [expr {$release + 3 * $period}]
set phase    [expr {9.0 - 360.0 * $signal * $first}]
set stop     [expr {$release + (4 + 12 * $count + 1) * $period}]

set code [converter::trim]

set input [format "sin({vref/2} {vref/2*%.6f} %g 0 0 %.4f)" [expr {10 ** ($level / 20.0)}] $signal $phase]
lassign [converter::run sine $code $input [list 0 1 $release 1 [expr {$release + 1e-9}] 0] $stop] log waves

# ------------------------------------------------------------------------------
# Codes and power
# ------------------------------------------------------------------------------

set results [converter::sampled [converter::conversions $waves $corner]]
if {[llength $results] < $count} {
    error "[llength $results] conversions finished, not $count"
}
set results [lrange $results 0 [expr {$count - 1}]]
set inputs [lmap result $results {dict get $result input}]
set codes [lmap result $results {dict get $result code}]
foreach input $inputs value $codes residual [measure::residuals $inputs $codes] {
    puts [format "sample input %.6f V code %4d residual %+.3f LSB" $input $value $residual]
}
puts "code_error_lsb = [format %.4f [measure::code_error $inputs $codes]]"

# The co-simulated deck meters the analog blocks, VREF and the control's
# boundary cells. At the typical corner the control's transistor netlist is
# run again on this run's CLK, PD and DEC and its supply replaces the
# boundary cells, which stand in for its own input and output gates.
set from [dict get [lindex $results 0] sample]
set to [dict get [lindex $results end] sample]
set power [converter::power $waves $corner $from $to]
foreach name {analog vref} {
    puts "power_${name}_uw = [format %.4f [dict get $power $name]]"
}
puts "power_boundary_uw = [format %.4f [dict get $power logic]]"
if {[spice::setting CORNER] eq "typ"} {
    lassign [converter::logic_power sine_logic $waves $corner $from $to] logic seconds
    puts "power_logic_uw = [format %.4f $logic]"
    puts "power_uw = [format %.4f [expr {[dict get $power analog] + [dict get $power vref] + $logic}]]"
    puts "logic_analysis_s = [format %.1f $seconds]"
}
puts "analysis_s_per_conversion = [format %.1f [expr {[spice::analysis_seconds $log] * $period / ($stop - $release) * 12}]]"
puts "cur = [dict get $code cur]"
puts "inv = [dict get $code inv]"
puts "del = [dict get $code del]"
