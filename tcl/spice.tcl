# ==============================================================================
# spice.tcl -- ngspice runs for the command benches
# ==============================================================================

namespace eval spice {
    variable count 0

    # Charge tolerance of every deck that holds the comparator, 0.1 fC, not
    # ngspice's 10 fC, which is more than a few-fF gate node holds at full
    # swing, so the truncation error left the comparator's nodes unwatched.
    # With 10 fC a fast run accepted a 0.14 ns step in which the decision
    # flip-flop's slave flipped while the latch regenerated (design failures,
    # entry 18); at 1 fC a Newton iteration still failed now and then on a
    # step across an edge of the latch or the reset, and its last iterate,
    # with nodes at nan, was where the next try began, so the run stopped with
    # 'timestep too small' (entry 25).
    variable chgtol 1e-16
}

# ------------------------------------------------------------------------------
# Environment set by signoff for a command bench
# ------------------------------------------------------------------------------

proc spice::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc spice::folder {} {
    return [setting DIR]
}

# Corner parameters arrive as SIGNOFF_<NAME>, e.g. SIGNOFF_VREF.
proc spice::parameter {name} {
    set value [setting [string toupper $name]]
    if {![string is double -strict $value]} {
        error "SIGNOFF_[string toupper $name] is '$value', not a number"
    }
    return $value
}

# Models, corner parameters and the cells of this bench. Every deck starts with these.
proc spice::header {} {
    set lines {}
    lappend lines ".include \"[setting HEADER]\""
    lappend lines ".include \"[setting NETLIST]\""
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# One batch run
# ------------------------------------------------------------------------------

# Writes NAME.sp in the bench folder, runs ngspice on it and returns the log.
# Any error line, a non-zero exit or a missing log stops the bench.
proc spice::run {name body} {
    variable count
    incr count
    set folder [folder]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set stream [open $deck w]
    puts $stream "* $name"
    puts $stream $body
    puts $stream ".end"
    close $stream

    # stderr goes to its own file and is appended after the run, because its
    # notes were written into the middle of printed lines.
    set failed [catch {exec ngspice -b $deck > $log 2> $log.err} message]
    if {![file exists $log] || ![file exists $log.err]} {
        error "ngspice wrote no log for $deck: $message"
    }
    set stream [open $log.err r]
    set notes [read $stream]
    close $stream
    set stream [open $log a]
    puts -nonewline $stream $notes
    close $stream
    file delete $log.err
    set stream [open $log r]
    set text [read $stream]
    close $stream
    set bad [errors $text]
    if {$failed || [llength $bad]} {
        error "ngspice failed on $name: [join [lrange [concat $bad [list $message]] 0 2] {; }] (see $log)"
    }
    return $text
}

# Seconds that ngspice spent in the analysis of a run, from its log.
proc spice::analysis_seconds {log} {
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)\s*$} $log -> seconds]
            || ![string is double -strict $seconds]} {
        error "the log gives no analysis time"
    }
    return $seconds
}

# Lines of a log that make its results worthless.
proc spice::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|is not a valid|undefined parameter|unable to open|measure .* failed|^\s*\S+\s*=\s*failed} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

# Dictionary of every 'name = number' line of a log; a later line wins.
proc spice::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name number]
                && [string is double -strict $number]} {
            dict set found [string tolower $name] $number
        }
    }
    return $found
}

proc spice::value {text name} {
    set found [values $text]
    set key [string tolower $name]
    if {![dict exists $found $key]} {
        error "the log printed no '$name = number'"
    }
    return [dict get $found $key]
}

# ------------------------------------------------------------------------------
# Waveforms written by wrdata with wr_singlescale and wr_vecnames
# ------------------------------------------------------------------------------

# Returns a dictionary: column name -> list of samples (time is 'time').
proc spice::waveforms {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set stream [open $path r]
    set head [gets $stream]
    set names [lmap word $head {string tolower $word}]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $stream
        error "$path does not start with a header of time and vectors"
    }
    set columns [lmap name $names {list}]
    set row 1
    while {[gets $stream line] >= 0} {
        incr row
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            close $stream
            error "$path line $row has [llength $words] columns, not [llength $names]"
        }
        set index 0
        foreach word $words {
            if {![string is double -strict $word] || ![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $word]} {
                close $stream
                error "$path line $row holds '$word', not a number"
            }
            lset columns $index end+1 $word
            incr index
        }
    }
    close $stream
    if {$row < 2 || [llength [lindex $columns 0]] == 0} {
        error "$path holds no samples"
    }
    set found [dict create]
    foreach name $names column $columns {
        dict set found $name $column
    }
    return $found
}

# Times at which a signal crosses a level in one direction (rise or fall),
# interpolated between samples.
proc spice::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "crossing direction '$direction' is neither rise nor fall"
    }
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "a signal of [llength $values] samples at [llength $times] times has no crossings to find"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / double($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Value of a sampled signal at a time, by linear interpolation.
proc spice::at {times values time} {
    set count [llength $times]
    if {$count == 0 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
}
