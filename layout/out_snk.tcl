source [file join [file dirname [info script]] common.tcl]

# DEVICE CELLS

set mos_common {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}
make_device out_snk_mn_row sg13_hv_nmos [dict merge $mos_common {w 20 l 2.8 nf 22 conn_gates 0 topc 0}]
make_device out_snk_mn_cascode sg13_hv_nmos [dict merge $mos_common {w 8 l 0.5 nf 2 conn_gates 1 botc 0}]
make_device out_snk_mn_clamp sg13_hv_nmos [dict merge $mos_common {w 1 l 0.5 nf 1 conn_gates 1 topc 0}]
make_device out_snk_mp_copy sg13_hv_pmos [dict merge $mos_common {w 15 l 1 nf 6 conn_gates 1 botc 0}]
make_device out_snk_mp_cascode sg13_hv_pmos [dict merge $mos_common {w 5 l 0.5 nf 2 conn_gates 1 botc 0}]

load out_snk
box values 0 0 0 0

# FLOORPLAN
# From the bottom: the ISNK pins, the cascode row, the VCN and VNO lines,
# the matched NMOS row and, above a substrate tie, the PMOS copy in its own
# well. The NMOS row has its gates contacted below and its sources run up
# to the tie. Offsets follow the generated diffusions: 70.26 x 20 um for
# the NMOS row, 2.06 x 8 um for an NMOS cascode, 8.58 x 15 um for MR and
# 2.06 x 5 um for MRC. A cell with one gate contact only has its diffusion
# moved 0.095 um away from that contact. The tie ring stops 0.27 um inside
# the block edges, where its thick-oxide layer ends.

set pitch 3.18                          ;# finger pitch of the NMOS row
set row_x 37.0
set main_y 21.75
set cascode_y [expr {$main_y - 15.25}]
set edge_x [expr {$row_x + 37.0}]
set ring_top [expr {$main_y + 11.7}]

proc column_x {k} {
    global row_x pitch
    return [expr {$row_x + ($k - 11) * $pitch}]
}

# NMOS ROW
# One diffusion of 22 fingers. Each drain column is one half of a device,
# placed A B C D R R D C B A (sinks 0 to 3, R for MNR), and a dummy finger
# on VSS closes each end.

place out_snk_mn_row MN $row_x $main_y

foreach {net span} {D0 {6.3 9.7} D1 {2.3 5.7} D2 {-1.7 1.7} D3 {-5.7 -2.3} DR {-9.7 -6.3}} {
    set track($net) [list [expr {$main_y + 0.095 + [lindex $span 0]}] [expr {$main_y + 0.095 + [lindex $span 1]}]]
    rect m2 [expr {[column_x 2] - 0.3}] [lindex $track($net) 0] [expr {[column_x 20] + 0.3}] [lindex $track($net) 1]
}
set drain_nets {D0 D1 D2 D3 DR DR D3 D2 D1 D0}
for {set slot 0} {$slot < 10} {incr slot} {
    column_via [column_x [expr {2 * $slot + 2}]] $track([lindex $drain_nets $slot])
}

# Sources run up to the tie
foreach k {0 1 3 5 7 9 11 13 15 17 19 21 22} {
    set x [column_x $k]
    rect m1 [expr {$x - 0.13}] [expr {$main_y + 9.975}] [expr {$x + 0.13}] $ring_top
}

# VNO joins fingers 1 to 20, dummy fingers go to the end columns
set bar_y [expr {$main_y - 10.125}]
set gate_span [expr {9.5 * $pitch + 1.28}]  ;# half length of the VNO bar
bar_via [expr {$row_x - $gate_span}] [expr {$row_x + $gate_span}] $bar_y
foreach {column side} {0 1 22 -1} {
    set x [column_x $column]
    rect m1 [expr {$x - 0.13 * $side}] [expr {$bar_y - 0.08}] [expr {$x + 0.3 * $side}] [expr {$main_y - 9.785}]
}

# PMOS COPY
# MR and MRC stand on the same bottom line, MRC on the right. VP leaves
# from the top bar of MR and VCP from the top bar of MRC, both over the well.

set mrc_x [expr {$edge_x - 3.65}]
set mr_x [expr {$mrc_x - 6.32}]
set mr_y [expr {$main_y + 22.915}]
set mrc_y [expr {$mr_y - 5.0}]
place out_snk_mp_copy MR $mr_x $mr_y
place out_snk_mp_cascode MRC $mrc_x $mrc_y

set pring_left [expr {$mr_x - 6.29}]
set pring_bottom [expr {$mr_y - 9.595}]
set pring_top [expr {$mr_y + 9.8}]
ring ntap $pring_left $pring_bottom [expr {$edge_x - 0.62}] $pring_top 1.0
rect nwell [expr {$pring_left - 0.62}] [expr {$pring_bottom - 0.62}] $edge_x [expr {$pring_top + 0.62}]

# net1 track, MR sources down to the ring
set net1 [list [expr {$mrc_y + 0.3}] [expr {$mrc_y + 2.2}]]
rect m2 [expr {$mr_x - 4.29}] [lindex $net1 0] [expr {$mrc_x + 1.03}] [lindex $net1 1]
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {$mr_x + ($k - 3) * 1.38}]
    if {$k % 2} {
        column_via $x $net1
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$pring_bottom + 1.0}] [expr {$x + 0.13}] [expr {$mr_y - 7.475}]
    }
}
foreach dx {-0.88 0.88} {column_via [expr {$mrc_x + $dx}] $net1}

# VP and VCP lines
set vp_line [list [expr {$mr_y + 7.52}] [expr {$mr_y + 8.3}]]
bar_via [expr {$mr_x - 4.04}] [expr {$mr_x + 4.04}] [expr {$mr_y + 7.625}]
rect m2 [expr {$mr_x - 4.09}] [lindex $vp_line 0] $edge_x [lindex $vp_line 1]
set vcp_line [list [expr {$mrc_y + 2.52}] [expr {$mrc_y + 3.3}]]
bar_via [expr {$mrc_x - 0.78}] [expr {$mrc_x + 0.78}] [expr {$mrc_y + 2.625}]
rect m2 [expr {$mrc_x - 0.83}] [lindex $vcp_line 0] $edge_x [lindex $vcp_line 1]

# VNO leaves the MRC drain on Metal3, straight down to the VNO line
set vno_line [list [expr {$bar_y - 0.805}] [expr {$bar_y + 0.105}]]
rect m2 [expr {$row_x - $gate_span - 0.05}] [lindex $vno_line 0] [expr {$mrc_x + 0.4}] [lindex $vno_line 1]
via_stack {via1 via2} [expr {$mrc_x - 0.1}] [expr {$mrc_y - 2.2}] [expr {$mrc_x + 0.1}] [expr {$mrc_y - 0.6}]
rect m3 [expr {$mrc_x - 0.35}] [lindex $vno_line 0] [expr {$mrc_x + 0.35}] [expr {$mrc_y - 0.55}]
via via2 [expr {$mrc_x - 0.3}] [expr {[lindex $vno_line 0] + 0.1}] [expr {$mrc_x + 0.3}] [expr {[lindex $vno_line 1] - 0.1}]

# CASCODES
# MC[k] stands under the left half of M[k] and MNRC under the middle of
# MNR. A source pad on Metal2 rises to its drain track on Metal3. MC[k]
# drains drop to the ISNK pins, MNRC drains up into the VNO line.

set upper [list [expr {$cascode_y + 1.9}] [expr {$cascode_y + 3.8}]]
set lower [list [expr {$cascode_y - 3.9}] [expr {$cascode_y - 2.0}]]
proc source_pad {x pad stub_x track} {
    rect m2 [expr {$x - 1.11}] [lindex $pad 0] [expr {$x + 1.11}] [lindex $pad 1]
    foreach dx {-0.88 0.88} {column_via [expr {$x + $dx}] $pad}
    rect m3 [expr {$stub_x - 0.35}] [lindex $pad 0] [expr {$stub_x + 0.35}] [lindex $track 1]
    foreach span [list $pad $track] {
        via via2 [expr {$stub_x - 0.3}] [expr {[lindex $span 0] + 0.1}] [expr {$stub_x + 0.3}] [expr {[lindex $span 1] - 0.1}]
    }
}

for {set k 0} {$k < 4} {incr k} {
    set x [column_x [expr {2 * $k + 2}]]
    place out_snk_mn_cascode MC$k $x $cascode_y
    source_pad $x $upper $x $track(D$k)
    column_via $x $lower
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {[lindex $lower 1] - 0.05}]
}

place out_snk_mn_cascode MNRC $row_x $cascode_y
source_pad $row_x $lower [expr {$row_x + 0.75}] $track(DR)
column_via $row_x $upper
rect m2 [expr {$row_x - 0.15}] [expr {[lindex $upper 0] + 0.05}] [expr {$row_x + 0.15}] [lindex $vno_line 1]

# VCN joins the top bars on Metal1 and crosses the tie on Metal2
set vcn_line [list [expr {$cascode_y + 4.045}] [expr {$cascode_y + 4.5}]]
set vcn_x [expr {$edge_x - 2.2}]
rect m1 [expr {[column_x 2] - 0.88}] [lindex $vcn_line 0] [expr {$vcn_x + 0.4}] [lindex $vcn_line 1]
via via1 [expr {$vcn_x - 0.3}] [expr {[lindex $vcn_line 0] + 0.1}] [expr {$vcn_x + 0.3}] [expr {[lindex $vcn_line 1] - 0.1}]
rect m2 [expr {$vcn_x - 0.35}] [expr {[lindex $vcn_line 0] + 0.05}] $edge_x [expr {[lindex $vcn_line 1] - 0.05}]

# CLAMP
# MCL sits at the right end of the cascode row, its source tied to the ring.

set cl_x [expr {$row_x + 30.0}]
place out_snk_mn_clamp MCL $cl_x $cascode_y
column_via [expr {$cl_x - 0.44}] [list [expr {$cascode_y - 0.3}] [expr {$cascode_y + 0.5}]]
rect m2 [expr {$cl_x - 0.59}] [expr {$cascode_y - 0.25}] [expr {$cl_x - 0.29}] [lindex $vno_line 1]
rect m1 [expr {$cl_x + 0.31}] [expr {$cascode_y - 0.3}] [expr {$edge_x - 0.5}] [expr {$cascode_y + 0.5}]
set enb_line [list [expr {$cascode_y - 1.3}] [expr {$cascode_y - 0.52}]]
bar_via [expr {$cl_x - 0.34}] [expr {$cl_x + 0.34}] [expr {$cascode_y - 0.625}]
rect m2 [expr {$cl_x - 0.39}] [lindex $enb_line 0] $edge_x [lindex $enb_line 1]

# SUBSTRATE TIES
ring ptap 0.27 [expr {$cascode_y - 5.9}] [expr {$edge_x - 0.27}] $ring_top 0.6

# PORTS
label_port VDD m1 1 $pring_left [expr {$mr_y - 0.5}] [expr {$pring_left + 1.0}] [expr {$mr_y + 0.5}]
label_port VSS m1 2 0.27 [expr {$main_y - 0.5}] 0.87 [expr {$main_y + 0.5}]
label_port ENB m2 3 [expr {$edge_x - 0.6}] [lindex $enb_line 0] $edge_x [lindex $enb_line 1]
label_port VP m2 4 [expr {$edge_x - 0.6}] [lindex $vp_line 0] $edge_x [lindex $vp_line 1]
label_port VCP m2 5 [expr {$edge_x - 0.6}] [lindex $vcp_line 0] $edge_x [lindex $vcp_line 1]
label_port VCN m2 6 [expr {$edge_x - 0.6}] [expr {[lindex $vcn_line 0] + 0.05}] $edge_x [expr {[lindex $vcn_line 1] - 0.05}]
label_port VNO m3 7 [expr {$mrc_x - 0.35}] [expr {$ring_top + 0.2}] [expr {$mrc_x + 0.35}] [expr {$ring_top + 0.8}]
for {set k 0} {$k < 4} {incr k} {
    set x [column_x [expr {2 * $k + 2}]]
    label_port ISNK$k m2 [expr {$k + 8}] [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}

# OUTPUT

write_gds out_snk
quit -noprompt
