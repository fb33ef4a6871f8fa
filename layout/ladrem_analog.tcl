# The core sits on the right with every port on its left edge, the ramp capacitor on the left
# with RAMP facing the core, and the comparator and the enable latch in a row over the core.
# The wiring between them runs in the channel between the capacitor and the core: metal3
# across, metal4 along, metal2 for the supplies.

source [file join [file dirname [info script]] common.tcl]

set LEAVES {ladrem_core ramp_cap comparator tap_select enable_latch}
set WIRE 0.3
set PITCH 1.5                                      ;# between the channel's metal4 lines

# LEAVES
foreach cell $LEAVES {
    gds read build/layout/$cell.gds
}

# Bounding box and port rectangles of each leaf, in um of its own frame
set BOXES [dict create]
set PINS [dict create]
foreach cell $LEAVES {
    load $cell
    select top cell
    dict set BOXES $cell [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    box values -1000000 -1000000 1000000 1000000
    select area label
    foreach text [setlabel text] area [setlabel box] {
        dict set PINS $cell $text [lmap value $area {expr {$value / 200.0}}]
    }
    select clear
}

load ladrem_analog
snap internal
set PLACED [dict create]

# A leaf turned by orientation (0, h for mirrored left to right, v for upside down) with the
# lower left corner of its box at x, y
proc leaf {cell orientation x y} {
    global BOXES PLACED
    lassign [dict get $BOXES $cell] x1 y1 x2 y2
    set flip_x [expr {$orientation eq "h"}]
    set flip_y [expr {$orientation eq "v"}]
    set left [expr {$flip_x ? -$x2 : $x1}]
    set bottom [expr {$flip_y ? -$y2 : $y1}]
    set dx [expr {$x - $left}]
    set dy [expr {$y - $bottom}]
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $dx] [um $dy]
    dict set PLACED $cell [list $flip_x $flip_y $dx $dy]
}

# Centre of a leaf's port in the top cell's frame
proc pin {cell net} {
    global PINS PLACED
    lassign [dict get $PINS $cell $net] x1 y1 x2 y2
    lassign [dict get $PLACED $cell] flip_x flip_y dx dy
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    if {$flip_x} {set x [expr {-$x}]}
    if {$flip_y} {set y [expr {-$y}]}
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc pin_x {cell net} {return [lindex [pin $cell $net] 0]}
proc pin_y {cell net} {return [lindex [pin $cell $net] 1]}

proc edge {cell side} {
    global BOXES PLACED
    lassign [dict get $BOXES $cell] x1 y1 x2 y2
    lassign [dict get $PLACED $cell] flip_x flip_y dx dy
    switch $side {
        left   {return [expr {$dx + ($flip_x ? -$x2 : $x1)}]}
        right  {return [expr {$dx + ($flip_x ? -$x1 : $x2)}]}
        bottom {return [expr {$dy + ($flip_y ? -$y2 : $y1)}]}
        top    {return [expr {$dy + ($flip_y ? -$y1 : $y2)}]}
    }
}

# Straight wires, centred on their line
proc across {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc along {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# A port's metal3 stub out to the channel line at x, a via up, and the metal4 line to y
proc lead {x1 y1 x y2} {
    across m3 $y1 $x1 $x
    via 3 $x $y1
    along m4 $x $y1 $y2
    via 3 $x $y2
}

# PLACEMENT
# The core's ports read from the bottom VSSA RAMP VX VPTAT VHALF VG1 EN RST ENB IBCMP. The tap's
# VTH goes in the gap between the core's VPTAT and VHALF, so that the tap's three ports and the
# core's stubs never share a height where they overlap.
set GAP 3.0
set CHANNEL 44.0
leaf ramp_cap h 0 0
set core_x [expr {[edge ramp_cap right] + $CHANNEL}]
leaf ladrem_core 0 $core_x 0
set X_C [edge ladrem_core left]

set tap_vth [expr {([pin_y ladrem_core VPTAT] + [pin_y ladrem_core VHALF]) / 2.0}]
set tap_right [expr {$X_C - 9 * $PITCH}]
lassign [dict get $BOXES tap_select] tx1 ty1 tx2 ty2
lassign [dict get $PINS tap_select VTH] px1 py1 px2 py2
leaf tap_select 0 [expr {$tap_right - ($tx2 - $tx1)}] [expr {$tap_vth - (($py1 + $py2) / 2.0 - $ty1)}]

set row_y [expr {[edge ladrem_core top] + $GAP}]
leaf comparator 0 $X_C $row_y
set latch_x [expr {[edge comparator right] + 8 * $PITCH}]
leaf enable_latch h $latch_x [expr {$row_y + 10.0}]

# CHANNEL LINES
# From the core's edge outwards: the VX-VG1 tie and the VDDA riser on metal2, RAMP, a VSSA
# shield, VTH, IBCMP, the three digital lines, VHALF and VPTAT. RAMP has the shield on one
# side and VDDA on the other, and VTH meets RAMP only at the comparator's pins.
set x_tie [expr {$X_C - 0.75}]
set x_vdda [expr {$X_C - 0.75}]
set x_ramp [expr {$X_C - 1.5}]
set x_shield [expr {$X_C - 2.25}]
set x_vth [expr {$X_C - 3.0}]
set x_ibcmp [expr {$X_C - 4.5}]
set x_en [expr {$X_C - 6.0}]
set x_rst [expr {$X_C - 7.5}]
set x_enb [expr {$X_C - 9.0}]
set x_vhalf [expr {$X_C - 10.5}]
set x_vptat [expr {$X_C - 12.0}]
set x_half [expr {[edge tap_select left] - 1.5}]

set row_top [expr {[edge comparator top]}]
set bus_y [expr {$row_top + 1.7}]                 ;# EN, RST and ENB over the comparator
set vdda_y [expr {$row_top + 6.0}]
set vssa_y -3.0
set top_y [expr {$vdda_y + 2.0}]

# RAMP
# The capacitor's lead on metal4 straight across the channel, then up to the comparator
lassign [pin ramp_cap RAMP] rx ry
rect m4 [edge ramp_cap right] [expr {$ry - 0.6}] [expr {$x_ramp + 0.15}] [expr {$ry + 0.6}]
along m4 $x_ramp $ry [pin_y comparator RAMP]
via 3 $x_ramp [pin_y comparator RAMP]
across m3 [pin_y comparator RAMP] $x_ramp $X_C
across m3 [pin_y ladrem_core RAMP] $x_ramp [pin_x ladrem_core RAMP]
via 3 $x_ramp [pin_y ladrem_core RAMP]

# VTH
lead [pin_x tap_select VTH] [pin_y tap_select VTH] $x_vth [pin_y comparator VTH]
across m3 [pin_y comparator VTH] $x_vth $X_C

# VPTAT AND VHALF
foreach net {VPTAT VHALF} x [list $x_vptat $x_vhalf] {
    lead [pin_x ladrem_core $net] [pin_y ladrem_core $net] $x [pin_y tap_select $net]
    across m3 [pin_y tap_select $net] [pin_x tap_select $net] $x
}

# IBCMP
lead [pin_x ladrem_core IBCMP] [pin_y ladrem_core IBCMP] $x_ibcmp [pin_y comparator IBIAS]
across m3 [pin_y comparator IBIAS] $x_ibcmp $X_C

# VX TO VG1
# The CTAT loop is closed here rather than in the core, so that its stability can be measured
# on the core alone. The tie is on metal2, two layers under RAMP.
foreach net {VX VG1} {
    across m3 [pin_y ladrem_core $net] $x_tie [pin_x ladrem_core $net]
    via 2 $x_tie [pin_y ladrem_core $net]
}
along m2 $x_tie [pin_y ladrem_core VX] [pin_y ladrem_core VG1]

# DIGITAL LINES
# EN, RST and ENB leave the core for a bus over the comparator, and the latch's ports drop
# into the gap between the comparator and the latch. They switch only outside the ramp.
set gap_x [edge comparator right]
set bus [dict create EN $bus_y RST [expr {$bus_y + 1.0}] ENB [expr {$bus_y + 2.0}]]
foreach net {EN RST ENB} x [list $x_en $x_rst $x_enb] {
    lead [pin_x ladrem_core $net] [pin_y ladrem_core $net] $x [dict get $bus $net]
}
set gap_lines [dict create CMP 1 ENB 2 EN 3 RST 4 CLR 5 SEN 6]
proc gap_line {net} {
    global gap_x gap_lines PITCH
    return [expr {$gap_x + [dict get $gap_lines $net] * $PITCH}]
}
foreach {net x} [list EN $x_en RST $x_rst ENB $x_enb] {
    across m3 [dict get $bus $net] $x [gap_line $net]
    via 3 [gap_line $net] [dict get $bus $net]
}
foreach net {CMP ENB EN} {
    across m3 [pin_y comparator $net] [pin_x comparator $net] [gap_line $net]
    via 3 [gap_line $net] [pin_y comparator $net]
}
foreach net {CMP ENB EN RST CLR SEN} {
    set y [pin_y enable_latch $net]
    across m3 $y [gap_line $net] [pin_x enable_latch $net]
    via 3 [gap_line $net] $y
}
along m4 [gap_line CMP] [pin_y comparator CMP] [pin_y enable_latch CMP]
along m4 [gap_line ENB] [pin_y comparator ENB] [dict get $bus ENB]
along m4 [gap_line EN] [pin_y comparator EN] $top_y
along m4 [gap_line RST] [pin_y enable_latch RST] [dict get $bus RST]
along m4 [gap_line CLR] [pin_y enable_latch CLR] $top_y
along m4 [gap_line SEN] [pin_y enable_latch SEN] $top_y

# HALF
across m3 [pin_y tap_select HALF] $x_half [pin_x tap_select HALF]
via 3 $x_half [pin_y tap_select HALF]
along m4 $x_half [pin_y tap_select HALF] $top_y

# VSSA
# A metal2 rail under the macro. The shield beside RAMP is tied to the core's VSSA port, to the
# comparator's VSSA rail and to the tap's, and runs down to the rail on metal3 under the lead.
set macro_left [expr {[edge ramp_cap left] - 1.0}]
set macro_right [expr {[edge ladrem_core right] + 1.0}]
rect m2 $macro_left [expr {$vssa_y - 1.0}] $macro_right [expr {$vssa_y + 1.0}]
set shield_low [expr {$ry + 1.5}]
set shield_high [expr {[pin_y comparator RAMP] - 1.5}]
along m4 $x_shield $shield_low $shield_high
along m3 $x_shield $vssa_y [expr {$shield_low + 0.3}]
via 3 $x_shield [expr {$shield_low + 0.15}]
via 2 $x_shield $vssa_y
across m3 [pin_y ladrem_core VSSA] $x_shield [pin_x ladrem_core VSSA]
via 3 $x_shield [pin_y ladrem_core VSSA]
set rail_y [expr {[edge comparator bottom] + 1.2}]
across m3 $rail_y $x_shield [expr {$X_C + 1.0}] 0.6
via 3 $x_shield $rail_y
set tap_rail [expr {[edge tap_select bottom] + 1.25}]
across m3 $tap_rail [expr {[edge tap_select right] - 1.0}] $x_shield 0.6
via 3 $x_shield $tap_rail
lassign [pin ramp_cap VSSA] cx cy
set x_cap [expr {[edge ramp_cap right] + 1.5}]
across m3 $cy [expr {[edge ramp_cap right] - 1.0}] [expr {$x_cap + 0.3}] 2.0
along m3 $x_cap $vssa_y $cy 0.6
via 2 $x_cap $vssa_y
# Latch rail to the comparator's, on metal1 round the end of the gap
set latch_rail [expr {[edge enable_latch bottom] + 1.0}]
set latch_end [expr {[edge enable_latch left] + 1.5}]
rect m1 [expr {$latch_end - 0.5}] $rail_y [expr {$latch_end + 0.5}] $latch_rail
rect m1 [expr {[edge comparator right] - 1.0}] [expr {$rail_y - 0.6}] [expr {$latch_end + 0.5}] [expr {$rail_y + 0.6}]

# VDDA
# A metal2 rail over the macro, with risers from the comparator's and the latch's top rails and
# one down the channel for the core and the tap
rect m2 $macro_left [expr {$vdda_y - 1.0}] $macro_right [expr {$vdda_y + 1.0}]
set riser_x [expr {([edge comparator left] + [edge comparator right]) / 2.0}]
along m2 $riser_x [expr {$row_top - 1.2}] $vdda_y 1.0
set latch_riser [expr {[edge enable_latch right] - 1.5}]
set latch_top [expr {[edge enable_latch top] - 1.0}]
via 1 $latch_riser $latch_top
along m2 $latch_riser $latch_top $vdda_y 1.0
set tap_top [expr {[edge tap_select top] - 1.0}]
lassign [pin ladrem_core VDDA] vx vy
across m1 $tap_top [expr {[edge tap_select right] - 1.0}] [expr {$x_vdda + 0.3}] 0.6
across m1 $vy $x_vdda [expr {$vx + 0.2}] 0.6
via 1 $x_vdda $tap_top
via 1 $x_vdda $vy
along m2 $x_vdda $tap_top $vdda_y 0.5

# PORTS
set index 1
foreach {net layer x y} [list \
    VDDA m2 [expr {$macro_left + 1.0}] $vdda_y \
    VSSA m2 [expr {$macro_left + 1.0}] $vssa_y \
    SEN m4 [gap_line SEN] [expr {$top_y - 0.2}] \
    HALF m4 $x_half [expr {$top_y - 0.2}] \
    CLR m4 [gap_line CLR] [expr {$top_y - 0.2}] \
    EN m4 [gap_line EN] [expr {$top_y - 0.2}]] {
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
select top cell
lassign [box values] left bottom right top
puts [format "ladrem_analog: %.2f x %.2f um" [expr {($right - $left) / 200.0}] [expr {($top - $bottom) / 200.0}]]
file mkdir build/layout
gds write build/layout/ladrem_analog.gds
quit -noprompt
