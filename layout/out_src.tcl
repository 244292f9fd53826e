source [file join [file dirname [info script]] common.tcl]

# DEVICE CELLS

set mos_common {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}
make_device out_src_mp_half sg13_hv_pmos [dict merge $mos_common {w 15 l 1 nf 3 conn_gates 1 topc 0}]
make_device out_src_mp_cascode sg13_hv_pmos [dict merge $mos_common {w 10 l 0.5 nf 2 conn_gates 1 topc 0}]

load out_src
box values 0 0 0 0

# FLOORPLAN
# The main devices sit in one row at the bottom of the well and the
# cascodes stand in a row above them, both with their gates contacted
# below. The ISRC lines leave the cascode drains straight up, out of the
# well, to the pins on the top edge, and cross no gate line on the way.
# VP and VCP leave to the right over the well. Offsets follow the generated
# diffusions: 4.44 x 15 um for a half and 2.06 x 10 um for a cascode, each
# moved 0.095 um up because it has no top gate contact.

set half_pitch 5.0
set main_x 27.34                        ;# centre of the row, between the D halves
set main_y 10.475
set cascode_y [expr {$main_y + 14.05}]
proc slot_x {slot} {
    global main_x half_pitch
    return [expr {$main_x + ($slot - 4.5) * $half_pitch}]
}

set ring_left [expr {[slot_x 0] - 4.22}]
set ring_right [expr {[slot_x 9] + 4.22}]
set ring_bottom [expr {$main_y - 9.855}]
set ring_top [expr {$cascode_y + 7.0}]
set well_top [expr {$ring_top + 0.62}]
set edge_x [expr {$ring_right + 0.62}]
set strip [list [expr {$well_top + 1.0}] [expr {$well_top + 1.6}]]
set top_y [expr {[lindex $strip 1] + 0.6}]

# MAIN ROW
# Each main device is split into two halves of three fingers, placed
# A B C D D C B A with a dummy at either end. The drains of every half face
# the centre of the row.

set half_nets {VDD S0 S1 S2 S3 S3 S2 S1 S0 VDD}
for {set slot 0} {$slot < 10} {incr slot} {
    place out_src_mp_half MP$slot [slot_x $slot] $main_y
}

foreach {net span} {S0 {4.8 7.2} S1 {1.8 4.2} S2 {-1.2 1.2} S3 {-4.2 -1.8} VDD {-7.2 -4.8}} {
    set track($net) [list [expr {$main_y + 0.095 + [lindex $span 0]}] [expr {$main_y + 0.095 + [lindex $span 1]}]]
    if {$net eq "VDD"} {
        rect m2 $ring_left [lindex $track($net) 0] $ring_right [lindex $track($net) 1]
    } else {
        rect m2 [expr {[slot_x 1] - 2.22}] [lindex $track($net) 0] [expr {[slot_x 8] + 2.22}] [lindex $track($net) 1]
    }
}
foreach x [list [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}]] {
    via via1 [expr {$x - 0.3}] [expr {[lindex $track(VDD) 0] + 0.1}] [expr {$x + 0.3}] [expr {[lindex $track(VDD) 1] - 0.1}]
}

for {set slot 0} {$slot < 10} {incr slot} {
    set net [lindex $half_nets $slot]
    set drain_parity [expr {$slot < 5 ? 1 : 0}]
    for {set k 0} {$k < 4} {incr k} {
        set column [expr {$k % 2 == $drain_parity ? $net : "VDD"}]
        column_via [expr {[slot_x $slot] - 2.07 + 1.38 * $k}] $track($column)
    }
}

# VP under the row, dummy gates to their outer column
set bar_y [expr {$main_y - 7.625}]
set vp_line [list [expr {$bar_y - 0.73}] [expr {$bar_y + 0.105}]]
for {set slot 1} {$slot < 9} {incr slot} {
    bar_via [expr {[slot_x $slot] - 1.97}] [expr {[slot_x $slot] + 1.97}] $bar_y
}
rect m2 [expr {[slot_x 1] - 2.02}] [lindex $vp_line 0] $edge_x [lindex $vp_line 1]
foreach column [list [expr {[slot_x 0] - 2.07}] [expr {[slot_x 9] + 2.07}]] {
    rect m1 [expr {$column - 0.15}] [expr {$bar_y - 0.08}] [expr {$column + 0.15}] [expr {$main_y - 7.285}]
}

# CASCODES
# MC[k] stands over the left half of M[k]. Its sources join on a Metal2 pad
# at the bottom and drop to the S track on Metal3, across the VCP line.
# The drain leaves from the top of the middle column. Both fingers stay in one
# device around a shared middle drain, which keeps a single drain junction
# in the well on each ISRC.

set source_pad [list [expr {$cascode_y - 4.75}] [expr {$cascode_y - 2.8}]]
set drain_via [list [expr {$cascode_y + 3.2}] [expr {$cascode_y + 5.0}]]
for {set k 0} {$k < 4} {incr k} {
    set x [slot_x [expr {$k + 1}]]
    place out_src_mp_cascode MC$k $x $cascode_y

    rect m2 [expr {$x - 1.11}] [lindex $source_pad 0] [expr {$x + 1.11}] [lindex $source_pad 1]
    foreach dx {-0.88 0.88} {column_via [expr {$x + $dx}] $source_pad}
    rect m3 [expr {$x - 0.35}] [lindex $track(S$k) 0] [expr {$x + 0.35}] [lindex $source_pad 1]
    foreach span [list $track(S$k) $source_pad] {
        via via2 [expr {$x - 0.3}] [expr {[lindex $span 0] + 0.1}] [expr {$x + 0.3}] [expr {[lindex $span 1] - 0.1}]
    }

    column_via $x $drain_via
    rect m2 [expr {$x - 0.15}] [expr {[lindex $drain_via 0] + 0.05}] [expr {$x + 0.15}] $top_y
}

# VCP joins the bottom bars on Metal1 and crosses the ring on Metal2
set vcp_line [list [expr {$cascode_y - 5.5}] [expr {$cascode_y - 5.045}]]
set vcp_x [slot_x 8]
rect m1 [expr {[slot_x 1] - 0.88}] [lindex $vcp_line 0] [expr {$vcp_x + 0.4}] [lindex $vcp_line 1]
via via1 [expr {$vcp_x - 0.3}] [expr {[lindex $vcp_line 0] + 0.1}] [expr {$vcp_x + 0.3}] [expr {[lindex $vcp_line 1] - 0.1}]
rect m2 [expr {$vcp_x - 0.35}] [expr {[lindex $vcp_line 0] + 0.05}] $edge_x [expr {[lindex $vcp_line 1] - 0.05}]

# WELL AND TIES
# The VSS strip above the well ties the substrate under the ISRC lines. It
# stops 0.27 um short of the block edges, where its thick-oxide layer ends.

ring ntap $ring_left $ring_bottom $ring_right $ring_top 1.0
rect nwell [expr {$ring_left - 0.62}] [expr {$ring_bottom - 0.62}] $edge_x $well_top
ptap 0.27 [lindex $strip 0] [expr {$edge_x - 0.27}] [lindex $strip 1]

# PORTS
label_port VDD m1 1 $ring_left [expr {$main_y - 0.5}] [expr {$ring_left + 1.0}] [expr {$main_y + 0.5}]
label_port VSS m1 2 0.27 [lindex $strip 0] 1.27 [lindex $strip 1]
label_port VP m2 3 [expr {$edge_x - 0.6}] [lindex $vp_line 0] $edge_x [lindex $vp_line 1]
label_port VCP m2 4 [expr {$edge_x - 0.6}] [expr {[lindex $vcp_line 0] + 0.05}] $edge_x [expr {[lindex $vcp_line 1] - 0.05}]
for {set k 0} {$k < 4} {incr k} {
    set x [slot_x [expr {$k + 1}]]
    label_port ISRC$k m2 [expr {$k + 5}] [expr {$x - 0.15}] [expr {$top_y - 0.5}] [expr {$x + 0.15}] $top_y
}

# OUTPUT

write_gds out_src
quit -noprompt
