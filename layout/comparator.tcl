# UNIT ROWS
# One letter per unit, left to right, - a dummy. Legend: drain, gate, source.

# Input pair, 4 units of 2 by 2 um a side. A is MPVTH, B MPRAMP. Each unit's gate contact sits
# above the row (u), on the VTH line, or below it (d), on the RAMP line.
set PAIR_MAP   "-ABBABAAB-"
set PAIR_GATES "dudduduudd"
set PAIR_LEGEND {
    A {MIRROR VTH TAIL}
    B {OUT1 RAMP TAIL}
}

# Tail, load and bias pfets, all 1 by 2 um on PBIAS. T is MPTAIL, L MPLOAD, B MPBIAS. The load
# units sit next to MPBIAS in the middle, which keeps OUT2's wiring short, since OUT2 rises on
# the load's 200 nA and its capacitance sets much of the delay.
set TAIL_MAP "-TTTTTTTTTLLBLLTTTTTTTTT-"
set TAIL_LEGEND {
    T {TAIL PBIAS VDDA}
    L {OUT2 PBIAS VDDA}
    B {PBIAS PBIAS VDDA}
}

# nfet mirror, 2 units of 2 by 5 um a side. A is MNMIRROR1, B MNMIRROR2.
set MIRROR_MAP "-ABBA-"
set MIRROR_LEGEND {
    A {MIRROR MIRROR VSSA}
    B {OUT1 MIRROR VSSA}
}

# Bias nfets, 2 by 8 um. A is MNBIAS, B MNPBIAS.
set BIAS_MAP "-AABAA-"
set BIAS_LEGEND {
    A {IBIAS IBIAS VSSA}
    B {PBIAS IBIAS VSSA}
}

# Single devices: name, model, W, L, drain, gate, source
set STAGE {
    MNCLAMP nfet_01v8 0.42 0.3 OUT1 OUT1 OUT2
    MNGAIN  nfet_01v8 2.4  0.6 OUT2 OUT1 VSSA
}
# The first inverter and OUT2's power-down switch sit by MNGAIN. OUT2 rises on the load's
# 200 nA, so each femtofarad on it adds 4.5 ns of delay, and its run to the switch ring added 70 ns.
set OUT2_NFETS {
    MNPULL    nfet_01v8 0.42 0.3  OUT3  OUT2 VSSA
    MNOFFOUT  nfet_01v8 0.42 0.15 OUT2  ENB  VSSA
}
set OUT2_PFETS {
    MPPULL    pfet_01v8 0.42 0.5 OUT3  OUT2 VDDA
}
# The other switching devices, in a ring of their own. Ordered so that no drop from below meets
# one from above.
set SWITCH_PFETS {
    MPOFFBIAS pfet_01v8 0.42 0.5 PBIAS EN   VDDA
    MPINV     pfet_01v8 0.42 0.5 CMP   OUT3 VDDA
}
set SWITCH_NFETS {
    MNOFFBIAS nfet_01v8 0.42 0.15 IBIAS ENB  VSSA
    MNINV     nfet_01v8 0.42 0.15 CMP   OUT3 VSSA
}

# Channel tracks from the top. VTH and RAMP sit next to the pair and end at its left, CMP, EN
# and ENB sit at the bottom and live only in the switch ring, so the inputs never run beside them.
# A free track (-) keeps OUT1 off MIRROR, which moves the other way at the trip, and OUT2, which
# swings rail to rail, off the bias lines. Each femtofarad on OUT1 adds about 4.5 ns of delay.
set TRACKS {VTH RAMP MIRROR - OUT1 PBIAS IBIAS - OUT2 OUT3 EN ENB CMP}
set LEFT_PORTS {VTH RAMP IBIAS}
set RIGHT_PORTS {EN ENB CMP}

# FLOORPLAN
set RING_LEFT 2.0
set RAIL_WIDTH 2.4
set TRACK_PITCH 0.7
set PAIR_PITCH 3.8                                 ;# room for a drop between two units
set TAIL_PITCH 3.0
set MIRROR_PITCH 6.2
set BIAS_PITCH 9.2
set DEVICE_SLOT 2.6
set DEVICE_GAP 0.6

# HELPERS
source [file join [file dirname [info script]] common.tcl]

# Every drop is a metal2 line from a pin to a metal3 track. Drops of different nets closer
# than the metal2 pitch of 0.6 um must not share a stretch.
set DROPS {}
set SPAN [dict create]
set TRACK_Y [dict create]

# A track is a net name, or where a net has a second track, NET/PLACE. A drop that lands
# next to another via of its track shares that via, or joins its metal3.
set TRACK_VIAS [dict create]

proc drop {track x y {from m1}} {
    global DROPS TRACK_Y TRACK_VIAS
    set net [lindex [split $track /] 0]
    set target [dict get $TRACK_Y $track]
    set low [expr {min($y, $target)}]
    set high [expr {max($y, $target)}]
    foreach other $DROPS {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < 0.595 && $other_low < $high + 0.3 && $low < $other_high + 0.3} {
            error "drop of $net at $x, $y meets the drop of $other_net at $other_x"
        }
    }
    lappend DROPS [list $net $x $low $high]
    if {$from eq "m1"} {via 1 $x $y}
    if {$from eq "m3"} {via 2 $x $y}
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    set near ""
    if {[dict exists $TRACK_VIAS $track]} {
        foreach other [dict get $TRACK_VIAS $track] {
            if {abs($other - $x) < 0.75} {set near $other}
        }
    }
    if {$near ne "" && abs($near - $x) < 0.5} {
        rect m2 $x [expr {$target - 0.19}] $near [expr {$target + 0.19}]
    } else {
        via 2 $x $target
        dict lappend TRACK_VIAS $track $x
        if {$near ne ""} {rect m3 $x [expr {$target - 0.205}] $near [expr {$target + 0.205}]}
    }
    reach $track $x
}

# Metal1 along a gate contact. A pfet cell sits 5 nm off its channel centre, so its lines are
# drawn 25 nm wider to cover the contact's metal with no notch.
proc strip {pins} {
    return [expr {[dict get $pins M] eq "pfet" ? 0.14 : 0.115}]
}

# Dummy unit: gate, drain and source joined on metal1 at the gate contact
proc tie {pins} {
    lassign [dict get $pins D] xd y
    lassign [dict get $pins S] xs
    set gate_y [lindex [dict get $pins G] 1]
    set half [strip $pins]
    rect m1 [expr {$xd - 0.115}] [expr {$gate_y - $half}] [expr {$xs + 0.115}] [expr {$gate_y + $half}]
    foreach x [list $xd $xs] {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $gate_y
    }
}

# Diode unit: drain to its own gate contact
proc diode {pins} {
    lassign [dict get $pins D] xd y
    lassign [dict get $pins G] xg gate_y
    set half [strip $pins]
    rect m1 [expr {$xd - 0.115}] [expr {$gate_y - $half}] $xg [expr {$gate_y + $half}]
    rect m1 [expr {$xd - 0.115}] $y [expr {$xd + 0.115}] $gate_y
}

# Source straight to a ring side on metal1
proc to_rail {pins pin rail_y} {
    lassign [dict get $pins $pin] x y
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $rail_y
}

# A row of unit devices from x0 on, one entry a unit: letter, pins, x. The gate contacts are
# all on one side (top or bottom), or on the side that a map of u and d gives for each unit.
proc unit_row {model w l map x0 pitch y side} {
    set units {}
    for {set position 0} {$position < [string length $map]} {incr position} {
        set x [expr {$x0 + $position * $pitch}]
        set letter [string index $map $position]
        set unit_side $side
        if {[string length $side] == [string length $map]} {
            set unit_side [expr {[string index $side $position] eq "u" ? "top" : "bottom"}]
        }
        set pins [mos $model $w $l $x $y $unit_side]
        dict set pins M [string range $model 0 3]
        lappend units [list $letter $pins $x]
    }
    return $units
}

# Gate line on metal1 over the gate contacts of the units, out to x_from if given
proc gate_line {units half {x_from ""}} {
    set low ""
    set high ""
    foreach unit $units {
        lassign $unit letter pins
        lassign [dict get $pins G] x gate_y
        set width [strip $pins]
        if {$low eq "" || $x - $half < $low} {set low [expr {$x - $half}]}
        if {$high eq "" || $x + $half > $high} {set high [expr {$x + $half}]}
    }
    if {$x_from ne ""} {set low [expr {min($low, $x_from - 0.18)}]; set high [expr {max($high, $x_from + 0.18)}]}
    rect m1 $low [expr {$gate_y - $width}] $high [expr {$gate_y + $width}]
    return $gate_y
}

proc real_units {units} {
    set real {}
    foreach unit $units {
        if {[lindex $unit 0] ne "-"} {lappend real $unit}
    }
    return $real
}

# A row of single devices from x on, their channels aligned on one edge: the bottom edge
# with gate contacts up, or the top edge with gate contacts down. Returns the pins of each
# device with its nets, and the right end of the row.
proc device_row {devices x edge side} {
    global DEVICE_SLOT DEVICE_GAP
    set pins {}
    foreach {name model w l drain gate source} $devices {
        set centre [expr {$x + $l / 2.0 + $DEVICE_GAP}]
        set y [expr {$side eq "top" ? $edge + $w / 2.0 : $edge - $w / 2.0}]
        set device [mos $model $w $l $centre $y $side]
        lappend pins [list $device $drain $gate $source]
        set right [expr {$l < 0.9 ? [lindex [dict get $device G] 0] + 0.2 : $centre + $l / 2.0 + 0.3}]
        set x [expr {max($right + $DEVICE_GAP, $x + $DEVICE_SLOT)}]
    }
    return [list $pins $x]
}

# Single devices: rail nets by metal1, the rest by drops
proc wire_device {entry rail_net rail_y} {
    lassign $entry pins drain gate source
    foreach {pin net} [list D $drain S $source G $gate] {
        if {$net eq $rail_net} {
            to_rail $pins $pin $rail_y
        } else {
            lassign [dict get $pins $pin] x y
            drop $net $x $y
        }
    }
}

# Supply rail on metal1 to metal3 with via arrays, labelled as the port
proc rail {net y1 y2 x1 x2} {
    foreach layer {m1 m2 m3} {rect $layer $x1 $y1 $x2 $y2}
    rect via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c m3
}

# START
load comparator
snap internal
set CELLS [dict create]

# HEIGHTS
# From the bottom: the VSSA rail over the substrate ring, the bias row with its sources on the
# ring, a track for PBIAS, the mirror row with its sources on the ring's top side, the channel,
# then in the nwell the pair over the ring's bottom side, a track each for TAIL and OUT2, and
# the pfet row with its sources on the ring's top side under the VDDA rail.
set PSUB_BOTTOM 2.0
set BIAS_Y [expr {$PSUB_BOTTOM + 2.4}]
set BIAS_GATE_Y [expr {$BIAS_Y + 1.0 + [gate_reach nfet_01v8]}]
dict set TRACK_Y PBIAS/low [expr {$BIAS_GATE_Y + 1.0}]
set MIRROR_GATE_Y [expr {$BIAS_GATE_Y + 2.0}]
set MIRROR_Y [expr {$MIRROR_GATE_Y + 1.0 + [gate_reach nfet_01v8]}]
set ROW_TOP [expr {$MIRROR_Y + 1.0}]
set PSUB_TOP [expr {$ROW_TOP + 1.2}]
set TRACK_TOP [expr {$PSUB_TOP + 1.6 + ([llength $TRACKS] - 1) * $TRACK_PITCH}]
set index 0
foreach net $TRACKS {
    dict set TRACK_Y $net [grid [expr {$TRACK_TOP - $index * $TRACK_PITCH}]]
    incr index
}
set NWELL_BOTTOM [expr {$TRACK_TOP + 1.6}]
set PAIR_Y [expr {$NWELL_BOTTOM + 2.7}]
dict set TRACK_Y TAIL/local [expr {$PAIR_Y + 2.32}]
dict set TRACK_Y OUT2/local [expr {$PAIR_Y + 3.02}]
set TAIL_GATE_Y [expr {$PAIR_Y + 4.02}]
set TAIL_Y [expr {$TAIL_GATE_Y + 0.5 + [gate_reach pfet_01v8]}]
set NWELL_TOP [expr {$TAIL_Y + 2.0}]

# INPUT PAIR
# Common centroid in one row, A and B each centred on the middle. VTH's gates are contacted
# above the row and RAMP's below, so neither gate line crosses the other, and no metal runs over
# a channel. VTH leaves left of the row and RAMP between the first dummy and the first unit.
set PAIR_X0 [expr {$RING_LEFT + 4.0}]
set pair [unit_row pfet_01v8 2 2 $PAIR_MAP $PAIR_X0 $PAIR_PITCH $PAIR_Y $PAIR_GATES]
foreach unit $pair {
    lassign $unit letter pins x
    if {$letter eq "-"} {
        tie $pins
        rect m1 [expr {$x - 0.3}] $NWELL_BOTTOM [expr {$x + 0.3}] [lindex [dict get $pins G] 1]
        continue
    }
    lassign [dict get $PAIR_LEGEND $letter] drain gate source
    lassign [dict get $pins D] xd y
    lassign [dict get $pins S] xs
    drop $drain $xd $y
    drop TAIL/local $xs $y
}
set vth_x [expr {$PAIR_X0 - $PAIR_PITCH / 2.0}]
set ramp_x [expr {$PAIR_X0 + $PAIR_PITCH / 2.0}]
set upper {}
set lower {}
foreach unit [real_units $pair] {
    if {[lindex [dict get [lindex $unit 1] G] 1] > $PAIR_Y} {lappend upper $unit} else {lappend lower $unit}
}
drop VTH $vth_x [gate_line $upper 0.98 $vth_x]
drop RAMP $ramp_x [gate_line $lower 0.98 $ramp_x]
set pair_right [expr {$PAIR_X0 + [string length $PAIR_MAP] * $PAIR_PITCH - $PAIR_PITCH / 2.0}]

# TAIL, LOAD AND BIAS PFETS
# MPBIAS in the middle, the load units in pairs about it. OUT2 and PBIAS leave right of the pair.
set TAIL_X0 [expr {$RING_LEFT + 2.5}]
set tail [unit_row pfet_01v8 1 2 $TAIL_MAP $TAIL_X0 $TAIL_PITCH $TAIL_Y bottom]
set exit_x ""
foreach unit $tail {
    lassign $unit letter pins x
    to_rail $pins S $NWELL_TOP
    if {$letter eq "-"} {
        tie $pins
        continue
    }
    lassign [dict get $TAIL_LEGEND $letter] drain
    lassign [dict get $pins D] xd y
    if {$drain eq "PBIAS"} {
        diode $pins
    } else {
        drop $drain/local $xd $y
    }
    if {$exit_x eq "" && $xd > $pair_right + 1.0} {set exit_x [expr {$xd + $TAIL_PITCH / 2.0}]}
}
gate_line [real_units $tail] 0.98
drop PBIAS $exit_x $TAIL_GATE_Y
drop OUT2 [expr {$exit_x + 0.75}] [dict get $TRACK_Y OUT2/local] m3
reach OUT2/local [expr {$exit_x + 0.75}]
set NWELL_RIGHT [expr {$TAIL_X0 + [string length $TAIL_MAP] * $TAIL_PITCH + 0.5}]

# NFET MIRROR
set MIRROR_X0 [expr {$RING_LEFT + 4.5}]
set mirror [unit_row nfet_01v8 2 5 $MIRROR_MAP $MIRROR_X0 $MIRROR_PITCH $MIRROR_Y bottom]
foreach unit $mirror {
    lassign $unit letter pins x
    to_rail $pins S $PSUB_TOP
    if {$letter eq "-"} {
        tie $pins
        continue
    }
    lassign [dict get $MIRROR_LEGEND $letter] drain
    lassign [dict get $pins D] xd y
    if {$letter eq "A"} {diode $pins}
    drop $drain $xd $y
}
gate_line [real_units $mirror] 2.48
set mirror_right [expr {$MIRROR_X0 + ([string length $MIRROR_MAP] - 0.5) * $MIRROR_PITCH}]

# SECOND STAGE
# The clamp's source meets MNGAIN's drain on metal1, so OUT2 leaves by one drop. The first
# inverter's pfet sits in the nwell right of the pair, more than 7 um from its last dummy.
lassign $STAGE clamp_name model w l
set clamp_x [expr {$mirror_right + 1.0}]
set clamp [mos $model $w $l $clamp_x [expr {$ROW_TOP - $w / 2.0}] bottom]
lassign [lrange $STAGE 7 end] gain_name model gain_w gain_l
set gain_x [expr {$clamp_x + 2.4}]
set gain [mos $model $gain_w $gain_l $gain_x [expr {$ROW_TOP - $gain_w / 2.0}] bottom]
lassign [dict get $clamp D] x y
drop OUT1 $x $y
lassign [dict get $clamp G] x gate_y
drop OUT1 $x $gate_y
lassign [dict get $clamp S] x
rect m1 $x [expr {$y - 0.115}] [lindex [dict get $gain D] 0] [expr {$y + 0.115}]
lassign [dict get $gain D] x y
drop OUT2 $x $y
lassign [dict get $gain G] x gate_y
drop OUT1 $x $gate_y
to_rail $gain S $PSUB_TOP
lassign [device_row $OUT2_NFETS [expr {$x + 0.5}] $ROW_TOP bottom] nfet_pins stage_right
foreach entry $nfet_pins {wire_device $entry VSSA $PSUB_TOP}
lassign [device_row $OUT2_PFETS [expr {$exit_x + 2.6}] [expr {$NWELL_BOTTOM + 1.2}] top] pfet_pins pfet_right
foreach entry $pfet_pins {wire_device $entry VDDA $NWELL_BOTTOM}
set stage_right [expr {max($stage_right, $pfet_right)}]

# BIAS NFETS
# IBIAS and PBIAS rise to the channel right of the second stage
set BIAS_X0 [expr {$RING_LEFT + 5.5}]
set bias [unit_row nfet_01v8 2 8 $BIAS_MAP $BIAS_X0 $BIAS_PITCH $BIAS_Y top]
foreach unit $bias {
    lassign $unit letter pins x
    to_rail $pins S $PSUB_BOTTOM
    if {$letter eq "-"} {
        tie $pins
        continue
    }
    lassign [dict get $BIAS_LEGEND $letter] drain
    lassign [dict get $pins D] xd y
    if {$drain eq "IBIAS"} {
        diode $pins
    } else {
        drop PBIAS/low $xd $y
    }
}
set ibias_x [expr {$stage_right + 0.6}]
set pbias_x [expr {$ibias_x + 1.0}]
drop IBIAS $ibias_x [gate_line [real_units $bias] 3.98 $ibias_x]
drop PBIAS $pbias_x [dict get $TRACK_Y PBIAS/low] m3
reach PBIAS/low $pbias_x

# RINGS OF THE MATCHED DEVICES
ring psub $RING_LEFT $PSUB_BOTTOM $NWELL_RIGHT $PSUB_TOP
ring nwell $RING_LEFT $NWELL_BOTTOM $NWELL_RIGHT $NWELL_TOP

# SWITCH RING
# The output inverter and the bias power-down switches, in rings of their own right of the
# matched devices
set SWITCH_LEFT [expr {$NWELL_RIGHT + 3.0}]
lassign [device_row $SWITCH_PFETS [expr {$SWITCH_LEFT + 0.6}] [expr {$NWELL_BOTTOM + 1.2}] top] pfet_pins pfet_right
lassign [device_row $SWITCH_NFETS [expr {$SWITCH_LEFT + 0.6}] [expr {$PSUB_TOP - 1.2}] bottom] nfet_pins nfet_right
foreach entry $pfet_pins {wire_device $entry VDDA $NWELL_BOTTOM}
foreach entry $nfet_pins {wire_device $entry VSSA $PSUB_TOP}
set SWITCH_RIGHT [expr {max($pfet_right, $nfet_right) + 0.6}]
ring psub $SWITCH_LEFT $PSUB_BOTTOM $SWITCH_RIGHT $PSUB_TOP
ring nwell $SWITCH_LEFT $NWELL_BOTTOM $SWITCH_RIGHT $NWELL_TOP

# TRACKS
set CELL_RIGHT [expr {$SWITCH_RIGHT + 1.5}]
dict for {track span} $SPAN {
    lassign $span low high
    set low [expr {$low - 0.25}]
    set high [expr {$high + 0.25}]
    if {$track in $LEFT_PORTS} {set low 0}
    if {$track in $RIGHT_PORTS} {set high $CELL_RIGHT}
    set y [dict get $TRACK_Y $track]
    rect m3 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
}

# PORTS
# VDDA and VSSA are rails along the top and the bottom edge, the other ports end their tracks at
# the left or the right edge.
set index 1
foreach net {VDDA VSSA EN ENB IBIAS VTH RAMP CMP} {
    if {$net eq "VDDA"} {
        rail VDDA [expr {$NWELL_TOP - 0.4}] [expr {$NWELL_TOP + $RAIL_WIDTH - 0.4}] 0 $CELL_RIGHT
    } elseif {$net eq "VSSA"} {
        rail VSSA [expr {$PSUB_BOTTOM - $RAIL_WIDTH + 0.4}] [expr {$PSUB_BOTTOM + 0.4}] 0 $CELL_RIGHT
    } else {
        set x [expr {$net in $LEFT_PORTS ? 0.15 : $CELL_RIGHT - 0.15}]
        set y [dict get $TRACK_Y $net]
        box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
        label $net c m3
    }
    port make $index
    incr index
}

# OUTPUT
select top cell
lassign [box values] left bottom right top
puts [format "comparator: %.2f x %.2f um" [expr {($right - $left) / 200.0}] [expr {($top - $bottom) / 200.0}]]
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
