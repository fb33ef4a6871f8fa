proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format "%.3fum" [grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# One generated cell for each size, placed with its origin at x, y
proc place {model x y parameters} {
    global CELLS
    if {![info exists CELLS]} {set CELLS [dict create]}
    set key "$model $parameters"
    if {![dict exists $CELLS $key]} {
        dict set CELLS $key [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
    }
    box values 0 0 0 0
    getcell [dict get $CELLS $key] child 0 0 parent [um $x] [um $y]
}

# The generator centres a device on its bounding box, so with the gate contact on one side
# the channel sits off the cell origin. These give the gate contact's distance from the
# channel edge and the shift of the channel centre.
proc gate_reach {model} {
    return [expr {[string match pfet* $model] ? 0.32 : 0.275}]
}

proc mos_place {model w l x y side {fingers 1}} {
    set topc [expr {$side eq "top"}]
    set botc [expr {$side eq "bottom"}]
    set shift [expr {([gate_reach $model] + 0.035) / 2.0 * ($topc - $botc)}]
    place $model $x [expr {$y + $shift}] [list w $w l $l nf $fingers guard 0 topc $topc botc $botc]
    return [expr {$y + ($topc - $botc) * ($w / 2.0 + [gate_reach $model])}]
}

# A MOS with one finger, its channel centred on x, y. Returns its pins: drain on the left,
# source on the right, gate over the middle. A short gate gets its contact pulled out past
# the source, so that three vias fit side by side.
proc mos {model w l x y side} {
    set gate_y [mos_place $model $w $l $x $y $side]
    set edge [expr {$l / 2.0 + 0.145}]
    set gate_x $x
    if {$l < 0.9} {
        set gate_x [expr {$x + $edge + 0.65}]
        rect m1 $x [expr {$gate_y - 0.115}] [expr {$gate_x + 0.18}] [expr {$gate_y + 0.115}]
    }
    return [dict create D [list [expr {$x - $edge}] $y] S [list [expr {$x + $edge}] $y] G [list $gate_x $gate_y]]
}

# Guard ring on the centre line of the box, with metal1 over its local interconnect
proc ring {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "nwell"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side a b c d
        rect li [expr {$a - 0.185}] [expr {$b - 0.185}] [expr {$c + 0.185}] [expr {$d + 0.185}]
        rect m1 [expr {$a - 0.185}] [expr {$b - 0.185}] [expr {$c + 0.185}] [expr {$d + 0.185}]
    }
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2]] {
        lassign $side a b c d
        rect mcon [expr {$a + 0.5}] [expr {$b - 0.085}] [expr {$c - 0.5}] [expr {$d + 0.085}]
    }
    foreach side [list [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side a b c d
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.5}] [expr {$c + 0.085}] [expr {$d - 0.5}]
    }
}

# CHANNEL
# Each net runs on one metal3 track of the channel, reached from its pins by metal2 drops.
# The core and the comparator draw their drops with procedures of their own.
proc track_y {net} {
    global TRACKS TRACK_TOP TRACK_PITCH
    set index [lsearch -exact $TRACKS $net]
    if {$index < 0} {error "no channel track for $net"}
    return [grid [expr {$TRACK_TOP - $index * $TRACK_PITCH}]]
}

proc reach {net x} {
    global SPAN
    if {[dict exists $SPAN $net]} {
        lassign [dict get $SPAN $net] low high
        dict set SPAN $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set SPAN $net [list $x $x]
    }
}

# A metal2 drop from a metal1 pin to the net's track. Drops of different nets closer than
# the metal2 pitch must not overlap.
proc drop {net x y} {
    global DROPS
    set target [track_y $net]
    set low [expr {min($y, $target)}]
    set high [expr {max($y, $target)}]
    foreach other $DROPS {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < 0.595 && $other_low < $high + 0.3 && $low < $other_high + 0.3} {
            error "drop of $net at $x, $y meets the drop of $other_net at $other_x"
        }
    }
    lappend DROPS [list $net $x $low $high]
    via 1 $x $y
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    via 2 $x $target
    reach $net $x
}
