# ==============================================================================
# noise.tcl -- comparator noise referred to T through the delay
# ==============================================================================

if {[namespace which -command ::trim::search] eq ""} {
    source [file join [file dirname [file normalize [info script]]] trim.tcl]
}

namespace eval noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Bias network groups
    variable groups {
        xmin   {xmin xmfs xmfb xmks xmclf xmgm xmsw xmcld}
        mirror {xmpd xmcla xmu0 xmu1 xmu2 xmu3 xmu4 xmk1 xmk2 xmk3 xmk4 xmh1 xmh2 xmh3 xmh4}
        nbdn   {xmnd xmcln}
        nbup   {xmnu xmpu xmclp}
    }

    # Stages added by INV0, INV1, INV2
    variable segments {{5 6} {7 8 9 10} {11 12 13 14 15 16 17 18 19 20}}

    # Slope step, trial idle, longest slope time step, least starver current
    # (V, s, s, A)
    variable rise          0.004
    variable idle          60e-9
    variable longest_step  0.25e-9
    variable least_current 1e-9

    # Analysis seconds of own runs
    variable seconds 0.0
}

# ------------------------------------------------------------------------------
# Starved path
# ------------------------------------------------------------------------------

# Stages from LAUNCH to S
proc noise::path {inv} {
    variable segments
    trim::weight inv $inv
    set stages {1 2 3 4}
    set bit 0
    foreach segment $segments {
        if {($inv >> $bit) & 1} {
            lappend stages {*}$segment
        }
        incr bit
    }
    return $stages
}

proc noise::node {stage} {
    return [format c%02d $stage]
}

# Odd stages NMOS-starved, even PMOS-starved
proc noise::polarity {stage} {
    return [expr {$stage % 2 ? "n" : "p"}]
}

# ------------------------------------------------------------------------------
# Slope launches
# ------------------------------------------------------------------------------

# Trial deck with path crossings. The last stage ends where EDGE rises: the
# latch sets at its own threshold and cuts the source, so S can stop below
# VDD/2 and then never crosses it before LAUNCH falls. The trial deck's 2 ns
# longest step moves EDGE by up to 1.5 ns, as much as the slope step does,
# so the slope runs take a shorter one.
proc noise::slope_deck {code level} {
    variable idle
    variable longest_step
    set corner [trim::corner]
    set levels [lmap offset $trim::history {expr {$level + $offset}}]
    lappend levels $level
    lassign [trim::schedule $corner [llength $levels] $idle] rises
    set start [trim::time [lindex $rises end]]
    set half  [format %.6g [expr {0.5 * [dict get $corner vdd]}]]
    set nodes [lmap stage [lrange [path [dict get $code inv]] 0 end-1] {node $stage}]

    set trial [trim::deck $code $levels $idle]
    if {[regsub -all -line {^(\.tran \S+ \S+ 0) \S+$} $trial "\\1 [trim::time $longest_step]" trial] != 1} {
        error "the trial deck holds no single '.tran step stop 0 longest' line"
    }
    set lines [list $trial \
        "" \
        "* path nodes and EDGE after the trial launch" \
        ".save v(launch) v(xcomparator.edge) [join [lmap node $nodes {string cat "v(xcomparator.xcore.$node)"}] { }]" \
        ".meas tran time_launch when v(launch)=$half rise=1 td=$start"]
    foreach node $nodes {
        lappend lines ".meas tran time_$node when v(xcomparator.xcore.$node)=$half cross=1 td=$start"
    }
    lappend lines ".meas tran time_edge when v(xcomparator.edge)=$half rise=1 td=$start"
    return [join $lines \n]
}

# Stage delays in ns, the last one up to EDGE
proc noise::delays {log stages} {
    set previous [spice::value $log time_launch]
    set found {}
    foreach stage $stages {
        if {$stage == [lindex $stages end]} {
            set event edge
        } else {
            set event [node $stage]
        }
        set time [spice::value $log time_$event]
        if {$time <= $previous} {
            error "$event crosses at $time s, not after the stage before it at $previous s"
        }
        lappend found [expr {($time - $previous) * 1e9}]
        set previous $time
    }
    return $found
}

# Stage delays of a trial launch
proc noise::launch {code level name} {
    variable seconds
    set log [spice::run $name [slope_deck $code $level]]
    set seconds [expr {$seconds + [spice::analysis_seconds $log]}]
    set decision [spice::value $log decision[llength $trim::history]]
    if {$decision < 0.8 * [spice::parameter vdd]} {
        error "code $code decided 0 at T = $level V in $name, so the chain did not reach S in time"
    }
    return [delays $log [path [dict get $code inv]]]
}

# Delay slope in ns per mV
proc noise::slope {lower upper step} {
    if {[llength $lower] == 0 || [llength $lower] != [llength $upper]} {
        error "launches of [llength $lower] and [llength $upper] stages give no slope"
    }
    set slope [expr {([tcl::mathop::+ {*}$lower] - [tcl::mathop::+ {*}$upper]) / ($step * 1e3)}]
    if {$slope <= 0} {
        error "the chain delay does not fall as T rises ([format %.4g $slope] ns/mV)"
    }
    return $slope
}

# Noise bandwidth of a stage window
proc noise::band {delay} {
    if {!($delay > 0)} {
        error "a stage delay of $delay ns gives no band"
    }
    return [expr {0.5 / ($delay * 1e-9)}]
}

# ------------------------------------------------------------------------------
# Noise decks
# ------------------------------------------------------------------------------

# The stages of one polarity sit in mid-transition, output on a sensing
# source at VDD/2 and input at the rail the stage before reaches, so that
# the reset device is off. The small-signal part of the sum of
# tau_k ln|I_k| at node delay is the jitter, the sum of tau_k dI_k / I_k.
proc noise::deck {code state delays fstop} {
    variable root
    set stages [path [dict get $code inv]]
    if {[llength $delays] != [llength $stages]} {
        error "[llength $delays] delays for a path of [llength $stages] stages"
    }

    set holds {}
    set terms {}
    set currents {}
    foreach stage $stages delay $delays {
        set node [node $stage]
        if {[polarity $stage] eq $state} {
            lappend holds [format "vsense_%s xdut.xcore.%-4s 0 {vdd / 2}" $node $node]
            lappend terms [format "%.6g * ln(abs(i(vsense_%s)))" $delay $node]
            lappend currents "let current_$node = i(vsense_$node)" "print current_$node"
        } elseif {[polarity $stage] eq "p"} {
            lappend holds [format "vhold_%s  xdut.xcore.%-4s 0 {vdd}" $node $node]
        } else {
            lappend holds [format "vhold_%s  xdut.xcore.%-4s 0 0" $node $node]
        }
    }
    if {[llength $terms] == 0} {
        error "the path of INV [dict get $code inv] has no stage of polarity '$state'"
    }

    set lines [list \
        [spice::header] \
        ".include \"$root/spice/comparator.spice\"" \
        "" \
        "* KLU gives wrong .noise results; the Sparse solver does not" \
        ".option sparse" \
        "" \
        "* supplies, T on an ideal source, LAUNCH high" \
        "vdd       vdd            0 {vdd}" \
        "vtop      t              0 dc {vtrim} ac 1" \
        "vlaunch   launch         0 {vdd}" \
        "vdclk     dclk           0 0" \
        "" \
        [trim::pins cur [dict get $code cur] 4] \
        [trim::pins inv [dict get $code inv] 3] \
        [trim::pins del [dict get $code del] 4] \
        "" \
        "xdut      t launch dclk cur0 cur1 cur2 cur3 inv0 inv1 inv2 del0 del1 del2 del3 dec vdd 0 comparator" \
        "cdec      dec            0 5f" \
        "" \
        "* current source held on, as from launch until the latch sets" \
        "venable   xdut.xcore.en  0 {vdd}" \
        "venableb  xdut.xcore.enb 0 0" \
        "" \
        "* path nodes" \
        {*}$holds \
        "" \
        "* delay jitter in ns" \
        "bdelay    delay          0 v =" \
        "+ [join $terms " +\n+ "]" \
        "" \
        ".control" \
        "op" \
        {*}$currents \
        "noise v(delay) vtop dec 20 10 [format %.6g $fstop] 1" \
        "setplot noise2" \
        "print all" \
        "ac dec 1 10 10" \
        "let gain = mag(v(delay))" \
        "print gain" \
        "rusage time" \
        ".endc"]
    return [join $lines \n]
}

# Contributions and gain in ns per V
proc noise::run {code state delays fstop name} {
    variable seconds
    variable least_current
    set log [spice::run $name [deck $code $state $delays $fstop]]
    set seconds [expr {$seconds + [spice::analysis_seconds $log]}]

    foreach stage [path [dict get $code inv]] {
        if {[polarity $stage] ne $state} continue
        set current [spice::value $log current_[node $stage]]
        if {abs($current) < $least_current} {
            error "the starver of [node $stage] carries [format %.3g $current] A in $name, so the stage is not in mid-transition"
        }
    }

    set found [contributions $log]
    check $found [spice::value $log onoise_total] $name
    set gain [spice::value $log gain]
    if {!($gain > 0)} {
        error "$name gives no gain from T to the delay"
    }
    return [list $found $gain]
}

# ------------------------------------------------------------------------------
# Contributions
# ------------------------------------------------------------------------------

# On the device line of the kit's devices ngspice prints a wrong total, so
# only the source lines after it are kept. A device without sources, such
# as a resistor, is kept whole with an empty source.
proc noise::contributions {log} {
    set found {}
    set device ""
    set whole 0
    set sources 0
    foreach line [split $log \n] {
        if {![string match onoise_total_* $line]} continue
        if {![regexp {^onoise_total_(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "unreadable noise line '$line'"
        }
        if {![string is double -strict $value] || $value != $value || $value < 0 || $value == Inf} {
            error "the noise of $name is '$value', not a finite rms value"
        }
        set prefix ${device}_
        if {$device ne "" && [string equal -length [string length $prefix] $prefix $name]} {
            lappend found [list $device [string range $name [string length $prefix] end] $value]
            set sources 1
            continue
        }
        if {$device ne "" && !$sources} {
            lappend found [list $device {} $whole]
        }
        set device $name
        set whole $value
        set sources 0
    }
    if {$device ne "" && !$sources} {
        lappend found [list $device {} $whole]
    }
    if {[llength $found] == 0} {
        error "the log holds no noise contributions"
    }
    return $found
}

# Sources against the run's total
proc noise::check {contributions total name} {
    set power 0.0
    foreach entry $contributions {
        set power [expr {$power + [lindex $entry 2] ** 2}]
    }
    if {!($total > 0) || abs(sqrt($power) - $total) > 1e-4 * $total} {
        error "the contributions of $name add to [format %.6g [expr {sqrt($power)}]], not to its total of $total"
    }
}

# Bias group, path stage or other
proc noise::group {device stages} {
    variable groups
    if {![regexp {^[a-z]\.xdut\.xcore\.([^.]+)\.} $device -> instance]} {
        return other
    }
    dict for {group instances} $groups {
        if {$instance in $instances} {
            return $group
        }
    }
    if {[regexp {^xs(\d\d)$} $instance -> number] && [scan $number %d] in $stages} {
        return stage$number
    }
    return other
}

# The kit's devices print two sources named flicker, so sources are keyed
# by their place in the device's list.
proc noise::coherent {lists} {
    set amplitudes [dict create]
    foreach contributions $lists {
        set counts [dict create]
        foreach entry $contributions {
            lassign $entry device source value
            dict incr counts $device
            set key [list $device [dict get $counts $device]]
            if {![dict exists $amplitudes $key]} {
                dict set amplitudes $key [list $source $value]
                continue
            }
            lassign [dict get $amplitudes $key] known sum
            if {$known ne $source} {
                error "$device lists source '$source' where another run lists '$known'"
            }
            dict set amplitudes $key [list $source [expr {$sum + $value}]]
        }
    }
    return $amplitudes
}

# A bias source heard by both polarities adds in amplitude, as both bias
# lines carry it in phase well below their poles.
proc noise::combine {runs stages} {
    variable groups
    foreach key [concat {{n bias} {p bias}} [lmap stage $stages {list stage $stage}]] {
        if {![dict exists $runs $key]} {
            error "no noise run for '$key'"
        }
    }

    # bias band for all but the stages, each stage from its own run
    set found [dict create]
    set selected [list [list [coherent [list [dict get $runs {n bias}] [dict get $runs {p bias}]]] {}]]
    foreach stage $stages {
        lappend selected [list [coherent [list [dict get $runs [list stage $stage]]]] [format stage%02d $stage]]
    }
    foreach pair $selected {
        lassign $pair amplitudes wanted
        dict for {key entry} $amplitudes {
            lassign $entry source amplitude
            set group [group [lindex $key 0] $stages]
            if {$wanted eq ""} {
                set keep [expr {![string match stage* $group]}]
            } else {
                set keep [expr {$group eq $wanted}]
            }
            if {!$keep} continue
            if {![dict exists $found $group]} {
                dict set found $group {0.0 0.0}
            }
            lassign [dict get $found $group] power flicker
            set power [expr {$power + $amplitude ** 2}]
            if {$source eq "flicker"} {
                set flicker [expr {$flicker + $amplitude ** 2}]
            }
            dict set found $group [list $power $flicker]
        }
    }

    # every group heard
    set wanted [dict keys $groups]
    foreach stage $stages {
        lappend wanted [format stage%02d $stage]
    }
    foreach group $wanted {
        if {![dict exists $found $group] || !([lindex [dict get $found $group] 0] > 0)} {
            error "no noise from $group: the netlist's device names do not match the core"
        }
    }
    return $found
}

# Power and flicker over matching groups
proc noise::sum {found pattern} {
    set power 0.0
    set flicker 0.0
    dict for {group entry} $found {
        if {[string match $pattern $group]} {
            set power [expr {$power + [lindex $entry 0]}]
            set flicker [expr {$flicker + [lindex $entry 1]}]
        }
    }
    return [list $power $flicker]
}

# Power in ns^2 to LSB at T
proc noise::lsb {power slope vref} {
    if {!($slope > 0) || !($vref > 0)} {
        error "a slope of $slope ns/mV and a reference of $vref V give no LSB"
    }
    return [expr {sqrt($power) / $slope * 1e-3 * 1024 / $vref}]
}
