# ==============================================================================
# trim.tcl -- comparator trim search at the converter's cadence
# ==============================================================================

if {[namespace which -command ::spice::run] eq ""} {
    source [file join [file dirname [file normalize [info script]]] spice.tcl]
}

namespace eval trim {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable count   0
    variable seconds 0.0
    variable decided [dict create]

    # Weight of each bit: CUR in 1/32 of the base current, INV in starved
    # pairs, DEL in buffer pairs
    variable weights {cur {0.5 1 2 4} inv {1 2 5} del {1 2 4 8}}
    variable fixed_pairs 2
    variable base_units  16

    # Nominal delays at the typical corner and T = 0.5 V, in ns
    variable nominal {offset 90 pair 51 step 1.9}

    # Cadence history ahead of each trial launch, T against the trial level
    variable history {0.25 -0.25}

    # DAC code while sampling: bit 9 high, B9 at 0 V, every other B at VREF
    variable sampling 512

    # SMP falls this long before the first launch, in s
    variable lead 50e-9
}

# ------------------------------------------------------------------------------
# Codes and their nominal delay
# ------------------------------------------------------------------------------

proc trim::width {field} {
    variable weights
    return [llength [dict get $weights $field]]
}

# Weighted sum of the bits of one field.
proc trim::weight {field value} {
    variable weights
    if {![string is integer -strict $value] || $value < 0 || $value >= (1 << [width $field])} {
        error "$field code '$value' is out of range"
    }
    set sum 0.0
    set bit 0
    foreach weight [dict get $weights $field] {
        if {($value >> $bit) & 1} {
            set sum [expr {$sum + $weight}]
        }
        incr bit
    }
    return $sum
}

proc trim::pairs {inv} {
    variable fixed_pairs
    return [expr {$fixed_pairs + [weight inv $inv]}]
}

proc trim::units {cur} {
    variable base_units
    return [expr {$base_units + [weight cur $cur]}]
}

# Delay from LAUNCH to the flip-flop input, in ns. The starved part scales
# with the inverse of the CUR current, the buffer part does not.
proc trim::delay {code} {
    variable nominal
    variable base_units
    set starved [expr {[dict get $nominal offset] + [pairs [dict get $code inv]] * [dict get $nominal pair]}]
    return [expr {$starved * $base_units / [units [dict get $code cur]] \
        + [weight del [dict get $code del]] * [dict get $nominal step]}]
}

# Values of one field in order of rising delay. Each field alone is monotone
# at every corner, so the search takes the fields one at a time.
proc trim::order {field} {
    set values {}
    for {set value 0} {$value < (1 << [width $field])} {incr value} {
        set weight [weight $field $value]
        lappend values [list $value [expr {$field eq "cur" ? -$weight : $weight}]]
    }
    return [lmap pair [lsort -real -index 1 $values] {lindex $pair 0}]
}

# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

proc trim::answer {trial index} {
    set value [{*}$trial $index]
    if {$value ne "0" && $value ne "1"} {
        error "trial $index answered '$value', not 0 or 1"
    }
    return $value
}

# Last index of a run of 1s that starts at index 0 and is followed only by
# 0s up to index count-1, or -1 where index 0 answers 0. Index count is taken
# to answer 0, and neither end is asked ahead: index count-1 only where the
# bisection reaches it, index 0 only where it ends there. Sixteen codes then
# cost four trials.
proc trim::bisect {count trial} {
    if {$count < 2} {
        error "a bisection needs at least two codes, not $count"
    }
    set low 0
    set high $count
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[answer $trial $middle] == 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {$low == 0 && [answer $trial 0] != 1} {
        return -1
    }
    return $low
}

# T at which a code switches from 0 to 1, by bisection between low and high
# down to resolution volts. trial takes a level and answers 0 or 1, and each
# end must decide as expected.
proc trim::trip {low high resolution trial} {
    if {[{*}$trial $low] != 0 || [{*}$trial $high] != 1} {
        error "the decision does not switch from 0 to 1 between $low and $high V"
    }
    while {$high - $low > $resolution} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [{*}$trial $middle]
        if {$value eq "1"} {
            set high $middle
        } elseif {$value eq "0"} {
            set low $middle
        } else {
            error "trial at $middle V answered '$value', not 0 or 1"
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ------------------------------------------------------------------------------
# Trial deck
# ------------------------------------------------------------------------------

proc trim::corner {} {
    return [dict create \
        vdd     [spice::parameter vdd] \
        vref    [spice::parameter vref] \
        fclk    [spice::parameter fclk] \
        vtrim   [spice::parameter vtrim] \
        rsource [spice::parameter rsource]]
}

proc trim::pins {name value width} {
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines [format "v%-8s %-14s 0 %s" $name$bit ${name}${bit}_source $level]
        lappend lines [format "r%-8s %-14s %-6s 1k" $name$bit ${name}${bit}_source $name$bit]
    }
    return [join $lines \n]
}

proc trim::time {seconds} {
    return [format %.6g $seconds]
}

# Launch times and sample times of a run of launches, one a clock cycle as in
# cycles 1 to 10 of a conversion. The first launch comes after idle seconds
# of rest. Returns {rises falls samples stop}.
proc trim::schedule {corner launches idle} {
    set period [expr {1.0 / [dict get $corner fclk]}]
    set rises {}
    set falls {}
    set samples {}
    for {set index 0} {$index < $launches} {incr index} {
        set rise [expr {$idle + $index * $period}]
        set fall [expr {$rise + 0.5 * $period}]
        lappend rises $rise
        lappend falls $fall
        lappend samples [expr {$fall + ($index == $launches - 1 ? 5e-9 : 0.4 * $period)}]
    }
    return [list $rises $falls $samples [expr {[lindex $samples end] + 1e-9}]]
}

# DAC code that moves T by offset volts from the level sampled under the
# sampling code. Each step of the code lowers T by about VREF / 1024.
proc trim::dac_code {offset vref} {
    variable sampling
    set value [expr {$sampling - round($offset * 1024 / $vref)}]
    if {$value < 0 || $value > 1023} {
        error "the DAC cannot move T by [format %.4f $offset] V from the sampled level"
    }
    return $value
}

# PWL of a logic signal that starts at initial (0 or 1) and takes each
# {time level} of changes with a 1 ns edge.
proc trim::logic {initial changes} {
    set level [expr {$initial ? "{vdd}" : "0"}]
    set points [list 0 $level]
    foreach {start value} $changes {
        lappend points [time $start] $level
        set level [expr {$value ? "{vdd}" : "0"}]
        lappend points [time [expr {$start + 1e-9}]] $level
    }
    return "pwl([join $points { }])"
}

proc trim::driven {name initial changes} {
    return [join [list \
        [format "v%-8s %-14s 0 %s" $name ${name}_source [logic $initial $changes]] \
        [format "x%-8s %-14s %-14s vdd 0 sg13g2_buf_1" $name $name ${name}_source]] \n]
}

# A trial deck: T sampled at the last of levels, then one launch a cycle with
# the bottom plates moving T near each of levels in turn. The DAC takes its
# next code 5 ns after the edge that ends a launch, as the control does after
# each rising clock edge. Prints decision<k> (DEC in volts) and top<k> (T at
# the launch) for each launch.
#
# The longest step is 2 ns. With chgtol at 0.1 fC, 5 and 10 ns gave the
# decisions of 2 ns near the trip point but saved only 5 to 7 % of the Newton
# iterations, because the edges take nearly all of them, and with no limit (a
# fiftieth of the run) a fast deck stopped with 'timestep too small' on the
# LAUNCH buffer. Before chgtol was set, 10 and 20 ns stopped where the
# comparator's edge enters the buffer chain.
# At the slow corner the plain Newton run of the operating point fails for
# many codes, and ngspice then gives up with every node nan; starting from
# gmin stepping reaches it, so the deck sets noopiter. chgtol is
# spice::chgtol (tcl/spice.tcl), as in the converter decks.
proc trim::deck {code levels idle} {
    variable root
    variable sampling
    variable lead
    set corner [corner]
    set half [expr {0.5 / [dict get $corner fclk]}]
    lassign [schedule $corner [llength $levels] $idle] rises falls samples stop

    # The operating point already holds T at VIN, so SMP needs no sampling
    # cycle. It falls lead seconds before the first launch, and the first
    # code follows 5 ns later, after the switch has opened.
    set release [expr {$idle - $lead}]
    if {$release < 2e-9} {
        error "an idle time of $idle s leaves no time to sample before the first launch"
    }
    set input [lindex $levels end]
    set codes [lmap level $levels {dac_code [expr {$level - $input}] [dict get $corner vref]}]
    set updates [list [expr {$release + 5e-9}]]
    foreach fall [lrange $falls 0 end-1] {
        lappend updates [expr {$fall + 5e-9}]
    }

    # LAUNCH from F to R, the decision clock high from R to the next F
    set launch {}
    set clock {}
    foreach rise $rises fall $falls {
        lappend launch $rise 1 $fall 0
        lappend clock $fall 1 [expr {$fall + $half}] 0
    }
    set drivers [list \
        [driven smp 1 [list $release 0]] \
        [driven launch 0 $launch] \
        [driven dclk 0 $clock]]

    # DAC bits. Bits that hold one level through the run share one buffer
    # for that level, which saves about 8 % of a trial's CPU.
    set held {}
    set inputs {}
    for {set bit 0} {$bit < 10} {incr bit} {
        set first [expr {($sampling >> $bit) & 1}]
        set level $first
        set changes {}
        foreach update $updates value $codes {
            if {(($value >> $bit) & 1) != $level} {
                set level [expr {1 - $level}]
                lappend changes $update $level
            }
        }
        if {[llength $changes]} {
            lappend drivers [driven d$bit $first $changes]
            lappend inputs d$bit
        } else {
            lappend inputs held$first
            if {$first ni $held} {
                lappend held $first
                lappend drivers [driven held$first $first {}]
            }
        }
    }

    set plates [join [lmap bit {0 1 2 3 4 5 6 7 8 9} {string cat b $bit}] { }]
    set lines [list \
        [spice::header] \
        ".include \"$root/spice/comparator.spice\"" \
        ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        "" \
        "* supplies, VREF behind the bench's 10 Ohm" \
        "vdd       vdd            0 {vdd}" \
        "vref      vref_source    0 {vref}" \
        "rref      vref_source    vref 10" \
        "" \
        "* input at the trial level through the source resistance" \
        "vin       vin_source     0 pwl(0 [format %.6g $input])" \
        "rin       vin_source     vin {rsource}" \
        "" \
        "* SMP, LAUNCH, DCLK and the DAC code, 1 ns edges through kit buffers" \
        {*}$drivers \
        "" \
        [pins cur [dict get $code cur] 4] \
        [pins inv [dict get $code inv] 3] \
        [pins del [dict get $code del] 4] \
        "" \
        "* T floats on the array once SMP falls, as in a conversion" \
        "xswitch   vin t x smp vref vdd 0 sample_switch" \
        "xdac      t x $plates 0 dac_array" \
        "xdriver   [join $inputs { }] $plates vref 0 dac_driver" \
        "xcomparator t launch dclk cur0 cur1 cur2 cur3 inv0 inv1 inv2 del0 del1 del2 del3 dec vdd 0 comparator" \
        "" \
        "* DEC loaded by the control's input gates and wire" \
        "cdec      dec            0 5f" \
        "" \
        ".save v(dec) v(t)" \
        ".option noopiter chgtol=$spice::chgtol" \
        ".tran 1n [time $stop] 0 2n"]
    set index 0
    foreach rise $rises sample $samples {
        lappend lines ".meas tran top$index find v(t) at=[time $rise]"
        lappend lines ".meas tran decision$index find v(dec) at=[time $sample]"
        incr index
    }
    return [join $lines \n]
}

# Runs a deck and returns its decisions as 0 or 1. A level of DEC between
# 20 % and 80 % of the supply is an error, not a decision, and so is a run
# that stops. Adds the run's analysis time to seconds.
proc trim::decisions {code levels idle} {
    variable count
    variable seconds
    incr count
    set name trim_$count
    set log [spice::run $name [deck $code $levels $idle]]
    set seconds [expr {$seconds + [spice::analysis_seconds $log]}]
    set vdd [spice::parameter vdd]
    set found {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set level [spice::value $log decision$index]
        if {$level > 0.8 * $vdd} {
            lappend found 1
        } elseif {$level < 0.2 * $vdd} {
            lappend found 0
        } else {
            error "DEC is [format %.3f $level] V after launch $index of $name, neither 0 nor 1"
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Trial and search
# ------------------------------------------------------------------------------

# Decision for T at level after the cadence history. T is sampled at level,
# and the bottom plates move it about 0.25 V above and below for the history
# launches, which must decide 1 and 0. The first launch comes 60 ns in: SMP
# falls at 10 ns, and the first bottom-plate step then settles for 45 ns,
# about 15 time constants at ss.
#
# The decision is monotone in T, so a code that decided 1 at some level
# decides 1 above it, and one that decided 0 decides 0 below it. Such a
# trial is answered from the earlier one without a run (the trip bisection's
# upper end, above vtrim where the search found the code deciding 1).
proc trim::trial {code level} {
    variable history
    variable decided
    set key [list [dict get $code cur] [dict get $code inv] [dict get $code del]]
    if {[dict exists $decided $key]} {
        foreach {known answer} [dict get $decided $key] {
            if {($answer == 1 && $level >= $known) || ($answer == 0 && $level <= $known)} {
                return $answer
            }
        }
    }
    set levels [lmap offset $history {expr {$level + $offset}}]
    set found [decisions $code [concat $levels [list $level]] 60e-9]
    set answer [judge $code $level $history $levels $found]
    dict lappend decided $key $level $answer
    return $answer
}

# Answer of a trial from its decisions. A code far from the trip point
# decides its history launches alike, 1 when its trip lies below the lower
# one and 0 when it lies above the upper one; the answer then follows from
# monotony and must agree with the trial's own decision. Any other pattern
# fails.
proc trim::judge {code level history levels found} {
    set answer [lindex $found end]
    set decided [lrange $found 0 end-1]
    set expected [lmap offset $history {expr {$offset > 0 ? 1 : 0}}]
    if {$decided eq $expected} {
        return $answer
    }
    foreach value {0 1} {
        if {[lsearch -all -inline -not -exact $decided $value] eq {} && $answer == $value} {
            return $answer
        }
    }
    foreach value $levels decision $decided want $expected {
        if {$decision != $want} {
            error "code $code decided $decision at T near [format %.4f $value] V in the history of a trial at $level V, and $answer at $level V"
        }
    }
}

# Trial of one field's index in its order, with a cache shared by the search.
proc trim::step {cache code field index} {
    upvar #0 $cache known
    dict set code $field [lindex [order $field] $index]
    set key [list [dict get $code cur] [dict get $code inv] [dict get $code del]]
    if {![dict exists $known $key]} {
        dict set known $key [trial $code [spice::parameter vtrim]]
    }
    return [dict get $known $key]
}

# Index of the slowest code of one field that still decides 1 at vtrim. The
# fastest code of CUR and DEL is the answer of the field before, already
# known.
proc trim::field {cache code field} {
    set index [bisect [llength [order $field]] [list trim::step $cache $code $field]]
    if {$index < 0} {
        error "trim search: $field [lindex [order $field] 0] with [dict remove $code $field] decides 0, the comparator is too slow for the trim range"
    }
    return $index
}

# Trim code whose trip point is just below vtrim: INV at the fastest CUR,
# then CUR, then DEL, each by bisection along its own order of delay.
proc trim::search {} {
    set cache ::trim::known
    set ::trim::known [dict create]
    set code [dict create cur [lindex [order cur] 0] inv [lindex [order inv] 0] del [lindex [order del] 0]]

    dict set code inv [lindex [order inv] [field $cache $code inv]]
    dict set code cur [lindex [order cur] [field $cache $code cur]]
    set index [field $cache $code del]
    if {$index == [llength [order del]] - 1} {
        error "trim search: code $code still decides 1 at vtrim, DEL does not bridge the CUR step or the comparator is too fast"
    }
    dict set code del [lindex [order del] $index]
    return $code
}
