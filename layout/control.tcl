source [file join [file dirname [info script]] common.tcl]

# DEVICE CELLS
# One gate contact each, on the side facing the other row, so the sources
# reach their tie rings on Metal1.

set mos_common {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 l 0.5 nf 1}
make_device control_mp sg13_hv_pmos [dict merge $mos_common {w 2 topc 0}]
make_device control_mn sg13_hv_nmos [dict merge $mos_common {w 1 botc 0}]

load control
box values 0 0 0 0

# FLOORPLAN
# One column per inverter or clamp pair, PMOS above NMOS, named so that
# the instances read I1P, I1N, MCLP, MCLN and so on. Cells are centred on
# their gates, and the single gate contact moves the active area 0.095 um
# away from it (PMOS -0.905 to 1.095, NMOS -0.595 to 0.405). Sources sit
# left of the gate, drains right.

set edge_x 16.71
set top_y 12.745
set ptap_top 4.4
set well_bottom 5.3
set n_y 2.3
set p_y 8.93

set column_names {I3 I4 I1 I2 MCL MCLC}
foreach name $column_names {
    set column_x($name) [expr {3.4 + 2.0 * [lsearch $column_names $name]}]
}
proc gate_x {name} {return $::column_x($name)}
proc drain_x {name} {return [expr {$::column_x($name) + 0.44}]}

set p_gate [expr {$p_y - 1.125}]
set n_gate [expr {$n_y + 0.625}]
set p_drain [list [expr {$p_y - 0.8}] [expr {$p_y + 1.0}]]
set n_drain [list [expr {$n_y - 0.5}] [expr {$n_y + 0.3}]]

# ROWS AND TIES
foreach name $column_names {
    place control_mp ${name}P $column_x($name) $p_y
    place control_mn ${name}N $column_x($name) $n_y
}

ring ptap 0.62 0.27 [expr {$edge_x - 0.62}] $ptap_top 0.6
rect nwell 0 $well_bottom $edge_x $top_y
ring ntap 0.62 [expr {$well_bottom + 0.62}] [expr {$edge_x - 0.62}] [expr {$top_y - 0.62}] 1.0

foreach name $column_names {
    set x [expr {$column_x($name) - 0.44}]
    rect m1 [expr {$x - 0.13}] [expr {$p_y + 1.0}] [expr {$x + 0.13}] [expr {$top_y - 1.62}]
    rect m1 [expr {$x - 0.13}] 0.87 [expr {$x + 0.13}] [expr {$n_y - 0.5}]
}

# GATES AND DRAINS
# Each inverter joins its two gates and its two drains with Metal2 straps
# across the tie rings. The clamps keep their PMOS and NMOS gates apart.

proc gate_via {x y} {
    bar_via [expr {$x - 0.2}] $x $y
}

foreach name {I3 I4 I1 I2} {
    set x $column_x($name)
    gate_via $x $p_gate
    gate_via $x $n_gate
    rect m2 [expr {$x - 0.25}] [expr {$n_gate - 0.105}] [expr {$x + 0.05}] [expr {$p_gate + 0.105}]
    set x [drain_x $name]
    column_via $x $p_drain
    column_via $x $n_drain
    rect m2 [expr {$x - 0.15}] [expr {[lindex $n_drain 0] + 0.05}] [expr {$x + 0.15}] [expr {[lindex $p_drain 1] - 0.05}]
}

# SIGNAL TRACKS
# Metal3 between the rows, RANGE and net1 on one line, EN and ENB on another

set track_y(ENA) 7.0
set track_y(RSEL) 6.2
set track_y(EN) 5.4
set track_y(ENB) 5.4
set track_y(RANGE) 4.6
set track_y(NET1) 4.6

proc track {net x1 x2} {
    set y $::track_y($net)
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc tap {net x} {
    set y $::track_y($net)
    via via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc gate_tap {net name} {
    tap $net [expr {[gate_x $name] - 0.1}]
}

# An inverter output on its track, from the drain to the right-hand edge
proc output {net name} {
    track $net [expr {[drain_x $name] - 0.15}] $::edge_x
    tap $net [drain_x $name]
}

# Clamp gates on stubs to ENA and ENB
foreach name {MCL MCLC} {
    set x $column_x($name)
    gate_via $x $p_gate
    gate_via $x $n_gate
    rect m2 [expr {$x - 0.25}] [expr {$track_y(ENA) - 0.15}] [expr {$x + 0.05}] [expr {$p_gate + 0.105}]
    rect m2 [expr {$x - 0.25}] [expr {$n_gate - 0.105}] [expr {$x + 0.05}] [expr {$track_y(ENB) + 0.15}]
}

track RANGE 0 [gate_x I3]
gate_tap RANGE I3
track NET1 [expr {[drain_x I3] - 0.15}] [gate_x I4]
tap NET1 [drain_x I3]
gate_tap NET1 I4

output RSEL I4

track EN 0 [gate_x I1]
gate_tap EN I1
output ENB I1
foreach name {I2 MCL MCLC} {gate_tap ENB $name}

output ENA I2
foreach name {MCL MCLC} {gate_tap ENA $name}

# CLAMP DRAINS
# Each leaves to the right at the height of its own row, so VP and VCP
# stay over the n-well and VN and VCN over the substrate. MCL uses Metal3
# to pass over the MCLC drains.

foreach span [list $p_drain $n_drain] {
    set y1 [expr {[lindex $span 0] + 0.05}]
    set y2 [expr {[lindex $span 1] - 0.05}]
    set x [drain_x MCL]
    column_via $x $span
    via via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    rect m3 [expr {$x - 0.15}] $y1 $edge_x $y2
    set x [drain_x MCLC]
    column_via $x $span
    rect m2 [expr {$x - 0.15}] $y1 $edge_x $y2
}

# PORTS
proc edge_port {net layer index y1 y2} {
    label_port $net $layer $index [expr {$::edge_x - 0.3}] $y1 $::edge_x $y2
}
proc track_port {net index x1 x2} {
    set y $::track_y($net)
    label_port $net m3 $index $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

label_port VDD m1 1 0.62 8.0 1.62 9.0
label_port VSS m1 2 0.62 1.5 1.22 2.5
track_port EN 3 0 0.3
track_port RANGE 4 0 0.3
foreach {net index} {ENB 5 ENA 6 RSEL 7} {
    track_port $net $index [expr {$edge_x - 0.3}] $edge_x
}
edge_port VP m3 8 [expr {[lindex $p_drain 0] + 0.05}] [expr {[lindex $p_drain 1] - 0.05}]
edge_port VCP m2 9 [expr {[lindex $p_drain 0] + 0.05}] [expr {[lindex $p_drain 1] - 0.05}]
edge_port VN m3 10 [expr {[lindex $n_drain 0] + 0.05}] [expr {[lindex $n_drain 1] - 0.05}]
edge_port VCN m2 11 [expr {[lindex $n_drain 0] + 0.05}] [expr {[lindex $n_drain 1] - 0.05}]

# OUTPUT

write_gds control
quit -noprompt
