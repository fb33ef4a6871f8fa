# UNITS
# 26 units of 22.21 um in a 5 by 6 array, the nearest to square that holds them. The four
# spare places are the corners, filled with dummy units, and a ring of narrow dummy strips
# gives every edge unit a MIM neighbour. A ring of full dummy units would have cost about
# 13,000 um², a third of the core.
set UNIT 22.21
set COLUMNS 5
set ROWS 6
set DUMMIES {{0 0} {4 0} {0 5} {4 5}}
set STRIP 2.0                                      ;# the generator's smallest MIM side

# The generator's cell around its origin: metal3 half sizes, the plate 0.73 um left of the
# origin, and the bottom plate's metal4 contact strip on the right
set HALF_X 12.035
set HALF_Y 11.305
set PLATE_X -0.73
set STRIP_HALF_X 1.93
set STRIP_HALF_Y 1.2

# FLOORPLAN
set GAP 1.2                                        ;# the generator's own array spacing
# RAMP crosses the array between the middle rows, where a wider gap leaves room for its lead
# beside the metal4 contact strips of the bottom plates
set LEAD_GAP 2.0
set LEAD_WIDTH 1.2
set MARGIN 3.0
set PITCH_X [expr {2 * $HALF_X + $GAP}]
set PITCH_Y [expr {2 * $HALF_Y + $GAP}]
# Magic counts metal4 over a MIM as metal4 over metal3, although the MIM's own top plate lies
# between them: a full top contact adds 1.26 pF of false wiring capacitance to RAMP. The
# contact covers a 2.2 um stripe of each plate instead, and RAMP's straps run on it.
set COVER 10
set STRAP_WIDTH 2.0

source [file join [file dirname [info script]] common.tcl]

load ramp_cap
snap internal

set x0 [expr {$MARGIN + 2 * $STRIP_HALF_X + $GAP + $HALF_X}]
set y0 [expr {$MARGIN + 2 * $STRIP_HALF_Y + $GAP + $HALF_Y}]
proc column_x {column} {
    global x0 PITCH_X
    return [expr {$x0 + $column * $PITCH_X}]
}
proc row_y {row} {
    global y0 PITCH_Y ROWS LEAD_GAP GAP
    return [expr {$y0 + $row * $PITCH_Y + ($row >= $ROWS / 2 ? $LEAD_GAP - $GAP : 0)}]
}
set WIDTH [expr {[column_x [expr {$COLUMNS - 1}]] + $HALF_X + $GAP + 2 * $STRIP_HALF_X + $MARGIN}]
set HEIGHT [expr {[row_y [expr {$ROWS - 1}]] + $HALF_Y + $GAP + 2 * $STRIP_HALF_Y + $MARGIN}]
set LEAD_Y [expr {([row_y [expr {$ROWS / 2 - 1}]] + [row_y [expr {$ROWS / 2}]]) / 2.0}]

# ARRAY
# A dummy's top plate is tied to its own bottom plate contact on metal4, so LVS drops it.
for {set row 0} {$row < $ROWS} {incr row} {
    for {set column 0} {$column < $COLUMNS} {incr column} {
        set x [column_x $column]
        set y [row_y $row]
        place cap_mim_m3_1 $x $y [list w $UNIT l $UNIT ccov $COVER]
        if {[list $column $row] in $DUMMIES} {
            rect m4 [expr {$x + $PLATE_X}] [expr {$y - 1.0}] [expr {$x + 11.7}] [expr {$y + 1.0}]
        }
    }
}

# DUMMY RING
# One strip beside each edge unit, at the array's own spacing, with the corners left open
set left_x [expr {$MARGIN + $STRIP_HALF_X}]
set right_x [expr {$WIDTH - $MARGIN - $STRIP_HALF_X}]
for {set row 0} {$row < $ROWS} {incr row} {
    foreach x [list $left_x $right_x] {
        set y [row_y $row]
        place cap_mim_m3_1 $x $y [list w $STRIP l $UNIT]
        rect m4 [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$x + 1.6}] [expr {$y + 1.0}]
    }
}
set bottom_y [expr {$MARGIN + $STRIP_HALF_Y}]
set top_y [expr {$HEIGHT - $MARGIN - $STRIP_HALF_Y}]
for {set column 0} {$column < $COLUMNS} {incr column} {
    foreach y [list $bottom_y $top_y] {
        set x [column_x $column]
        place cap_mim_m3_1 $x $y [list w $UNIT l $STRIP]
        rect m4 [expr {$x + 10.0}] [expr {$y - 0.5}] [expr {$x + 11.7}] [expr {$y + 0.5}]
    }
}

# VSSA
# The bottom plates, the dummies and the margin form one metal3 plane, tied to a substrate
# ring under its edge
rect m3 0 0 $WIDTH $HEIGHT
set ring_low 1.0
set ring_x [expr {$WIDTH - 1.0}]
set ring_y [expr {$HEIGHT - 1.0}]
ring psub $ring_low $ring_low $ring_x $ring_y
foreach {x1 y1 x2 y2} [list $ring_low $ring_low $ring_x $ring_low $ring_low $ring_y $ring_x $ring_y] {
    set steps [expr {int(($x2 - $x1) / 10.0)}]
    for {set step 1} {$step < $steps} {incr step} {
        set x [expr {$x1 + $step * ($x2 - $x1) / $steps}]
        via 1 $x $y1
        via 2 $x $y1
    }
}
foreach {x1 y1 x2 y2} [list $ring_low $ring_low $ring_low $ring_y $ring_x $ring_low $ring_x $ring_y] {
    set steps [expr {int(($y2 - $y1) / 10.0)}]
    for {set step 1} {$step < $steps} {incr step} {
        set y [expr {$y1 + $step * ($y2 - $y1) / $steps}]
        via 1 $x1 $y
        via 2 $x1 $y
    }
}

# RAMP
# Each column's plates are strapped on metal4 over the plates themselves, towards the lead
# between the middle rows, which leaves the cell on its left side.
set middle [expr {$ROWS / 2}]
for {set column 0} {$column < $COLUMNS} {incr column} {
    set x [expr {[column_x $column] + $PLATE_X}]
    set low ""
    set high ""
    for {set row 0} {$row < $ROWS} {incr row} {
        if {[list $column $row] in $DUMMIES} continue
        set y [row_y $row]
        if {$low eq ""} {set low $y}
        set high $y
    }
    rect m4 [expr {$x - $STRAP_WIDTH / 2.0}] $low [expr {$x + $STRAP_WIDTH / 2.0}] $high
}
set lead_right [expr {[column_x [expr {$COLUMNS - 1}]] + $PLATE_X + $STRAP_WIDTH / 2.0}]
rect m4 0 [expr {$LEAD_Y - $LEAD_WIDTH / 2.0}] $lead_right [expr {$LEAD_Y + $LEAD_WIDTH / 2.0}]

# PORTS
box values 0 [um [expr {$LEAD_Y - $LEAD_WIDTH / 2.0}]] [um 0.5] [um [expr {$LEAD_Y + $LEAD_WIDTH / 2.0}]]
label RAMP c m4
port make 1
box values 0 [um 4.0] [um 2.0] [um 8.0]
label VSSA c m3
port make 2

# OUTPUT
select top cell
lassign [box values] left bottom right top
puts [format "ramp_cap: %.2f x %.2f um" [expr {($right - $left) / 200.0}] [expr {($top - $bottom) / 200.0}]]
file mkdir build/layout
gds write build/layout/ramp_cap.gds
quit -noprompt
