# ==============================================================================
# measure.tcl -- code error, code reading and premature DONE pulses
# ==============================================================================

namespace eval measure {}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc measure::numbers {what values} {
    if {[llength $values] == 0} {
        error "$what is empty"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$what holds '$value', not a finite number"
        }
    }
}

# ------------------------------------------------------------------------------
# Least-squares line
# ------------------------------------------------------------------------------

# Returns {offset gain} of y = offset + gain * x.
proc measure::line {xs ys} {
    numbers "the inputs" $xs
    numbers "the codes" $ys
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "$count inputs against [llength $ys] codes"
    }
    if {$count < 3} {
        error "a line through $count points leaves no error to judge"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 1e-30 * max(1.0, $mean_x ** 2)} {
        error "the inputs are all the same, so no gain can be fitted"
    }
    set gain [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $gain * $mean_x}] $gain]
}

# Residuals of the codes from their fitted line, in LSB (one code).
proc measure::residuals {inputs codes} {
    lassign [line $inputs $codes] offset gain
    return [lmap x $inputs y $codes {expr {$y - ($offset + $gain * $x)}}]
}

# Largest code error with offset and gain removed, in LSB.
proc measure::code_error {inputs codes} {
    set worst 0.0
    foreach residual [residuals $inputs $codes] {
        set worst [expr {max($worst, abs($residual))}]
    }
    return $worst
}

# Largest difference between two lists of codes taken at the same inputs.
proc measure::largest_difference {first steady} {
    numbers "the first codes" $first
    numbers "the steady codes" $steady
    if {[llength $first] != [llength $steady]} {
        error "[llength $first] first codes against [llength $steady] steady ones"
    }
    set worst 0.0
    foreach one $first other $steady {
        set worst [expr {max($worst, abs($one - $other))}]
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Reading a code from its bit voltages
# ------------------------------------------------------------------------------

# Bits are given LSB first. A level between 20 % and 80 % of the supply is no
# logic level, so the code is refused rather than guessed.
proc measure::code {levels supply} {
    numbers "the bit levels" $levels
    numbers "the supply" [list $supply]
    if {$supply <= 0} {
        error "the supply $supply is not positive"
    }
    set code 0
    set weight 1
    foreach level $levels {
        if {$level > 0.2 * $supply && $level < 0.8 * $supply} {
            error "a bit at $level V is neither 0 nor 1 on a $supply V supply"
        }
        if {$level >= 0.8 * $supply} {
            incr code $weight
        }
        set weight [expr {$weight * 2}]
    }
    return $code
}

# ------------------------------------------------------------------------------
# Conversions after a power-down release
# ------------------------------------------------------------------------------

# Number of DONE pulses of one episode whose sample is missing or ended
# before the release: their codes do not belong to an input taken after
# wake-up.
proc measure::premature_dones {episode release} {
    numbers "the release" [list $release]
    set count 0
    foreach result $episode {
        set sample [dict get $result sample]
        if {$sample eq ""} {
            incr count
            continue
        }
        numbers "the sample of the DONE at [dict get $result done] s" [list $sample]
        if {$sample < $release} {
            incr count
        }
    }
    return $count
}
