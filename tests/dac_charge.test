# ==============================================================================
# dac_charge.test -- known answers for the charge-on-T fit
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The .control block of the bench, so the test runs the bench's own arithmetic.
proc fit_block {} {
    set handle [open [file join $::root benches charge.sp]]
    set text [read $handle]
    close $handle
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "no .control block in charge.sp"
    }
    return $block
}

# Runs a circuit with the fit and returns its figures as a dict.
proc run_fit {circuit} {
    set folder [makeDirectory dac_charge_run]
    set deck [file join $folder fit.sp]
    set handle [open $deck w]
    puts $handle "* charge fit test\n$circuit\n[fit_block]\n.end"
    close $handle
    set output [exec ngspice -b $deck 2>@1]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    if {[regexp -line {^Error} $output] || [dict size $figures] == 0} {
        error "ngspice failed: $output"
    }
    return $figures
}

# rms of the residual of a junction's charge after a line fit, in LSB of total
proc junction_residual {cj0 vj grading total points} {
    set volts {}
    set charges {}
    for {set index 0} {$index < $points} {incr index} {
        set volt [expr {double($index) / ($points - 1)}]
        lappend volts $volt
        lappend charges [expr {$cj0 * $vj / (1 - $grading) * (pow(1 + $volt / $vj, 1 - $grading) - 1)}]
    }
    set count [llength $volts]
    set mean_volt [expr {[tcl::mathop::+ {*}$volts] / $count}]
    set mean_charge [expr {[tcl::mathop::+ {*}$charges] / $count}]
    set cross 0.0
    set square 0.0
    foreach volt $volts charge $charges {
        set cross [expr {$cross + ($volt - $mean_volt) * ($charge - $mean_charge)}]
        set square [expr {$square + ($volt - $mean_volt) ** 2}]
    }
    set slope [expr {$cross / $square}]
    set sum 0.0
    foreach volt $volts charge $charges {
        set sum [expr {$sum + ($charge - $mean_charge - $slope * ($volt - $mean_volt)) ** 2}]
    }
    return [expr {sqrt($sum / $count) / $total * 1024.0}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ------------------------------------------------------------------------------
# Circuits
# ------------------------------------------------------------------------------

# A reverse-biased junction of 100 fF at 0 V, vj 0.5 V, grading 0.5, beside a
# linear 3.2 pF. The core copy is linear and the DAC copy has two junctions.
set junction ".model junction d cj0=100f vj=0.5 m=0.5 is=1e-30"
set supplies "vref vref 0 1.0\n$junction"
set known "$supplies
vt_all t_all 0 dc 0 ac 1
call t_all 0 3.2p
dall 0 t_all junction
vt_switch t_switch 0 dc 0 ac 1
dswitch 0 t_switch junction
vt_core t_core 0 dc 0 ac 1
ccore t_core 0 10f
vt_dac t_dac 0 dc 0 ac 1
ddac1 0 t_dac junction
ddac2 0 t_dac junction"

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test charge-known {a junction beside a linear capacitor} -body {
    set figures [run_fit $known]
    set total [expr {[dict get $figures total_pf] * 1e-12}]
    set expected [junction_residual 100e-15 0.5 0.5 $total 41]
    list [near [dict get $figures residual_lsb] $expected 0.02] \
        [near [dict get $figures switch_residual_lsb] $expected 0.02] \
        [near [dict get $figures dac_residual_lsb] [expr {2 * $expected}] 0.02] \
        [expr {[dict get $figures core_residual_lsb] < 1e-6}] \
        [expr {[dict get $figures total_pf] > 3.2 && [dict get $figures total_pf] < 3.3}] \
        [near [dict get $figures core_cap_ff] 10 1e-3]
} -result {1 1 1 1 1 1}

test charge-linear {linear capacitors leave no residual} -body {
    set figures [run_fit "$supplies
vt_all t_all 0 dc 0 ac 1
call t_all 0 3.2p
vt_switch t_switch 0 dc 0 ac 1
cswitch t_switch 0 20f
vt_core t_core 0 dc 0 ac 1
ccore t_core 0 10f
vt_dac t_dac 0 dc 0 ac 1
cdac t_dac 0 3.1p"]
    list [expr {[dict get $figures residual_lsb] < 1e-6}] [near [dict get $figures total_pf] 3.2 1e-3]
} -result {1 1}

test charge-missing {a missing source on T must fail} -body {
    run_fit "$supplies
vt_all t_all 0 dc 0 ac 1
call t_all 0 3.2p
vt_switch t_switch 0 dc 0 ac 1
cswitch t_switch 0 20f
vt_dac t_dac 0 dc 0 ac 1
cdac t_dac 0 3.1p"
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
