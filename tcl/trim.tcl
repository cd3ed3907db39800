# ==============================================================================
# trim.tcl -- comparator trim search at the converter's cadence
# ==============================================================================

if {[namespace which -command ::spice::run] eq ""} {
    source [file join [file dirname [file normalize [info script]]] spice.tcl]
}

namespace eval trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable count 0

    # Weight of each bit: CUR in 1/32 of the base current, INV in starved
    # pairs, DEL in buffer pairs
    variable weights {cur {0.5 1 2 4} inv {1 2 5} del {1 2 4 8}}
    variable fixed_pairs 2
    variable base_units  16

    # Nominal delays at the typical corner and T = 0.5 V, in ns
    variable nominal {offset 90 pair 51 step 1.9}

    # Cadence history ahead of each trial launch
    variable history {0.75 0.25}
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

# Last index of a run of equal answers that starts at index 0 and is followed
# only by the other answer up to index count-1. Both ends are asked first and
# must differ.
proc trim::bisect {count trial} {
    if {$count < 2} {
        error "a bisection needs at least two codes, not $count"
    }
    set low 0
    set high [expr {$count - 1}]
    set first [answer $trial $low]
    set last [answer $trial $high]
    if {$first == $last} {
        error "the decision is $first at both ends of $count codes, so it does not switch once"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[answer $trial $middle] == $first} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# ------------------------------------------------------------------------------
# Trial deck
# ------------------------------------------------------------------------------

proc trim::corner {} {
    return [dict create \
        vdd     [spice::parameter vdd] \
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

# A comparator deck: one launch a cycle with T at each of levels in turn.
# T takes its next level 5 ns after the edge that ends a launch, as the DAC
# does after the decision. Prints decision<k> (DEC in volts) for each launch.
# options are extra .option words, such as noopiter.
proc trim::deck {code levels idle step {options {}}} {
    variable root
    set corner [corner]
    set edge 1e-9
    set half [expr {0.5 / [dict get $corner fclk]}]
    lassign [schedule $corner [llength $levels] $idle] rises falls samples stop

    set launch [list 0 0]
    set clock [list 0 0]
    set top [list 0 [lindex $levels 0]]
    foreach rise $rises fall $falls level [lrange $levels 1 end] {
        lappend launch [time $rise] 0 [time [expr {$rise + $edge}]] "{vdd}" \
            [time $fall] "{vdd}" [time [expr {$fall + $edge}]] 0
        lappend clock [time $fall] 0 [time [expr {$fall + $edge}]] "{vdd}" \
            [time [expr {$fall + $half}]] "{vdd}" [time [expr {$fall + $half + $edge}]] 0
        if {$level ne ""} {
            lappend top [time [expr {$fall + 5e-9}]] [lindex $top end] \
                [time [expr {$fall + 5e-9 + $edge}]] $level
        }
    }

    set lines [list \
        [spice::header] \
        ".include \"$root/spice/comparator.spice\"" \
        "" \
        "vdd       vdd            0 {vdd}" \
        "" \
        "* LAUNCH from F to R, the decision clock high from R to F, 1 ns edges through 1 kOhm" \
        "vlaunch   launch_source  0 pwl([join $launch { }])" \
        "rlaunch   launch_source  launch 1k" \
        "vdclk     dclk_source    0 pwl([join $clock { }])" \
        "rdclk     dclk_source    dclk 1k" \
        "" \
        "* T through the source resistance onto the DAC capacitance (3.2 pF)" \
        "vtop      top_source     0 pwl([join $top { }])" \
        "rtop      top_source     t {rsource}" \
        "xdac      t              0 cap_cmim w=46u l=46u" \
        "" \
        [pins cur [dict get $code cur] 4] \
        [pins inv [dict get $code inv] 3] \
        [pins del [dict get $code del] 4] \
        "" \
        "xcomparator t launch dclk cur0 cur1 cur2 cur3 inv0 inv1 inv2 del0 del1 del2 del3 dec vdd 0 comparator" \
        "" \
        "* DEC loaded by the control's input gates and wire" \
        "cdec      dec            0 5f" \
        "" \
        ".save v(dec)" \
        {*}[lmap option $options {string cat ".option " $option}] \
        ".tran 1n [time $stop] 0 [time $step]"]
    set index 0
    foreach sample $samples {
        lappend lines ".meas tran decision$index find v(dec) at=[time $sample]"
        incr index
    }
    return [join $lines \n]
}

# Runs a deck and returns its decisions as 0 or 1. A level of DEC between
# 20 % and 80 % of the supply is an error, not a decision.
#
# The kit's MOS models can stop with 'timestep too small' on the first fast
# edge after a long step, so a run that stops that way is repeated once with
# a shorter longest step. Some mismatch samples at the slow corner also fail
# the operating point itself (ngspice gives up with every node nan), and
# reach it when ngspice starts from gmin stepping, so the repeat also sets
# noopiter.
proc trim::decisions {code levels idle} {
    variable count
    incr count
    lassign [spice::run_repeated trim_$count [deck $code $levels $idle 2e-9] \
        [deck $code $levels $idle 0.25e-9 noopiter]] name log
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

# Decision for T at level after the cadence history. The history launches
# must decide 1 at 0.75 V and 0 at 0.25 V.
proc trim::trial {code level} {
    variable history
    set found [decisions $code [concat $history [list $level]] 100e-9]
    foreach value $history decision [lrange $found 0 end-1] {
        set expected [expr {$value > $level ? 1 : 0}]
        if {$value != $level && $decision != $expected} {
            error "code $code decided $decision at T = $value V in the history of a trial at $level V"
        }
    }
    return [lindex $found end]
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

# Index of the slowest code of one field that still decides 1 at vtrim.
proc trim::field {cache code field} {
    set count [llength [order $field]]
    if {[step $cache $code $field 0] != 1} {
        error "trim search: $field [lindex [order $field] 0] with [dict remove $code $field] decides 0, the comparator is too slow for the trim range"
    }
    if {[step $cache $code $field [expr {$count - 1}]] == 1} {
        return [expr {$count - 1}]
    }
    return [bisect $count [list trim::step $cache $code $field]]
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
