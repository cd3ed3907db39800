# ==============================================================================
# comparator_core.tcl -- comparator core layout from the kit's generators
# ==============================================================================
# Run from the project's root: magic -dnull -noconsole -rcfile <kit magicrc>
# layout/comparator_core.tcl. Every length is in um.

# ------------------------------------------------------------------------------
# Sizes: finger width, length and fingers of each device
# ------------------------------------------------------------------------------

# Starved chain
set size(switch_p)    {0.3  0.13 1}
set size(switch_n)    {0.15 0.13 1}
set size(starver)     {0.3  1    1}

# Voltage-controlled current source
set input(kind)       n
set input(size)       {0.15 6 1}
set size(cut)         {0.3  0.13 1}
set size(clamp)       {0.15 0.13 1}
set size(mirror)      {0.15 1}
set size(half_unit)   {0.15 2    1}
set size(bias_n)      {0.3  1}
set size(bias_p)      {0.3  1    5}
set size(unit_switch) {0.3  0.13 1}
set size(unit_hold)   {0.15 0.13 1}

# Select gates
set size(tgate)       {0.15 0.13 1}
set size(inv_p)       {0.3  0.13 1}
set size(inv_n)       {0.15 0.13 1}

# Latch
set size(latch_p)     {0.6  0.13 1}
set size(latch_set)   {0.15 0.13 1}
set size(latch_n)     {0.3  0.13 1}
set size(nand_p)      {0.3  0.13 1}
set size(nand_n)      {0.3  0.13 1}

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------

set stage_pitch   3.4
set starver_shift 1.3
set device_gap    0.4
set section_gap   2.0
set row_gap       0.6
set track_pitch   0.44
set wire          0.2
set rail_width    0.5
set column_pitch  0.5
set power_width   1.0
set vss_x        -3.0
set vdd_x        -1.5
set minimum_trunk 0.8

set output_dir build/layout
file mkdir $output_dir

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Fingers alternate between two nets, starting at the left contact
proc contacts {a b nf} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $b : $a}]
    }
    return $nets
}

# One device: name kind {w l nf} gate contact-nets
proc mos {name kind size gate nets} {
    lassign $size w l nf
    if {$nf eq ""} {set nf 1}
    if {[llength $nets] == 2 && $nf > 1} {
        set nets [contacts {*}$nets $nf]
    }
    return [list $name $kind $w $l $nf $gate $nets]
}

proc dummy {name kind size} {
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    return [mos $name $kind $size $rail [list $rail $rail]]
}

# Generated cell of one size, with its contact positions
proc cell {kind w l nf} {
    global cells
    set key "$kind $w $l $nf"
    if {[info exists cells($key)]} {return $cells($key)}
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]

    # Short gate contacts keep the contact metal clear of the narrow diffusion
    set name [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 \
        topc 0 botc 1 viagate 0 conn_gates 0 doports 0 polycov 50]
    load $name
    select top cell
    set bbox [select bbox]
    select clear
    select area via1
    set vias [select bbox]
    select clear
    select area pc
    set gates [select bbox]
    select clear
    select area $diffusion
    set active [select bbox]
    select clear
    select area m1
    set metal [select bbox]
    select clear

    set cy [expr {([lindex $vias 1] + [lindex $vias 3]) / 2.0}]
    set first [expr {[lindex $vias 0] + 0.1}]
    set last [expr {[lindex $vias 2] - 0.1}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$first + ($last - $first) * $i / double($nf)}]
    }
    set gx {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
    }
    set gy [expr {([lindex $gates 1] + [lindex $gates 3]) / 2.0}]
    set cells($key) [dict create name $name bbox $bbox cy $cy xs $xs gx $gx gy $gy \
        gate_bottom [lindex $gates 1] active $active metal_top [lindex $metal 3]]
    return $cells($key)
}

# Row: kind and a list of {x device}; x is the left edge of the diffusion
proc place {row x device} {
    global rows
    dict lappend rows($row) devices [list $x $device]
}

# Grid origin of a device whose diffusion starts at x
proc origin_x {c x} {
    return [snap [expr {$x - [lindex [dict get $c active] 0]}]]
}

proc width_of {device} {
    lassign $device name kind w l nf
    set c [cell $kind $w $l $nf]
    set active [dict get $c active]
    return [expr {[lindex $active 2] - [lindex $active 0]}]
}

# Devices side by side from x, returns the next free x
proc pack {row x devices} {
    global device_gap
    foreach device $devices {
        place $row $x $device
        set x [expr {$x + [width_of $device] + $device_gap}]
    }
    return $x
}

set rows(chain_p) [dict create kind p devices {}]
set rows(chain_n) [dict create kind n devices {}]
set rows(vccs_p)  [dict create kind p devices {}]
set rows(vccs_n)  [dict create kind n devices {}]
set rows(logic_p) [dict create kind p devices {}]
set rows(logic_n) [dict create kind n devices {}]
set row_order {chain_p chain_n vccs_p vccs_n logic_p logic_n}

# ==============================================================================
# Starved chain
# ==============================================================================
# Every stage takes one slot of the pitch, switch or unstarved device at the
# left, starver at the right, so all starvers of a polarity sit alike.

set stages {
    XSD0 p VDD    D0
    XS01 n LAUNCH C01
    XS02 p C01    C02
    XS03 n C02    C03
    XS04 p C03    C04
    XS05 n C04    C05
    XS06 p C05    C06
    XS07 n M0     C07
    XS08 p C07    C08
    XS09 n C08    C09
    XS10 p C09    C10
    XS11 n M1     C11
    XS12 p C11    C12
    XS13 n C12    C13
    XS14 p C13    C14
    XS15 n C14    C15
    XS16 p C15    C16
    XS17 n C16    C17
    XS18 p C17    C18
    XS19 n C18    C19
    XS20 p C19    C20
    XSD1 n S      D1
}

set slot 0
foreach {stage polarity in out} $stages {
    set x [expr {$slot * $stage_pitch}]
    set inner $stage.node
    if {$polarity eq "p"} {
        place chain_p $x [mos $stage.MP p $size(switch_p) $in [list VDD $inner]]
        place chain_p [expr {$x + $starver_shift}] [mos $stage.MS p $size(starver) NBUP [list $inner $out]]
        place chain_n $x [mos $stage.MN n $size(switch_n) $in [list $out VSS]]
    } else {
        place chain_p $x [mos $stage.MP p $size(switch_p) $in [list VDD $out]]
        place chain_n $x [mos $stage.MN n $size(switch_n) $in [list VSS $inner]]
        place chain_n [expr {$x + $starver_shift}] [mos $stage.MS n $size(starver) NBDN [list $inner $out]]
    }
    incr slot
}
set chain_end [expr {$slot * $stage_pitch}]

# ==============================================================================
# Select gates
# ==============================================================================

set select_p {}
set select_n {}
foreach {gate a y en enb} {
    XTA0 C04 M0 INVB0 INV0
    XTA1 C06 M0 INV0  INVB0
    XTB0 M0  M1 INVB1 INV1
    XTB1 C10 M1 INV1  INVB1
    XTC0 M1  S  INVB2 INV2
    XTC1 C20 S  INV2  INVB2
} {
    lappend select_p [mos $gate.MP p $size(tgate) $enb [list $a $y]]
    lappend select_n [mos $gate.MN n $size(tgate) $en [list $a $y]]
}
foreach {gate a y} {XII0 INV0 INVB0 XII1 INV1 INVB1 XII2 INV2 INVB2} {
    lappend select_p [mos $gate.MP p $size(inv_p) $a [list $y VDD]]
    lappend select_n [mos $gate.MN n $size(inv_n) $a [list $y VSS]]
}

# ==============================================================================
# Voltage-controlled current source
# ==============================================================================
# Mirror units of two fingers share their drain. A is the input diode, B the
# base, C1 to C4 the CUR units; the pattern is mirrored about the small units.

lassign $size(mirror) mirror_w mirror_l
set pair [list $mirror_w $mirror_l 2]
set single [list $mirror_w $mirror_l 1]
set mirror_pattern {D A B A B C4 A B A B A1 C2 C3 C1 A B A B A C4 B A B A D}

set vccs_p {}
set count 0
foreach unit $mirror_pattern {
    incr count
    switch $unit {
        D  {lappend vccs_p [dummy XMD$count p $pair]}
        A  {lappend vccs_p [mos XMPD.$count p $pair NA {VDD NA}]}
        A1 {lappend vccs_p [mos XMPD.$count p $single NA {VDD NA}]}
        B  {lappend vccs_p [mos XMU0.$count p $pair NA {VDD NBDN}]}
        C4 {lappend vccs_p [mos XMU4.$count p $pair NA {VDD U4}]}
        C3 {lappend vccs_p [mos XMU3 p $pair NA {VDD U3}]}
        C2 {lappend vccs_p [mos XMU2 p $single NA {VDD U2}]}
        C1 {lappend vccs_p [mos XMU1 p $size(half_unit) NA {VDD U1}]}
    }
}
lappend vccs_p [mos XMPU p $size(bias_p) NBUP {VDD NBUP}]
lappend vccs_p [mos XMCLA p $size(clamp) EN {VDD NA}]
lappend vccs_p [mos XMCLP p $size(clamp) EN {VDD NBUP}]
foreach k {1 2 3 4} {
    lappend vccs_p [mos XMH$k p $size(unit_hold) CUR[expr {$k - 1}] [list VDD U$k]]
}

# NBDN diode (N) and its half-current copy into NBUP (U), five fingers of U
lassign $size(bias_n) bias_w bias_l
set bias_pair [list $bias_w $bias_l 2]
set bias_single [list $bias_w $bias_l 1]
set bias_pattern {D N U N N U1 N U N D}

set vccs_n {}
lappend vccs_n [mos XMIN $input(kind) $input(size) T {VSS ND}]
set count 0
foreach unit $bias_pattern {
    incr count
    switch $unit {
        D  {lappend vccs_n [dummy XMDN$count n $bias_pair]}
        N  {lappend vccs_n [mos XMND.$count n $bias_pair NBDN {VSS NBDN}]}
        U  {lappend vccs_n [mos XMNU.$count n $bias_pair NBDN {VSS NBUP}]}
        U1 {lappend vccs_n [mos XMNU.$count n $bias_single NBDN {VSS NBUP}]}
    }
}
lappend vccs_n [mos XMSW n $size(cut) EN {ND NA}]
lappend vccs_n [mos XMCLD n $size(clamp) ENB {VSS ND}]
lappend vccs_n [mos XMCLN n $size(clamp) ENB {VSS NBDN}]
foreach k {1 2 3 4} {
    lappend vccs_n [mos XMK$k n $size(unit_switch) CUR[expr {$k - 1}] [list NBDN U$k]]
}

# ==============================================================================
# Latch
# ==============================================================================
# QB = not (S or (Q and LAUNCH)); the enable NAND and the output inverters
# sit beside it.

set latch_p [list \
    [mos XMLP1 p $size(latch_p) S {QB P1}] \
    [mos XMLP2 p $size(latch_p) Q {P1 VDD}] \
    [mos XMLP3 p $size(latch_p) LAUNCH {VDD P1}] \
    [mos XILQ.MP p $size(inv_p) QB {VDD Q}] \
    [mos XIOUT.MP p $size(inv_p) QB {VDD OUT}] \
    [mos XGEN.MPA p $size(nand_p) LAUNCH {VDD ENB}] \
    [mos XGEN.MPB p $size(nand_p) QB {ENB VDD}] \
    [mos XIEN.MP p $size(inv_p) ENB {VDD EN}]]

set latch_n [list \
    [mos XMLN1 n $size(latch_set) S {QB VSS}] \
    [mos XMLN2 n $size(latch_n) Q {QB N1}] \
    [mos XMLN3 n $size(latch_n) LAUNCH {N1 VSS}] \
    [mos XILQ.MN n $size(inv_n) QB {VSS Q}] \
    [mos XIOUT.MN n $size(inv_n) QB {VSS OUT}] \
    [mos XGEN.MNA n $size(nand_n) LAUNCH {ENB GX}] \
    [mos XGEN.MNB n $size(nand_n) QB {GX VSS}] \
    [mos XIEN.MN n $size(inv_n) ENB {VSS EN}]]

# ------------------------------------------------------------------------------
# Rows below the chain
# ------------------------------------------------------------------------------

pack vccs_p 0 $vccs_p
pack vccs_n 0 $vccs_n
set latch_x [expr {max([pack logic_p 0 $select_p], [pack logic_n 0 $select_n]) + $section_gap}]
pack logic_p $latch_x $latch_p
pack logic_n $latch_x $latch_n

# ==============================================================================
# Pins, channels and tracks
# ==============================================================================
# Each row has a channel above for its sources and drains and one below for
# its gates. A net gets one Metal3 trunk in each channel it uses, and a Metal4
# column joins the trunks of a net that uses more than one channel.

set pins {}
set device_count 0
foreach row $row_order {
    set kind [dict get $rows($row) kind]
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    foreach entry [dict get $rows($row) devices] {
        lassign $entry x device
        lassign $device name kind w l nf gate nets
        set c [cell $kind $w $l $nf]
        set shift [origin_x $c $x]
        foreach cx [dict get $c xs] net $nets {
            set px [expr {$cx + $shift}]
            if {$net eq $rail} {
                lappend pins [list $row rail $net $px]
            } else {
                lappend pins [list $row sd $net $px]
            }
        }
        set gx [dict get $c gx]
        set middle [expr {([lindex $gx 0] + [lindex $gx end]) / 2.0 + $shift}]
        lappend pins [list $row gate $gate $middle]
        incr device_count
    }
}

# Channels used by each net, and its pin span in each
foreach pin $pins {
    lassign $pin row side net x
    if {$side eq "rail"} continue
    set channel "$row $side"
    if {![info exists span($channel,$net)]} {
        set span($channel,$net) [list $x $x]
        lappend channel_nets($channel) $net
        lappend net_channels($net) $channel
    } else {
        lassign $span($channel,$net) a b
        set span($channel,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

# Columns: power on Metal2 at the left, signals on Metal4 over the rows
proc row_index {channel} {
    global row_order
    return [lsearch $row_order [lindex $channel 0]]
}

set column(VSS) $vss_x
set column(VDD) $vdd_x
set taken {}
foreach net [lsort [array names net_channels]] {
    if {$net eq "VDD" || $net eq "VSS"} continue
    if {[llength $net_channels($net)] < 2} continue
    set xs {}
    set top 99
    set bottom -1
    foreach channel $net_channels($net) {
        lappend xs {*}$span($channel,$net)
        set top [expr {min($top, [row_index $channel])}]
        set bottom [expr {max($bottom, [row_index $channel])}]
    }
    set xs [lsort -real $xs]
    set centre [lindex $xs [expr {[llength $xs] / 2}]]
    set home [expr {round($centre / $column_pitch)}]
    for {set step 0} {$step < 400} {incr step} {
        set slot [expr {$home + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        set free [expr {$slot >= 0}]
        foreach other $taken {
            lassign $other oslot otop obottom
            if {$oslot == $slot && $otop <= $bottom && $obottom >= $top} {set free 0}
        }
        if {$free} break
    }
    lappend taken [list $slot $top $bottom]
    set column($net) [expr {$slot * $column_pitch}]
}

# Left-edge packing of trunks into tracks, track 0 next to the row
foreach channel [array names channel_nets] {
    set intervals {}
    foreach net $channel_nets($channel) {
        lassign $span($channel,$net) a b
        if {[info exists column($net)]} {
            set a [expr {min($a, $column($net))}]
            set b [expr {max($b, $column($net))}]
        }
        set a [expr {$a - 0.15}]
        set b [expr {$b + 0.15}]
        if {$b - $a < $minimum_trunk} {
            set middle [expr {($a + $b) / 2.0}]
            set a [expr {$middle - $minimum_trunk / 2.0}]
            set b [expr {$middle + $minimum_trunk / 2.0}]
        }
        lappend intervals [list $a $b $net]
    }
    set ends {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval a b net
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.3 <= $a} {set track $t; break}
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $b
        } else {
            lset ends $track $b
        }
        set trunk($channel,$net) [list $a $b $track]
    }
    set tracks($channel) [llength $ends]
}

# ==============================================================================
# Vertical placement, top row first
# ==============================================================================
# Offsets are from each row's contact line. The tie strip runs under the rail,
# 0.5 clear of the devices.

set y 0.0
foreach row $row_order {
    set top -99
    set bottom 99
    set gate_low 99
    set metal_high -99
    foreach entry [dict get $rows($row) devices] {
        lassign [lindex $entry 1] name kind w l nf
        set c [cell $kind $w $l $nf]
        set cy [dict get $c cy]
        set bbox [dict get $c bbox]
        set top [expr {max($top, [lindex $bbox 3] - $cy)}]
        set bottom [expr {min($bottom, [lindex $bbox 1] - $cy)}]
        set gate_low [expr {min($gate_low, [dict get $c gate_bottom] - $cy)}]
        set metal_high [expr {max($metal_high, [dict get $c metal_top] - $cy, 0.35)}]
    }
    set tie_low [expr {$top + 0.5}]
    set rail_y [expr {$tie_low + 0.18}]
    set gate_y [expr {$gate_low - 0.4}]
    set n_sd 0
    set n_gate 0
    if {[info exists tracks($row\ sd)]} {set n_sd $tracks($row\ sd)}
    if {[info exists tracks($row\ gate)]} {set n_gate $tracks($row\ gate)}
    set above [expr {$rail_y + 0.8 + $n_sd * $track_pitch}]
    set above [expr {max($above, $tie_low + 0.8)}]
    set below [expr {$gate_y - 0.5 - $n_gate * $track_pitch}]
    set below [expr {min($below, $bottom - 0.2)}]
    set base [snap [expr {$y - $above}]]
    dict set rows($row) base $base
    dict set rows($row) tie_low [expr {$base + $tie_low}]
    dict set rows($row) rail_y [expr {$base + $rail_y}]
    dict set rows($row) gate_y [expr {$base + $gate_y}]
    dict set rows($row) sd_track0 [expr {$base + $rail_y + $rail_width / 2.0 + 0.55}]
    dict set rows($row) gate_track0 [expr {$base + $gate_y - 0.6}]
    dict set rows($row) well_low [expr {$base + $bottom}]
    dict set rows($row) metal_high [expr {$base + $metal_high}]
    set y [expr {$base + $below - $row_gap}]
}
set cell_bottom [expr {$y + $row_gap}]

proc track_y {channel track} {
    global rows track_pitch
    lassign $channel row side
    if {$side eq "sd"} {
        return [expr {[dict get $rows($row) sd_track0] + $track * $track_pitch}]
    }
    return [expr {[dict get $rows($row) gate_track0] - $track * $track_pitch}]
}

# ==============================================================================
# Drawing
# ==============================================================================

cellname create comparator_core
load comparator_core

set right 0
foreach row $row_order {
    set kind [dict get $rows($row) kind]
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set base [dict get $rows($row) base]
    set rail_y [dict get $rows($row) rail_y]
    set gate_y [dict get $rows($row) gate_y]
    set row_right 0

    # Devices, contact metal and gate straps
    foreach entry [dict get $rows($row) devices] {
        lassign $entry x device
        lassign $device name kind w l nf gate nets
        set c [cell $kind $w $l $nf]
        set bbox [dict get $c bbox]
        set ox [origin_x $c $x]
        set oy [snap [expr {$base - [dict get $c cy]}]]
        box values [snap [expr {$ox + [lindex $bbox 0]}]]um [snap [expr {$oy + [lindex $bbox 1]}]]um \
            [snap [expr {$ox + [lindex $bbox 0]}]]um [snap [expr {$oy + [lindex $bbox 1]}]]um
        getcell [dict get $c name]
        set cy [expr {$oy + [dict get $c cy]}]
        set row_right [expr {max($row_right, $ox + [lindex [dict get $c active] 2])}]

        foreach cx [dict get $c xs] net $nets {
            set px [expr {$ox + $cx}]
            rect m1 [expr {$px - 0.1}] [expr {$cy - 0.1}] [expr {$px + 0.1}] [expr {$cy + 0.35}]
            if {$net eq $rail} {
                rect m2 [expr {$px - 0.1}] [expr {$cy - 0.1}] [expr {$px + 0.1}] [expr {$rail_y + 0.15}]
                via via1 $px $rail_y
            }
        }
        set gx [dict get $c gx]
        set gy [expr {$oy + [dict get $c gy]}]
        foreach g $gx {
            set px [expr {$ox + $g}]
            rect m1 [expr {$px - 0.1}] [expr {$gate_y - 0.15}] [expr {$px + 0.1}] $gy
        }
        set g1 [expr {$ox + [lindex $gx 0]}]
        set g2 [expr {$ox + [lindex $gx end]}]
        rect m1 [expr {$g1 - 0.1}] [expr {$gate_y - 0.15}] [expr {$g2 + 0.1}] [expr {$gate_y + 0.1}]
        set gm [snap [expr {($g1 + $g2) / 2.0}]]
        rect m1 [expr {$gm - 0.11}] [expr {$gate_y - 0.15}] [expr {$gm + 0.11}] [expr {$gate_y + 0.15}]
        via via1 $gm $gate_y
    }
    set right [expr {max($right, $row_right)}]
    dict set rows($row) right $row_right

    # Tie strip and rail
    set tie_low [dict get $rows($row) tie_low]
    set tie_x1 -0.5
    set tie_x2 [expr {$row_right + 0.5}]
    if {$kind eq "n"} {
        rect psd $tie_x1 $tie_low $tie_x2 [expr {$tie_low + 0.36}]
        rect psc [expr {$tie_x1 + 0.07}] [expr {$tie_low + 0.07}] [expr {$tie_x2 - 0.07}] [expr {$tie_low + 0.29}]
        set rail_x1 [expr {$vss_x - 0.4}]
    } else {
        rect nsd $tie_x1 $tie_low $tie_x2 [expr {$tie_low + 0.36}]
        rect nsc [expr {$tie_x1 + 0.07}] [expr {$tie_low + 0.07}] [expr {$tie_x2 - 0.07}] [expr {$tie_low + 0.29}]
        rect nwell [expr {$tie_x1 - 0.4}] [dict get $rows($row) well_low] [expr {$tie_x2 + 0.4}] [expr {$tie_low + 0.76}]
        set rail_x1 [expr {$vdd_x - 0.4}]
    }
    rect m1 $rail_x1 [expr {$rail_y - $rail_width / 2.0}] $tie_x2 [expr {$rail_y + $rail_width / 2.0}]
    set power_x $column($rail)
    via via1 [expr {$power_x - 0.25}] $rail_y
    via via1 [expr {$power_x + 0.25}] $rail_y
}

# Stubs from the pins to their tracks
foreach pin $pins {
    lassign $pin row side net x
    if {$side eq "rail"} continue
    set channel "$row $side"
    lassign $trunk($channel,$net) a b track
    set ty [track_y $channel $track]
    set x [snap $x]
    if {$side eq "sd"} {
        set cy [dict get $rows($row) base]
        rect m2 [expr {$x - 0.1}] [expr {$cy - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {
        set gy [dict get $rows($row) gate_y]
        rect m2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$gy + 0.15}]
    }
    via via2 $x $ty
}

# Trunks and columns
foreach name [array names trunk] {
    lassign [split $name ,] channel net
    lassign $trunk($name) a b track
    set ty [track_y $channel $track]
    rect m3 $a [expr {$ty - $wire / 2.0}] $b [expr {$ty + $wire / 2.0}]
    lappend net_tracks($net) $ty
}

set cell_top 0.0
foreach net [array names column] {
    set x $column($net)
    if {$net eq "VDD" || $net eq "VSS"} {
        rect m2 [expr {$x - $power_width / 2.0}] $cell_bottom [expr {$x + $power_width / 2.0}] $cell_top
        if {[info exists net_tracks($net)]} {
            foreach ty $net_tracks($net) {via via2 $x $ty}
        }
        continue
    }
    set ys [lsort -real $net_tracks($net)]
    rect m4 [expr {$x - $wire / 2.0}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + $wire / 2.0}] [expr {[lindex $ys end] + 0.15}]
    foreach ty $ys {via via3 $x $ty}
}

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

foreach net {T LAUNCH CUR0 CUR1 CUR2 CUR3 INV0 INV1 INV2 OUT VDD VSS} {
    if {$net eq "VDD" || $net eq "VSS"} {
        set x $column($net)
        set y [expr {$cell_bottom + 1.0}]
        set layer m2
    } elseif {[info exists column($net)]} {
        set x $column($net)
        set y [lindex [lsort -real $net_tracks($net)] 0]
        set layer m4
    } else {
        set name [lindex [array names trunk "*,$net"] 0]
        lassign $trunk($name) a b track
        set x [expr {($a + $b) / 2.0}]
        set y [track_y [lindex [split $name ,] 0] $track]
        set layer m3
    }
    set x [snap $x]
    set y [snap $y]
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $net c $layer
    select area label
    port make
    select clear
}

# ==============================================================================
# Layout figures
# ==============================================================================

# Largest distance from N+ outside a well to its row's tie strip
set latchup 0.0
foreach row $row_order {
    if {[dict get $rows($row) kind] ne "n"} continue
    foreach entry [dict get $rows($row) devices] {
        lassign [lindex $entry 1] name kind w l nf
        set c [cell $kind $w $l $nf]
        set low [expr {[dict get $rows($row) base] + [lindex [dict get $c active] 1] - [dict get $c cy]}]
        set latchup [expr {max($latchup, [dict get $rows($row) tie_low] - $low)}]
    }
}

# Space beside the wide lines: Metal1 rails and Metal2 power columns
set metal1_space 99
foreach row $row_order {
    set gap [expr {[dict get $rows($row) rail_y] - $rail_width / 2.0 - [dict get $rows($row) metal_high]}]
    set metal1_space [expr {min($metal1_space, $gap)}]
}
set metal2_space [expr {abs($vdd_x - $vss_x) - $power_width}]
set metal2_space [expr {min($metal2_space, -($vdd_x + $power_width / 2.0) + 0.05)}]

select top cell
set bbox [select bbox]
select clear

puts "devices = $device_count"
puts "width_um = [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]]"
puts "height_um = [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]"
puts "latchup_tie_distance_um = [format %.2f $latchup]"
puts "metal1_wide_space_um = [format %.3f $metal1_space]"
puts "metal2_wide_space_um = [format %.3f $metal2_space]"

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $output_dir/comparator_core.gds
quit -noprompt
