# ==============================================================================
# comparator_core.tcl -- comparator core layout from the kit's generators
# ==============================================================================
# Run from the project's root: magic -dnull -noconsole -rcfile <kit magicrc>
# layout/comparator_core.tcl. Every length is in um. The script writes
# build/layout/comparator_core.gds and prints its layout figures.

# ------------------------------------------------------------------------------
# Sizes: finger width, length and fingers of each device
# ------------------------------------------------------------------------------

# Starved chain
set size(switch_p)        {0.3  0.5  1}
set size(switch_n)        {0.15 0.5  1}
set size(starver)         {0.3  2    1}

# Follower and transconductor
set size(follower)        {4    0.5  1}
set size(follower_switch) {0.3  0.13 1}
set size(follower_bias)   {0.15 20   1}
set size(kick)            {0.3  0.13 1}
set size(follower_clamp)  {0.15 1    1}
set size(transconductor)  {0.75 5    1}

# Voltage-controlled current source
set size(cut)             {0.3  0.13 1}
set size(clamp)           {0.15 0.13 1}
set size(mirror)          {0.15 1}
set size(half_unit)       {0.15 2    1}
set size(bias_n)          {0.3  2}
set size(bias_p)          {0.3  2    3}
set size(unit_switch)     {0.3  0.13 1}
set size(unit_hold)       {0.15 0.13 1}

# Select gates
set size(tgate)           {0.15 0.13 1}
set size(inv_p)           {0.3  0.13 1}
set size(inv_n)           {0.15 0.13 1}

# Latch
set size(latch_p)         {0.6  0.13 1}
set size(latch_set)       {0.15 0.13 1}
set size(latch_n)         {0.3  0.13 1}
set size(nand_p)          {0.3  0.13 1}
set size(nand_n)          {0.3  0.13 1}

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------

set switch_gap    0.49
set stage_gap     0.42
set jog           0.35
set device_gap    0.4
set section_gap   2.0
set row_gap       0.6
set track_pitch   0.44
set middle_pitch  0.44
set wire          0.2
set rail_width    0.5
set column_pitch  0.5
set power_width   1.0
set vss_x        -3.0
set vdd_x        -1.5
set minimum_trunk 0.8

# Long select wires on Metal5, clear of the stage nodes
set lifted {M0 M1}

set output_dir build/layout
file mkdir $output_dir

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]; set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]; set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 and Via2 stacked on a Metal2 pad long enough for its minimum area
proc stack {x y} {
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    via via1 $x $y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
    via via2 $x $y
}

# Fingers alternate between two nets, starting at the left contact
proc contacts {a b nf} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $b : $a}]
    }
    return $nets
}

# One device. Options: gate outer (gate contact on the rail side) and
# inward {nets} (contacts wired in the channel on the gate side).
proc mos {name kind size gate nets args} {
    lassign $size w l nf
    if {$nf eq ""} {set nf 1}
    if {[llength $nets] == 2 && $nf > 1} {
        set nets [contacts {*}$nets $nf]
    }
    set device [dict create name $name kind $kind w $w l $l nf $nf gate $gate nets $nets \
        gate_side inner inward {}]
    foreach {key value} $args {dict set device $key $value}
    return $device
}

proc dummy {name kind size} {
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    return [mos $name $kind $size $rail [list $rail $rail]]
}

# Generated cell of one size, with its contact positions. Every cell has its
# gate contacts at the bottom; one that needs them at the top is placed
# upside down, because the generator's top contacts come too close to the
# contact metal of a 0.15 um diffusion.
# Devices of an interdigitated row, one a letter of pattern. Each letter maps
# to a mos or dummy call, in which %n stands for the letter's place.
proc interdigitate {pattern calls} {
    set devices {}
    set count 0
    foreach unit $pattern {
        incr count
        set call [dict get $calls $unit]
        lappend devices [{*}[lreplace $call 1 1 [string map [list %n $count] [lindex $call 1]]]]
    }
    return $devices
}

proc cell {kind w l nf gate_at} {
    global cells
    set key "$kind $w $l $nf $gate_at"
    if {[info exists cells($key)]} {return $cells($key)}
    if {$gate_at eq "top"} {
        set c [cell $kind $w $l $nf bottom]
        foreach field {bbox active metal} {
            lassign [dict get $c $field] x1 y1 x2 y2
            dict set c $field [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
        }
        set low [dict get $c gate_low]
        dict set c gate_low [expr {-[dict get $c gate_high]}]
        dict set c gate_high [expr {-$low}]
        dict set c cy [expr {-[dict get $c cy]}]
        dict set c orientation v
        set cells($key) $c
        return $c
    }
    switch $kind {
        n  {set type sg13_lv_nmos; set diffusion ndiff}
        p  {set type sg13_lv_pmos; set diffusion pdiff}
        hn {set type sg13_hv_nmos; set diffusion hvndiff}
    }

    # Short gate contacts keep the contact metal clear of the narrow diffusion
    set name [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 \
        topc 0 botc 1 viagate 0 conn_gates 0 doports 0 polycov 50]
    load $name
    select top cell
    set bbox [select bbox]
    foreach {layer field} [list via1 vias pc gates $diffusion active m1 metal] {
        select clear
        select area $layer
        set found($field) [select bbox]
    }
    select clear

    set vias $found(vias)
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
    set gates $found(gates)
    set cells($key) [dict create name $name bbox $bbox cy $cy xs $xs gx $gx \
        gate_low [lindex $gates 1] gate_high [lindex $gates 3] \
        active $found(active) metal $found(metal) orientation 0]
    return $cells($key)
}

proc opposite {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# Side of the device where its gate contact sits
proc gate_at {row device} {
    global rows
    set rail [dict get $rows($row) rail]
    if {[dict get $device gate_side] eq "outer"} {return $rail}
    return [opposite $rail]
}

proc cell_of {row device} {
    dict with device {}
    return [cell $kind $w $l $nf [gate_at $row $device]]
}

proc width_of {row device} {
    set active [dict get [cell_of $row $device] active]
    return [expr {[lindex $active 2] - [lindex $active 0]}]
}

# Rows hold {x device}, x the left edge of the diffusion
proc place {row x device} {
    global rows
    dict lappend rows($row) devices [list $x $device]
}

proc place_centre {row x device} {
    place $row [expr {$x - [width_of $row $device] / 2.0}] $device
}

proc pack {row x devices} {
    global device_gap
    foreach device $devices {
        place $row $x $device
        set x [expr {$x + [width_of $row $device] + $device_gap}]
    }
    return $x
}

# Grid origin of a device whose diffusion starts at x
proc origin_x {c x} {
    return [snap [expr {$x - [lindex [dict get $c active] 0]}]]
}

# The chain's rows share one channel between them, reached by Metal1 gate
# stubs from both sides. The rows below have a channel each side.
proc row {name kind rail outer inner shared {tie ""}} {
    global rows row_order
    if {$tie eq ""} {set tie [expr {$kind eq "n" ? "VSS" : "VDD"}]}
    set rows($name) [dict create kind $kind rail $rail outer $outer inner $inner \
        shared $shared tie $tie devices {}]
    lappend row_order $name
}

set row_order {}
row chain_p p top    "chain_p outer" "chain middle"  1
row chain_n n bottom "chain_n outer" "chain middle"  1
row vccs_p  p top    "vccs_p outer"  "vccs_p inner"  0
row vccs_n  n top    "vccs_n outer"  "vccs_n inner"  0
row input   p top    "input outer"   "input inner"   0 F
set channel_order {{chain_p outer} {chain middle} {chain_n outer} {vccs_p outer} {vccs_p inner}
    {vccs_n outer} {vccs_n inner} {input outer} {input inner}}

# ==============================================================================
# Starved chain
# ==============================================================================
# Every stage takes one slot of the pitch, switch or unstarved device at the
# left, starver at the right, so all starvers of a polarity sit alike. The
# switch gates of a stage face each other across the shared channel and
# every stage output is wired there.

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

set switch_width [width_of chain_p [mos probe p $size(switch_p) VDD {VDD VDD}]]
set starver_width [width_of chain_n [mos probe n $size(starver) NBDN {VSS VSS}]]
set starver_shift [snap [expr {$switch_width + $switch_gap}]]
set stage_pitch [snap [expr {$starver_shift + $starver_width + $stage_gap}]]

set slot 0
foreach {stage polarity in out} $stages {
    set x [expr {$slot * $stage_pitch}]
    set centre [expr {$x + $switch_width / 2.0}]
    set inner $stage.node
    if {$polarity eq "p"} {
        place_centre chain_p $centre [mos $stage.MP p $size(switch_p) $in [list VDD $inner]]
        place chain_p [expr {$x + $starver_shift}] \
            [mos $stage.MS p $size(starver) NBUP [list $inner $out] inward [list $out]]
        place_centre chain_n $centre [mos $stage.MN n $size(switch_n) $in [list VSS $out] inward [list $out]]
    } else {
        place_centre chain_p $centre [mos $stage.MP p $size(switch_p) $in [list VDD $out] inward [list $out]]
        place_centre chain_n $centre [mos $stage.MN n $size(switch_n) $in [list VSS $inner]]
        place chain_n [expr {$x + $starver_shift}] \
            [mos $stage.MS n $size(starver) NBDN [list $inner $out] inward [list $out]]
    }
    incr slot
}
set chain_end [expr {$slot * $stage_pitch}]

# ------------------------------------------------------------------------------
# Select gates, in the free starver slots next to the nodes they pass
# ------------------------------------------------------------------------------
# NMOS halves go under PMOS-starved stages, PMOS halves over NMOS-starved ones.

foreach {gate a y en enb n_slot p_slot} {
    XTA0 C04 M0 INVB0 INV0   4  5
    XTA1 C06 M0 INV0  INVB0  6  7
    XTB0 M0  M1 INVB1 INV1   8  9
    XTB1 C10 M1 INV1  INVB1 10 11
    XTC0 M1  S  INVB2 INV2  18 19
    XTC1 C20 S  INV2  INVB2 20 21
} {
    place chain_n [expr {$n_slot * $stage_pitch + $starver_shift}] \
        [mos $gate.MN n $size(tgate) $en [list $a $y] gate_side outer inward [list $a $y]]
    place chain_p [expr {$p_slot * $stage_pitch + $starver_shift}] \
        [mos $gate.MP p $size(tgate) $enb [list $a $y] gate_side outer inward [list $a $y]]
}

# Kick switch in the free starver slot beside C01
place chain_n [expr {2 * $stage_pitch + $starver_shift}] [mos XMKS n $size(kick) C01 {FS F}]

# ==============================================================================
# Voltage-controlled current source
# ==============================================================================
# Mirror units of two fingers share their drain. A is the input diode, B the
# base, C1 to C4 the CUR units; the pattern is mirrored about the small units.

lassign $size(mirror) mirror_w mirror_l
set pair [list $mirror_w $mirror_l 2]
set single [list $mirror_w $mirror_l 1]
set mirror_pattern {D A B A B C4 A B A B A1 C2 C3 C1 A B A B A C4 B A B A D}

set vccs_p [interdigitate $mirror_pattern [dict create \
    D  [list dummy XMD%n p $pair] \
    A  [list mos XMPD.%n p $pair NA {VDD NA}] \
    A1 [list mos XMPD.%n p $single NA {VDD NA}] \
    B  [list mos XMU0.%n p $pair NA {VDD NBDN}] \
    C4 [list mos XMU4.%n p $pair NA {VDD U4}] \
    C3 [list mos XMU3 p $pair NA {VDD U3}] \
    C2 [list mos XMU2 p $single NA {VDD U2}] \
    C1 [list mos XMU1 p $size(half_unit) NA {VDD U1}]]]
lappend vccs_p [mos XMPU p $size(bias_p) NBUP {VDD NBUP}]
lappend vccs_p [mos XMCLA p $size(clamp) EN {VDD NA}]
lappend vccs_p [mos XMCLP p $size(clamp) EN {VDD NBUP}]
foreach k {1 2 3 4} {
    lappend vccs_p [mos XMH$k p $size(unit_hold) CUR[expr {$k - 1}] [list VDD U$k]]
}

# NBDN diode (N) and its 3/5 copy into NBUP (U)
lassign $size(bias_n) bias_w bias_l
set bias_pair [list $bias_w $bias_l 2]
set bias_single [list $bias_w $bias_l 1]
set bias_pattern {D N U N1 U1 N D}

set vccs_n {}
lappend vccs_n [mos XMCLD n $size(clamp) ENB {VSS ND}]
lappend vccs_n [mos XMSW n $size(cut) EN {ND NA}]
lappend vccs_n {*}[interdigitate $bias_pattern [dict create \
    D  [list dummy XMDN%n n $bias_pair] \
    N  [list mos XMND.%n n $bias_pair NBDN {VSS NBDN}] \
    N1 [list mos XMND.%n n $bias_single NBDN {VSS NBDN}] \
    U  [list mos XMNU.%n n $bias_pair NBDN {VSS NBUP}] \
    U1 [list mos XMNU.%n n $bias_single NBDN {VSS NBUP}]]]
lappend vccs_n [mos XMCLN n $size(clamp) ENB {VSS NBDN}]
foreach k {1 2 3 4} {
    lappend vccs_n [mos XMK$k n $size(unit_switch) CUR[expr {$k - 1}] [list NBDN U$k]]
}

# INV inverters of the select gates, static, after the source
foreach {gate a y} {XII0 INV0 INVB0 XII1 INV1 INVB1 XII2 INV2 INVB2} {
    lappend vccs_p [mos $gate.MP p $size(inv_p) $a [list $y VDD]]
    lappend vccs_n [mos $gate.MN n $size(inv_n) $a [list $y VSS]]
}

# Follower devices at the left end, under the kick switch in the chain row
set follower_p [list [mos XMFB p $size(follower_bias) VSS {F FS}] \
    [mos XMFS p $size(follower_switch) ENB {FS VDD}]]
pack vccs_p 0 [concat $follower_p $vccs_p]

# The thick-oxide marker grows around GM, so GM keeps a wider gap from the
# thin devices.
set x [pack vccs_n 0 [list [mos XMCLF n $size(follower_clamp) ENB {F VSS}]]]
set gm [mos XMGM hn $size(transconductor) F {ND VSS}]
set gm_x [expr {$x - $device_gap + $section_gap}]
place vccs_n $gm_x $gm
pack vccs_n [expr {$gm_x + [width_of vccs_n $gm] + $section_gap}] $vccs_n

# Follower in its own well, tied to F, under GM
set follower [mos XMIN p $size(follower) T {F VSS}]
place input [expr {$gm_x + ([width_of vccs_n $gm] - [width_of input $follower]) / 2.0}] $follower

# ==============================================================================
# Latch
# ==============================================================================
# QB = not (S or (Q and LAUNCH)), with the enable NAND and the inverters. It
# ends the chain rows; each PMOS sits over the NMOS with the same gate.

set latch {
    {XMLP1    latch_p S      {QB P1}    XMLN1    latch_set S      {QB VSS}}
    {XMLP2    latch_p Q      {P1 VDD}   XMLN2    latch_n   Q      {QB N1}}
    {XMLP3    latch_p LAUNCH {VDD P1}   XMLN3    latch_n   LAUNCH {N1 VSS}}
    {XILQ.MP  inv_p   QB     {VDD Q}    XILQ.MN  inv_n     QB     {VSS Q}}
    {XIOUT.MP inv_p   QB     {VDD OUT}  XIOUT.MN inv_n     QB     {VSS OUT}}
    {XGEN.MPA nand_p  LAUNCH {VDD ENB}  XGEN.MNA nand_n    LAUNCH {ENB GX}}
    {XGEN.MPB nand_p  QB     {ENB VDD}  XGEN.MNB nand_n    QB     {GX VSS}}
    {XIEN.MP  inv_p   ENB    {VDD EN}   XIEN.MN  inv_n     ENB    {VSS EN}}
}

set x [expr {$chain_end + $section_gap}]
foreach pair $latch {
    lassign $pair p_name p_size p_gate p_nets n_name n_size n_gate n_nets
    set upper [mos $p_name p $size($p_size) $p_gate $p_nets]
    set lower [mos $n_name n $size($n_size) $n_gate $n_nets]
    set half [expr {max([width_of chain_p $upper], [width_of chain_n $lower]) / 2.0}]
    place_centre chain_p [expr {$x + $half}] $upper
    place_centre chain_n [expr {$x + $half}] $lower
    set x [expr {$x + 2 * $half + $device_gap}]
}

# ==============================================================================
# Pins, channels and tracks
# ==============================================================================
# A net gets one Metal3 trunk in each channel it uses, and a Metal4 column
# joins the trunks of a net that uses more than one channel. The lifted
# select wires run on Metal5 over their tracks instead.

set pins {}
set device_count 0
foreach row $row_order {
    set rail [dict get $rows($row) tie]
    set shared [dict get $rows($row) shared]
    foreach entry [dict get $rows($row) devices] {
        lassign $entry x device
        set c [cell_of $row $device]
        set ox [origin_x $c $x]
        foreach cx [dict get $c xs] net [dict get $device nets] {
            set px [expr {$ox + $cx}]
            if {$net eq $rail} {
                lappend pins [list rail $row {} $net $px]
                if {$net ni {VDD VSS}} {
                    lappend pins [list sd $row [dict get $rows($row) outer] $net $px]
                }
            } elseif {$net in [dict get $device inward]} {
                lappend pins [list sd $row [dict get $rows($row) inner] $net $px]
            } else {
                lappend pins [list sd $row [dict get $rows($row) outer] $net $px]
            }
        }
        set gx [dict get $c gx]
        set net [dict get $device gate]
        if {[dict get $device gate_side] eq "outer"} {
            lappend pins [list outer_gate $row [dict get $rows($row) outer] $net \
                [expr {$ox + [lindex $gx 0]}] $device $ox]
        } elseif {$shared} {
            set offset [expr {[dict get $device l] < 0.5 ? -$jog : 0.0}]
            lappend pins [list stub_gate $row [dict get $rows($row) inner] $net \
                [expr {$ox + [lindex $gx 0] + $offset}] $device $ox]
        } else {
            set middle [expr {$ox + ([lindex $gx 0] + [lindex $gx end]) / 2.0}]
            lappend pins [list gate $row [dict get $rows($row) inner] $net $middle $device $ox]
        }
        incr device_count
    }
}

# Channels used by each net, and its pin span in each
foreach pin $pins {
    lassign $pin type row channel net x
    if {$type eq "rail"} continue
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
        set index [lsearch $channel_order $channel]
        set top [expr {min($top, $index)}]
        set bottom [expr {max($bottom, $index)}]
    }
    set xs [lsort -real $xs]
    set home [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $column_pitch)}]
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

# Left-edge packing of trunks into tracks, track 0 next to the row above. In
# the shared channel NBUP and NBDN take the outermost tracks, with an empty
# track and LAUNCH between them and the rest, so no stub of a stage node runs
# past a bias via and LAUNCH runs beside no stage node.
foreach channel [array names channel_nets] {
    set intervals {}
    set first 0
    if {$channel eq "chain middle"} {set first 2}
    foreach net $channel_nets($channel) {
        if {$channel eq "chain middle" && $net in {NBUP NBDN LAUNCH}} continue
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
        set trunk($channel,$net) [list $a $b [expr {$track + $first}]]
    }
    set tracks($channel) [expr {[llength $ends] + $first}]
    if {$channel eq "chain middle"} {
        foreach net {NBUP LAUNCH NBDN} track [list 0 $tracks($channel) [expr {$tracks($channel) + 1}]] {
            lassign $span($channel,$net) a b
            if {[info exists column($net)]} {
                set a [expr {min($a, $column($net))}]
                set b [expr {max($b, $column($net))}]
            }
            set trunk($channel,$net) [list [expr {$a - 0.15}] [expr {$b + 0.15}] $track]
        }
        set tracks($channel) [expr {$tracks($channel) + 2}]
    }
}

proc tracks_of {channel} {
    global tracks
    if {[info exists tracks($channel)]} {return $tracks($channel)}
    return 0
}

# Stubs reach the shared channel from both sides, so two of them must never
# overlap on one layer; the placement above keeps them apart.
set reaching {}
foreach pin $pins {
    lassign $pin type row channel net x
    if {$channel ne "chain middle"} continue
    set layer [expr {$type eq "sd" ? "m2" : "m1"}]
    lappend reaching [list $layer $x [dict get $rows($row) rail] $net [lindex $trunk($channel,$net) 2]]
}
foreach one $reaching {
    lassign $one layer x side net track
    foreach other $reaching {
        lassign $other olayer ox oside onet otrack
        if {$olayer ne $layer || $side ne "top" || $oside ne "bottom" || $onet eq $net} continue
        if {abs($ox - $x) < 0.45 && $otrack <= $track} {
            error "stubs of $net and $onet cross at x = $x"
        }
    }
}

# ==============================================================================
# Vertical placement, top row first
# ==============================================================================
# Offsets are from each row's contact line. The tie strip runs under the rail,
# 0.5 clear of the devices.

set cursor 0.0
foreach row $row_order {
    set rail [dict get $rows($row) rail]
    set high -99
    set low 99
    set gate_low 99
    set gate_high -99
    set metal_high -99
    set metal_low 99
    foreach entry [dict get $rows($row) devices] {
        set device [lindex $entry 1]
        set c [cell_of $row $device]
        set cy [dict get $c cy]
        set bbox [dict get $c bbox]
        set high [expr {max($high, [lindex $bbox 3] - $cy)}]
        set low [expr {min($low, [lindex $bbox 1] - $cy)}]
        set metal [dict get $c metal]
        set metal_high [expr {max($metal_high, [lindex $metal 3] - $cy, 0.35)}]
        set metal_low [expr {min($metal_low, [lindex $metal 1] - $cy, -0.35)}]
        if {[dict get $device gate_side] eq "outer"} {
            if {$rail eq "top"} {
                set high [expr {max($high, [dict get $c gate_high] - $cy + 0.5)}]
                set metal_high [expr {max($metal_high, [dict get $c gate_high] - $cy + 0.45)}]
            } else {
                set low [expr {min($low, [dict get $c gate_low] - $cy - 0.5)}]
                set metal_low [expr {min($metal_low, [dict get $c gate_low] - $cy - 0.45)}]
            }
        } else {
            set gate_low [expr {min($gate_low, [dict get $c gate_low] - $cy)}]
            set gate_high [expr {max($gate_high, [dict get $c gate_high] - $cy)}]
        }
    }
    set n_outer [tracks_of [dict get $rows($row) outer]]
    set n_inner [tracks_of [dict get $rows($row) inner]]

    if {$rail eq "top"} {
        set tie_low [expr {$high + 0.5}]
        set rail_y [expr {$tie_low + 0.18}]
        set above [expr {max($rail_y + 0.8 + $n_outer * $track_pitch, $tie_low + 1.0)}]
        set base [snap [expr {$cursor - $above}]]
        dict set rows($row) tie_low [expr {$base + $tie_low}]
        dict set rows($row) outer_y [expr {$base + $rail_y + 0.8}]
        dict set rows($row) outer_step $track_pitch
        dict set rows($row) metal_gap [expr {$rail_y - $rail_width / 2.0 - $metal_high}]
        if {[dict get $rows($row) shared]} {
            dict set rows($row) inner_y [expr {$base + $low - 0.5}]
            set cursor [expr {$base + $low - 0.5 - max($n_inner - 1, 0) * $middle_pitch}]
            dict set rows($row) base $base
            dict set rows($row) rail_y [expr {$base + $rail_y}]
            dict set rows($row) well [list [expr {$base + $low}] [expr {$base + $tie_low + 0.76}]]
            continue
        }
        set gate_y [expr {$gate_low - 0.4}]
        set below [expr {max(0.3 - $gate_y + 0.6 + $n_inner * $track_pitch, 0.2 - $low)}]
        dict set rows($row) gate_y [expr {$base + $gate_y}]
        dict set rows($row) inner_y [expr {$base + $gate_y - 0.6}]
        dict set rows($row) well [list [expr {$base + $low}] [expr {$base + $tie_low + 0.76}]]
    } else {
        set base [snap [expr {$cursor - 0.5 - $high}]]
        set tie_high [expr {$low - 0.5}]
        set rail_y [expr {$tie_high - 0.18}]
        set below [expr {max(-$rail_y + 0.8 + $n_outer * $track_pitch, 1.0 - $tie_high)}]
        dict set rows($row) tie_high [expr {$base + $tie_high}]
        dict set rows($row) outer_y [expr {$base + $rail_y - 0.8}]
        dict set rows($row) outer_step [expr {-$track_pitch}]
        dict set rows($row) metal_gap [expr {$metal_low - $rail_y - $rail_width / 2.0}]
    }
    dict set rows($row) base $base
    dict set rows($row) rail_y [expr {$base + $rail_y}]
    set cursor [expr {$base - $below - $row_gap}]
}
set cell_bottom [expr {$cursor + $row_gap}]

# Track positions: outer channels step away from the rail, inner ones downward
proc track_y {channel track} {
    global rows track_pitch middle_pitch
    lassign $channel row side
    if {$row eq "chain"} {
        return [expr {[dict get $rows(chain_p) inner_y] - $track * $middle_pitch}]
    }
    if {$side eq "outer"} {
        return [expr {[dict get $rows($row) outer_y] + $track * [dict get $rows($row) outer_step]}]
    }
    return [expr {[dict get $rows($row) inner_y] - $track * $track_pitch}]
}

# ==============================================================================
# Drawing
# ==============================================================================

cellname create comparator_core
load comparator_core

foreach row $row_order {
    set kind [dict get $rows($row) kind]
    set rail [dict get $rows($row) tie]
    set base [dict get $rows($row) base]
    set rail_y [dict get $rows($row) rail_y]
    set row_right 0

    foreach entry [dict get $rows($row) devices] {
        lassign $entry x device
        set c [cell_of $row $device]
        set bbox [dict get $c bbox]
        set ox [origin_x $c $x]
        set oy [snap [expr {$base - [dict get $c cy]}]]
        set llx [snap [expr {$ox + [lindex $bbox 0]}]]
        set lly [snap [expr {$oy + [lindex $bbox 1]}]]
        box values ${llx}um ${lly}um ${llx}um ${lly}um
        getcell [dict get $c name] [dict get $c orientation]
        set row_right [expr {max($row_right, $ox + [lindex [dict get $c active] 2])}]

        # Contact metal grows away from the gate, to its minimum area
        set away [expr {[gate_at $row $device] eq "top" ? -1 : 1}]
        foreach cx [dict get $c xs] net [dict get $device nets] {
            set px [expr {$ox + $cx}]
            rect m1 [expr {$px - 0.1}] [expr {$base - 0.1 * $away}] [expr {$px + 0.1}] [expr {$base + 0.35 * $away}]
            if {$net eq $rail} {
                rect m2 [expr {$px - 0.1}] [expr {$base - 0.1 * $away}] [expr {$px + 0.1}] \
                    [expr {$rail_y + 0.15 * ($rail_y > $base ? 1 : -1)}]
                via via1 $px $rail_y
            }
        }
    }
    dict set rows($row) right $row_right

    # Tie strip and rail
    set tie_x1 -0.5
    set tie_x2 [expr {$row_right + 0.5}]
    if {[dict get $rows($row) rail] eq "top"} {
        set tie_low [dict get $rows($row) tie_low]
    } else {
        set tie_low [expr {[dict get $rows($row) tie_high] - 0.36}]
    }
    if {$kind eq "n"} {
        rect psd $tie_x1 $tie_low $tie_x2 [expr {$tie_low + 0.36}]
        rect psc [expr {$tie_x1 + 0.07}] [expr {$tie_low + 0.07}] [expr {$tie_x2 - 0.07}] [expr {$tie_low + 0.29}]
        set rail_x1 [expr {$vss_x - 0.4}]
    } else {
        rect nsd $tie_x1 $tie_low $tie_x2 [expr {$tie_low + 0.36}]
        rect nsc [expr {$tie_x1 + 0.07}] [expr {$tie_low + 0.07}] [expr {$tie_x2 - 0.07}] [expr {$tie_low + 0.29}]
        lassign [dict get $rows($row) well] well_low well_high
        rect nwell [expr {$tie_x1 - 0.4}] $well_low [expr {$tie_x2 + 0.4}] $well_high
        set rail_x1 [expr {$vdd_x - 0.4}]
    }
    if {$rail ni {VDD VSS}} {
        rect m1 $tie_x1 [expr {$rail_y - $rail_width / 2.0}] $tie_x2 [expr {$rail_y + $rail_width / 2.0}]
        continue
    }
    rect m1 $rail_x1 [expr {$rail_y - $rail_width / 2.0}] $tie_x2 [expr {$rail_y + $rail_width / 2.0}]
    via via1 [expr {$column($rail) - 0.25}] $rail_y
    via via1 [expr {$column($rail) + 0.25}] $rail_y
}

# Stubs from the pins to their tracks
foreach pin $pins {
    lassign $pin type row channel net x device ox
    if {$type eq "rail"} continue
    if {$channel eq "chain middle" && $net in $lifted} {lappend lift_pins($net) [snap $x]}
    lassign $trunk($channel,$net) a b track
    set ty [track_y $channel $track]
    set base [dict get $rows($row) base]
    set x [snap $x]
    set end [expr {$ty > $base ? 0.15 : -0.15}]
    switch $type {
        sd {
            rect m2 [expr {$x - 0.1}] [expr {$base - 0.1 * ($ty > $base ? 1 : -1)}] [expr {$x + 0.1}] [expr {$ty + $end}]
            via via2 $x $ty
        }
        gate {
            set c [cell_of $row $device]
            set gate_y [dict get $rows($row) gate_y]
            set gy [expr {$base + ([dict get $c gate_low] + [dict get $c gate_high]) / 2.0 - [dict get $c cy]}]
            set gx [dict get $c gx]
            foreach g $gx {
                set px [expr {$ox + $g}]
                rect m1 [expr {$px - 0.1}] [expr {$gate_y - 0.15}] [expr {$px + 0.1}] $gy
            }
            rect m1 [expr {$ox + [lindex $gx 0] - 0.1}] [expr {$gate_y - 0.15}] \
                [expr {$ox + [lindex $gx end] + 0.1}] [expr {$gate_y + 0.1}]
            rect m1 [expr {$x - 0.11}] [expr {$gate_y - 0.15}] [expr {$x + 0.11}] [expr {$gate_y + 0.15}]
            via via1 $x $gate_y
            rect m2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$gate_y + 0.15}]
            via via2 $x $ty
        }
        stub_gate {
            set c [cell_of $row $device]
            set gy [expr {$base + ([dict get $c gate_low] + [dict get $c gate_high]) / 2.0 - [dict get $c cy]}]
            set gx [snap [expr {$ox + [lindex [dict get $c gx] 0]}]]
            rect m1 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$ty + ($ty > $gy ? 0.1 : -0.1)}]
            rect m1 $gx [expr {$ty - 0.15}] $x [expr {$ty + 0.15}]
            stack $x $ty
        }
        outer_gate {
            set c [cell_of $row $device]
            set out [expr {$ty > $base ? 1 : -1}]
            set edge [expr {$out > 0 ? [dict get $c gate_high] : [dict get $c gate_low]}]
            set gy [expr {$base + ([dict get $c gate_low] + [dict get $c gate_high]) / 2.0 - [dict get $c cy]}]
            set vy [expr {$base + $edge - [dict get $c cy] + 0.3 * $out}]
            rect m1 [expr {$x - 0.13}] $gy [expr {$x + 0.13}] [expr {$vy + 0.15 * $out}]
            via via1 $x $vy
            rect m2 [expr {$x - 0.1}] [expr {$vy - 0.15 * $out}] [expr {$x + 0.1}] [expr {$ty + $end}]
            via via2 $x $ty
        }
    }
}

# Trunks and columns
foreach name [array names trunk] {
    lassign [split $name ,] channel net
    lassign $trunk($name) a b track
    set ty [track_y $channel $track]
    lappend net_tracks($net) $ty
    if {$channel eq "chain middle" && $net in $lifted} continue
    rect m3 $a [expr {$ty - $wire / 2.0}] $b [expr {$ty + $wire / 2.0}]
}

# Whether a Metal4 column of another net comes too close to a pad
proc column_near {x1 x2 y} {
    global column net_tracks lifted
    foreach net [array names column] {
        if {$net in {VDD VSS} || $net in $lifted} continue
        set ys [lsort -real $net_tracks($net)]
        if {$y < [lindex $ys 0] - 0.5 || $y > [lindex $ys end] + 0.5} continue
        set x $column($net)
        if {$x + 0.32 > $x1 && $x - 0.32 < $x2} {return 1}
    }
    return 0
}

# Lifted wires: one via stack near each pin, on pads that dodge the columns
foreach net $lifted {
    set key "chain middle,$net"
    if {![info exists trunk($key)]} continue
    lassign $trunk($key) a b track
    set ty [track_y {chain middle} $track]
    set stacks {}
    foreach x [lsort -real $lift_pins($net)] {
        set found 0
        for {set step 0} {$step < 80} {incr step} {
            set shift [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.05}]
            set low [expr {min(max($x + $shift - 0.36, $a), $b - 0.72)}]
            set high [expr {$low + 0.72}]
            if {![column_near $low $high $ty]} {set found 1; break}
        }
        if {!$found} {error "no room for a via stack of $net at x = $x"}
        set centre [snap [expr {($low + $high) / 2.0}]]
        rect m3 [expr {min($low, $x - 0.15)}] [expr {$ty - $wire / 2.0}] \
            [expr {max($high, $x + 0.15)}] [expr {$ty + $wire / 2.0}]
        rect m4 $low [expr {$ty - $wire / 2.0}] $high [expr {$ty + $wire / 2.0}]
        via via3 $centre $ty
        via via4 $centre $ty
        lappend stacks $centre
    }
    set stacks [lsort -real $stacks]
    rect m5 [expr {min([lindex $stacks 0] - 0.15, [lindex $stacks end] - 0.72)}] [expr {$ty - $wire / 2.0}] \
        [expr {[lindex $stacks end] + 0.15}] [expr {$ty + $wire / 2.0}]
}

foreach net [array names column] {
    set x $column($net)
    if {$net eq "VDD" || $net eq "VSS"} {
        rect m2 [expr {$x - $power_width / 2.0}] $cell_bottom [expr {$x + $power_width / 2.0}] 0.0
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
    set base [dict get $rows($row) base]
    foreach entry [dict get $rows($row) devices] {
        set c [cell_of $row [lindex $entry 1]]
        set active [dict get $c active]
        if {[dict get $rows($row) rail] eq "top"} {
            set far [expr {[dict get $rows($row) tie_low] - ($base + [lindex $active 1] - [dict get $c cy])}]
        } else {
            set far [expr {$base + [lindex $active 3] - [dict get $c cy] - [dict get $rows($row) tie_high]}]
        }
        set latchup [expr {max($latchup, $far)}]
    }
}

# Space beside the wide lines: Metal1 rails and Metal2 power columns
set metal1_space 99
foreach row $row_order {
    set metal1_space [expr {min($metal1_space, [dict get $rows($row) metal_gap])}]
}
set leftmost 99
foreach pin $pins {
    set leftmost [expr {min($leftmost, [lindex $pin 4] - 0.1)}]
}
set metal2_space [expr {min(abs($vdd_x - $vss_x) - $power_width, $leftmost - ($vdd_x + $power_width / 2.0))}]

select top cell
set bbox [select bbox]
select clear

puts "devices = $device_count"
puts "width_um = [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]]"
puts "height_um = [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]"
puts "latchup_tie_distance_um = [format %.2f $latchup]"
puts "metal1_wide_space_um = [format %.3f $metal1_space]"
puts "metal2_to_5_wide_space_um = [format %.3f $metal2_space]"

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $output_dir/comparator_core.gds
quit -noprompt
