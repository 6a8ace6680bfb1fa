# ----------------------------------------------------------------------------
# clutank_core.tcl          Magic layout of the Clutank core
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- device sizes
# The generators take w per finger. The snake's l is per leg, chosen so
# that Magic extracts 70.03 um over the bends.

array set device {
    mim         {sky130_fd_pr__cap_mim_m3_1      w 5     l 5}
    switch      {sky130_fd_pr__nfet_01v8         w 3     l 0.15  nf 4}
    bias        {sky130_fd_pr__res_high_po_0p35  l 9.16  nx 8  snake 1}
    driver_n    {sky130_fd_pr__nfet_01v8         w 2     l 0.15  nf 1  botc 0}
    driver_p    {sky130_fd_pr__pfet_01v8         w 4     l 0.15  nf 1  topc 0}
    tail        {sky130_fd_pr__pfet_01v8_lvt     w 5     l 0.5   nf 202}
    pmos_pair   {sky130_fd_pr__pfet_01v8_lvt     w 5     l 0.35  nf 82}
    nmos_pair   {sky130_fd_pr__nfet_01v8         w 5     l 0.3   nf 18}
    coupling    {sky130_fd_pr__cap_mim_m3_1      w 30    l 30}
    gate_bias   {sky130_fd_pr__res_high_po_0p35  w 0.35  l 6}
    source_bias {sky130_fd_pr__res_high_po_2p85  w 2.85  l 5}
    cm_device   {sky130_fd_pr__nfet_01v8         w 5     l 0.5   nf 12}
    varactor    {sky130_fd_pr__pfet_01v8         w 5     l 2     nf 4}
    fixed       {sky130_fd_pr__nfet_01v8         w 5     l 1     nf 32}
}

# The fixed capacitor's finger count is the tank's trim, 32 fingers of 5 um
# for 160 um. The tail rows and the pairs carry one dummy finger at each end,
# so their nf is two more than the schematic's.

# ---------------------------------------------------------------- bank floorplan
# Rows are listed top first. Every bit sits point-symmetric about the centre,
# and d is the dummy that shares its pair with bit 0. Mirrored columns put
# like tank nets side by side, and columns c and 7 - c match.

set bank_pattern {
    {4 3 4 2 2 4 3 4}
    {4 4 3 d 1 3 4 4}
    {4 4 3 1 0 3 4 4}
    {4 3 4 2 2 4 3 4}
}
set column_mirror {0 1 0 1 1 0 1 0}

# unit and row pitch, bus tracks, tank stripes (um)
set unit_pitch      21.0
set row_pitch       19.5
set track_pitch     0.5
set track_width     0.3
set trunk_pitch     0.8
set trunk_width     0.4
set stripe_width    2.0
set bar_height      2.0
set driver_pitch    3.0

# Track 0 is the top one of each row's channel.
set tracks {vss vdd on0 off0 on1 off1 on2 off2 on3 off3 on4 off4}
set left_trunks  {vss on0 on1 on2 on3 on4}
set right_trunks {vdd off0 off1 off2 off3 off4}

# Unit-local places, x from the unit's centre and y from its channel's
# bottom. These and the offsets in the drawing below follow the generators'
# own strips, gate pads, end contacts and guard rings.
set plate_y         9.55
set bias_x          6.305
set bias_y          13.05
set stripe_x        7.035
set plate_x         3.4
set off_x           9.21

# ---------------------------------------------------------------- helpers

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Cuts get square pads that reach past the cut's own border, which covers
# the extra end enclosure of via1 and via2 in every direction.
array set pads {
    via1    {metal1 0.32  metal2 0.32}
    via2    {metal2 0.37  metal3 0.37}
}

# contact or pad centred on a point
proc via {layer x y {width 0.26} {height {}}} {
    global pads
    if {$height eq {}} {set height $width}
    if {[info exists pads($layer)]} {
        foreach {metal size} $pads($layer) {
            via $metal $x $y $size
        }
    }
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# straight wire along x or y, centred on the line between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# generator device with its origin at (x, y); flip is sideways or upsidedown
proc place {name kind x y {flip {}}} {
    global device
    set parameters [lassign $device($kind) model]
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$parameters
    select cell $name
    if {$flip ne {}} {$flip}
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# labelled port on a drawn shape of the top cell
proc pin {layer name index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make $index
}

proc track_y {base net} {
    global tracks track_pitch
    return [expr {$base + ([llength $tracks] - 0.5 - [lsearch $tracks $net]) * $track_pitch}]
}

# ---------------------------------------------------------------- session

drc off
units microns
snap internal
set build build/layout
file mkdir $build

# ============================================================================
# Bank
# ============================================================================

load clutank_bank

set columns [llength [lindex $bank_pattern 0]]
set rows    [llength $bank_pattern]
set width   [expr {$columns * $unit_pitch}]
set height  [expr {$rows * $row_pitch}]
set channel [expr {[llength $tracks] * $track_pitch}]

# ---------------------------------------------------------------- common centroid
# Each bit needs 2^bit units whose centroid is the array's centre.

foreach symbol {0 1 2 3 4 d} {
    set units($symbol) 0
    set sum_x($symbol) 0
    set sum_y($symbol) 0
}
for {set row 0} {$row < $rows} {incr row} {
    set line [lindex $bank_pattern [expr {$rows - 1 - $row}]]
    for {set column 0} {$column < $columns} {incr column} {
        set symbol [lindex $line $column]
        incr units($symbol)
        incr sum_x($symbol) $column
        incr sum_y($symbol) $row
    }
}
foreach symbol {0 d} {
    incr units(0d) $units($symbol)
    incr sum_x(0d) $sum_x($symbol)
    incr sum_y(0d) $sum_y($symbol)
}
foreach symbol {0d 1 2 3 4} wanted {2 2 4 8 16} {
    if {$units($symbol) != $wanted
        || 2 * $sum_x($symbol) != $wanted * ($columns - 1)
        || 2 * $sum_y($symbol) != $wanted * ($rows - 1)} {
        error "bank pattern: bit $symbol is not $wanted units about the centre"
    }
}
if {$units(0) != 1} {
    error "bank pattern: bit 0 needs exactly one unit"
}

# ---------------------------------------------------------------- unit

# met1 drop from a device down to its track in the row's channel
proc drop {x top base net} {
    set y [track_y $base $net]
    wire metal1 0.26 $x [expr {$y - 0.13}] $x $top
    via via1 $x $y
}

# Mirror image about its centre line but for the switch's fingers: the
# two inner strips are plate_p and the three others plate_n. A mirrored
# unit has tank_p on its right, so that neighbours face each other with
# the same tank net.

proc unit {row column bit mirror} {
    global unit_pitch row_pitch plate_y bias_x bias_y stripe_x plate_x off_x
    set ux [expr {($column + 0.5) * $unit_pitch}]
    set uy [expr {$row * $row_pitch}]
    set m  [expr {$mirror ? -1 : 1}]
    set tag ${row}_$column
    set py [expr {$uy + $plate_y}]
    set by [expr {$uy + $bias_y}]
    if {$bit eq "d"} {
        set on vss
        set off vdd
    } else {
        set on on$bit
        set off off$bit
    }
    set plain [expr {$mirror ? "sideways" : ""}]
    set flipped [expr {$mirror ? "" : "sideways"}]

    # devices
    place cap_p_$tag  mim    [expr {$ux - $m * $bias_x}] $by $plain
    place cap_n_$tag  mim    [expr {$ux + $m * $bias_x}] $by $flipped
    place bias_p_$tag bias   [expr {$ux - $m * $bias_x}] $by $plain
    place bias_n_$tag bias   [expr {$ux + $m * $bias_x}] $by $flipped
    place switch_$tag switch $ux $py $plain

    # gate ring around the switch
    rect metal1 [expr {$ux - 1.52}] [expr {$py + 1.66}] [expr {$ux + 1.52}] [expr {$py + 1.89}]
    rect metal1 [expr {$ux - 1.52}] [expr {$py - 1.89}] [expr {$ux + 1.52}] [expr {$py - 1.66}]
    rect metal1 [expr {$ux - 1.52}] [expr {$py - 1.89}] [expr {$ux - 1.29}] [expr {$py + 1.89}]
    rect metal1 [expr {$ux + 1.29}] [expr {$py - 1.89}] [expr {$ux + 1.52}] [expr {$py + 1.89}]
    drop $ux [expr {$py - 1.66}] $uy $on

    # switch straps, plate_p on the inner strips
    foreach x {-0.48 0.48} {
        via via1 [expr {$ux + $x}] [expr {$py + 0.45}]
    }
    foreach x {-0.96 0 0.96} {
        via via1 [expr {$ux + $x}] [expr {$py - 0.45}]
    }
    set reach [expr {$plate_x + 0.2}]
    foreach {x1 y1 x2 y2} [list \
            -2.1        0.25   0.61      0.65 \
            -2.1       -0.2   -1.7       0.65 \
            -$reach    -0.2   -1.7       0.2 \
            -1.09      -0.65   2.1      -0.25 \
             1.7       -0.65   2.1       0.2 \
             1.7       -0.2    $reach    0.2] {
        rect metal2 [expr {$ux + $m * ($x1)}] [expr {$py + $y1}] [expr {$ux + $m * ($x2)}] [expr {$py + $y2}]
    }

    # switch substrate ties
    foreach x {-0.8 0.8} {
        via mcon [expr {$ux + $x}] [expr {$py - 2.285}] 0.17
        via metal1 [expr {$ux + $x}] [expr {$py - 2.285}] 0.29 0.23
        drop [expr {$ux + $x}] [expr {$py - 2.17}] $uy vss
    }

    # bias resistor ends and plate stacks
    foreach side {-1 1} {
        set inner [expr {$ux + $side * $plate_x}]
        set outer [expr {$ux + $side * $off_x}]
        foreach x [list $inner $outer] {
            rect mcon   [expr {$x - 0.095}] [expr {$py - 0.995}] [expr {$x + 0.095}] [expr {$py + 0.99}]
            rect metal1 [expr {$x - 0.125}] [expr {$py - 1.055}] [expr {$x + 0.125}] [expr {$py + 1.05}]
        }
        via via1 $inner $py
        via via2 $inner $py 0.28
        rect metal3 [expr {$inner - 0.2}] [expr {$py - 0.2}] [expr {$inner + 0.2}] [expr {$py + 1.05}]
        drop $outer [expr {$py - 0.95}] $uy $off

        # resistor substrate tie
        set x [expr {$ux + $side * $bias_x}]
        set y [expr {$by - 5.145}]
        via mcon $x $y 0.17
        via metal1 $x $y 0.29 0.23
        drop $x [expr {$y + 0.115}] $uy vss

        # Magic refuses a via4 over the cap's own contact, so the top plate
        # is carried past the cap's edge on met4 to reach the stripe.
        set x [expr {$ux + $side * $stripe_x}]
        rect metal4 [expr {$x - 1.0}] [expr {$by + 2.305}] [expr {$x + 1.0}] [expr {$by + 5.4}]
        via via4 $x [expr {$by + 4.0}] 1.18 2.78
    }
}

for {set row 0} {$row < $rows} {incr row} {
    set line [lindex $bank_pattern [expr {$rows - 1 - $row}]]
    for {set column 0} {$column < $columns} {incr column} {
        unit $row $column [lindex $line $column] [lindex $column_mirror $column]
    }
}

# ---------------------------------------------------------------- tank buses
# The two combs are images of each other under a half turn about the array's
# centre, with tank_p's bar above the array and tank_n's below it. One metal
# cannot hold two interleaved combs that are mirror images.

# Each stripe stops at the array's edge, 2 um short of the other net's bar.
set bar_gap     2.0
set p_bar       [list [expr {$height + $bar_gap}] [expr {$height + $bar_gap + $bar_height}]]
set n_bar       [list [expr {-$bar_gap - $bar_height}] [expr {-$bar_gap}]]
set p_stripes {}
set n_stripes {}
for {set column 0} {$column < $columns} {incr column} {
    set ux [expr {($column + 0.5) * $unit_pitch}]
    set m  [expr {[lindex $column_mirror $column] ? -1 : 1}]
    lappend p_stripes [expr {$ux - $m * $stripe_x}]
    lappend n_stripes [expr {$ux + $m * $stripe_x}]
    wire metal5 $stripe_width [lindex $p_stripes end] 0 [lindex $p_stripes end] [lindex $p_bar 1]
    wire metal5 $stripe_width [lindex $n_stripes end] [lindex $n_bar 0] [lindex $n_stripes end] $height
}
set half [expr {$stripe_width / 2.0}]
pin metal5 tank_p 3 [expr {[tcl::mathfunc::min {*}$p_stripes] - $half}] [lindex $p_bar 0] \
    [expr {[tcl::mathfunc::max {*}$p_stripes] + $half}] [lindex $p_bar 1]
pin metal5 tank_n 4 [expr {[tcl::mathfunc::min {*}$n_stripes] - $half}] [lindex $n_bar 0] \
    [expr {[tcl::mathfunc::max {*}$n_stripes] + $half}] [lindex $n_bar 1]

# ---------------------------------------------------------------- drivers
# Inverter pairs below the tank_n bar, on = not band and off = not on.

set driver_top  [expr {[lindex $n_bar 0] - 2.0}]
set driver_base [expr {$driver_top - $channel}]
set p_y         [expr {$driver_base - 3.6}]
set n_y         [expr {$p_y - 5.315}]
set gate_y      [expr {$n_y + 2.145}]
set out_y       [expr {$p_y + 3.3}]
set vss_rail_y  [expr {$n_y - 1.6}]
set vdd_rail_y  [expr {$p_y + 2.625}]
set pin_y       [expr {$n_y - 3.0}]
set first_x     [expr {$width / 2.0 - 4.5 * $driver_pitch}]

for {set bit 0} {$bit < 5} {incr bit} {
    foreach stage {on off} {
        set x [expr {$first_x + (2 * $bit + ($stage eq "off")) * $driver_pitch}]
        place ${stage}_n$bit driver_n $x $n_y
        place ${stage}_p$bit driver_p $x $p_y

        # gate, input via to the left of the drain line
        wire metal1 0.29 $x [expr {$n_y + 1.005}] $x [expr {$p_y - 2.025}]
        wire metal1 0.26 [expr {$x - 0.73}] $gate_y $x $gate_y
        via via1 [expr {$x - 0.6}] $gate_y

        # drain line up to the channel
        via via1 [expr {$x + 0.22}] $n_y
        via via1 [expr {$x + 0.22}] $p_y
        wire metal2 0.26 [expr {$x + 0.22}] [expr {$n_y - 0.13}] [expr {$x + 0.22}] [expr {$out_y + 0.13}]
        via via1 [expr {$x + 0.22}] $out_y
        set y [track_y $driver_base $stage$bit]
        wire metal1 0.26 [expr {$x + 0.22}] [expr {$out_y - 0.13}] [expr {$x + 0.22}] [expr {$y + 0.13}]
        via via1 [expr {$x + 0.22}] $y

        # sources to the rails through the guard rings
        rect metal1 [expr {$x - 0.335}] [expr {$n_y - 1.5}] [expr {$x - 0.105}] [expr {$n_y - 1.155}]
        rect mcon   [expr {$x - 0.3}] [expr {$n_y - 1.715}] [expr {$x + 0.3}] [expr {$n_y - 1.545}]
        rect metal1 [expr {$x - 0.335}] [expr {$p_y + 2.18}] [expr {$x - 0.105}] [expr {$p_y + 2.5}]
        rect mcon   [expr {$x - 0.3}] [expr {$p_y + 2.57}] [expr {$x + 0.3}] [expr {$p_y + 2.74}]

        if {$stage eq "on"} {
            wire metal2 0.26 [expr {$x - 0.6}] $pin_y [expr {$x - 0.6}] [expr {$gate_y + 0.13}]
            pin metal2 band$bit [expr {5 + $bit}] [expr {$x - 0.73}] $pin_y [expr {$x - 0.47}] [expr {$pin_y + 0.5}]
        } else {
            wire metal2 0.26 [expr {$x - $driver_pitch + 0.09}] $gate_y [expr {$x - 0.47}] $gate_y
        }
    }
}
set last_x [expr {$first_x + 9 * $driver_pitch}]
rect nwell [expr {$first_x - 1.055}] [expr {$p_y - 2.92}] [expr {$last_x + 1.055}] [expr {$p_y + 2.92}]

# ---------------------------------------------------------------- bit lines
# Every row's channel carries all twelve tracks, so each unit sees the same
# wiring. The trunks run up both sides of the array.

set bases [list $driver_base]
for {set row 0} {$row < $rows} {incr row} {
    lappend bases [expr {$row * $row_pitch}]
}
set left_x  [expr {-1.0 - ([llength $left_trunks] - 0.5) * $trunk_pitch}]
set right_x [expr {$width - $left_x}]
foreach base $bases {
    foreach net $tracks {
        wire metal2 $track_width $left_x [track_y $base $net] $right_x [track_y $base $net]
    }
}

set top [track_y [lindex $bases end] vss]
foreach side {left right} sign {-1 1} edge [list 0 $width] {
    foreach net [set ${side}_trunks] {
        set x [expr {$edge + $sign * (1.0 + [lsearch [set ${side}_trunks] $net] * $trunk_pitch)}]
        set x_$net $x
        foreach base $bases {
            via via2 $x [track_y $base $net] 0.28
        }
        wire metal3 $trunk_width $x [expr {[track_y $driver_base $net] - 0.2}] $x [expr {$top + 0.2}]
    }
}

# supply rails to their trunks
wire metal1 0.4 [expr {$x_vss - 0.2}] $vss_rail_y [expr {$last_x + 1.0}] $vss_rail_y
wire metal1 0.45 [expr {$first_x - 1.0}] $vdd_rail_y [expr {$x_vdd + 0.2}] $vdd_rail_y
foreach net {vss vdd} {
    set x [set x_$net]
    set y [set ${net}_rail_y]
    via via1 $x $y
    via via2 $x $y 0.28
    wire metal3 $trunk_width $x $y $x [track_y $driver_base $net]
}
pin metal3 vdd 1 [expr {$x_vdd - 0.2}] [expr {$vdd_rail_y - 0.2}] [expr {$x_vdd + 0.2}] [expr {$vdd_rail_y + 0.6}]
pin metal3 vss 2 [expr {$x_vss - 0.2}] [expr {$vss_rail_y - 0.2}] [expr {$x_vss + 0.2}] [expr {$vss_rail_y + 0.6}]

select top cell
puts "clutank_bank: [box values]"

# ============================================================================
# Core
# ============================================================================
# tank_p lies left of the axis and tank_n right of it. The tank's devices
# and wiring are mirror images across the axis, the pairs included.

load clutank_core
box values 0 0 0 0
getcell clutank_bank child 0 0 parent 0 0

set axis [expr {$width / 2.0}]

# ---------------------------------------------------------------- core floorplan
# Heights of rows and rails above the bank (um).

set core_vss_y      89.0
set tune_rail_y     91.5
set bottom_row_y    100.5
set nmos_y          110.4
set mim_bottom      116.0
set gate_bias_y     149.0
set pmos_y          152.0
set vbp_y           156.2
set tail_y          160.0
set top_rail_y      178.3
set core_top        179.3

# Offsets from the axis, the tank buses on met5 among them (um).

set bus_inner       17.5
set bus_outer       25.5
set source_pitch    7.5
set row_gap         2.0
set mim_gap         2.0
set pgate_x         28.6
set gate_bias_x     31.5
set top_straps      {3 10}
set vdd_downs       {6.5 13.5}
set vdd_ups         {40 60 76}

# bias_p strap from the bank's left edge (um)
set bias_strap_x    1.5

# Bus heights inside a MOS row, from its centre (um).

set drain_bus       1.55
set tail_bus        1.3
set bus_half        0.55
set band_half       2.1

# Units of the pairs from the left, A being the device whose drain is
# tank_p. The order is common-centroid and turns A into B under the mirror.

set pattern {A B B A B A A B}

# cap_mim_m3_1 30 x 30 from its lower left, unflipped
set mim_width       31.86
set mim_height      30.4
set plate_left      0.395
set plate_right     30.005

# ---------------------------------------------------------------- core helpers

proc size {kind key} {
    global device
    return [dict get [lrange $device($kind) 1 end] $key]
}

proc is_pfet {kind} {
    global device
    return [string match *pfet* [lindex $device($kind) 0]]
}

# finger pitch of the MOS generator, and strips and fingers from the centre
proc pitch {kind} {
    return [expr {[size $kind l] + 0.29}]
}

proc strip_x {kind x k} {
    return [expr {$x + ($k - [size $kind nf] / 2.0) * [pitch $kind]}]
}

proc finger_x {kind x j} {
    return [expr {$x + ($j - ([size $kind nf] - 1) / 2.0) * [pitch $kind]}]
}

# half width of the generator's gate contact on a finger
proc pad_half {kind} {
    return [expr {max([size $kind l], 0.33) / 2.0 - 0.02}]
}

# Gate vias sit 0.16 um past the ends of the strips, which clears them for
# the nfet too, whose own gate contact lies 0.045 um nearer.
proc gate_row {kind} {
    return [expr {[size $kind w] / 2.0 + 0.32}]
}

# centre lines of the generator's guard ring
proc ring_x {kind} {
    return [expr {[size $kind nf] * [pitch $kind] / 2.0 + 0.57}]
}

proc ring_y {kind} {
    return [expr {[size $kind w] / 2.0 + ([is_pfet $kind] ? 0.83 : 0.785)}]
}

# ring centre lines and end contacts of a poly resistor
proc resistor_ring_x {kind} {
    return [expr {[size $kind w] / 2.0 + 0.565}]
}

proc resistor_ring_y {kind} {
    return [expr {[size $kind l] / 2.0 + 2.645}]
}

proc head_y {kind} {
    return [expr {[size $kind l] / 2.0 + 1.0}]
}

# Via stack between two metals over a rectangle. Every cut is at least its
# minimum size, and its pads get the end enclosure on all four sides.

set metals {metal1 metal2 metal3 metal4 metal5}
array set cuts {
    metal1  {via1  0.26  0.03   0.03}
    metal2  {via2  0.28  0.045  0.045}
    metal3  {via3  0.32  0.03   0.03}
    metal4  {via4  1.18  0      0.12}
}

proc stack {from to x1 y1 x2 y2} {
    global metals cuts
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        set lower [lindex $metals $i]
        set upper [lindex $metals [expr {$i + 1}]]
        lassign $cuts($lower) cut minimum below above
        set hx [expr {max(abs($x2 - $x1), $minimum) / 2.0}]
        set hy [expr {max(abs($y2 - $y1), $minimum) / 2.0}]
        foreach metal [list $lower $upper] grow [list $below $above] {
            rect $metal [expr {$cx - $hx - $grow}] [expr {$cy - $hy - $grow}] \
                [expr {$cx + $hx + $grow}] [expr {$cy + $hy + $grow}]
        }
        rect $cut [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
    }
}

# small stack centred on a point
proc post {from to x y} {
    stack $from $to $x $y $x $y
}

# guard ring contact, from the ring's li up to the given metal
proc tie {x y {top metal1}} {
    via mcon $x $y 0.17
    via metal1 $x $y 0.32
    if {$top ne "metal1"} {
        post metal1 $top $x $y
    }
}

# strip of a MOS row to a bus at height y
proc strip_via {kind x k y {height 0.9}} {
    set sx [strip_x $kind $x $k]
    stack metal1 metal2 $sx [expr {$y - $height / 2.0}] $sx [expr {$y + $height / 2.0}]
}

# finger's gate contact above (side 1) or below (side -1) the strips
proc gate_via {kind x y j side} {
    post metal1 metal2 [finger_x $kind $x $j] [expr {$y + $side * [gate_row $kind]}]
}

# The generator's gate contact alone is under the met1 minimum area, so one
# left unwired gets a pad of its own.
proc gate_pad {kind x y j side} {
    set fx [finger_x $kind $x $j]
    set half [pad_half $kind]
    set row [expr {$y + $side * [gate_row $kind]}]
    rect metal1 [expr {$fx - $half}] [expr {$row - 0.16}] [expr {$fx + $half}] [expr {$row + 0.16}]
}

# gate contacts of fingers first to last joined on met1
proc gate_bar {kind x y first last side} {
    set half [pad_half $kind]
    set row [expr {$y + $side * [gate_row $kind]}]
    rect metal1 [expr {[finger_x $kind $x $first] - $half}] [expr {$row - 0.16}] \
        [expr {[finger_x $kind $x $last] + $half}] [expr {$row + 0.16}]
}

# Dummy finger's gate to its outer strip, so that netgen drops the dummy as
# a device shorted on every terminal but its body.
proc dummy_gate {kind x y j} {
    set fx [finger_x $kind $x $j]
    set sx [strip_x $kind $x [expr {$j == 0 ? 0 : [size $kind nf]}]]
    set half [pad_half $kind]
    set row [expr {$y + [gate_row $kind]}]
    rect metal1 [expr {$sx - 0.115}] [expr {$y + [size $kind w] / 2.0 - 0.1}] \
        [expr {$sx + 0.115}] [expr {$row + 0.115}]
    rect metal1 [expr {min($sx - 0.115, $fx - $half)}] [expr {$row - 0.16}] \
        [expr {max($sx + 0.115, $fx + $half)}] [expr {$row + 0.115}]
}

# Strips of a pair row to the drain and source buses, A's gates above and
# B's below, and the end dummies shorted. A unit of an even number of
# fingers begins and ends on a source strip.
proc pair_row {kind x y unit} {
    global pattern drain_bus
    set nf [size $kind nf]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            strip_via $kind $x $k $y
        }
    }
    set u 0
    foreach type $pattern {
        set side [expr {$type eq "A" ? 1 : -1}]
        for {set i 1} {$i <= $unit} {incr i} {
            gate_via $kind $x $y [expr {$unit * $u + $i}] $side
            gate_pad $kind $x $y [expr {$unit * $u + $i}] [expr {-$side}]
        }
        for {set i 2} {$i <= $unit} {incr i 2} {
            strip_via $kind $x [expr {$unit * $u + $i}] [expr {$y + $side * $drain_bus}]
        }
        incr u
    }
    foreach j [list 0 [expr {$nf - 1}]] {
        dummy_gate $kind $x $y $j
        gate_pad $kind $x $y $j -1
    }
}

# first or last finger or drain strip of a type in a pair row
proc pair_end {unit type what end} {
    global pattern
    set units [lsearch -all $pattern $type]
    set u [lindex $units [expr {$end eq "first" ? 0 : "end"}]]
    if {$what eq "finger"} {
        return [expr {$end eq "first" ? $unit * $u + 1 : $unit * ($u + 1)}]
    }
    return [expr {$end eq "first" ? $unit * $u + 2 : $unit * ($u + 1)}]
}

# ---------------------------------------------------------------- bottom row widths
# Offsets from the axis that follow from the device sizes, so that a new
# width of the fixed capacitors moves the varactors and the vdd strap.

set block_half   [expr {1.5 * $source_pitch + [resistor_ring_x source_bias] + 0.135}]
set device_half  [expr {[ring_x cm_device] + 0.9}]
set fixed_offset [expr {$block_half + $row_gap + [ring_x fixed] + 0.085}]
set var_offset   [expr {$fixed_offset + [ring_x fixed] + $row_gap + [ring_x varactor] + 0.17}]
set band_reach   [expr {$fixed_offset + [ring_x fixed] + 0.5}]
set tune_reach   [expr {$var_offset + [ring_x varactor] + 0.5}]

# ---------------------------------------------------------------- tank buses
# The bank's tank_p bar runs along its top, and its tank_n stripes stop 2 um
# short of that bar. tank_n reaches over the bar on met4 from the ends of the
# stripes right of the axis. tank_p gets the mirror image of these jumpers on
# its own stripes, and of the branch above them.

set branch_bottom   [expr {[lindex $p_bar 1] + 2.0}]
set branch_top      [expr {[lindex $p_bar 1] + 5.2}]
set branch_via      [expr {($branch_bottom + $branch_top) / 2.0}]
set right_stripes {}
foreach x $n_stripes {
    if {$x > $axis} {
        lappend right_stripes $x
        foreach stripe [list $x [expr {2 * $axis - $x}]] {
            rect metal4 [expr {$stripe - 1.0}] [expr {$height - 4.0}] \
                [expr {$stripe + 1.0}] [expr {$branch_top - 0.4}]
            post metal4 metal5 $stripe $branch_via
        }
    }
}
set branch_left  [expr {[tcl::mathfunc::min {*}$right_stripes] - $stripe_width / 2.0}]
set branch_right [expr {[tcl::mathfunc::max {*}$right_stripes] + $stripe_width / 2.0}]
rect metal5 $branch_left $branch_bottom $branch_right $branch_top
rect metal5 [expr {2 * $axis - $branch_right}] [lindex $p_bar 0] \
    [expr {2 * $axis - $branch_left}] $branch_top

rect metal5 [expr {$axis - $bus_outer}] [lindex $p_bar 0] [expr {$axis - $bus_inner}] $core_top
rect metal5 [expr {$axis + $bus_inner}] $branch_bottom [expr {$axis + $bus_outer}] $core_top

# stack up to the tank bus of a side, over the bus's width
proc tank_via {side y1 y2 {from metal2}} {
    global axis bus_inner bus_outer
    stack $from metal5 [expr {$axis + $side * ($bus_inner + 0.5)}] $y1 \
        [expr {$axis + $side * ($bus_outer - 0.5)}] $y2
}

# ---------------------------------------------------------------- supply rails
# The bank's vss trunk climbs to the core's vss rail and its vdd trunk to
# the top rail. The off trunks beside vdd end at the same height, so the vdd
# strap widens only above them. It steps out past the right varactor when the
# fixed capacitors grow.

set trunk_top    [expr {$top + 0.2}]
set vdd_strap    [expr {max($x_vdd, $axis + $tune_reach + 1.0)}]
set right_edge   [expr {$vdd_strap + 0.5}]
set left_edge    -5.0

rect metal3 [expr {$x_vss - 0.2}] [expr {$trunk_top - 0.4}] [expr {$x_vss + 0.2}] $core_vss_y
rect metal3 [expr {$x_vdd - 0.2}] [expr {$trunk_top - 0.4}] [expr {$x_vdd + 0.2}] [expr {$trunk_top + 1.0}]
rect metal3 [expr {$x_vdd - 0.5}] [expr {$trunk_top + 0.8}] $right_edge [expr {$trunk_top + 1.8}]
rect metal3 [expr {$vdd_strap - 0.5}] [expr {$trunk_top + 0.8}] $right_edge $core_top
rect metal3 [expr {$bias_strap_x + 1.5}] [expr {$top_rail_y - 1.0}] $right_edge [expr {$top_rail_y + 1.0}]

# ---------------------------------------------------------------- source resistors and common-mode device
# The two resistors sit at the ends of the row under the NMOS pair and the
# common-mode device between them. The vss block on met3 covers them from
# the rail up, joins the two fixed capacitors' vss bands, and leaves a slot
# over the device's gate for the cm_gate stack.

set source_heads [expr {$bottom_row_y + [head_y source_bias]}]
set block_top    [expr {$bottom_row_y + $band_half}]

foreach name {source_a source_b} offset {-1.5 1.5} {
    set x [expr {$axis + $offset * $source_pitch}]
    place $name source_bias $x $bottom_row_y
    set reach [expr {[size source_bias w] / 2.0 - 0.3}]
    set low [expr {$bottom_row_y - [head_y source_bias]}]
    stack metal1 metal3 [expr {$x - $reach}] [expr {$low - 0.5}] [expr {$x + $reach}] [expr {$low + 0.5}]
    stack metal1 metal2 [expr {$x - $reach}] [expr {$source_heads - 0.45}] \
        [expr {$x + $reach}] [expr {$source_heads + 0.45}]
    tie $x [expr {$bottom_row_y - [resistor_ring_y source_bias]}] metal3
}
rect metal2 [expr {$axis - $block_half}] [expr {$source_heads - 0.55}] \
    [expr {$axis + $block_half}] [expr {$source_heads + 0.55}]

# Device strips: even ones to vss on a met2 bar below the centre, odd ones
# to a met2 bar above it and up to the source bar. The gate leaves below.
set cm_nf    [size cm_device nf]
set cm_low   [expr {$bottom_row_y - 1.5}]
set cm_high  [expr {$bottom_row_y + 1.5}]
set cm_gate_y [expr {$bottom_row_y - [gate_row cm_device]}]
place cm_device cm_device $axis $bottom_row_y
for {set k 0} {$k <= $cm_nf} {incr k} {
    if {$k % 2 == 0} {
        strip_via cm_device $axis $k $cm_low
    } else {
        strip_via cm_device $axis $k $cm_high
        set sx [strip_x cm_device $axis $k]
        rect metal2 [expr {$sx - 0.15}] $cm_high [expr {$sx + 0.15}] [expr {$source_heads - 0.3}]
    }
}
rect metal2 [expr {$axis - [ring_x cm_device] - 0.2}] [expr {$cm_low - 0.45}] \
    [expr {$axis + [ring_x cm_device] + 0.2}] [expr {$cm_low + 0.45}]
rect metal2 [expr {[strip_x cm_device $axis 1] - 0.16}] [expr {$cm_high - 0.45}] \
    [expr {[strip_x cm_device $axis [expr {$cm_nf - 1}]] + 0.16}] [expr {$cm_high + 0.45}]
foreach k {0 2 4 8 10 12} {
    set sx [strip_x cm_device $axis $k]
    stack metal2 metal3 [expr {$sx - 0.15}] [expr {$cm_low - 0.3}] [expr {$sx + 0.15}] [expr {$cm_low + 0.3}]
}
foreach side {-1 1} {
    tie [expr {$axis + $side * [ring_x cm_device]}] $cm_low metal2
}
gate_bar cm_device $axis $bottom_row_y 0 [expr {$cm_nf - 1}] -1
stack metal1 metal4 [expr {$axis - 0.4}] [expr {$cm_gate_y - 0.13}] [expr {$axis + 0.4}] [expr {$cm_gate_y + 0.13}]

# vss block in three parts around the slot
set slot_half  1.2
set slot_low   [expr {$cm_gate_y - 1.2}]
rect metal3 [expr {$axis - $block_half}] [expr {$core_vss_y - 1.0}] [expr {$axis - $slot_half}] $block_top
rect metal3 [expr {$axis + $slot_half}] [expr {$core_vss_y - 1.0}] [expr {$axis + $block_half}] $block_top
rect metal3 [expr {$axis - $slot_half}] [expr {$core_vss_y - 1.0}] [expr {$axis + $slot_half}] $slot_low
rect metal3 $left_edge [expr {$core_vss_y - 1.0}] [expr {$axis + $bus_outer + 2.0}] [expr {$core_vss_y + 1.0}]

# ---------------------------------------------------------------- fixed capacitors and varactors
# Gates on met1 bars above and below the strips, stacked up to met4 straps
# that run from each varactor through its fixed capacitor to the tank bus.

rect metal2 [expr {min($left_edge, $axis - $tune_reach)}] [expr {$tune_rail_y - 0.5}] \
    [expr {$axis + $tune_reach}] [expr {$tune_rail_y + 0.5}]

foreach side {-1 1} net {p n} {
    set fx [expr {$axis + $side * $fixed_offset}]
    set vx [expr {$axis + $side * $var_offset}]
    place fixed_$net fixed $fx $bottom_row_y
    place var_$net varactor $vx $bottom_row_y

    foreach kind {fixed varactor} x [list $fx $vx] {
        set last [expr {[size $kind nf] - 1}]
        foreach row {1 -1} {
            gate_bar $kind $x $bottom_row_y 0 $last $row
            set y [expr {$bottom_row_y + $row * [gate_row $kind]}]
            stack metal1 metal4 [finger_x $kind $x 0] [expr {$y - 0.13}] \
                [finger_x $kind $x $last] [expr {$y + 0.13}]
        }
        for {set k 0} {$k <= [size $kind nf]} {incr k} {
            strip_via $kind $x $k $bottom_row_y 4.0
        }
    }

    # tank straps
    foreach row {1 -1} {
        set near [expr {$bottom_row_y + $row * 2.3}]
        set far  [expr {$bottom_row_y + $row * 4.3}]
        rect metal4 [expr {$vx + $side * [ring_x varactor]}] $near [expr {$fx - $side * [ring_x fixed]}] $far
        tank_via $side [expr {($near + $far) / 2.0 - 0.59}] [expr {($near + $far) / 2.0 + 0.59}] metal4
    }

    # vss band, with vias over every finger
    for {set j 0} {$j < [size fixed nf]} {incr j} {
        set x [finger_x fixed $fx $j]
        stack metal2 metal3 $x [expr {$bottom_row_y - 1.9}] $x [expr {$bottom_row_y + 1.9}]
    }
    foreach edge {-1 1} {
        foreach y {-1.5 0 1.5} {
            tie [expr {$fx + $edge * [ring_x fixed]}] [expr {$bottom_row_y + $y}] metal2
        }
    }

    # tune, out past the varactor's outer ring side and down to the rail
    set outer [expr {$vx + $side * [ring_x varactor]}]
    rect metal2 [expr {$vx - $side * [ring_x varactor]}] [expr {$bottom_row_y - $band_half}] \
        [expr {$outer + $side * 0.5}] [expr {$bottom_row_y + $band_half}]
    rect metal2 [expr {$outer + $side * 0.5}] [expr {$tune_rail_y - 0.5}] \
        [expr {$outer - $side * 0.3}] [expr {$bottom_row_y + $band_half}]
    foreach y {-1.5 0 1.5} {
        tie $outer [expr {$bottom_row_y + $y}] metal2
    }
}
foreach side {-1 1} {
    set inner [expr {$axis + $side * $device_half}]
    set outer [expr {$axis + $side * $band_reach}]
    foreach metal {metal2 metal3} {
        rect $metal [expr {min($inner, $outer)}] [expr {$bottom_row_y - $band_half}] \
            [expr {max($inner, $outer)}] [expr {$bottom_row_y + $band_half}]
    }
    set inner [expr {$axis + $side * ($device_half + 0.3)}]
    set outer [expr {$axis + $side * ($block_half - 0.3)}]
    stack metal2 metal3 [expr {min($inner, $outer)}] [expr {$bottom_row_y - 1.9}] \
        [expr {max($inner, $outer)}] [expr {$bottom_row_y + 1.9}]
}

# ---------------------------------------------------------------- NMOS pair
# One generator row of 8 units of 2 fingers between end dummies. tank_p
# leaves left on A's drain bus and B's gate bar, tank_n right on the others.

place nmos_pair nmos_pair $axis $nmos_y
pair_row nmos_pair $axis $nmos_y 2

set nf     [size nmos_pair nf]
set row    [gate_row nmos_pair]
set a_top  [expr {$nmos_y + $drain_bus}]
set b_low  [expr {$nmos_y - $drain_bus}]
set edge_p [expr {$axis - $bus_outer + 0.5}]
set edge_n [expr {$axis + $bus_outer - 0.5}]
rect metal2 [expr {[strip_x nmos_pair $axis 0] - 0.16}] [expr {$nmos_y - $bus_half}] \
    [expr {[strip_x nmos_pair $axis $nf] + 0.16}] [expr {$nmos_y + $bus_half}]
rect metal2 $edge_p [expr {$a_top - $bus_half}] \
    [expr {[strip_x nmos_pair $axis [pair_end 2 A strip last]] + 0.16}] [expr {$a_top + $bus_half}]
rect metal2 [expr {[strip_x nmos_pair $axis [pair_end 2 B strip first]] - 0.16}] [expr {$b_low - $bus_half}] \
    $edge_n [expr {$b_low + $bus_half}]
rect metal2 [expr {[finger_x nmos_pair $axis [pair_end 2 A finger first]] - 0.16}] [expr {$nmos_y + $row - 0.16}] \
    $edge_n [expr {$nmos_y + $row + 0.16}]
rect metal2 $edge_p [expr {$nmos_y - $row - 0.16}] \
    [expr {[finger_x nmos_pair $axis [pair_end 2 B finger last]] + 0.16}] [expr {$nmos_y - $row + 0.16}]
tank_via -1 [expr {$a_top - $bus_half}] [expr {$a_top + $bus_half}]
tank_via -1 [expr {$nmos_y - $row - 0.16}] [expr {$nmos_y - $row + 0.16}]
tank_via 1 [expr {$b_low - $bus_half}] [expr {$b_low + $bus_half}]
tank_via 1 [expr {$nmos_y + $row - 0.16}] [expr {$nmos_y + $row + 0.16}]

# sources down to the resistors, ring down to the vss block
foreach side {-1 1} {
    set x [expr {$axis + $side * 2.0}]
    stack metal2 metal3 [expr {$x - 0.3}] [expr {$nmos_y - 0.3}] [expr {$x + 0.3}] [expr {$nmos_y + 0.3}]
    stack metal2 metal3 [expr {$x - 0.3}] [expr {$source_heads - 0.3}] [expr {$x + 0.3}] [expr {$source_heads + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$source_heads - 0.3}] [expr {$x + 0.3}] [expr {$nmos_y + 0.3}]

    set x [expr {$axis + $side * [ring_x nmos_pair]}]
    tie $x $nmos_y metal3
    rect metal3 [expr {$x - 0.3}] [expr {$block_top - 0.5}] [expr {$x + 0.3}] [expr {$nmos_y + 0.185}]
}

# ---------------------------------------------------------------- coupling capacitors
# n1 and n2 left (top plate tank_p, bottom plate pgate_n), p1 and p2 their
# mirror images. The top plates leave upward on met4 past the caps' edges.

set mim_y [expr {$mim_bottom + $mim_height / 2.0}]
set tab_low  [expr {$mim_bottom + $plate_right - 0.105}]
set bar_low  [expr {$mim_bottom + $mim_height + 0.3}]
set bar_high [expr {$bar_low + 2.0}]
foreach side {-1 1} net {n p} flip {{} sideways} {
    set inner [expr {$axis + $side * $mim_gap / 2.0}]
    set outer [expr {$inner + $side * ($mim_width + $mim_gap)}]
    set plates {}
    foreach edge [list $inner $outer] number {1 2} {
        set middle [expr {$edge + $side * $mim_width / 2.0}]
        place couple_${net}$number coupling $middle $mim_y $flip
        set left [expr {$middle - $mim_width / 2.0}]
        if {$side < 0} {
            lappend plates [expr {$left + $plate_left}] [expr {$left + $plate_right}]
        } else {
            lappend plates [expr {$left + $mim_width - $plate_right}] [expr {$left + $mim_width - $plate_left}]
        }
        lassign [lrange $plates end-1 end] x1 x2
        rect metal4 $x1 $tab_low $x2 $bar_high
    }
    rect metal4 [tcl::mathfunc::min {*}$plates] $bar_low [tcl::mathfunc::max {*}$plates] $bar_high
    tank_via $side [expr {$bar_low + 0.4}] [expr {$bar_high - 0.4}] metal4
    set gap [expr {$inner + $side * ($mim_width + $mim_gap / 2.0)}]
    rect metal3 [expr {$gap - $mim_gap / 2.0 - 0.5}] [expr {$mim_bottom + 10.0}] \
        [expr {$gap + $mim_gap / 2.0 + 0.5}] [expr {$mim_bottom + 20.0}]
}

# ---------------------------------------------------------------- PMOS pair
# 8 units of 10 fingers between end dummies. Both drains reach their tank
# buses inside the row, pgate_p leaves right on A's gate bar and pgate_n left.

place pmos_pair pmos_pair $axis $pmos_y
pair_row pmos_pair $axis $pmos_y 10

set nf    [size pmos_pair nf]
set row   [gate_row pmos_pair]
set a_top [expr {$pmos_y + $drain_bus}]
set b_low [expr {$pmos_y - $drain_bus}]
rect metal2 [expr {[strip_x pmos_pair $axis 0] - 0.16}] [expr {$pmos_y - $bus_half}] \
    [expr {[strip_x pmos_pair $axis $nf] + 0.16}] [expr {$pmos_y + $bus_half}]
rect metal2 [expr {[strip_x pmos_pair $axis [pair_end 10 A strip first]] - 0.16}] [expr {$a_top - $bus_half}] \
    [expr {[strip_x pmos_pair $axis [pair_end 10 A strip last]] + 0.16}] [expr {$a_top + $bus_half}]
rect metal2 [expr {[strip_x pmos_pair $axis [pair_end 10 B strip first]] - 0.16}] [expr {$b_low - $bus_half}] \
    [expr {[strip_x pmos_pair $axis [pair_end 10 B strip last]] + 0.16}] [expr {$b_low + $bus_half}]
rect metal2 [expr {[finger_x pmos_pair $axis [pair_end 10 A finger first]] - 0.16}] [expr {$pmos_y + $row - 0.16}] \
    [expr {$axis + $pgate_x + 0.3}] [expr {$pmos_y + $row + 0.16}]
rect metal2 [expr {$axis - $pgate_x - 0.3}] [expr {$pmos_y - $row - 0.16}] \
    [expr {[finger_x pmos_pair $axis [pair_end 10 B finger last]] + 0.16}] [expr {$pmos_y - $row + 0.16}]
tank_via -1 [expr {$a_top - $bus_half}] [expr {$a_top + $bus_half}]
tank_via 1 [expr {$b_low - $bus_half}] [expr {$b_low + $bus_half}]

# Gate resistors beside the pair, on met2 up to the ends of the gate bars.
# The caps' bottom plates are reached through their own met4 contacts on the
# side facing the axis, because Magic wants any other met3 1.34 um clear of
# a cap, and no via2 under it.

set plate_strip 1.26
foreach side {-1 1} name {gate_n gate_p} {
    set x    [expr {$axis + $side * $pgate_x}]
    set y    [expr {$pmos_y + $side * $row}]
    set rx   [expr {$axis + $side * $gate_bias_x}]
    set low  [expr {$gate_bias_y - [head_y gate_bias]}]
    set high [expr {$gate_bias_y + [head_y gate_bias]}]
    place $name gate_bias $rx $gate_bias_y
    stack metal1 metal2 $rx [expr {$low - 0.3}] $rx [expr {$low + 0.3}]
    wire metal2 0.6 $rx $low $x $low
    wire metal2 0.6 $x [expr {$low - 0.3}] $x [expr {$y + 0.16}]
    stack metal1 metal2 $rx [expr {$high - 0.3}] $rx [expr {$high + 0.3}]
    wire metal2 0.4 $rx [expr {$high - 0.3}] $rx [expr {$vbp_y + 0.3}]

    set x [expr {$axis + $side * $plate_strip}]
    stack metal2 metal4 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    wire metal4 0.6 $x [expr {$mim_bottom + $mim_height - 1.0}] $x $y
}
rect metal2 $left_edge [expr {$vbp_y - 0.3}] [expr {$axis + $gate_bias_x + 0.2}] [expr {$vbp_y + 0.3}]

# n-well shared with the tail above
set well [expr {[ring_x pmos_pair] + 0.265}]
rect nwell [expr {$axis - $well}] [expr {$pmos_y + [ring_y pmos_pair]}] \
    [expr {$axis + $well}] [expr {$tail_y - [ring_y tail]}]

# ---------------------------------------------------------------- tail
# Three generator rows of 200 fingers and two end dummies, sharing their
# guard rings. Gates on met1 bars with met2 over them out to the bias_p strap.

set tail_pitch [expr {2 * [ring_y tail]}]
set nf         [size tail nf]
set row        [gate_row tail]
set tops {}
foreach name {tail_a tail_b tail_c} index {0 1 2} {
    set y [expr {$tail_y + $index * $tail_pitch}]
    lappend tops [expr {$y + $tail_bus}]
    place $name tail $axis $y
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            strip_via tail $axis $k [expr {$y - $tail_bus}]
        } else {
            strip_via tail $axis $k [expr {$y + $tail_bus}]
        }
    }
    rect metal2 [expr {[strip_x tail $axis 0] - 0.16}] [expr {$y - $tail_bus - $bus_half}] \
        $right_edge [expr {$y - $tail_bus + $bus_half}]
    rect metal2 [expr {[strip_x tail $axis 2] - 0.16}] [expr {$y + $tail_bus - $bus_half}] \
        [expr {[strip_x tail $axis [expr {$nf - 2}]] + 0.16}] [expr {$y + $tail_bus + $bus_half}]
    post metal2 metal3 $vdd_strap [expr {$y - $tail_bus}]
    tie [expr {$axis + [ring_x tail]}] [expr {$y - $tail_bus}] metal2

    foreach side {1 -1} {
        set gy [expr {$y + $side * $row}]
        gate_bar tail $axis $y 1 [expr {$nf - 2}] $side
        rect metal2 [expr {$bias_strap_x - 0.5}] [expr {$gy - 0.16}] \
            [expr {[finger_x tail $axis [expr {$nf - 2}]] + 0.16}] [expr {$gy + 0.16}]
        for {set j 1} {$j < $nf - 1} {incr j 11} {
            post metal1 metal2 [finger_x tail $axis $j] $gy
        }
        stack metal2 metal3 [expr {$bias_strap_x - 0.3}] [expr {$gy - 0.16}] [expr {$bias_strap_x + 0.3}] [expr {$gy + 0.16}]
    }
    foreach j [list 0 [expr {$nf - 1}]] {
        dummy_gate tail $axis $y $j
        gate_pad tail $axis $y $j -1
    }
}
rect metal3 [expr {$bias_strap_x - 0.5}] [expr {$tail_y - $row - 0.5}] [expr {$bias_strap_x + 0.5}] $core_top

# tail drains down to the PMOS pair's sources
foreach offset $top_straps {
    foreach x [list [expr {$axis - $offset}] [expr {$axis + $offset}]] {
        stack metal2 metal3 [expr {$x - 0.3}] [expr {$pmos_y - 0.3}] [expr {$x + 0.3}] [expr {$pmos_y + 0.3}]
        foreach y $tops {
            stack metal2 metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
        rect metal3 [expr {$x - 0.5}] [expr {$pmos_y - 0.3}] [expr {$x + 0.5}] [expr {[lindex $tops end] + 0.5}]
    }
}

# vdd down to the PMOS pair's ring and up to the top rail
set vdd_low [expr {$tail_y - $tail_bus}]
foreach offset $vdd_downs {
    foreach x [list [expr {$axis - $offset}] [expr {$axis + $offset}]] {
        set ring [expr {$pmos_y + [ring_y pmos_pair]}]
        tie $x $ring metal3
        post metal2 metal3 $x $vdd_low
        rect metal3 [expr {$x - 0.5}] [expr {$ring - 0.3}] [expr {$x + 0.5}] [expr {$vdd_low + 0.3}]
    }
}
foreach offset $vdd_ups {
    foreach x [list [expr {$axis - $offset}] [expr {$axis + $offset}]] {
        foreach index {0 1 2} {
            post metal2 metal3 $x [expr {$vdd_low + $index * $tail_pitch}]
        }
        rect metal3 [expr {$x - 0.5}] [expr {$vdd_low - 0.3}] [expr {$x + 0.5}] $top_rail_y
    }
}

# ---------------------------------------------------------------- ports

pin metal3 vdd    1 [expr {$vdd_strap - 0.5}] [expr {$top_rail_y - 1.0}] $right_edge [expr {$top_rail_y + 1.0}]
pin metal3 vss    2 $left_edge [expr {$core_vss_y - 1.0}] [expr {$left_edge + 1.0}] [expr {$core_vss_y + 1.0}]
pin metal3 bias_p 3 [expr {$bias_strap_x - 0.5}] [expr {$core_top - 1.0}] [expr {$bias_strap_x + 0.5}] $core_top
pin metal2 vbp    4 $left_edge [expr {$vbp_y - 0.3}] [expr {$left_edge + 1.0}] [expr {$vbp_y + 0.3}]
pin metal4 cm_gate 5 [expr {$axis - 0.6}] [expr {$cm_gate_y - 0.6}] [expr {$axis + 0.6}] [expr {$cm_gate_y + 0.6}]
pin metal2 tune   6 $left_edge [expr {$tune_rail_y - 0.5}] [expr {$left_edge + 1.0}] [expr {$tune_rail_y + 0.5}]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$first_x + 2 * $bit * $driver_pitch}]
    pin metal2 band$bit [expr {7 + $bit}] [expr {$x - 0.73}] $pin_y [expr {$x - 0.47}] [expr {$pin_y + 0.5}]
}
pin metal5 tank_p 12 [expr {$axis - $bus_outer}] [expr {$core_top - 4.0}] [expr {$axis - $bus_inner}] $core_top
pin metal5 tank_n 13 [expr {$axis + $bus_inner}] [expr {$core_top - 4.0}] [expr {$axis + $bus_outer}] $core_top

# ---------------------------------------------------------------- output

# Magic leaves out the poly resistors' implant (rpm) from any cell that an
# earlier gds write of the session has written, so the bank is written only
# as part of the core.

select top cell
puts "clutank_core: [box values]"
gds write $build/clutank_core.gds
quit -noprompt

