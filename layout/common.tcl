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
