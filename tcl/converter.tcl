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

# Code bits as static pin levels, LSB first, each with 10 fF of wiring.
proc converter::levels {name value width} {
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines [format "v%-6s %-14s 0 %s" $name$bit ${name}${bit}_source $level]
        lappend lines [format "r%-6s %-14s %-6s 1k" $name$bit ${name}${bit}_source $name$bit]
        lappend lines [format "c%-6s %-14s 0 10f" $name$bit $name$bit]
    }
    return [join $lines \n]
}

# A whole converter deck. input is the value of the VIN source (an ngspice
# source specification), power_down a list of {time level} pairs for PD in
# volts of the supply (0 or 1), stop the end of the run, step the longest
# time step, options extra .option words.
proc converter::deck {code input power_down stop waveforms step {options {}}} {
    variable root
    set points {}
    foreach {time level} $power_down {
        lappend points [format %.6g $time] "{$level*vdd}"
    }
    set pins {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend pins data$bit
    }
    set voltages [concat v(xdut.smp) v(done) [lmap pin $pins {string cat v( $pin )}] v(vin_source)]
    set supplies {vdda vddd vref}

    return [join [list \
        [spice::header] \
        ".include \"$root/spice/comparator.spice\"" \
        ".include \"$root/spice/doudel.spice\"" \
        ".include \"$root/build/sar_logic.spice\"" \
        ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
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
        "* power-down and trim pins through 1 kOhm, 10 fF of wiring each" \
        "vpd    pd_source  0 pwl([join $points { }])" \
        "rpd    pd_source  pd 1k" \
        "cpd    pd         0 10f" \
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
        ".tran 1n [format %.6g $stop] 0 [format %.3g $step]" \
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

# Runs a deck and returns its log and waveforms.
#
# The longest step is 2 ns: with 10 or 20 ns the kit's MOS models stop with
# 'timestep too small' where the comparator's edge enters the buffer chain.
# Even at 2 ns a run can stop that way on a pin fed through a low resistance
# (the slow sine at 36.5 us, on VREF behind 10 Ohm), so a run that stops so
# is repeated once with abstol at 1e-10 A, which loosens only the current
# check of Newton's method, far below the microamperes of the supplies.
proc converter::run {name code input power_down stop} {
    set waveforms [file join [spice::folder] $name.data]
    file delete $waveforms
    lassign [spice::run_repeated $name \
        [deck $code $input $power_down $stop $waveforms 2e-9] \
        [deck $code $input $power_down $stop $waveforms 2e-9 abstol=1e-10]] -> log
    return [list $log [spice::waveforms $waveforms]]
}

# Seconds that ngspice spent in the analysis of a run, from its log.
proc converter::analysis_seconds {log} {
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)$} $log -> seconds]
            || ![string is double -strict $seconds]} {
        error "the log gives no analysis time"
    }
    return $seconds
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

# Average power of each supply between two times, in uW, by the trapezoid rule.
proc converter::power {waves corner from to} {
    set times [dict get $waves time]
    set result [dict create]
    foreach {name current level} [list logic i(vddd) vdd analog i(vdda) vdd vref i(vref) vref] {
        set values [dict get $waves $current]
        set charge 0.0
        set previous_time {}
        foreach time $times value $values {
            if {$previous_time ne "" && $time > $from && $previous_time < $to} {
                set start [expr {max($previous_time, $from)}]
                set end [expr {min($time, $to)}]
                set charge [expr {$charge + 0.5 * ($previous + $value) * ($end - $start)}]
            }
            set previous_time $time
            set previous $value
        }
        dict set result $name [expr {-$charge / ($to - $from) * [dict get $corner $level] * 1e6}]
    }
    return $result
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
