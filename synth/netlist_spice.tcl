# ==============================================================================
# netlist_spice.tcl -- sar_logic cell netlist to a SPICE subcircuit
# ==============================================================================
# Usage: tclsh synth/netlist_spice.tcl build/sar_logic.v build/sar_logic.spice

proc fail {message} {
    puts stderr "netlist_spice: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Subcircuit pins
# ------------------------------------------------------------------------------

set top_name  sar_logic
set top_ports {CLK PD DEC SMP LAUNCH DCLK}
for {set k 0} {$k < 10} {incr k} { lappend top_ports DAC\[$k\] }
for {set k 0} {$k < 10} {incr k} { lappend top_ports DATA\[$k\] }
lappend top_ports DONE

set power_pins {VDD VSS}
set tie_cell(1) {sg13g2_tiehi L_HI}
set tie_cell(0) {sg13g2_tielo L_LO}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

proc read_kit_cells {path} {
    global cell_pins
    if {[catch {open $path r} channel]} { fail "cannot open $path" }
    set text [read $channel]
    close $channel

    # join continuation lines
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set cell_pins($name) [regexp -all -inline {\S+} $pins]
        }
    }
    if {![array exists cell_pins]} { fail "no .subckt found in $path" }
}

# ------------------------------------------------------------------------------
# Verilog reader
# ------------------------------------------------------------------------------
# Reads the flat structural Verilog that Yosys writes (write_verilog -noattr):
# declarations, cell instances with named connections, and assigns.

proc strip_comments {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    return $text
}

# Expands one connection expression into a list of bits. A bit is a net name
# with an optional index, or the constant 0 or 1 written as {const 0}.
proc expand {expr} {
    global net_range
    set expr [string trim $expr]
    if {$expr eq ""} { fail "empty connection" }

    if {[string index $expr 0] eq "\{"} {
        if {[string index $expr end] ne "\}"} { fail "cannot read concatenation '$expr'" }
        set bits {}
        foreach part [split_top_commas [string range $expr 1 end-1]] {
            lappend bits {*}[expand $part]
        }
        return $bits
    }

    if {[regexp {^(\d+)'([bhd])([0-9a-fA-F_]+)$} $expr -> width base digits]} {
        set digits [string map {_ {}} $digits]
        switch $base {
            b { set value [expr "0b$digits"] }
            h { set value [expr "0x$digits"] }
            d { set value [scan $digits %d] }
        }
        set bits {}
        for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
            lappend bits [list const [expr {($value >> $k) & 1}]]
        }
        return $bits
    }

    if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*(?:\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\])?$} \
            $expr -> name first last]} {
        if {![info exists net_range($name)]} { fail "undeclared net '$name'" }
        lassign $net_range($name) msb lsb
        if {$first eq ""} {
            if {$msb eq ""} { return [list $name] }
            set first $msb
            set last  $lsb
        } elseif {$last eq ""} {
            set last $first
        }
        if {$msb eq ""} { fail "index on scalar net '$expr'" }
        set step [expr {$first >= $last ? -1 : 1}]
        set bits {}
        for {set k $first} {1} {incr k $step} {
            if {$k > max($msb, $lsb) || $k < min($msb, $lsb)} { fail "index out of range in '$expr'" }
            lappend bits "$name\[$k\]"
            if {$k == $last} break
        }
        return $bits
    }

    fail "cannot read connection '$expr'"
}

proc split_top_commas {text} {
    set parts {}
    set depth 0
    set current ""
    foreach char [split $text ""] {
        if {$char eq "\{" || $char eq "("} { incr depth }
        if {$char eq "\}" || $char eq ")"} { incr depth -1 }
        if {$char eq "," && $depth == 0} {
            lappend parts $current
            set current ""
        } else {
            append current $char
        }
    }
    if {[string trim $current] ne ""} { lappend parts $current }
    return $parts
}

proc read_verilog {path} {
    global net_range module_ports instances assigns top_name
    if {[catch {open $path r} channel]} { fail "cannot open $path" }
    set text [strip_comments [read $channel]]
    close $channel

    # Escaped identifiers end at white space and may hold ';' or ','
    set escaped {}
    set count 0
    while {[regexp -indices {\\[^\s]+} $text range]} {
        lassign $range from to
        set name [string range $text $from $to]
        set key "__escaped_${count}__"
        dict set escaped $key $name
        set text [string replace $text $from $to $key]
        incr count
    }

    set in_module 0
    set seen_module 0
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        set statement [string map $escaped $statement]

        if {[regexp {^module (\S+?)\s*\((.*)\)$} $statement -> name ports]} {
            if {$seen_module} { fail "more than one module in $path" }
            if {$name ne $top_name} { fail "module '$name' is not $top_name" }
            set seen_module 1
            set in_module 1
            set module_ports [lmap port [split $ports ","] { string trim $port }]
            continue
        }
        if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
            set in_module 0
            set statement [string trim $rest]
            if {$statement eq ""} continue
        }
        if {!$in_module} { fail "statement outside a module: '$statement'" }

        if {[regexp {^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(.+)$} \
                $statement -> kind msb lsb names]} {
            if {$kind eq "inout"} { fail "inout port in '$statement'" }
            foreach name [split $names ","] {
                set name [string trim $name]
                if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $name]} { fail "cannot read declaration '$statement'" }
                if {[info exists net_range($name)] && $net_range($name) ne [list $msb $lsb]} {
                    fail "conflicting declarations of '$name'"
                }
                set net_range($name) [list $msb $lsb]
            }
            continue
        }
        if {[regexp {^assign (.+?) = (.+)$} $statement -> left right]} {
            lappend assigns [list $left $right]
            continue
        }
        if {[regexp {^(\S+) (\S+) \((.*)\)$} $statement -> cell name body]} {
            set connections {}
            foreach part [split_top_commas $body] {
                set part [string trim $part]
                if {![regexp {^\.(\w+)\s*\((.*)\)$} $part -> pin expr]} {
                    fail "instance $name: cannot read connection '$part' (named connections only)"
                }
                if {[dict exists $connections $pin]} { fail "instance $name: pin $pin connected twice" }
                dict set connections $pin $expr
            }
            lappend instances [list $cell $name $connections]
            continue
        }
        fail "cannot read statement '$statement'"
    }
    if {!$seen_module} { fail "no module in $path" }
    if {$in_module} { fail "module without endmodule in $path" }
}

# ------------------------------------------------------------------------------
# Net aliases
# ------------------------------------------------------------------------------

proc root {bit} {
    global parent
    if {![info exists parent($bit)]} { set parent($bit) $bit }
    while {$parent($bit) ne $bit} {
        set parent($bit) $parent($parent($bit))
        set bit $parent($bit)
    }
    return $bit
}

proc join_bits {a b} {
    global parent
    set ra [root $a]
    set rb [root $b]
    if {$ra ne $rb} { set parent($ra) $rb }
}

# SPICE name of a bus bit or an escaped Verilog name (DAC[3] is DAC3 on a
# port and x_3 inside)
proc spice_name {bit} {
    global is_port
    set name [string trimleft $bit "\\"]
    if {[regexp {^(.*)\[(\d+)\]$} $name -> base index]} {
        set name [expr {[info exists is_port($bit)] ? "$base$index" : "${base}_$index"}]
    }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[llength $argv] != 2} { fail "usage: tclsh netlist_spice.tcl NETLIST.v OUTPUT.spice" }
lassign $argv verilog_path spice_path

if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set kit_spice $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
read_kit_cells $kit_spice

set instances {}
set assigns {}
read_verilog $verilog_path

# The module must have exactly the subcircuit's ports
set declared_bits {}
foreach port $module_ports {
    lappend declared_bits {*}[expand $port]
}
if {[lsort $declared_bits] ne [lsort $top_ports]} {
    fail "module ports {$declared_bits} differ from {$top_ports}"
}
foreach bit $top_ports { set is_port($bit) 1 }

foreach assign $assigns {
    lassign $assign left right
    set left_bits  [expand $left]
    set right_bits [expand $right]
    if {[llength $left_bits] != [llength $right_bits]} { fail "width mismatch in assign $left = $right" }
    foreach a $left_bits b $right_bits {
        if {[lindex $a 0] eq "const"} { fail "assign to a constant: $left = $right" }
        join_bits $a $b
    }
}

# Every class of aliased bits gets one SPICE net: a port if it holds one, or a
# tie net if it holds a constant. Two ports or two constants cannot share a net.
set members [dict create]
foreach bit [array names parent] {
    dict lappend members [root $bit] $bit
}
foreach {class bits} $members {
    set ports     [lmap bit $bits { expr {[info exists is_port($bit)] ? $bit : [continue]} }]
    set constants [lsort -unique [lmap bit $bits { expr {[lindex $bit 0] eq "const" ? [lindex $bit 1] : [continue]} }]]
    if {[llength $ports] > 1} { fail "assign joins ports {$ports}; a buffer cell is needed" }
    if {[llength $constants] > 1} { fail "assign joins constant 0 and 1" }
    if {[llength $ports] == 1} {
        set class_net($class) [spice_name [lindex $ports 0]]
    } elseif {[llength $constants] == 1} {
        set class_net($class) tie_[lindex $constants 0]
        set tied(tie_[lindex $constants 0]) [lindex $constants 0]
    }
}

# Distinct Verilog nets must not collapse onto one SPICE name
proc net_of {bit} {
    global class_net tied owner
    if {[lindex $bit 0] eq "const"} {
        set net tie_[lindex $bit 1]
        set tied($net) [lindex $bit 1]
        set class $net
    } else {
        set class [root $bit]
        if {[info exists class_net($class)]} {
            set net $class_net($class)
        } else {
            set net [spice_name $bit]
        }
    }
    if {[info exists owner($net)] && $owner($net) ne $class} { fail "two nets map to SPICE name $net" }
    set owner($net) $class
    return $net
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

set lines {}
set used_nets [dict create]
foreach instance $instances {
    lassign $instance cell name connections
    if {![info exists cell_pins($cell)]} { fail "instance $name: cell $cell is not in $kit_spice" }
    set instance_name X[spice_name $name]
    if {[info exists instance_seen($instance_name)]} { fail "instance name $instance_name is not unique" }
    set instance_seen($instance_name) 1

    foreach pin [dict keys $connections] {
        if {$pin ni $cell_pins($cell)} { fail "instance $name: $cell has no pin $pin" }
    }
    set nets {}
    foreach pin $cell_pins($cell) {
        if {$pin in $power_pins} {
            if {[dict exists $connections $pin]} { fail "instance $name: power pin $pin is connected in the netlist" }
            lappend nets $pin
            continue
        }
        if {![dict exists $connections $pin]} { fail "instance $name: pin $pin of $cell is not connected" }
        set bits [expand [dict get $connections $pin]]
        if {[llength $bits] != 1} { fail "instance $name: pin $pin takes [llength $bits] bits" }
        set net [net_of [lindex $bits 0]]
        lappend nets $net
        dict incr used_nets $net
    }
    lappend lines "$instance_name [join $nets " "] $cell"
}

# Constants are driven by the kit's tie cells, one per net
foreach net [lsort [array names tied]] {
    lassign $tie_cell($tied($net)) cell pin
    if {![info exists cell_pins($cell)]} { fail "tie cell $cell is not in $kit_spice" }
    set nets [lmap p $cell_pins($cell) { expr {$p eq $pin ? $net : $p} }]
    lappend lines "X$net [join $nets " "] $cell"
    dict incr used_nets $net
}

# Every port must reach a cell
foreach bit $top_ports {
    if {![dict exists $used_nets [net_of $bit]]} { fail "port $bit is not connected to any cell" }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set pins [concat [lmap bit $top_ports { net_of $bit }] $power_pins]

if {[catch {open $spice_path w} channel]} { fail "cannot write $spice_path" }
puts $channel "* [file tail $spice_path] -- generated by synth/netlist_spice.tcl from [file tail $verilog_path]"
puts $channel "* Do not edit: rerun the synthesis and this script instead."
puts $channel "* Cells: [llength $lines] instances of sg13g2_stdcell, pins in the order of its .subckt lines."
puts $channel ""
set header ".subckt $top_name"
set line $header
foreach pin $pins {
    if {[string length $line] + [string length $pin] > 78} {
        puts $channel $line
        set line "+"
    }
    append line " $pin"
}
puts $channel $line
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $top_name"
close $channel

puts "netlist_spice: [llength $lines] cells written to $spice_path"
