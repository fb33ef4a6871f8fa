# DEVICES
# One column a CMOS pair: pfet name, nfet name, pfet W, nfet W, output, gate, the pfet's
# source. Both devices of a column share the gate net and, except in the upper half of a
# series stack, the output, so the drops from the two rows never meet another net. A series
# stack takes two columns, the device at the output left of the one at VDDA, and the node
# between them is a metal1 strap. The nf = 2 drivers are drawn as two columns in parallel.
set PFET_L 0.25
set NFET_L 0.15
set COLUMNS {
    MP1B MN1B  0.84 0.42 RESETB CLR    RESETB_P
    MP1A MN1A  0.84 0.42 RESETB CMP    VDDA
    MP2B MN2B  0.84 0.42 RESET  RESETB RESET_P
    MP2A MN2A  0.84 0.42 RESET  SEN    VDDA
    MP4B MN4B  0.84 0.42 Q      QB     Q_P
    MP4A MN4A  0.84 0.42 Q      RESET  VDDA
    MP3B MN3B  0.84 0.42 QB     Q      QB_P
    MP3A MN3A  0.84 0.42 QB     SEN    VDDA
    MP5B MN5B  0.84 0.42 RUN    QB     RUN_P
    MP5A MN5A  0.84 0.42 RUN    SEN    VDDA
    MP6  MN6   1.68 0.84 RST    RUN    VDDA
    MP7  MN7   0.84 0.42 QA     QB     VDDA
    MP8  MN8   0.84 0.42 QC     QA     VDDA
    MP9  MN9   3    1    EN     QC     VDDA
    MP9  MN9   3    1    EN     QC     VDDA
    MP10 MN10  3    1    ENB    QA     VDDA
    MP10 MN10  3    1    ENB    QA     VDDA
}

# CHANNEL
set TRACKS {SEN CMP CLR RESETB RESET Q QB RUN QA QC RST ENB EN}
set TRACK_PITCH 0.7
set PORTS {SEN CMP CLR EN ENB RST}

# FLOORPLAN
set RING_LEFT 1.0
set RING_BOTTOM 1.0
set COLUMN_PITCH 2.6
set RAIL 2.0

source [file join [file dirname [info script]] common.tcl]

# CHANNEL ROUTING
set DROPS {}
set SPAN [dict create]

load enable_latch
snap internal
set CELLS [dict create]

# HEIGHTS
# The nfets hang from a common top edge with their gates up, the pfets stand on a common
# bottom edge with their gates down, and the channel lies between the two rings.
set tallest_n 0
set tallest_p 0
foreach {pname nname wp wn output gate source} $COLUMNS {
    set tallest_n [expr {max($tallest_n, $wn)}]
    set tallest_p [expr {max($tallest_p, $wp)}]
}
# The devices keep clear of the 2 um rails over the rings
set NFET_TOP [expr {$RING_BOTTOM + 1.6 + $tallest_n}]
set RING_TOP [expr {$NFET_TOP + 0.275 + 1.0}]
set CHANNEL_BOTTOM [expr {$RING_TOP + 1.6}]
set TRACK_TOP [expr {$CHANNEL_BOTTOM + ([llength $TRACKS] - 1) * $TRACK_PITCH}]
set NWELL_BOTTOM [expr {$TRACK_TOP + 1.6}]
set PFET_BOTTOM [expr {$NWELL_BOTTOM + 1.0 + 0.32}]
set NWELL_TOP [expr {$PFET_BOTTOM + $tallest_p + 1.6}]
set columns [expr {[llength $COLUMNS] / 7}]
set RING_RIGHT [expr {$RING_LEFT + 1.0 + ($columns - 0.5) * $COLUMN_PITCH + 2.0}]
set WIDTH [expr {$RING_RIGHT + 1.0}]
set HEIGHT [expr {$NWELL_TOP + 1.0}]

# RINGS AND RAILS
ring psub $RING_LEFT $RING_BOTTOM $RING_RIGHT $RING_TOP
ring nwell $RING_LEFT $NWELL_BOTTOM $RING_RIGHT $NWELL_TOP
rect m1 0 0 $WIDTH $RAIL
rect m1 0 [expr {$HEIGHT - $RAIL}] $WIDTH $HEIGHT

# COLUMNS
set x [expr {$RING_LEFT + 1.0 + $COLUMN_PITCH / 2.0}]
set strap ""
foreach {pname nname wp wn output gate source} $COLUMNS {
    set p [mos pfet_01v8 $wp $PFET_L $x [expr {$PFET_BOTTOM + $wp / 2.0}] bottom]
    set n [mos nfet_01v8 $wn $NFET_L $x [expr {$NFET_TOP - $wn / 2.0}] top]

    # Gates, the nfet's output and source
    drop $gate {*}[dict get $p G]
    drop $gate {*}[dict get $n G]
    drop $output {*}[dict get $n D]
    lassign [dict get $n S] sx sy
    rect m1 [expr {$sx - 0.115}] $RING_BOTTOM [expr {$sx + 0.115}] $sy

    # The pfet's output, or the strap from the lower device of its stack
    lassign [dict get $p D] dx dy
    if {$strap ne ""} {
        lassign $strap strap_x strap_y
        rect m1 $strap_x [expr {$dy - 0.115}] $dx [expr {$dy + 0.115}]
        set strap ""
    } else {
        drop $output $dx $dy
    }

    # The pfet's source on VDDA, or the start of a strap
    lassign [dict get $p S] sx sy
    if {$source eq "VDDA"} {
        rect m1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] $NWELL_TOP
    } else {
        set strap [list $sx $sy]
    }
    set x [expr {$x + $COLUMN_PITCH}]
}

# TRACKS
# Every port leaves on the right edge.
dict for {net span} $SPAN {
    lassign $span low high
    if {$net in $PORTS} {set high $WIDTH}
    set y [track_y $net]
    rect m3 [expr {$low - 0.25}] [expr {$y - 0.15}] [expr {min($WIDTH, $high + 0.25)}] [expr {$y + 0.15}]
}

# PORTS
set index 1
foreach net [concat VDDA VSSA $PORTS] {
    switch $net {
        VDDA {set y1 [expr {$HEIGHT - $RAIL}]; set y2 $HEIGHT; set layer m1}
        VSSA {set y1 0; set y2 $RAIL; set layer m1}
        default {set y1 [expr {[track_y $net] - 0.15}]; set y2 [expr {[track_y $net] + 0.15}]; set layer m3}
    }
    box values [um [expr {$WIDTH - 0.5}]] [um $y1] [um $WIDTH] [um $y2]
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
select top cell
lassign [box values] left bottom right top
puts [format "enable_latch: %.2f x %.2f um" [expr {($right - $left) / 200.0}] [expr {($top - $bottom) / 200.0}]]
file mkdir build/layout
gds write build/layout/enable_latch.gds
quit -noprompt
