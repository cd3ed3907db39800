# ==============================================================================
# converter.tcl -- transistor-level converter runs and their codes
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here measure.tcl]
source [file join $here trim.tcl]

namespace eval converter {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bits 10
    variable cycles 12

    # View of the control in converter decks (cosim or cells) and nodes
    # saved beyond those the benches measure
    variable control cosim
    variable probes {}
}

# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

proc converter::corner {} {
    return [dict create \
        vdd     [spice::parameter vdd] \
        vref    [spice::parameter vref] \
        fclk    [spice::parameter fclk] \
        rsource [spice::parameter rsource] \
        vtrim   [spice::parameter vtrim]]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Icarus image of the control for this corner's process, built by make.
proc converter::image {} {
    variable root
    set process [spice::setting PROCESS]
    set path [file join $root build cosim sar_logic_$process.vvp]
    if {![file exists $path]} {
        error "no co-simulation image $path: run make"
    }
    return $path
}

# Code bits as static pin levels, LSB first, each through 1 kOhm with 100 fF
# of wiring (about 500 um from the microcontroller's register). With 10 fF the
# pin's 10 ps time constant stopped the typical sine run with 'timestep too
# small' on DEL3 while the chain's reset edge crossed its buffer pair.
proc converter::levels {name value width} {
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines [format "v%-6s %-14s 0 %s" $name$bit ${name}${bit}_source $level]
        lappend lines [format "r%-6s %-14s %-6s 1k" $name$bit ${name}${bit}_source $name$bit]
        lappend lines [format "c%-6s %-14s 0 100f" $name$bit $name$bit]
    }
    return [join $lines \n]
}

# A whole converter deck. input is the value of the VIN source (an ngspice
# source specification), power_down a list of {time level} pairs for PD in
# volts of the supply (0 or 1), stop the end of the run, step the longest
# time step, options extra .option words.
#
# d_cosim shows an output change its delay after the Icarus event, counted
# from the end of the step that carried the event. A delay no longer than
# the step left breakpoints 1e-21 s ahead, and runs stopped with 'timestep
# too small'. The delay is therefore twice the longest step; the slow wake
# deck still stops that way, for a cause not found. All outputs
# share it, so their timing relative to each other is kept and they lag CLK
# by it.
proc converter::deck {code input power_down stop waveforms step {options {}}} {
    variable root
    variable control
    variable probes
    set points {}
    foreach {time level} $power_down {
        lappend points [format %.6g $time] "{$level*vdd}"
    }
    set pins {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend pins data$bit
    }
    set voltages [concat v(xdut.smp) v(done) [lmap pin $pins {string cat v( $pin )}] v(vin_source) \
        v(clk) v(pd) v(xdut.dec) $probes]
    set supplies {vdda vddd vref}
    switch -- $control {
        cosim {
            set logic [list \
                ".include \"$root/cosim/sar_logic.spice\"" \
                "" \
                "* control in Icarus, its cells timed from the Liberty of this corner" \
                ".model sar_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"[image]\"\] delay=[format %.3g [expr {2 * $step}]]"]
        }
        cells {
            set logic [list ".include \"$root/build/sar_logic.spice\""]
        }
        default {
            error "unknown control view '$control'"
        }
    }

    return [join [list \
        [spice::header] \
        ".include \"$root/spice/comparator.spice\"" \
        ".include \"$root/spice/doudel.spice\"" \
        ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        {*}$logic \
        "" \
        "* supplies and bench reference (10 Ohm output resistance)" \
        "vdda   vdda       0 {vdd}" \
        "vddd   vddd       0 {vdd}" \
        "vref   ref_source 0 {vref}" \
        "rref   ref_source vref 10" \
        "" \
        "* clock with 1 ns edges through a 100 Ohm driver" \
        "vclk   clk_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})" \
        "rclk   clk_source clk 100" \
        "cclk   clk        0 10f" \
        "" \
        "* power-down and trim pins through 1 kOhm, 100 fF of wiring each" \
        "vpd    pd_source  0 pwl([join $points { }])" \
        "rpd    pd_source  pd 1k" \
        "cpd    pd         0 100f" \
        [levels cur [dict get $code cur] 4] \
        [levels inv [dict get $code inv] 3] \
        [levels del [dict get $code del] 4] \
        "" \
        "* input through the source resistance" \
        "vin    vin_source 0 $input" \
        "rin    vin_source vin {rsource}" \
        "" \
        "xdut vin clk pd cur0 cur1 cur2 cur3 inv0 inv1 inv2 del0 del1 del2 del3" \
        "+ [join $pins { }] done vref vdda vddd 0 doudel" \
        "" \
        "* output pins loaded by 10 fF of wiring and a microcontroller input" \
        {*}[lmap pin [concat $pins done] {format "c%-6s %-6s 0 10f" $pin $pin}] \
        "" \
        ".save [join $voltages { }] [join [lmap supply $supplies {string cat $supply #branch}] { }]" \
        {*}[lmap option $options {string cat ".option " $option}] \
        ".tran 1n [format %.6g $stop] 0 [format %.3g $step] uic" \
        ".control" \
        "run" \
        "rusage time" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $waveforms [join $voltages { }] [join [lmap supply $supplies {string cat i( $supply )}] { }]" \
        ".endc"] \n]
}

# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

# Runs a deck and returns its log and waveforms. A run that stops fails.
#
# The longest step is 1 ns. With 10 or 20 ns the kit's MOS models stop with
# 'timestep too small' where the comparator's edge enters the buffer chain.
# With 2 ns the bridges see CLK and DEC a step apart at most, and at slow
# stored[9] took the new DEC at R3 (codes 768 and 896 for 0.314 and 0.707 V,
# against 319 and 725 at 1 ns).
#
# chgtol is spice::chgtol (tcl/spice.tcl), as in the trim decks.
proc converter::run {name code input power_down stop {step 1e-9}} {
    set waveforms [file join [spice::folder] $name.data]
    file delete $waveforms
    set log [spice::run $name [deck $code $input $power_down $stop $waveforms $step [list chgtol=$spice::chgtol]]]
    return [list $log [spice::waveforms $waveforms]]
}


# One dictionary per DONE that rose: done (time DONE rose), code (DATA half a
# cycle later), and sample (time SMP fell eleven cycles earlier) with input
# (VIN source at that time), both empty where no sample ended there.
proc converter::conversions {waves corner} {
    variable cycles
    set vdd [dict get $corner vdd]
    set period [expr {1.0 / [dict get $corner fclk]}]
    set times [dict get $waves time]
    set samples [spice::crossings $times [dict get $waves v(xdut.smp)] [expr {$vdd / 2}] fall]
    set dones [spice::crossings $times [dict get $waves v(done)] [expr {$vdd / 2}] rise]
    set found {}
    foreach done $dones {
        set read [expr {$done + 0.5 * $period}]
        if {$read > [lindex $times end]} {
            continue
        }
        set levels {}
        for {set bit 0} {$bit < 10} {incr bit} {
            lappend levels [spice::at $times [dict get $waves v(data$bit)] $read]
        }
        set result [dict create done $done code [measure::code $levels $vdd] sample {} input {}]
        set expected [expr {$done - ($cycles - 1) * $period}]
        foreach sample $samples {
            if {abs($sample - $expected) < 0.3 * $period} {
                dict set result sample $sample
                dict set result input [spice::at $times [dict get $waves v(vin_source)] $sample]
            }
        }
        lappend found $result
    }
    return $found
}

# The conversions, each of which must belong to a sample.
proc converter::sampled {results} {
    foreach result $results {
        if {[dict get $result sample] eq ""} {
            error "DONE at [format %.4g [dict get $result done]] s has no sample eleven cycles before it"
        }
    }
    return $results
}

# Average power drawn from a supply between two times, in uW, by the
# trapezoid rule. current is the source's branch current, which is negative
# while the source delivers power.
proc converter::average_power {times currents level from to} {
    if {$to <= $from} {
        error "power window from $from to $to s is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "power window from $from to $to s lies outside the waveform"
    }
    set charge 0.0
    set previous_time {}
    foreach time $times value $currents {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set start [expr {max($previous_time, $from)}]
            set end [expr {min($time, $to)}]
            set at_start [expr {$previous + ($value - $previous) * ($start - $previous_time) / ($time - $previous_time)}]
            set at_end [expr {$previous + ($value - $previous) * ($end - $previous_time) / ($time - $previous_time)}]
            set charge [expr {$charge + 0.5 * ($at_start + $at_end) * ($end - $start)}]
        }
        set previous_time $time
        set previous $value
    }
    return [expr {-$charge / ($to - $from) * $level * 1e6}]
}

# Average power of each supply of a converter run between two times, in uW.
proc converter::power {waves corner from to} {
    set times [dict get $waves time]
    set result [dict create]
    foreach {name current level} [list logic i(vddd) vdd analog i(vdda) vdd vref i(vref) vref] {
        dict set result $name [average_power $times [dict get $waves $current] [dict get $corner $level] $from $to]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Control on transistors, driven by the inputs of a converter run
# ------------------------------------------------------------------------------

# PWL points of a logic signal that repeat its crossings of half the supply
# with edges of the given length.
proc converter::replay {times values vdd edge} {
    set level [expr {$vdd / 2}]
    set high [expr {[lindex $values 0] > $level}]
    set edges [lsort -real [concat \
        [spice::crossings $times $values $level rise] \
        [spice::crossings $times $values $level fall]]]

    # A run starts with every node at 0 V (uic), so a pin that rests high
    # crosses in its first picoseconds. Such a crossing sets the start level,
    # which the replay reaches in one edge from 0 V, as its own nodes start
    # there too.
    while {[llength $edges] && [lindex $edges 0] < $edge} {
        set high [expr {!$high}]
        set edges [lrange $edges 1 end]
    }
    set points [list 0 0]
    set last 0.0
    if {$high} {
        set last $edge
        lappend points [format %.9g $edge] "{vdd}"
    }
    foreach time $edges {
        set start [expr {$time - 0.5 * $edge}]
        if {$start <= $last} {
            error "two edges [format %.4g $last] and [format %.4g $time] s are closer than the replayed edge"
        }
        lappend points [format %.9g $start] [expr {$high ? "{vdd}" : 0}]
        set high [expr {!$high}]
        set last [expr {$time + 0.5 * $edge}]
        lappend points [format %.9g $last] [expr {$high ? "{vdd}" : 0}]
    }
    return $points
}

# Power of the control's transistor netlist, in uW, between two times, with
# CLK, PD and DEC taken from the waveforms of a converter run. Each output
# carries its wire load and the input of the block it drives (estimates).
#
# The run holds no analog block, so it has no 2 ns step limit. Its print step
# of 100 ns lifts ngspice's default longest step (the print step itself); on
# one conversion at typ it gave the power of a 1 ns longest step within
# 0.03 % in 44 % of the CPU time.
proc converter::logic_power {name waves corner from to} {
    variable root
    set vdd [dict get $corner vdd]
    set times [dict get $waves time]
    set stop [expr {min($to + 20e-9, [lindex $times end])}]
    set sources {}
    foreach {pin node driver} {clk v(clk) 100 pd v(pd) 1k dec v(xdut.dec) 1k} {
        set points [replay $times [dict get $waves $node] $vdd 1e-9]
        lappend sources \
            [format "v%-6s %-10s 0 pwl(%s)" $pin ${pin}_source [join $points { }]] \
            [format "r%-6s %-10s %-6s %s" $pin ${pin}_source $pin $driver] \
            [format "c%-6s %-10s 0 10f" $pin $pin]
    }
    set loads [list \
        "csmp    smp    0 23f   $ 20 fF of wire, sample_switch's first inverter" \
        "claunch launch 0 12f   $ 10 fF of wire, the core's LAUNCH gates" \
        "cdclk   dclk   0 12f   $ 10 fF of wire, decision_ff's clock inverter"]
    set pins {smp launch dclk}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend loads [format "cdac%-3d dac%-3d 0 22f   \$ 20 fF of wire, one dac_driver inverter" $bit $bit]
        lappend pins dac$bit
    }
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend loads [format "cdata%-2d data%-2d 0 10f" $bit $bit]
        lappend pins data$bit
    }
    lappend loads "cdone   done   0 10f"
    lappend pins done

    set waveforms [file join [spice::folder] $name.data]
    file delete $waveforms
    set log [spice::run $name [join [list \
        [spice::header] \
        ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        ".include \"$root/build/sar_logic.spice\"" \
        "" \
        "vddd   vddd       0 {vdd}" \
        {*}$sources \
        "" \
        "xlogic clk pd dec [join $pins { }] vddd 0 sar_logic" \
        {*}$loads \
        "" \
        ".save vddd#branch" \
        ".tran 100n [format %.6g $stop] uic" \
        ".control" \
        "run" \
        "rusage time" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $waveforms i(vddd)" \
        ".endc"] \n]]
    set supply [spice::waveforms $waveforms]
    set power [average_power [dict get $supply time] [dict get $supply i(vddd)] $vdd $from $to]
    return [list $power [spice::analysis_seconds $log]]
}

# ------------------------------------------------------------------------------
# Trim at this corner
# ------------------------------------------------------------------------------

proc converter::trim {} {
    set code [trim::search]
    foreach name {cur inv del} {
        if {![dict exists $code $name] || ![string is integer -strict [dict get $code $name]]} {
            error "the trim search returned no integer $name: $code"
        }
    }
    return $code
}
