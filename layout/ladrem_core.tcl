# UNIT SIZES AND COUNTS
# Sizes follow the leaf schematics. The maps are read top row first, one letter per unit.

set PAIR_W 5                                       ;# per finger, two fingers a unit
set PAIR_L 5
# The two MN1 units in the middle row, the sixteen MN2 units above and below, so both sides
# share one centroid
set PAIR_MAP {
    "BB"
    "BB"
    "BB"
    "BB"
    "AA"
    "BB"
    "BB"
    "BB"
    "BB"
}
set PAIR_LEGEND {
    A {NG NG VSSA}
    B {ND2 NG NR}
}

set MIRROR_W 0.5
set MIRROR_L 20
# A MP1 (NX1), B MP2 (NX2), V MV (I_V), R and r MR (I_REF, r the CTAT units), K MK
# (comparator bias, all PTAT), D the CTAT diode, C MP3, E MB, P and Q the composite VPC
# diode, - a dummy. Each letter is one unit of two devices in series, drawn side by side.
# Every group but the single units has its centroid on the middle unit, the three-unit
# group through it (R), K on a triangle around it with two more units in opposite corners.
# R and V take the middle rows and A and B the rows next to them.
set MIRROR_MAP {
    "KQ-"
    "DrD"
    "ABA"
    "BKB"
    "ABA"
    "PVC"
    "VVV"
    "RRR"
    "VVV"
    "KVK"
    "ABA"
    "BEB"
    "ABA"
    "DrD"
    "--K"
}
set MIRROR_LEGEND {
    A {NX1 VPG VDDA}
    B {NX2 VPG VDDA}
    C {NX3 VPG VDDA}
    V {NXV VPG VDDA}
    R {NXR VPG VDDA}
    r {NXR VCG VDDA}
    K {NXK VPG VDDA}
    E {IB VPG VDDA}
    D {VCG VCG VDDA}
    P {VPC VPC PB}
    Q {PB VPC VDDA}
}

set RES_DEVICE res_high_po_0p69
set RES_L 100
# a and b the two strings of R_B1, U and L the halves of R_PTAT above and below VHALF, X R_B2,
# - a dummy. Each string and each half of R_PTAT has its centroid on the middle unit.
set RES_MAP "--XUXbXXLXaXUXXbXLXXLXaXUXXbXLXXUXaXXLXbXUXXaXLXXXUXaXXUXbXLXXaXLXXUXbXXUXaXLXXLXbXXUXaXUXXbXLX--"

# Single devices: name, model, W, L, drain, gate, source. The switches sit in rows of their
# own, each in its own guard ring, so that their edges reach the substrate away from the
# pair and the mirror.
set NFETS {
    MS2   nfet_01v8 1    0.5  STARTB VSSA   VSSA
    MNC2  nfet_01v8 12   0.5  VPG    VNC    ND2
    MN4   nfet_01v8 6.25 6    VPC    NG     VSSA
    M2    nfet_01v8 10   1    VCG    IB     VX
    M1    nfet_01v8 10   2    IB     VG1    VSSA
}
# Drawn from right to left, so that MND3 and MND2 end next to MS2 and MNC2
set SWITCH_NFETS {
    MND3  nfet_01v8 0.42 1    STARTB ENB    VSSA
    MND1  nfet_01v8 0.42 1    NG     ENB    VSSA
    MND2  nfet_01v8 0.42 1    VNC    ENB    VSSA
    MSW   nfet_01v8 4    0.5  RBOT   EN     VSSA
    MRSTB nfet_01v8 0.42 0.15 RSTB   RST    VSSA
    MRST  nfet_01v8 0.42 1    RAMP   RST    VSSA
    MDUMP nfet_01v8 0.42 1    IREF   RST    VSSA
    MSTR  nfet_01v8 0.42 1    IREF   RSTB   RAMP
    MND   nfet_01v8 0.42 1    IB     ENB    VSSA
}
# MNB_0 and MNB_1, one above the other, are drawn apart with their own gate tabs
set MNB_W 0.5
set MNB_L 20
# The pfet row under the mirror is in groups, each in a gap between the mirror's trunks. The
# start-up devices sit together over MND3, MS2 and CS, which keeps STARTB, NSE and NKE short.
set SWITCH_PFETS {
    MRP   pfet_01v8     0.42 1    RSTB   RST    VDDA
    MPD2  pfet_01v8     0.42 1    VPC    EN     VDDA
    MPD   pfet_01v8     0.42 1    VCG    EN     VDDA
    MPD1  pfet_01v8     0.42 1    VPG    EN     VDDA
}
set START_SWITCHES {
    MS3   pfet_01v8     0.42 0.5  NSE    ENB    VDDA
    MK1   pfet_01v8     0.42 0.5  NKE    ENB    VDDA
}
set STARTERS {
    MK2   pfet_01v8     0.42 1    IB     STARTB NKE
    MS4   pfet_01v8     0.42 1    NG     STARTB NSE
    MS5   pfet_01v8     0.42 1    VNC    STARTB NSE
}
set CASCODES {
    MKC   pfet_01v8_lvt 4    1    IBCMP  VPC    NXK
    MVC   pfet_01v8_lvt 4    1    VPTAT  VPC    NXV
    MRC   pfet_01v8_lvt 4    1    IREF   VPC    NXR
    MPC2  pfet_01v8_lvt 4    1    VPG    VPC    NX2
    MPC1  pfet_01v8_lvt 4    1    NG     VPC    NX1
    MPC3  pfet_01v8_lvt 4    1    VNC    VPC    NX3
}
set PULLUP {
    MS1   pfet_01v8_lvt 0.42 20   STARTB VPG    VDDA
}
# MIM capacitors: name, W, L, top plate
set MIMS {
    CS 7  7  STARTB
    CC 15 15 IB
}

# Channel tracks from the top. The mirror's nets sit highest, so that of the drops from below
# only those of the gate lines can meet its trunks, and the resistors' and pair's nets
# lowest, below every net of the pfet row above them. VPG has no other gate line beside it, and
# short tracks (NX3, PB) on either side. STARTB runs between two VSSA shields: any coupling to a
# net that moves during start-up, VDDA included, ends the start-up kick early, while
# capacitance to VSSA prolongs it. RST and
# RSTB run between ENB and STARTB, which stay still during a conversion, because their edges at
# the start of the ramp put charge on IREF and RAMP. RAMP runs between the VSSA track and a VSSA shield,
# away from the gate lines. VSSA.kelvin is the pair's and R_B1's own return, joined to VSSA only at the
# port. A track named NET.suffix is a second track of NET.
set TRACKS {
    NX1 NX2 NXV NXR NXK NX3 VPG PB VPC IB VCG NSE NKE IBCMP IREF ENB RSTB RST VSSA.over STARTB VSSA.under EN VG1
    VHALF VNC RBOT ND2 VPTAT VX NG NR VSSA.shield RAMP VSSA VSSA.kelvin
}
set PORTS {VDDA VSSA EN ENB RST RAMP VPTAT VHALF IBCMP VX VG1}

# FLOORPLAN
set RING_LEFT 2.0
set RING_BOTTOM 2.0
set RES_PITCH 0.9
set RES_X0 4.5
set PAIR_PITCH_X [expr {2 * $PAIR_L + 3.0}]       ;# room for a tap strip between columns
set PAIR_PITCH_Y [expr {$PAIR_W + 1.4}]
set MIRROR_PITCH_X [expr {$MIRROR_L + 1.6}]
set MIRROR_PITCH_Y [expr {$MIRROR_W + 1.2}]
set TRACK_PITCH 0.7
set DEVICE_SLOT 2.6
set DEVICE_GAP 0.6

# HELPERS
source [file join [file dirname [info script]] common.tcl]

# A row of single devices from x on, their channels aligned on one edge: the bottom edge
# with gate contacts up, or the top edge with gate contacts down. A device that would reach
# into one of the blocked spans, left free for trunks, moves on past it. Returns the pins of
# each device with its nets, and the right end of the row.
proc device_row {devices x edge side {blocked {}} {draw 1}} {
    global DEVICE_SLOT DEVICE_GAP
    set pins {}
    foreach {name model w l drain gate source} $devices {
        set width [expr {max($l + 2 * $DEVICE_GAP + ($l < 0.9 ? 1.1 : 0.3), $DEVICE_SLOT)}]
        foreach span $blocked {
            lassign $span low high
            if {$x < $high && $x + $width > $low} {set x $high}
        }
        set centre [expr {$x + $l / 2.0 + $DEVICE_GAP}]
        set y [expr {$side eq "top" ? $edge + $w / 2.0 : $edge - $w / 2.0}]
        if {$draw} {
            set device [mos $model $w $l $centre $y $side]
        } else {
            set reach [expr {$l / 2.0 + 0.145}]
            set gate_y [expr {$y + ($side eq "top" ? 1 : -1) * ($w / 2.0 + [gate_reach $model])}]
            set gate_x [expr {$l < 0.9 ? $centre + $reach + 0.65 : $centre}]
            set device [dict create D [list [expr {$centre - $reach}] $y] S [list [expr {$centre + $reach}] $y] \
                G [list $gate_x $gate_y]]
        }
        lappend pins [list $device $drain $gate $source]
        set right [expr {$l < 0.9 ? [lindex [dict get $device G] 0] + 0.2 : $centre + $l / 2.0 + 0.3}]
        set x [expr {max($right + $DEVICE_GAP, $x + $DEVICE_SLOT)}]
    }
    return [list $pins $x]
}

# A row placed at the first x from start on, in steps of 0.2 um (to the left for a negative
# step), where none of its drops meets a drop already drawn and it ends before the limit. Nets
# in rails take no drop.
proc clear_row {devices x edge side blocked rails {limit 1e9} {step_size 0.2}} {
    for {set step 0} {$step < 40} {incr step} {
        set start [expr {$x + $step_size * $step}]
        lassign [device_row $devices $start $edge $side $blocked 0] trial right
        set clear [expr {$right <= $limit}]
        foreach entry $trial {
            lassign $entry pins drain gate source
            foreach {pin net} [list D $drain S $source G $gate] {
                lassign [dict get $pins $pin] px py
                if {$net ni $rails && ![drop_clear $net $px $py]} {set clear 0}
            }
        }
        if {$clear} {return [device_row $devices $start $edge $side $blocked]}
    }
    error "no place for the row from $x on"
}

# CHANNEL
# Every net between the blocks runs on one metal3 track. A pin reaches its track by a drop:
# a metal2 line (metal4 from the MIMs) from the pin to the track, with a via at each end. Drops of different nets must not share a stretch of metal2.
set DROPS {}
set SPAN [dict create]

proc track_net {track} {
    return [lindex [split $track .] 0]
}

# Two drops closer than the metal2 pitch of 0.6 um must not overlap
proc drop_clear {track x y} {
    global DROPS
    set net [track_net $track]
    set target [track_y $track]
    set low [expr {min($y, $target)}]
    set high [expr {max($y, $target)}]
    foreach other $DROPS {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < 0.595 && $other_low < $high + 0.3 && $low < $other_high + 0.3} {
            return 0
        }
    }
    return 1
}

proc drop {track x y {from m1}} {
    global DROPS
    set net [track_net $track]
    set target [track_y $track]
    set low [expr {min($y, $target)}]
    set high [expr {max($y, $target)}]
    if {![drop_clear $track $x $y]} {error "drop of $net at $x, $y meets another drop"}
    lappend DROPS [list $net $x $low $high]
    if {$from eq "m1"} {via 1 $x $y}
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    via 2 $x $target
    track_pad $x $target
    reach $track $x
}

# The via pads stand out of the track, so two close pads on one track are bridged, to leave
# no notch under 0.3 um between them
set PADS [dict create]
proc track_pad {x y} {
    global PADS
    dict lappend PADS $y $x
}

proc bridge_pads {} {
    global PADS
    dict for {y list} $PADS {
        set list [lsort -real $list]
        foreach x1 [lrange $list 0 end-1] x2 [lrange $list 1 end] {
            if {$x2 - $x1 < 1.0} {rect m3 [expr {$x1 - 0.2}] [expr {$y - 0.17}] [expr {$x2 + 0.2}] [expr {$y + 0.17}]}
        }
    }
}

# A drop on metal4 from a MIM plate
proc drop_high {net x y} {
    set target [track_y $net]
    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $target
    via 3 $x $target
    track_pad $x $target
    reach $net $x
}

proc tracks {left_end} {
    global SPAN PORTS
    dict for {track span} $SPAN {
        lassign $span low high
        if {[track_net $track] in $PORTS} {set low $left_end}
        set y [track_y $track]
        rect m3 [expr {$low - 0.25}] [expr {$y - 0.15}] [expr {$high + 0.25}] [expr {$y + 0.15}]
    }
}

# A tap strip of the kind's diffusion from the far end of an array to the ring, drawn as
# the kit's subconn_draw draws a tap. Its contacts stop short of the ring's own.
proc tap_strip {kind x far ring_y} {
    set toward [expr {$ring_y > $far ? 1 : -1}]
    rect ${kind}sc [expr {$x - 0.085}] $far [expr {$x + 0.085}] [expr {$ring_y - 0.5 * $toward}]
    rect li [expr {$x - 0.085}] [expr {$far - 0.08 * $toward}] [expr {$x + 0.085}] $ring_y
    rect ${kind}sd [expr {$x - 0.205}] [expr {$far - 0.2 * $toward}] [expr {$x + 0.205}] $ring_y
}

# UNIT DEVICES
# Each returns the pins of one device as {net x y}, x on the net's trunk. An empty source
# is the middle node of a unit of two halves, carried on metal1 to the next device's drain.

# Pair unit of two fingers: the drain in the middle, the sources outside joined under the
# unit, and the two gate contacts bridged over the drain
proc pair_device {x y drain gate source trunks} {
    global PAIR_W PAIR_L
    set gate_y [mos_place nfet_01v8 $PAIR_W $PAIR_L $x $y top 2]
    set outer [expr {$PAIR_L + 0.29}]
    set bottom [expr {$y - $PAIR_W / 2.0}]
    set bar_y [expr {$bottom - 0.325}]
    rect m1 [expr {$x - 0.2}] [expr {$gate_y - 0.115}] [expr {$x + 0.2}] [expr {$gate_y + 0.115}]
    foreach side {-1 1} {
        set contact [expr {$x + $side * $outer}]
        rect m1 [expr {$contact - 0.115}] [expr {$bar_y - 0.125}] [expr {$contact + 0.115}] $bottom
    }
    rect m1 [expr {$x - $outer - 0.115}] [expr {$bar_y - 0.125}] [expr {$x + $outer + 0.115}] [expr {$bar_y + 0.125}]
    set xd [expr {$x + [dict get $trunks $drain]}]
    rect m1 $x [expr {$y - 0.115}] $xd [expr {$y + 0.115}]
    return [list [list $drain $xd $y] [list $gate [expr {$x + [dict get $trunks $gate]}] $gate_y] \
        [list $source [expr {$x + [dict get $trunks $source]}] $bar_y]]
}

# Mirror half: drain stub from the left contact, source stub from the right one. Both stubs
# turn down at the contact and run under the channel's edge, so that no metal1 lies over a
# mirror gate whatever the net's trunk offset.
proc mirror_stub {contact trunk y} {
    set stub_y [expr {$y - 0.665}]
    rect m1 [expr {$contact - 0.115}] [expr {$stub_y - 0.115}] [expr {$contact + 0.115}] $y
    rect m1 [expr {min($contact, $trunk) - 0.115}] [expr {$stub_y - 0.115}] \
        [expr {max($contact, $trunk) + 0.115}] [expr {$stub_y + 0.115}]
    return $stub_y
}

proc mirror_device {x y drain gate source trunks} {
    global MIRROR_W MIRROR_L MIRROR_PITCH_X
    mos_place pfet_01v8_lvt $MIRROR_W $MIRROR_L $x $y none
    # The gate contact is a short tab right under the gate net's own trunk rather than the
    # generator's strip along the whole gate. No other trunk crosses it, and its poly over the
    # nwell is small, which keeps VPG's capacitance down. Every tab has the same size.
    set top [expr {$y + $MIRROR_W / 2.0}]
    set gate_y [expr {$top + 0.32}]
    set xg [expr {$x + [dict get $trunks $gate]}]
    rect poly [expr {$xg - 0.35}] $top [expr {$xg + 0.35}] [expr {$top + 0.485}]
    rect polycont [expr {$xg - 0.3}] [expr {$top + 0.235}] [expr {$xg + 0.3}] [expr {$top + 0.405}]
    rect viali [expr {$xg - 0.3}] [expr {$top + 0.235}] [expr {$xg + 0.3}] [expr {$top + 0.405}]
    rect li [expr {$xg - 0.38}] [expr {$top + 0.235}] [expr {$xg + 0.38}] [expr {$top + 0.405}]
    rect m1 [expr {$xg - 0.36}] [expr {$top + 0.205}] [expr {$xg + 0.36}] [expr {$top + 0.435}]
    set edge [expr {$MIRROR_L / 2.0 + 0.145}]
    set pins [list [list $gate $xg $gate_y]]
    if {$drain ne ""} {
        set xd [expr {$x + [dict get $trunks $drain]}]
        lappend pins [list $drain $xd [mirror_stub [expr {$x - $edge}] $xd $y]]
    }
    if {$source eq ""} {
        rect m1 [expr {$x + $edge}] [expr {$y - 0.115}] [expr {$x + $MIRROR_PITCH_X - $edge}] [expr {$y + 0.115}]
    } else {
        set xs [expr {$x + [dict get $trunks $source]}]
        lappend pins [list $source $xs [mirror_stub [expr {$x + $edge}] $xs $y]]
    }
    return $pins
}

# Every column of the mirror gets a metal2 line at each trunk offset over the whole array:
# a used trunk is drawn to the full height, an unused offset as a floating line. Every unit
# then sits under the same metal2, and the thresholds of the groups shift alike.
proc even_trunks {reach trunks columns x0 pitch_x bottom top} {
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {$x0 + ($column + 1) * $pitch_x}]
        dict for {net offset} $trunks {
            set key [list $net [grid [expr {$x + $offset}]]]
            if {[dict exists $reach $key]} {
                lassign [dict get $reach $key] low high
                dict set reach $key [list [expr {min($low, $bottom)}] [expr {max($high, $top)}]]
            } else {
                rect m2 [expr {$x + $offset - 0.13}] $bottom [expr {$x + $offset + 0.13}] $top
            }
        }
    }
    return $reach
}

# UNIT ARRAY
# Units of a map with a ring of dummy devices. A unit of two halves takes two columns, the
# first half's source joined to the second half's drain. Each pin goes up a via to a
# vertical metal2 trunk over its column, one trunk a net, and the trunks drop into the channel.
proc unit_array {draw map legend halves x0 y0 pitch_x pitch_y trunks dummy_net ring_y} {
    set rows [llength $map]
    set columns [expr {$halves * [string length [lindex $map 0]]}]
    # Tap strips between the columns, out to the ring, for the latch-up distance
    set far [expr {$ring_y > $y0 ? $y0 - $pitch_y / 2.0 + 0.6 : $y0 + ($rows + 1.5) * $pitch_y - 0.6}]
    for {set column -1} {$column <= $columns + 1} {incr column} {
        set x [expr {$x0 + ($column + 0.5) * $pitch_x}]
        tap_strip [expr {$dummy_net eq "VDDA" ? "n" : "p"}] $x $far $ring_y
    }
    set reach [dict create]
    set vias [dict create]
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column <= $columns} {incr column} {
            set nets [list $dummy_net $dummy_net $dummy_net]
            if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
                set letter [string index [lindex $map [expr {$rows - 1 - $row}]] [expr {$column / $halves}]]
                if {$letter ne "-"} {
                    lassign [dict get $legend $letter] drain gate source
                    set half [expr {$column % $halves}]
                    set nets [list [expr {$half == 0 ? $drain : ""}] $gate [expr {$half == $halves - 1 ? $source : ""}]]
                }
            }
            set x [expr {$x0 + ($column + 1) * $pitch_x}]
            set y [expr {$y0 + ($row + 1) * $pitch_y}]
            foreach pin [$draw $x $y {*}$nets $trunks] {
                lassign $pin net px py
                if {![dict exists $vias "$px $py"]} {
                    via 1 $px $py
                    dict set vias "$px $py" 1
                }
                set key [list $net [grid $px]]
                if {[dict exists $reach $key]} {
                    lassign [dict get $reach $key] low high
                    dict set reach $key [list [expr {min($low, $py)}] [expr {max($high, $py)}]]
                } else {
                    dict set reach $key [list $py $py]
                }
            }
        }
    }
    return $reach
}

# Trunks of an array drop into the channel from their near end. A net may be sent to another
# track, or to the ring at an edge of the array instead (VDDA to the top of the nwell ring).
proc drop_trunks {reach {tracks {}} {ring_net ""} {ring_y 0}} {
    global TRACK_TOP
    dict for {key span} $reach {
        lassign $key net x
        lassign $span low high
        if {$net eq $ring_net} {
            rect m2 [expr {$x - 0.13}] [expr {min($low, $ring_y)}] [expr {$x + 0.13}] [expr {max($high, $ring_y)}]
            via 1 $x $ring_y
            continue
        }
        rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
        set track [expr {[dict exists $tracks $net] ? [dict get $tracks $net] : $net}]
        drop $track $x [expr {$low > $TRACK_TOP ? $low : $high}] m2
    }
}

# A long nfet with a short gate tab on one side, as the mirror's
proc tabbed_nfet {w l x y side} {
    mos_place nfet_01v8 $w $l $x $y none
    set sign [expr {$side eq "top" ? 1 : -1}]
    set edge [expr {$y + $sign * $w / 2.0}]
    rect poly [expr {$x + 0.55}] $edge [expr {$x + 3.65}] [expr {$edge + $sign * 0.485}]
    foreach layer {polycont viali} {
        rect $layer [expr {$x + 0.6}] [expr {$edge + $sign * 0.235}] [expr {$x + 3.6}] [expr {$edge + $sign * 0.405}]
    }
    rect li [expr {$x + 0.52}] [expr {$edge + $sign * 0.235}] [expr {$x + 3.68}] [expr {$edge + $sign * 0.405}]
    rect m1 [expr {$x + 0.54}] [expr {$edge + $sign * 0.205}] [expr {$x + 3.66}] [expr {$edge + $sign * 0.435}]
    set reach [expr {$l / 2.0 + 0.145}]
    return [dict create D [list [expr {$x - $reach}] $y] S [list [expr {$x + $reach}] $y] \
        G [list [expr {$x + 2.1}] [expr {$edge + $sign * 0.32}]]]
}

# Single devices: rail nets by metal1, the rest by drops
proc wire_device {entry rail_net rail_y} {
    lassign $entry pins drain gate source
    foreach {pin net} [list D $drain S $source G $gate] {
        if {![dict exists $pins $pin]} continue
        lassign [dict get $pins $pin] x y
        if {$net eq $rail_net} {
            rect m1 [expr {$x - 0.115}] $rail_y [expr {$x + 0.115}] $y
        } else {
            drop $net $x $y
        }
    }
}

proc reversed {devices} {
    set result {}
    for {set index [expr {[llength $devices] - 7}]} {$index >= 0} {incr index -7} {
        lappend result {*}[lrange $devices $index [expr {$index + 6}]]
    }
    return $result
}

proc tallest {devices} {
    set height 0
    foreach {name model w l drain gate source} $devices {set height [expr {max($height, $w)}]}
    return $height
}

# START
load ladrem_core
snap internal
set CELLS [dict create]

# HEIGHTS
# The resistor units set the height of the substrate ring, the channel sits on top of it and
# the nwell, with the pfet row under the mirror array, on top of the channel. The generator
# draws a unit 0.16 um short of its length, plus a 2.13 um contact head at each end. Each
# string has a link track at each end, and the two string ends that fall at the bottom have a
# lead track each below the links.
set link_index {a 0 b 1 U 2 L 3 X 4}
set links [dict size $link_index]
set leads 2
set res_half [expr {($RES_L - 0.16) / 2.0 + 2.13}]
set RES_Y [expr {$RING_BOTTOM + $res_half + 1.8 + ($links + $leads) * 0.8}]
set pad_top [expr {$RES_Y + $res_half}]
set pad_bottom [expr {$RES_Y - $res_half}]
set end_y [expr {$pad_top + 0.8 + $links * 0.8}]
set RING_TOP [expr {$end_y + 1.4}]
set CHANNEL_BOTTOM [expr {$RING_TOP + 1.6}]
set TRACK_TOP [expr {$CHANNEL_BOTTOM + ([llength $TRACKS] - 1) * $TRACK_PITCH}]
set NWELL_BOTTOM [expr {$TRACK_TOP + 1.6}]
set mirror_rows [llength $MIRROR_MAP]
set mirror_y0 [expr {$NWELL_BOTTOM + 7.2}]
set NWELL_TOP [expr {$mirror_y0 + ($mirror_rows + 1) * $MIRROR_PITCH_Y + $MIRROR_W / 2.0 + 0.5 + 1.2}]

# WIDTH
# The mirror array with its dummy columns sets the width of both rings
set mirror_columns [expr {2 * [string length [lindex $MIRROR_MAP 0]]}]
set mirror_x0 [expr {$RING_LEFT + 1.0 + $MIRROR_PITCH_X / 2.0}]
set NWELL_RIGHT [expr {$mirror_x0 + ($mirror_columns + 1.5) * $MIRROR_PITCH_X + 1.0}]
set RING_RIGHT $NWELL_RIGHT

# RESISTOR ARRAY
# R_B1, R_PTAT and R_B2 interleaved in one row with dummies at both ends. Each string runs
# through its units in order of position, alternating ends, so its links at the top and at
# the bottom never overlap and each string needs one track a side.
set strings [dict create a {} b {} U {} L {} X {} - {}]
for {set position 0} {$position < [string length $RES_MAP]} {incr position} {
    set x [expr {$RES_X0 + $position * $RES_PITCH}]
    place $RES_DEVICE $x $RES_Y [list l $RES_L nx 1 guard 0]
    dict lappend strings [string index $RES_MAP $position] $x
}
set res_right [expr {$RES_X0 + ([string length $RES_MAP] - 1) * $RES_PITCH}]

proc link_y {side name} {
    global pad_top pad_bottom link_index
    set index [dict get $link_index $name]
    if {$side eq "top"} {return [expr {$pad_top + 0.8 + $index * 0.8}]}
    return [expr {$pad_bottom - 0.8 - $index * 0.8}]
}

proc opposite {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

proc res_link {name side x1 x2} {
    global pad_top pad_bottom
    set y [link_y $side $name]
    foreach x [list $x1 $x2] {
        rect m1 [expr {$x - 0.18}] [expr {$side eq "top" ? $pad_top : $pad_bottom}] [expr {$x + 0.18}] $y
        via 1 $x $y
    }
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# A string end goes to the ring for VSSA, or into the channel: up past the link tracks from
# the top, and from the bottom along a lead track below the links and up a corridor right of
# the array, so that no metal crosses a resistor body
set LEADS 0
proc res_end {x side net} {
    global pad_top pad_bottom end_y RING_TOP RING_BOTTOM
    set pad [expr {$side eq "top" ? $pad_top : $pad_bottom}]
    if {$net eq "VSSA"} {
        rect m1 [expr {$x - 0.18}] $pad [expr {$x + 0.18}] [expr {$side eq "top" ? $RING_TOP : $RING_BOTTOM}]
    } elseif {$side eq "top"} {
        rect m1 [expr {$x - 0.18}] $pad [expr {$x + 0.18}] $end_y
        drop $net $x $end_y
    } else {
        res_lead $net $x
    }
}

proc res_lead {net x} {
    global LEADS leads links pad_bottom res_right
    if {$LEADS >= $leads} {error "no lead track left for $net"}
    set y [expr {$pad_bottom - 0.8 - ($links + $LEADS) * 0.8}]
    set corridor [expr {$res_right + 0.8 + $LEADS * 0.6}]
    rect m1 [expr {$x - 0.18}] $pad_bottom [expr {$x + 0.18}] $y
    via 1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$corridor + 0.13}] [expr {$y + 0.15}]
    drop $net $corridor $y m2
    incr LEADS
}

proc res_string {name units side first last} {
    if {$first ne ""} {res_end [lindex $units 0] $side $first}
    foreach x1 [lrange $units 0 end-1] x2 [lrange $units 1 end] {
        set side [opposite $side]
        res_link $name $side $x1 $x2
    }
    if {$last ne ""} {res_end [lindex $units end] [opposite $side] $last}
}

# The lower half of R_PTAT runs from right to left, so VHALF links the two rightmost units
# of R_PTAT, on the side where the upper half ends.
set upper [dict get $strings U]
set lower [lreverse [dict get $strings L]]
set tap_side [expr {[llength $upper] % 2 ? "bottom" : "top"}]
res_string a [dict get $strings a] top NR VSSA.kelvin
res_string b [dict get $strings b] top NR VSSA.kelvin
res_string U $upper top VPTAT ""
res_string L $lower $tap_side "" VSSA
res_string X [dict get $strings X] top VX RBOT
foreach x [dict get $strings -] {
    res_end $x top VSSA
    res_end $x bottom VSSA
}
res_link L $tap_side [lindex $upper end] [lindex $lower 0]
if {$tap_side eq "top"} {
    res_end [lindex $upper end] top VHALF
} else {
    res_lead VHALF [lindex $upper end]
}

# PTAT PAIR
# Right of the resistors, as high as the nfet row above it allows, which keeps the gate line
# short. Its tap strips run down to the ring. The pair's sources return on VSSA.kelvin, the
# dummy columns to the ring.
# NG and ND2 on opposite sides of the unit: their coupling slows the start-up more than any
# other of NG's. The drain stubs of MN1 and MN2 are the same length.
set PAIR_TRUNKS {NR -1.5 ND2 -0.9 NG 0.9 VSSA 1.5}
set pair_rows [llength $PAIR_MAP]
set pair_columns [string length [lindex $PAIR_MAP 0]]
set pair_x0 [expr {$res_right + 3.0 + $PAIR_PITCH_X / 2.0}]
set pair_y0 [expr {$RING_TOP - 17.7 - ($pair_rows + 1) * $PAIR_PITCH_Y}]
set pair_reach [unit_array pair_device $PAIR_MAP $PAIR_LEGEND 1 $pair_x0 $pair_y0 \
    $PAIR_PITCH_X $PAIR_PITCH_Y $PAIR_TRUNKS VSSA $RING_BOTTOM]
set pair_blocked {}
set dummy_reach [dict create]
dict for {key span} $pair_reach {
    lassign $key net x
    set column [expr {round(($x - $pair_x0) / $PAIR_PITCH_X) - 1}]
    if {$column < 0 || $column >= $pair_columns} {
        dict set dummy_reach $key $span
        dict unset pair_reach $key
    }
}
for {set column 0} {$column < $pair_columns} {incr column} {
    set x [expr {$pair_x0 + ($column + 1) * $PAIR_PITCH_X}]
    lappend pair_blocked [list [expr {$x - 2.1}] [expr {$x + 2.1}]]
}
drop_trunks $pair_reach {VSSA VSSA.kelvin}
drop_trunks $dummy_reach {} VSSA $RING_BOTTOM

# SUBSTRATE RING
ring psub $RING_LEFT $RING_BOTTOM $RING_RIGHT $RING_TOP

# SWITCH NFETS
# Top-aligned under their own guard ring, which sits inside the substrate ring and reaches
# VSSA by its own drop. Gates down, sources up to the guard ring.
set switch_top [expr {$RING_TOP - 1.4}]
set switch_left [expr {$res_right + 2.5}]
lassign [device_row [reversed $SWITCH_NFETS] [expr {$switch_left + 0.3}] [expr {$switch_top - 1.1}] bottom \
    $pair_blocked] switch_pins switch_right
set switch_right [expr {$switch_right - 0.1}]
set switch_bottom [expr {$switch_top - 1.1 - [tallest $SWITCH_NFETS] - 1.4}]
ring psub $switch_left $switch_bottom $switch_right $switch_top
# MND3's gate takes its ENB from MND1's by metal1 under the row, so that STARTB's drop at
# MND3 runs beside no drop of another net
lassign [lindex $switch_pins end] mnd3_pins
lassign [dict get [lindex $switch_pins end-1 0] G] first_x gate_y
lassign [dict get $mnd3_pins G] last_x
set bar_y [expr {$gate_y - 0.4}]
foreach x [list $first_x $last_x] {rect m1 [expr {$x - 0.115}] [expr {$bar_y - 0.115}] [expr {$x + 0.115}] $gate_y}
rect m1 [expr {$first_x - 0.115}] [expr {$bar_y - 0.115}] [expr {$last_x + 0.115}] [expr {$bar_y + 0.115}]
lset switch_pins end 0 [dict remove $mnd3_pins G]
foreach entry $switch_pins {wire_device $entry VSSA $switch_top}
drop VSSA $switch_left $switch_top

# NFET ROW
# Top-aligned under the ring right of the switches, gates down, sources on VSSA straight up
# to the ring, which is near enough to tap every nfet
lassign [device_row $NFETS [expr {$switch_right + 1.0}] [expr {$RING_TOP - 1.2}] bottom $pair_blocked] \
    nfet_pins nfet_right
foreach entry $nfet_pins {wire_device $entry VSSA $RING_TOP}

# BIAS STACK
# MNB_0 over MNB_1 right of the nfet row. Their gate tabs face each other and are joined, MNB_0's
# drain joins them on metal1 between the two, and MNB_1 is turned so that NB is the right end
# of both.
set mnb_x [expr {$nfet_right + 0.6 + $MNB_L / 2.0 + 0.3}]
set mnb_upper [expr {$RING_TOP - 2.0}]
set mnb_lower [expr {$mnb_upper - 1.7}]
set upper [tabbed_nfet $MNB_W $MNB_L $mnb_x $mnb_upper bottom]
set lower [tabbed_nfet $MNB_W $MNB_L $mnb_x $mnb_lower top]
set middle [expr {($mnb_upper + $mnb_lower) / 2.0}]
rect m1 [expr {$mnb_x + 0.54}] [expr {$mnb_lower + 0.455}] [expr {$mnb_x + 3.66}] [expr {$mnb_upper - 0.455}]
lassign [dict get $upper D] x y
rect m1 [expr {$x - 0.115}] [expr {$middle - 0.115}] [expr {$x + 0.115}] $y
rect m1 [expr {$x - 0.115}] [expr {$middle - 0.115}] [expr {$mnb_x + 0.6}] [expr {$middle + 0.115}]
lassign [dict get $upper S] x y
rect m1 [expr {$x - 0.115}] $mnb_lower [expr {$x + 0.115}] $y
drop VNC [expr {$mnb_x + 2.1}] $middle
lassign [dict get $lower D] x y
drop VSSA $x $y

# MIM CAPACITORS
# Side by side under the bias stack, so that no plate's metal4 lead crosses the other. The top
# plate is reached on metal4 over the capacitor, the bottom plate through the generator's own
# metal4 strip on the right. The generator puts the plate 0.73 um left of the cell origin and
# that strip 0.67 um right of the plate.
set cap_top [expr {$mnb_lower - 3.0}]
set cap_x [expr {$nfet_right + 1.0}]
foreach {name w l net} $MIMS {
    set cap_y [expr {$cap_top - $l / 2.0}]
    set x [expr {$cap_x + $w / 2.0 + 0.73}]
    place cap_mim_m3_1 $x $cap_y [list w $w l $l]
    drop_high $net [expr {$x - 0.73}] $cap_y
    drop_high VSSA [expr {$x + $w / 2.0 + 0.67}] $cap_y
    set cap_x [expr {$cap_x + $w + 4.0}]
}

# PMOS MIRROR ARRAY
# The gate trunks sit at the gate tabs' end of the unit, with no two gate lines side by side,
# and VPG between IB and PB, which are floating lines in most columns. VDDA goes up to the top
# of the ring, the other trunks down through the pfet row into the channel.
set MIRROR_TRUNKS {NX1 -3.3 NX2 -2.7 NX3 -2.1 NXV -1.5 NXR -0.9 NXK -0.3 IB 0.3 VPG 0.9 PB 1.5 VCG 2.1 VDDA 2.7 VPC 3.3}
set mirror_reach [unit_array mirror_device $MIRROR_MAP $MIRROR_LEGEND 2 $mirror_x0 $mirror_y0 \
    $MIRROR_PITCH_X $MIRROR_PITCH_Y $MIRROR_TRUNKS VDDA $NWELL_TOP]
set mirror_reach [even_trunks $mirror_reach $MIRROR_TRUNKS $mirror_columns $mirror_x0 $MIRROR_PITCH_X \
    [expr {$mirror_y0 - 0.8}] [expr {$mirror_y0 + ($mirror_rows + 1) * $MIRROR_PITCH_Y + 0.7}]]
drop_trunks $mirror_reach {} VDDA $NWELL_TOP

# Spans of the pfet row that the trunks cross
set mirror_blocked {}
dict for {key span} $mirror_reach {
    lassign $key net x
    if {$net ne "VDDA"} {lappend mirror_blocked [list [expr {$x - 0.75}] [expr {$x + 0.75}]]}
}
set mirror_blocked [lsort -real -index 0 $mirror_blocked]

# NWELL RING
ring nwell $RING_LEFT $NWELL_BOTTOM $NWELL_RIGHT $NWELL_TOP

# PFET ROW
# Bottom-aligned over the ring under the mirror, gates up, sources on VDDA straight down to
# the ring. The switches are bottom-aligned over guard rings of their own, which metal1 straps
# join to the nwell ring. The groups take the gaps between the mirror's trunks: the switches
# on the gate lines the first, the cascodes the one left of the fourth column, the start-up
# devices the one over MND3, MS2 and CS, and MS1 the last.
proc gap_after {column} {
    global mirror_x0 MIRROR_PITCH_X
    return [expr {$mirror_x0 + ($column + 1) * $MIRROR_PITCH_X + 4.1}]
}

proc guarded_pfets {devices x} {
    global NWELL_BOTTOM mirror_blocked
    set bottom [expr {$NWELL_BOTTOM + 1.0}]
    lassign [clear_row $devices [expr {$x + 0.3}] [expr {$bottom + 1.1}] top $mirror_blocked VDDA] pins right
    set right [expr {$right - 0.1}]
    ring nwell $x $bottom $right [expr {$bottom + 1.1 + [tallest $devices] + 1.4}]
    foreach entry $pins {wire_device $entry VDDA $bottom}
    rect m1 [expr {$x + 0.5}] $NWELL_BOTTOM [expr {$x + 1.0}] $bottom
    return $right
}

set pfet_edge [expr {$NWELL_BOTTOM + 1.2}]
guarded_pfets $SWITCH_PFETS [expr {$RING_LEFT + 1.5}]
set cascode_x [expr {$mirror_x0 + 4 * $MIRROR_PITCH_X - 4.2 - 6 * $DEVICE_SLOT}]
guarded_pfets $START_SWITCHES [gap_after 4]
set starter_end [expr {[gap_after 5] - 3.4}]
set starter_x [expr {$starter_end - 3 * $DEVICE_SLOT - 0.1}]
foreach {group x rails limit step} [list $CASCODES $cascode_x VDDA $starter_x 0.2 \
        $STARTERS $starter_x {VDDA STARTB} $starter_end -0.2 \
        $PULLUP [gap_after 5] VDDA [expr {$NWELL_RIGHT - 1.0}] 0.2] {
    lassign [clear_row $group $x $pfet_edge top $mirror_blocked $rails $limit $step] pins pfet_right
    dict set row_pins $group $pins
}
foreach entry [dict get $row_pins $CASCODES] {wire_device $entry VDDA $NWELL_BOTTOM}
foreach entry [dict get $row_pins $PULLUP] {wire_device $entry VDDA $NWELL_BOTTOM}

# STARTB is the most sensitive net of the start-up, and a drop of its own beside each drop of
# NSE, NG, VNC and IB coupled it to all of them. The starters' gates are joined instead by a
# bar to MS1's drain, whose drop is STARTB's only one in the row. The bar is on metal3, as far
# from the nwell as the channel allows, because STARTB's coupling to VDDA also ends the kick
# early. The starters sit at the right end of their gap, which keeps the bar short.
lassign [dict get [lindex [dict get $row_pins $PULLUP] 0 0] D] bar_end drain_y
set bar_y [lindex [dict get [lindex [dict get $row_pins $STARTERS] 0 0] G] 1]
set bar_start $bar_end
foreach entry [dict get $row_pins $STARTERS] {
    lassign $entry pins drain gate source
    set bar_start [expr {min($bar_start, [lindex [dict get $pins G] 0])}]
    wire_device [list [dict remove $pins G] $drain $gate $source] VDDA $NWELL_BOTTOM
}
set jog [expr {$bar_end - 0.45}]                   ;# clear of MS1's own gate strip
foreach entry [dict get $row_pins $STARTERS] {
    set x [lindex [dict get [lindex $entry 0] G] 0]
    via 1 $x $bar_y
    via 2 $x $bar_y
}
via 1 $jog $bar_y
via 2 $jog $bar_y
rect m3 [expr {$bar_start - 0.2}] [expr {$bar_y - 0.15}] [expr {$jog + 0.2}] [expr {$bar_y + 0.15}]
rect m1 [expr {$jog - 0.115}] [expr {$drain_y - 0.115}] [expr {$jog + 0.115}] $bar_y
rect m1 [expr {$jog - 0.115}] [expr {$drain_y - 0.115}] $bar_end [expr {$drain_y + 0.115}]

# RINGS TO THEIR TRACKS
# The shield is tied at both ends, the right one just past RAMP's last drop
foreach x [list [expr {$RING_LEFT + 1.0}] [expr {$RING_RIGHT - 1.0}]] {
    drop VSSA $x $RING_TOP
}
drop VSSA.shield [expr {$RING_LEFT + 1.0}] $RING_TOP
set shield_x [expr {[lindex [dict get $SPAN RAMP] 1] + 0.6}]
while {[catch {drop VSSA.shield $shield_x $RING_TOP}]} {set shield_x [expr {$shield_x + 0.1}]}

# STARTB's shields span its track and are tied down to the ring at its left end
lassign [dict get $SPAN STARTB] low high
foreach shield {VSSA.over VSSA.under} {
    set x [expr {$low - 0.6}]
    while {[catch {drop $shield $x $RING_TOP}]} {set x [expr {$x - 0.1}]}
    dict set SPAN $shield [list $x $high]
}

tracks 0.5
bridge_pads

# PORTS
# Every port at the left edge: signals on their tracks, VDDA on a stub of the nwell ring, and
# VSSA where its track and VSSA.kelvin meet, so that the pair's return shares no metal with
# the other currents.
set kelvin_y [track_y VSSA.kelvin]
rect m3 0.25 $kelvin_y 0.75 [track_y VSSA]
set vdda_y [expr {($NWELL_BOTTOM + $NWELL_TOP) / 2.0}]
rect m1 0.25 [expr {$vdda_y - 0.3}] $RING_LEFT [expr {$vdda_y + 0.3}]
set index 1
foreach net $PORTS {
    switch $net {
        VDDA {set x 0.5; set y $vdda_y; set layer m1}
        VSSA {set x 0.5; set y [expr {($kelvin_y + [track_y VSSA]) / 2.0}]; set layer m3}
        default {set x 0.5; set y [track_y $net]; set layer m3}
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
select top cell
lassign [box values] left bottom right top
puts [format "ladrem_core: %.2f x %.2f um" [expr {($right - $left) / 200.0}] [expr {($top - $bottom) / 200.0}]]
file mkdir build/layout
gds write build/layout/ladrem_core.gds
quit -noprompt
