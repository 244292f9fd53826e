source [file join [file dirname [info script]] common.tcl]

# DEVICE CELLS
# The PMOS have their gate contacts on top and the NMOS on the bottom, so
# the sources of both rows reach the tie rings between them on Metal1.

set mos_common {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 1}
set pmos [dict merge $mos_common {botc 0}]
set nmos [dict merge $mos_common {topc 0}]
make_device casc_bias_mpb sg13_hv_pmos [dict merge $pmos {w 11.25 l 1 nf 4}]
make_device casc_bias_mpbc sg13_hv_pmos [dict merge $pmos {w 11 l 0.5 nf 2}]
make_device casc_bias_mpt sg13_hv_pmos [dict merge $pmos {w 8 l 0.5 nf 1}]
make_device casc_bias_mpb2 sg13_hv_pmos [dict merge $pmos {w 4 l 2 nf 1}]
make_device casc_bias_mnq sg13_hv_nmos [dict merge $nmos {w 12.5 l 0.5 nf 4}]
make_device casc_bias_mnqc sg13_hv_nmos [dict merge $nmos {w 4 l 0.5 nf 2}]
make_device casc_bias_mnt sg13_hv_nmos [dict merge $nmos {w 2 l 0.5 nf 1}]
make_device casc_bias_mnb sg13_hv_nmos [dict merge $nmos {w 2 l 15 nf 1}]
make_device casc_bias_cvcn cap_cmim {w 24 l 24 doports 0}
make_device casc_bias_cvcp cap_cmim {w 28 l 28 doports 0}

load casc_bias
box values 0 0 0 0

# FLOORPLAN
# The NMOS row sits under CVCN at the bottom, the PMOS row in the n-well
# under CVCP at the top, and the two tie rings meet between them. The rows
# are aligned on the active edges next to the rings (n_top and p_bottom).
# Cells are centred on their gates, and the one-sided gate contact moves
# each active area off centre. Offsets below are from the generated cells.

set edge_x 31.8
set top_y 61.0
set n_top 26.2                          ;# top of every NMOS active
set p_bottom 31.52                      ;# bottom of every PMOS active
set ptap_top [expr {$n_top + 1.7}]
set well_bottom [expr {$ptap_top + 0.9}]

set mpb_x 5.8
set mpbc_x 10.5
set mpt_x 13.5
set mpb2_x 16.8
set mnq_x 4.4
set mnqc_x 8.0
set mnt_x 11.0
set mnb_x 20.6

# RINGS
ring ptap 0.62 0.27 [expr {$edge_x - 0.62}] $ptap_top 0.6
rect nwell 0 $well_bottom $edge_x $top_y
ring ntap 0.62 [expr {$well_bottom + 0.62}] [expr {$edge_x - 0.62}] [expr {$top_y - 0.62}] 1.0
set ntap_inner [expr {$well_bottom + 1.62}]

proc to_ring {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# PMOS ROW
place casc_bias_mpb MPB $mpb_x [expr {$p_bottom + 5.72}]
place casc_bias_mpbc MPBC $mpbc_x [expr {$p_bottom + 5.595}]
place casc_bias_mpt MPT $mpt_x [expr {$p_bottom + 4.095}]
place casc_bias_mpb2 MPB2 $mpb2_x [expr {$p_bottom + 2.095}]

foreach x [list [expr {$mpb_x - 2.76}] $mpb_x [expr {$mpb_x + 2.76}] [expr {$mpb2_x + 1.19}]] {
    to_ring $x $ntap_inner [expr {$p_bottom + 0.1}]
}

# VCN1 joins the MPB drains to the MPBC sources
set vcn1 [list [expr {$p_bottom + 3.5}] [expr {$p_bottom + 7.5}]]
rect m2 [expr {$mpb_x - 1.53}] [lindex $vcn1 0] [expr {$mpbc_x + 1.03}] [lindex $vcn1 1]
foreach x [list [expr {$mpb_x - 1.38}] [expr {$mpb_x + 1.38}] [expr {$mpbc_x - 0.88}] [expr {$mpbc_x + 0.88}]] {
    column_via $x $vcn1
}

# XP on Metal1 from the MPT source to the MPB2 drain
rect m1 [expr {$mpt_x + 0.31}] [expr {$p_bottom + 1.0}] [expr {$mpb2_x - 1.06}] [expr {$p_bottom + 3.0}]

# MPT drain to its own gate
rect m1 [expr {$mpt_x - 0.57}] [expr {$p_bottom + 7.9}] [expr {$mpt_x - 0.31}] [expr {$p_bottom + 8.3}]

# NMOS ROW
place casc_bias_mnq MNQ $mnq_x [expr {$n_top - 6.345}]
place casc_bias_mnqc MNQC $mnqc_x [expr {$n_top - 2.095}]
place casc_bias_mnt MNT $mnt_x [expr {$n_top - 1.095}]
place casc_bias_mnb MNB $mnb_x [expr {$n_top - 1.095}]

foreach x [list [expr {$mnq_x - 1.76}] $mnq_x [expr {$mnq_x + 1.76}] [expr {$mnb_x + 7.69}]] {
    to_ring $x [expr {$n_top - 0.1}] [expr {$n_top + 1.1}]
}

# VCP1 joins the MNQ drains to the MNQC sources
set vcp1 [list [expr {$n_top - 3.8}] [expr {$n_top - 0.2}]]
rect m2 [expr {$mnq_x - 1.03}] [lindex $vcp1 0] [expr {$mnqc_x + 1.03}] [lindex $vcp1 1]
foreach x [list [expr {$mnq_x - 0.88}] [expr {$mnq_x + 0.88}] [expr {$mnqc_x - 0.88}] [expr {$mnqc_x + 0.88}]] {
    column_via $x $vcp1
}

# XN on Metal1 from the MNT source to the MNB drain
rect m1 [expr {$mnt_x + 0.31}] [expr {$n_top - 1.6}] [expr {$mnb_x - 7.56}] [expr {$n_top - 0.4}]

# MNT drain to its own gate
rect m1 [expr {$mnt_x - 0.57}] [expr {$n_top - 2.3}] [expr {$mnt_x - 0.31}] [expr {$n_top - 1.9}]

# GATE LINES
# VP and VN leave to the left on Metal2 from the mirror gates. VCP and VCN
# each join their gates on a Metal1 line beyond the row, and a Metal3 line
# at the same height carries them to the left edge and the cap.

set vp_y [expr {$p_bottom + 11.47}]
bar_via [expr {$mpb_x - 2.6}] [expr {$mpb_x + 2.6}] $vp_y
rect m2 0 [expr {$vp_y - 0.15}] [expr {$mpb_x + 2.65}] [expr {$vp_y + 0.15}]

set vn_y [expr {$n_top - 12.72}]
bar_via [expr {$mnq_x - 1.6}] [expr {$mnq_x + 1.6}] $vn_y
rect m2 0 [expr {$vn_y - 0.15}] [expr {$mnq_x + 1.65}] [expr {$vn_y + 0.15}]

set vcp_y [expr {$p_bottom + 12.2}]
set vcp_join 12.0
rect m1 [expr {$mpbc_x - 0.15}] [expr {$vcp_y - 0.15}] [expr {$mpb2_x + 0.15}] [expr {$vcp_y + 0.15}]
foreach {x bar} [list $mpbc_x 11.22 $mpt_x 8.22 $mpb2_x 4.22] {   ;# gate bar heights
    rect m1 [expr {$x - 0.15}] [expr {$p_bottom + $bar}] [expr {$x + 0.15}] $vcp_y
}
via_stack {via1 via2} [expr {$vcp_join - 0.2}] [expr {$vcp_y - 0.1}] [expr {$vcp_join + 0.2}] [expr {$vcp_y + 0.1}]
rect m3 0 [expr {$vcp_y - 0.15}] [expr {$vcp_join + 0.25}] [expr {$vcp_y + 0.15}]

set vcn_y [expr {$n_top - 5.2}]
rect m1 [expr {$mnqc_x - 0.15}] [expr {$vcn_y - 0.15}] [expr {$mnb_x + 0.15}] [expr {$vcn_y + 0.15}]
foreach {x bar} [list $mnqc_x 4.22 $mnt_x 2.22 $mnb_x 2.22] {   ;# gate bar depths
    rect m1 [expr {$x - 0.15}] $vcn_y [expr {$x + 0.15}] [expr {$n_top - $bar}]
}
via_stack {via1 via2} [expr {$mpbc_x - 0.2}] [expr {$vcn_y - 0.1}] [expr {$mpbc_x + 0.2}] [expr {$vcn_y + 0.1}]
rect m3 0 [expr {$vcn_y - 0.15}] [expr {$mpbc_x + 0.25}] [expr {$vcn_y + 0.15}]

# CROSSINGS
# The MPBC drain (VCN) and the MNQC drain (VCP) cross between the rows on
# Metal3. Their columns are stretched into the gap before the rings and
# take their vias there, so neither net runs under the other cap.

rect m1 [expr {$mpbc_x - 0.13}] [expr {$p_bottom - 0.8}] [expr {$mpbc_x + 0.13}] [expr {$p_bottom + 0.1}]
via_stack {via1 via2} [expr {$mpbc_x - 0.1}] [expr {$p_bottom - 0.75}] [expr {$mpbc_x + 0.1}] [expr {$p_bottom - 0.25}]
rect m3 [expr {$mpbc_x - 0.15}] $vcn_y [expr {$mpbc_x + 0.15}] [expr {$p_bottom - 0.2}]

rect m1 [expr {$mnqc_x - 0.13}] [expr {$n_top - 0.1}] [expr {$mnqc_x + 0.13}] [expr {$n_top + 0.8}]
via_stack {via1 via2} [expr {$mnqc_x - 0.1}] [expr {$n_top + 0.25}] [expr {$mnqc_x + 0.1}] [expr {$n_top + 0.75}]
rect m3 [expr {$mnqc_x - 0.15}] [expr {$n_top + 0.2}] [expr {$mnqc_x + 0.15}] $vcp_y

# MIM CAPACITORS
# CVCN (VSS below) covers the NMOS row and CVCP (VDD below) the PMOS row.
# Each top plate leaves on a TopMetal1 tab to a Metal5 island at the left
# edge over its Metal3 line. Via4 keeps 0.81 um from the MIM (MIM.i).

set cvcn_x 15.0
set cvcn_y [expr {$n_top - 12.6}]
set cvcp_x 17.0
set cvcp_y [expr {$p_bottom - 0.2 + 14.6}]
place casc_bias_cvcn CVCN $cvcn_x $cvcn_y
place casc_bias_cvcp CVCP $cvcp_x $cvcp_y

set island_x 1.0
foreach {line cap_x} [list $vcn_y $cvcn_x $vcp_y $cvcp_x] {
    set tab_y [expr {$line - 2.2}]
    rect m6 [expr {$island_x - 1.0}] [expr {$tab_y - 1.0}] [expr {$cap_x - 11.0}] [expr {$tab_y + 1.0}]
    rect m5 [expr {$island_x - 0.8}] [expr {$tab_y - 1.2}] [expr {$island_x + 0.8}] [expr {$line + 0.4}]
    rect via5 [expr {$island_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$island_x + 0.31}] [expr {$tab_y + 0.31}]
    via_stack {via3 via4} [expr {$island_x - 0.2}] [expr {$line - 0.2}] [expr {$island_x + 0.2}] [expr {$line + 0.2}]
}

# Bottom plates to the tie rings on Metal5 tabs
foreach {ring_x y} [list 0.92 5.0 1.12 [expr {$top_y - 5.0}]] {
    rect m5 [expr {$ring_x - 0.3}] [expr {$y - 0.5}] 3.0 [expr {$y + 0.5}]
    via_stack {via1 via2 via3 via4} [expr {$ring_x - 0.2}] [expr {$y - 0.2}] [expr {$ring_x + 0.2}] [expr {$y + 0.2}]
}

# PORTS
label_port VDD m1 1 [expr {$edge_x - 1.62}] [expr {$top_y - 10.0}] [expr {$edge_x - 0.62}] [expr {$top_y - 9.0}]
label_port VSS m1 2 [expr {$edge_x - 1.22}] 10.0 [expr {$edge_x - 0.62}] 11.0
label_port VP m2 3 0 [expr {$vp_y - 0.15}] 0.3 [expr {$vp_y + 0.15}]
label_port VCP m3 4 0 [expr {$vcp_y - 0.15}] 0.3 [expr {$vcp_y + 0.15}]
label_port VN m2 5 0 [expr {$vn_y - 0.15}] 0.3 [expr {$vn_y + 0.15}]
label_port VCN m3 6 0 [expr {$vcn_y - 0.15}] 0.3 [expr {$vcn_y + 0.15}]

# OUTPUT

write_gds casc_bias
quit -noprompt
