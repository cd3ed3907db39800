# ==============================================================================
# cosim_check.tcl -- co-simulated control against its transistor netlist
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tcl converter.tcl]

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# Two conversions, at 0.314 and 0.707 V; the second level is applied while
# the switch is open in the first conversion.
set corner  [converter::corner]
set period  [expr {1.0 / [dict get $corner fclk]}]
set release [expr {2e-6 + 0.37 * $period}]
set first   [expr {$release + 3 * $period}]
set change  [expr {$first + 6 * $period}]
set input   [format "pwl(0 0.314 %.6g 0.314 %.6g 0.707)" $change [expr {$change + 20e-9}]]
set stop    [expr {$release + (4 + 12 * 2 + 1) * $period}]
set pd      [list 0 1 $release 1 [expr {$release + 1e-9}] 0]

set converter::probes {v(xdut.launch) v(xdut.dclk)}
for {set bit 0} {$bit < 10} {incr bit} {
    lappend converter::probes v(xdut.dac$bit)
}

set code [converter::trim]

# ------------------------------------------------------------------------------
# Three runs of one deck
# ------------------------------------------------------------------------------

set runs {
    cosim      cosim 1e-9
    cosim_half cosim 0.5e-9
    cells      cells 1e-9
}
foreach {name control step} $runs {
    set converter::control $control
    lassign [converter::run $name $code $input $pd $stop $step] log waves($name)
    set codes($name) [lmap result [converter::sampled [converter::conversions $waves($name) $corner]] {
        dict get $result code
    }]
    puts "$name: codes $codes($name), [spice::analysis_seconds $log] s of analysis"
}

# ------------------------------------------------------------------------------
# Codes and edge times against the transistor control
# ------------------------------------------------------------------------------

set vdd [dict get $corner vdd]
foreach name {cosim cosim_half} {
    set differ [expr {$codes($name) ne $codes(cells)}]
    puts "codes_differ_$name = $differ"
    set shift 0.0
    set unmatched 0
    foreach node $converter::probes {
        foreach direction {rise fall} {
            set reference [spice::crossings [dict get $waves(cells) time] [dict get $waves(cells) $node] [expr {$vdd / 2}] $direction]
            set found [spice::crossings [dict get $waves($name) time] [dict get $waves($name) $node] [expr {$vdd / 2}] $direction]
            if {[llength $found] != [llength $reference]} {
                puts "$name: $node has [llength $found] $direction edges, [llength $reference] with the transistor control"
                incr unmatched
                continue
            }
            foreach a $found b $reference {
                set shift [expr {max($shift, abs($a - $b))}]
            }
        }
    }
    puts "unmatched_edges_$name = $unmatched"
    puts "edge_shift_ns_$name = [format %.3f [expr {$shift * 1e9}]]"
}
puts "cur = [dict get $code cur]"
puts "inv = [dict get $code inv]"
puts "del = [dict get $code del]"
