# DEVICES
# Name, model, W, L, drain, gate, source and the x of the channel centre. The two switches
# are drawn alike, each with its pfet 2.3 um right of its nfet, so that no two drops of
# different nets share an x, whatever the order of HALF and HALFB in the channel.
set SWITCH_PITCH 4.6
set PFET_SHIFT 2.3
set INVERTER_X 3.0
set HALF_X [expr {$INVERTER_X + 2.6}]
set PTAT_X [expr {$HALF_X + $SWITCH_PITCH}]
set NFETS [list \
    MN1 nfet_01v8 0.42 0.15 HALFB HALF  VSSA $INVERTER_X \
    MN2 nfet_01v8 0.42 0.5  VHALF HALF  VTH  $HALF_X \
    MN3 nfet_01v8 0.42 0.5  VPTAT HALFB VTH  $PTAT_X]
set PFETS [list \
    MP1 pfet_01v8 0.42 0.25 HALFB HALF  VDDA $INVERTER_X \
    MP2 pfet_01v8 0.42 0.5  VHALF HALFB VTH  [expr {$HALF_X + $PFET_SHIFT}] \
    MP3 pfet_01v8 0.42 0.5  VPTAT HALF  VTH  [expr {$PTAT_X + $PFET_SHIFT}]]
set MIM 18.5
# Magic counts metal4 over a MIM as wiring capacitance to its bottom plate, so the top
# contact covers only a stripe of the plate, as in the ramp capacitor
set COVER 10

# CHANNEL
# VTH comes up from the MIM below on metal3, so it takes the lowest track. A free track
# parts the analog nets from HALF and HALFB.
set TRACKS {HALF HALFB - VPTAT VHALF VTH}
set TRACK_PITCH 0.7
set ANALOG {VPTAT VHALF VTH}

# FLOORPLAN
set RING_LEFT 1.0
set RING_RIGHT [expr {$PTAT_X + $PFET_SHIFT + 2.4}]
set RAIL 2.5
# The generator's metal3 is 1.86 um wider and 0.4 um taller than the plate
set MIM_X [expr {1.0 + ($MIM + 1.86) / 2.0}]
set MIM_Y [expr {2.0 + ($MIM + 0.4) / 2.0}]
set MIM_TOP [expr {$MIM_Y + ($MIM + 0.4) / 2.0}]
set WIDTH [expr {$MIM_X + ($MIM + 1.86) / 2.0 + 1.0}]

source [file join [file dirname [info script]] common.tcl]

# CHANNEL ROUTING
set DROPS {}
set SPAN [dict create]

proc wire_device {pins drain gate source rail_net rail_y} {
    foreach {pin net} [list D $drain S $source G $gate] {
        lassign [dict get $pins $pin] x y
        if {$net eq $rail_net} {
            rect m1 [expr {$x - 0.115}] $rail_y [expr {$x + 0.115}] $y
        } else {
            drop $net $x $y
        }
    }
}

load tap_select
snap internal
set CELLS [dict create]

# HEIGHTS
# From the bottom: the VSSA rail, the MIM, the nfet row in its substrate ring with gates up,
# the channel, and the pfet row in its nwell ring with gates down, under the VDDA rail
set RING_BOTTOM [expr {$MIM_TOP + 2.4}]
set NFET_Y [expr {$RING_BOTTOM + 1.3 + 0.21}]
set RING_TOP [expr {$NFET_Y + 0.21 + 0.275 + 1.0}]
set CHANNEL_BOTTOM [expr {$RING_TOP + 1.6}]
set TRACK_TOP [expr {$CHANNEL_BOTTOM + ([llength $TRACKS] - 1) * $TRACK_PITCH}]
set NWELL_BOTTOM [expr {$TRACK_TOP + 1.6}]
set PFET_Y [expr {$NWELL_BOTTOM + 1.55}]
set NWELL_TOP [expr {$PFET_Y + 0.21 + 1.2}]
set HEIGHT [expr {$NWELL_TOP + 1.0}]

# MIM
place cap_mim_m3_1 $MIM_X $MIM_Y [list w $MIM l $MIM ccov $COVER]
set plate_x [expr {$MIM_X - 0.73}]

# NFET ROW
ring psub $RING_LEFT $RING_BOTTOM $RING_RIGHT $RING_TOP
foreach {name model w l drain gate source x} $NFETS {
    set pins [mos $model $w $l $x $NFET_Y top]
    wire_device $pins $drain $gate $source VSSA $RING_BOTTOM
}

# PFET ROW
ring nwell $RING_LEFT $NWELL_BOTTOM $RING_RIGHT $NWELL_TOP
foreach {name model w l drain gate source x} $PFETS {
    set pins [mos $model $w $l $x $PFET_Y bottom]
    wire_device $pins $drain $gate $source VDDA $NWELL_TOP
}

# VTH
# Up from the top plate's stripe past the bottom plate's edge, then on metal3 right of the
# rings into its track. Other metal3 keeps 1.2 um from the bottom plate and 1.34 um from
# the MIM.
set via_y [expr {$MIM_TOP + 1.6}]
set riser_x [expr {$RING_RIGHT + 1.5}]
rect m4 [expr {$plate_x - 0.5}] [expr {$MIM_TOP - 1.0}] [expr {$plate_x + 0.5}] [expr {$via_y + 0.3}]
via 3 $plate_x $via_y
rect m3 [expr {$plate_x - 0.3}] [expr {$via_y - 0.3}] [expr {$riser_x + 0.3}] [expr {$via_y + 0.3}]
rect m3 [expr {$riser_x - 0.3}] [expr {$via_y - 0.3}] [expr {$riser_x + 0.3}] [track_y VTH]
reach VTH $riser_x

# VSSA
# The rail at the bottom edge merges with the MIM's bottom plate, which reaches the
# substrate ring through two via stacks
rect m3 0 0 $WIDTH $RAIL
foreach x [list [expr {$RING_LEFT + 1.0}] [expr {$RING_LEFT + 5.0}]] {
    rect m3 [expr {$x - 0.3}] [expr {$MIM_TOP - 0.5}] [expr {$x + 0.3}] [expr {$RING_BOTTOM + 0.3}]
    via 2 $x $RING_BOTTOM
    via 1 $x $RING_BOTTOM
}

# VDDA
rect m1 0 [expr {$NWELL_TOP - 1.0}] $WIDTH $HEIGHT

# TRACKS
# HALF leaves on the left edge, the analog nets on the right one
dict for {net span} $SPAN {
    lassign $span low high
    if {$net eq "HALF"} {set low 0}
    if {$net in $ANALOG} {set high $WIDTH}
    set y [track_y $net]
    rect m3 [expr {max(0, $low - 0.25)}] [expr {$y - 0.15}] [expr {min($WIDTH, $high + 0.25)}] [expr {$y + 0.15}]
}

# PORTS
set index 1
foreach net {VDDA VSSA HALF VPTAT VHALF VTH} {
    switch $net {
        VDDA {set x1 0; set y1 [expr {$NWELL_TOP - 1.0}]; set x2 2.0; set y2 $HEIGHT; set layer m1}
        VSSA {set x1 0; set y1 0; set x2 2.0; set y2 $RAIL; set layer m3}
        HALF {set x1 0; set y1 [expr {[track_y $net] - 0.15}]; set x2 0.5; set y2 [expr {[track_y $net] + 0.15}]; set layer m3}
        default {
            set x1 [expr {$WIDTH - 0.5}]; set y1 [expr {[track_y $net] - 0.15}]
            set x2 $WIDTH; set y2 [expr {[track_y $net] + 0.15}]; set layer m3
        }
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
select top cell
lassign [box values] left bottom right top
puts [format "tap_select: %.2f x %.2f um" [expr {($right - $left) / 200.0}] [expr {($top - $bottom) / 200.0}]]
file mkdir build/layout
gds write build/layout/tap_select.gds
quit -noprompt
