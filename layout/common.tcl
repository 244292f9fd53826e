# Procs shared by every layout script. Coordinates are in um.

set out_dir build/layout
file mkdir $out_dir
drc off
snap internal

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# A cut area with both metals 0.05 um wider, for the end-cap rules. On a
# gate bar (0.16 um) the metal grows to 0.21 um across it and no more, to
# keep 0.18 um from the ends of the source and drain columns.
proc via {cut x1 y1 x2 y2 {grow_y 0.05}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x1 - 0.05}] [expr {$y1 - $grow_y}] [expr {$x2 + 0.05}] [expr {$y2 + $grow_y}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

proc bar_via {x1 x2 y} {
    via via1 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] 0.005
}

proc via_stack {cuts x1 y1 x2 y2} {
    foreach cut $cuts {via $cut $x1 $y1 $x2 $y2}
}

# Substrate tie with contacts along its whole length (LU.d1)
proc ptap {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc ntap {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect hvnsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc ring {kind x1 y1 x2 y2 width} {
    $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    $kind $x1 [expr {$y2 - $width}] $x2 $y2
    $kind $x1 $y1 [expr {$x1 + $width}] $y2
    $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

proc make_device {name kind params} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
}

proc place {cell name x y {orient 0}} {
    box position [on_grid $x]um [on_grid $y]um
    getcell $cell $orient child 0 0
    identify $name
}

# Via1 from a device's source/drain column onto a track
proc column_via {x track} {
    lassign $track y1 y2
    via via1 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
}

proc label_port {name layer index x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Magic writes rppd without its EXTBlock (111/0), so each resistor row gets
# the layer in the GDS, 0.18 um beyond its poly (Rppd.d). Boxes are x1 y1 x2 y2.
proc write_gds {cell {extblock_boxes {}}} {
    global out_dir
    set gds $out_dir/$cell.gds
    gds write $gds
    if {[llength $extblock_boxes] > 0} {
        set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
        exec $python -c {
import sys
import klayout.db as db
path, cell, values = sys.argv[1], sys.argv[2], [float(value) for value in sys.argv[3:]]
layout = db.Layout()
layout.read(path)
shapes = layout.cell(cell).shapes(layout.layer(111, 0))
for k in range(0, len(values), 4):
    shapes.insert(db.DBox(*values[k:k + 4]))
layout.write(path)
} $gds $cell {*}[concat {*}$extblock_boxes]
    }
}

# PAIR ARRAY
# Metal3 spines and their vias onto Metal2 tracks, and the source and drain
# tracks, column vias and gate buses of a 3x3 array of pair units with MN1
# in the middle, as bias_core and kick_ref draw it. The array's geometry
# and track list come from the calling script.
proc spine {span y1 y2} {
    rect m3 [lindex $span 0] $y1 [lindex $span 1] $y2
}

proc spine_via {span track} {
    lassign $track y1 y2
    via via2 [expr {[lindex $span 0] + 0.1}] [expr {$y1 + 0.1}] \
        [expr {[lindex $span 1] - 0.1}] [expr {$y2 - 0.1}]
}

# MN1 at the centre of the 3x3 array, the eight MN2 units around it, a ring of
# dummies and the substrate tie ring, with the dummies shorted to the ring
proc pair_array_place {prefix unit_half} {
    foreach name {mn_x mn_y mn_pitch_x mn_pitch_y side_x end_y ring_x ring_y} {
        upvar #0 $name $name
    }
    set unit_names {{MN2F MN2G MN2H} {MN2D MN1 MN2E} {MN2A MN2B MN2C}}
    for {set row 0} {$row < 3} {incr row} {
        for {set col 0} {$col < 3} {incr col} {
            set x [expr {$mn_x + ($col - 1) * $mn_pitch_x}]
            set y [expr {$mn_y + ($row - 1) * $mn_pitch_y}]
            place ${prefix}_mn_unit [lindex $unit_names $row $col] $x $y
        }
    }

    set side_x [expr {$mn_pitch_x + $unit_half + 0.3 + 1.03}]
    set end_y [expr {$mn_pitch_y + 5.0 + 1.14 + 1.0}]
    foreach sx {-1 1} {
        for {set row -1} {$row <= 1} {incr row} {
            place ${prefix}_mn_dummy_side MND_S${sx}_$row \
                [expr {$mn_x + $sx * $side_x}] [expr {$mn_y + $row * $mn_pitch_y}]
        }
    }
    foreach sy {-1 1} {
        for {set col -1} {$col <= 1} {incr col} {
            place ${prefix}_mn_dummy_end MND_E${sy}_$col \
                [expr {$mn_x + $col * $mn_pitch_x}] [expr {$mn_y + $sy * $end_y}]
        }
        foreach sx {-1 1} {
            place ${prefix}_mn_dummy_corner MND_C${sx}_$sy \
                [expr {$mn_x + $sx * $side_x}] [expr {$mn_y + $sy * $end_y}]
        }
    }

    set ring_x [expr {$side_x + 1.03 + 0.4}]
    set ring_y [expr {$end_y + 1.37 + 0.35}]
    ring ptap [expr {$mn_x - $ring_x - 0.6}] [expr {$mn_y - $ring_y - 0.6}] \
        [expr {$mn_x + $ring_x + 0.6}] [expr {$mn_y + $ring_y + 0.6}] 0.6

    foreach sx {-1 1} {
        set inner [expr {$mn_x + $sx * ($side_x - 1.03)}]
        set outer [expr {$mn_x + $sx * $ring_x}]
        rect m1 [expr {min($inner, $outer)}] [expr {$mn_y - $ring_y}] \
            [expr {max($inner, $outer)}] [expr {$mn_y + $ring_y}]
    }
    foreach sy {-1 1} {
        set inner [expr {$mn_y + $sy * ($end_y - 1.325)}]
        set outer [expr {$mn_y + $sy * $ring_y}]
        rect m1 [expr {$mn_x - $ring_x}] [expr {min($inner, $outer)}] \
            [expr {$mn_x + $ring_x}] [expr {max($inner, $outer)}]
    }
}

proc pair_array_wiring {fingers d2n_top_end cascode_bus_end bus_left} {
    foreach name {mn_x mn_y mn_pitch_x mn_pitch_y side_x row_tracks track_end array_left
                  spine_vn track gate_bars vn_buses vn_end vn_cascode_bus} {
        upvar #0 $name $name
    }
    set half [expr {0.44 * $fingers}]

    for {set row 0} {$row < 3} {incr row} {
        set y [expr {$mn_y + ($row - 1) * $mn_pitch_y}]
        foreach {net span} $row_tracks($row) {
            set y1 [expr {$y + [lindex $span 0]}]
            set y2 [expr {$y + [lindex $span 1]}]
            set x1 $array_left
            set x2 [dict get $track_end $net]
            if {$net eq "VSS"} {set x1 [expr {$mn_x - $side_x - 0.7}]}
            if {$net eq "D2N" && $row == 2} {set x2 $d2n_top_end}
            rect m2 $x1 $y1 $x2 $y2
            set track($row,$net) [list $y1 $y2]
        }
        for {set col 0} {$col < 3} {incr col} {
            set x0 [expr {$mn_x + ($col - 1) * $mn_pitch_x}]
            if {$row == 1 && $col == 1} {
                set drain D1N
                set source VSS
            } else {
                set drain D2N
                set source VS
            }
            for {set k 0} {$k <= $fingers} {incr k} {
                set net [expr {$k % 2 ? $source : $drain}]
                column_via [expr {$x0 - $half + 0.88 * $k}] $track($row,$net)
            }
        }
    }
    column_via [expr {$mn_x - $side_x}] $track(1,VSS)

    # gate buses over the bars between rows and at both ends
    set vn_end [expr {[lindex $spine_vn 1] + 0.3}]
    set gate_bars {}
    for {set row 0} {$row < 3} {incr row} {
        set y [expr {$mn_y + ($row - 1) * $mn_pitch_y}]
        lappend gate_bars [expr {$y - 5.22}] [expr {$y + 5.22}]
    }
    foreach bar $gate_bars {
        for {set col -1} {$col <= 1} {incr col} {
            set x0 [expr {$mn_x + $col * $mn_pitch_x}]
            bar_via [expr {$x0 - $half + 0.1}] [expr {$x0 + $half - 0.1}] $bar
        }
    }
    set vn_buses {}
    set bar_bottom [lindex $gate_bars 0]
    set bar_top [lindex $gate_bars end]
    lappend vn_buses [list [expr {$bar_bottom - 0.5}] [expr {$bar_bottom + 0.145}] $vn_end]
    foreach {lower upper} [lrange $gate_bars 1 end-1] {
        set x2 [expr {$lower > $mn_y ? $cascode_bus_end : $vn_end}]
        lappend vn_buses [list [expr {$lower - 0.145}] [expr {$upper + 0.145}] $x2]
    }
    lappend vn_buses [list [expr {$bar_top - 0.145}] [expr {$bar_top + 0.5}] $vn_end]
    foreach bus $vn_buses {
        lassign $bus y1 y2 x2
        rect m2 $bus_left $y1 $x2 $y2
    }
    set vn_cascode_bus [lrange [lindex $vn_buses 2] 0 1]
}
