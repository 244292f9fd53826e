source [file join [file dirname [info script]] common.tcl]

# DEVICE CELLS

set mos_common {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}
make_device bias_core_mn_unit sg13_hv_nmos [dict merge $mos_common {w 10 l 0.5 nf 10 conn_gates 1}]
make_device bias_core_mn_dummy_side sg13_hv_nmos [dict merge $mos_common {w 10 l 0.5 nf 2 conn_gates 1}]
make_device bias_core_mn_dummy_end sg13_hv_nmos [dict merge $mos_common {w 2 l 0.5 nf 10 conn_gates 1}]
make_device bias_core_mn_dummy_corner sg13_hv_nmos [dict merge $mos_common {w 2 l 0.5 nf 2 conn_gates 1}]
make_device bias_core_mnc_short sg13_hv_nmos [dict merge $mos_common {w 8 l 0.5 nf 2 conn_gates 1}]
make_device bias_core_mnc_long sg13_hv_nmos [dict merge $mos_common {w 8 l 1 nf 2 conn_gates 1}]
make_device bias_core_msw sg13_hv_nmos [dict merge $mos_common {w 10 l 0.5 nf 4 conn_gates 1}]
make_device bias_core_mp_pair sg13_hv_pmos [dict merge $mos_common {w 15 l 1 nf 14 conn_gates 0}]
make_device bias_core_mpc sg13_hv_pmos [dict merge $mos_common {w 15 l 0.5 nf 3 conn_gates 1}]
make_device bias_core_res rppd {w 1 l 14.5 nx 31 guard 0 bar 0 vias 0 doports 0}
make_device bias_core_cp cap_cmim {w 28 l 28 doports 0}
make_device bias_core_cn cap_cmim {w 34 l 34 doports 0}
set cc_size 2.0
make_device bias_core_cc cap_cmim [list w $cc_size l $cc_size doports 0]

load bias_core
box values 0 0 0 0

# FLOORPLAN
# The resistor row sits at the bottom, the NMOS array above it and the PMOS
# row on top. Spines on Metal3 run up the right-hand side between the arrays
# and the cascodes. The MIM caps cover the arrays on Metal5 and TopMetal1.
# Coordinates are in um. Device cells are centred on their gates, and the
# offsets below follow the generated diffusions: 9.1 x 10 um for an MN unit,
# 2.06 um wide for two fingers of 0.5 um, 19.62 x 15 um for the PMOS pair
# and 2.94 um wide for a PMOS cascode.

set res_x 1.2                           ;# centre of the left dummy resistor
set res_y 9.18
set res_pitch 1.48
set mn_x 17.7                           ;# centre of MN1
set mn_y [expr {$res_y + 28.88}]        ;# NMOS ring bottom on the resistor top strip
set mn_pitch_x 9.4
set mn_pitch_y 11.14
set mp_x 15.8
set mp_y [expr {$mn_y + 31.74}]         ;# NWell 0.9 um above the NMOS ring
set edge_x 47.0

set spine_vs {35.6 36.6}
set spine_d2n {37.2 38.2}
set spine_vn {38.8 39.8}
set spine_vp {46.0 47.0}
set cascode_x 42.0
set mnc1_y [expr {$mn_y + 5.3}]
set mnc2_y [expr {$mn_y + 14.5}]
set msw_x 43.5
set msw_y [expr {$res_y + 14.72}]

# NMOS ARRAY
# MN1 is the centre of a 3x3 array of equal units with the eight MN2 units
# around it, so both centroids sit at the array centre. A ring of dummies
# gives every unit the same neighbours, and the substrate tie ring keeps
# every N+ region within 17 um of a tie.

pair_array_place bias_core 4.55

# Drain and source tracks on Metal2, one set per row
set row_tracks(0) {VS {-4.55 -0.25} D2N {0.25 4.55}}
set row_tracks(1) {VS {-4.55 -2.65} VSS {-2.15 -0.25} D1N {0.25 2.15} D2N {2.65 4.55}}
set row_tracks(2) $row_tracks(0)
set track_end [dict create VS [expr {[lindex $spine_vs 1] + 0.3}] \
    D2N [expr {[lindex $spine_d2n 1] + 0.3}] \
    D1N [expr {$cascode_x + 0.3}] VSS [expr {$mn_x + 13.95}]]
set array_left [expr {$mn_x - 13.95}]

pair_array_wiring 10 [expr {$cascode_x + 0.3}] [expr {$cascode_x + 1.1}] [expr {$mn_x - 13.8}]

# SPINES
spine $spine_vs [expr {$res_y - 7.9}] [lindex $track(2,VS) 1]
foreach row {0 1 2} {spine_via $spine_vs $track($row,VS)}
spine $spine_d2n [lindex $track(0,D2N) 0] [lindex $track(2,D2N) 1]
foreach row {0 1 2} {spine_via $spine_d2n $track($row,D2N)}

foreach bus $vn_buses {
    lassign $bus y1 y2
    via via2 [expr {[lindex $spine_vn 0] + 0.1}] [expr {$y1 + 0.05}] \
        [expr {[lindex $spine_vn 1] - 0.1}] [expr {$y2 - 0.05}]
}

# NMOS CASCODES
# MNC1 sits on the D1N track and the VN bus, MNC2 on the D2N track, so
# both connect without a spine. Their gates (VCN) join between them.

place bias_core_mnc_short MNC1 $cascode_x $mnc1_y
place bias_core_mnc_long MNC2 $cascode_x $mnc2_y
column_via $cascode_x [list [expr {$mnc1_y - 3.83}] [lindex $track(1,D1N) 1]]
foreach dx {-0.88 0.88} {column_via [expr {$cascode_x + $dx}] $vn_cascode_bus}
column_via $cascode_x $track(2,D2N)

set vp_stub [list [expr {$mn_y + 16.2}] [expr {$mn_y + 18.2}]]
rect m2 [expr {$cascode_x - 1.58}] [lindex $vp_stub 0] [lindex $spine_vp 1] [lindex $vp_stub 1]
foreach dx {-1.38 1.38} {column_via [expr {$cascode_x + $dx}] $vp_stub}

set vcn_y1 [expr {$mnc1_y + 4.115}]
set vcn_y2 [expr {$mnc2_y - 4.115}]
rect m1 [expr {$cascode_x - 0.88}] $vcn_y1 [expr {$cascode_x + 0.88}] $vcn_y2
rect m2 [expr {$cascode_x - 0.9}] [expr {$vcn_y1 + 0.05}] $edge_x [expr {$vcn_y2 - 0.05}]
via via1 [expr {$cascode_x - 0.7}] [expr {$vcn_y1 + 0.15}] [expr {$cascode_x + 0.7}] [expr {$vcn_y2 - 0.15}]

# RESISTOR ROW
# 29 rppd units side by side in one row with a dummy at each end, joined
# top and bottom in turn. R1 is the unit next to the right-hand dummy, so
# the tap between R3 and R4 is close to MSW.

place bias_core_res RARRAY [expr {$res_x + 15 * $res_pitch}] $res_y
set head_top [list [expr {$res_y + 7.345}] [expr {$res_y + 7.635}]]
set head_bottom [list [expr {$res_y - 7.635}] [expr {$res_y - 7.345}]]
proc unit_x {index} {
    global res_x res_pitch
    return [expr {$res_x + $index * $res_pitch}]
}
proc resistor_x {number} {
    return [unit_x [expr {30 - $number}]]
}

for {set k 1} {$k < 29} {incr k} {
    set heads [expr {$k % 2 ? $head_top : $head_bottom}]
    rect m1 [expr {[resistor_x [expr {$k + 1}]] - 0.48}] [lindex $heads 0] \
        [expr {[resistor_x $k] + 0.48}] [lindex $heads 1]
}

set strip_bottom [list [expr {$res_y - 8.88}] [expr {$res_y - 8.28}]]
set strip_top [list [expr {$res_y + 8.28}] [expr {$res_y + 8.88}]]
foreach strip [list $strip_bottom $strip_top] {
    ptap [expr {$mn_x - $ring_x - 0.6}] [lindex $strip 0] 46.6 [lindex $strip 1]
}

# Dummies and the VSS end of R29 go to the tie strips
foreach index {0 30} {
    set x [unit_x $index]
    rect m1 [expr {$x - 0.48}] [lindex $strip_bottom 1] [expr {$x + 0.48}] [lindex $head_bottom 1]
    rect m1 [expr {$x - 0.48}] [lindex $head_top 0] [expr {$x + 0.48}] [lindex $strip_top 0]
}
set x [resistor_x 29]
rect m1 [expr {$x - 0.48}] [lindex $head_top 0] [expr {$x + 0.48}] [lindex $strip_top 0]

# The bottom strip joins VSS on Metal2 over both dummies
foreach index {0 30} {
    set x [unit_x $index]
    rect m2 [expr {$x - 0.4}] [lindex $strip_bottom 0] [expr {$x + 0.4}] [lindex $strip_top 1]
    foreach strip [list $strip_bottom $strip_top] {
        via via1 [expr {$x - 0.3}] [expr {[lindex $strip 0] + 0.1}] [expr {$x + 0.3}] [expr {[lindex $strip 1] - 0.1}]
    }
}

# VS reaches the bottom of R1 along Metal3
set x [resistor_x 1]
rect m3 [lindex $spine_vs 0] [expr {$res_y - 7.9}] [expr {$x + 0.5}] [expr {$res_y - 7.1}]
via_stack {via1 via2} [expr {$x - 0.3}] [expr {$res_y - 7.59}] [expr {$x + 0.3}] [expr {$res_y - 7.39}]

# SWITCH
# MSW sits on the tie strip next to the tap, with TAP on its upper half and
# VSS on its lower half.

place bias_core_msw MSW $msw_x $msw_y
set tap_stub [list [expr {$msw_y + 0.25}] [expr {$msw_y + 4.55}]]
set vss_stub [list [expr {$msw_y - 4.55}] [expr {$msw_y - 0.25}]]
set tap_x [expr {([resistor_x 3] + [resistor_x 4]) / 2.0 + 0.45}]
rect m2 [expr {$tap_x - 0.4}] [expr {[lindex $head_top 0] - 0.05}] [expr {$tap_x + 0.4}] [lindex $tap_stub 1]
rect m2 [expr {$tap_x - 0.4}] [lindex $tap_stub 0] [expr {$msw_x + 1.91}] [lindex $tap_stub 1]
via via1 [expr {$tap_x - 0.3}] [expr {[lindex $head_top 0] + 0.045}] \
    [expr {$tap_x + 0.3}] [expr {[lindex $head_top 1] - 0.045}]
rect m2 [expr {$msw_x - 1.2}] [lindex $vss_stub 0] [expr {$msw_x + 2.8}] [lindex $vss_stub 1]
rect m2 [expr {$msw_x + 2.2}] [expr {[lindex $strip_top 0] + 0.04}] [expr {$msw_x + 2.8}] [lindex $vss_stub 1]
via via1 [expr {$msw_x + 2.3}] [expr {[lindex $strip_top 0] + 0.1}] [expr {$msw_x + 2.7}] [expr {[lindex $strip_top 1] - 0.1}]
for {set k 0} {$k <= 4} {incr k} {
    set stub [expr {$k % 2 ? $vss_stub : $tap_stub}]
    column_via [expr {$msw_x - 1.76 + 0.88 * $k}] $stub
}
set rsel [list [expr {$msw_y + 5.07}] [expr {$msw_y + 5.9}]]
bar_via [expr {$msw_x - 1.66}] [expr {$msw_x + 1.66}] [expr {$msw_y + 5.22}]
rect m2 [expr {$msw_x - 1.7}] [lindex $rsel 0] $edge_x [lindex $rsel 1]

# PMOS ROW
# MP1 and MP2 share one diffusion of 14 fingers. Their drain columns run
# A B B A A B, which puts the two centroids 0.9 um apart, and the end
# fingers are dummies tied to VDD. The cascodes MPC1 and MPC2 stand at
# either end and are wired as mirror images, sources facing the pair.
# MPC1, whose drain is VN, stands at the right-hand end by the VN spine, so
# VN's track is short and runs neither over the pair's gates (VP) nor under
# CP; the long track over the pair is VP's own.

place bias_core_mp_pair MP $mp_x $mp_y
set mpc_offset [expr {9.81 + 0.6 + 1.47}]
place bias_core_mpc MPC1 [expr {$mp_x + $mpc_offset}] $mp_y
place bias_core_mpc MPC2 [expr {$mp_x - $mpc_offset}] $mp_y

set pmos_ring_x 14.85
set pmos_ring_y 9.6
rect nwell [expr {$mp_x - $pmos_ring_x - 0.62}] [expr {$mp_y - $pmos_ring_y - 0.62}] \
    [expr {$mp_x + $pmos_ring_x + 0.62}] [expr {$mp_y + $pmos_ring_y + 0.62}]
ring ntap [expr {$mp_x - $pmos_ring_x}] [expr {$mp_y - $pmos_ring_y}] \
    [expr {$mp_x + $pmos_ring_x}] [expr {$mp_y + $pmos_ring_y}] 1.0

# The well runs on under the VP tracks to the spine, so VP couples to VDD
# and not to the substrate, which would move VP against VDD on a supply step
rect nwell [expr {$mp_x + $pmos_ring_x}] [expr {$mp_y - $pmos_ring_y - 0.62}] \
    $edge_x [expr {$mp_y - 4.2}]

foreach {net span} {VP {-7.2 -4.8} D2P {-4.2 -1.8} VDD {-1.2 1.2} D1P {1.8 4.2} VN {4.8 7.2}} {
    set ptrack($net) [list [expr {$mp_y + [lindex $span 0]}] [expr {$mp_y + [lindex $span 1]}]]
}
set mpc1_left [expr {$mp_x + $mpc_offset - 1.32}]
set mpc2_left [expr {$mp_x - $mpc_offset - 1.32}]
set track_x(VP) [list [expr {$mpc2_left - 0.3}] [lindex $spine_vp 1]]
set track_x(D2P) [list [expr {$mpc2_left - 0.3}] [expr {$mp_x + 7.2}]]
set track_x(VDD) [list [expr {$mp_x - $pmos_ring_x}] [expr {$mp_x + $pmos_ring_x}]]
set track_x(D1P) [list [expr {$mp_x - 7.2}] [expr {$mpc1_left + 2.94}]]
set track_x(VN) [list [expr {$mpc1_left - 0.3}] $vn_end]
foreach net {VP D2P VDD D1P VN} {
    rect m2 [lindex $track_x($net) 0] [lindex $ptrack($net) 0] [lindex $track_x($net) 1] [lindex $ptrack($net) 1]
}

set pair_columns {VDD VDD D1P VDD D2P VDD D2P VDD D1P VDD D1P VDD D2P VDD VDD}
for {set k 0} {$k <= 14} {incr k} {
    column_via [expr {$mp_x - 9.66 + 1.38 * $k}] $ptrack([lindex $pair_columns $k])
}
foreach {left even odd} [list $mpc1_left D1P VN $mpc2_left VP D2P] {
    foreach k {0 1 2 3} {
        column_via [expr {$left + 0.88 * $k}] $ptrack([expr {$k % 2 ? $odd : $even}])
    }
}
foreach side {-1 1} {
    set x [expr {$mp_x + $side * 14.35}]
    via via1 [expr {$x - 0.3}] [expr {[lindex $ptrack(VDD) 0] + 0.1}] [expr {$x + 0.3}] [expr {[lindex $ptrack(VDD) 1] - 0.1}]
}

# Gate bars of the pair over fingers 1 to 12, dummy fingers tied to the end columns
foreach side {-1 1} {
    rect m1 [expr {$mp_x - 8.07}] [expr {$mp_y + $side * 7.615}] [expr {$mp_x + 8.07}] [expr {$mp_y + $side * 7.825}]
}
foreach side {-1 1} {
    set column [expr {$mp_x + $side * 9.66}]
    rect m1 [expr {$column - 0.15}] [expr {$mp_y + 7.43}] [expr {$column + 0.15}] [expr {$mp_y + 7.825}]
    rect m1 [expr {$mp_x + $side * 9.81}] [expr {$mp_y + 7.615}] [expr {$mp_x + $side * 8.53}] [expr {$mp_y + 7.825}]
}

# VP leaves from the bottom gate bar, VCP from the cascode top bars
set vp_line [list [expr {$mp_y - 8.35}] [expr {$mp_y - 7.575}]]
bar_via [expr {$mp_x - 7.9}] [expr {$mp_x + 7.9}] [expr {$mp_y - 7.72}]
rect m2 [expr {$mp_x - 8.0}] [lindex $vp_line 0] [lindex $spine_vp 1] [lindex $vp_line 1]
set vcp_line [list [expr {$mp_y + 7.575}] [expr {$mp_y + 8.35}]]
foreach left [list $mpc1_left $mpc2_left] {
    bar_via [expr {$left + 0.12}] [expr {$left + 2.52}] [expr {$mp_y + 7.72}]
}
rect m2 [expr {$mpc2_left - 0.1}] [lindex $vcp_line 0] $edge_x [lindex $vcp_line 1]

# VN AND VP SPINES
spine $spine_vn [lindex [lindex $vn_buses 0] 0] [lindex $ptrack(VN) 1]
spine_via $spine_vn $ptrack(VN)
spine $spine_vp [lindex $vp_stub 0] [lindex $ptrack(VP) 1]
foreach line [list $vp_stub $vp_line $ptrack(VP)] {spine_via $spine_vp $line}

# MIM CAPACITORS
# CN (VSS below) covers the NMOS array and CP (VDD below) the PMOS row, so
# each bottom plate shields its own devices. The top plates leave on
# TopMetal1 tabs to islands of Metal5 over the spines, and CC sits on the
# VP tab over the VN spine.

set cn_x 18.7
set cn_y 32.6
set cp_x 16.5
set cp_y 65.4
set cc_x 40.0
set cc_y 58.0
place bias_core_cn CN $cn_x $cn_y
place bias_core_cp CP $cp_x $cp_y
place bias_core_cc CC $cc_x $cc_y

# VN: tab from CN to an island on the VN spine
set spine_vn_x [expr {([lindex $spine_vn 0] + [lindex $spine_vn 1]) / 2.0}]
rect m6 [expr {$cn_x + 16.0}] 32.0 [expr {$spine_vn_x + 1.0}] 34.0
rect m5 [expr {$spine_vn_x - 0.8}] 31.2 [expr {$spine_vn_x + 0.8}] 34.0
rect via5 [expr {$spine_vn_x - 0.31}] 32.69 [expr {$spine_vn_x + 0.31}] 33.31
via_stack {via3 via4} [expr {$spine_vn_x - 0.2}] 31.4 [expr {$spine_vn_x + 0.2}] 31.8

# VP: tab from CP through CC to an island on the VP spine
set spine_vp_x [expr {([lindex $spine_vp 0] + [lindex $spine_vp 1]) / 2.0}]
rect m6 [expr {$cp_x + 13.0}] 57.0 [expr {$spine_vp_x + 1.0}] 59.0
rect m5 [expr {$spine_vp_x - 0.8}] 55.4 [expr {$spine_vp_x + 0.8}] 59.0
rect via5 [expr {$spine_vp_x - 0.31}] 57.69 [expr {$spine_vp_x + 0.31}] 58.31
via_stack {via3 via4} [expr {$spine_vp_x - 0.2}] 55.6 [expr {$spine_vp_x + 0.2}] 56.0

# CC bottom plate (VN) drops to the VN spine through a tab below the cap
rect m5 [lindex $spine_vn 0] 55.0 [lindex $spine_vn 1] [expr {$cc_y - $cc_size / 2.0 - 0.55}]
via_stack {via3 via4} [expr {$spine_vn_x - 0.2}] 55.2 [expr {$spine_vn_x + 0.2}] 55.6

# Bottom plates to the tie rings, on Metal5 tabs that keep Via4 0.81 um
# clear of the MIM (Magic's MIM.i)
set x [expr {$mn_x - $ring_x - 0.3}]
set y [expr {$mn_y - 17.8}]
rect m5 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$cn_x - 17.0}] [expr {$y + 0.5}]
via_stack {via1 via2 via3 via4} [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
set x [expr {$mp_x - $pmos_ring_x + 0.5}]
set y [expr {$mp_y - 9.1}]
rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$cp_x - 14.0}] [expr {$y + 0.5}]
via_stack {via1 via2 via3 via4} [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]

# PORTS
label_port VDD m1 1 [expr {$mp_x - $pmos_ring_x}] [expr {$mp_y - 0.5}] [expr {$mp_x - $pmos_ring_x + 1.0}] [expr {$mp_y + 0.5}]
label_port VSS m1 2 [expr {$mn_x - $ring_x - 0.6}] [expr {$mn_y - 0.5}] [expr {$mn_x - $ring_x}] [expr {$mn_y + 0.5}]
label_port RSEL m2 3 [expr {$edge_x - 0.6}] [lindex $rsel 0] $edge_x [lindex $rsel 1]
label_port VP m3 4 [lindex $spine_vp 0] 60.0 [lindex $spine_vp 1] 61.0
label_port VCP m2 5 [expr {$edge_x - 0.6}] [lindex $vcp_line 0] $edge_x [lindex $vcp_line 1]
label_port VN m3 6 [lindex $spine_vn 0] 50.0 [lindex $spine_vn 1] 51.0
label_port VCN m2 7 [expr {$edge_x - 0.6}] [expr {$vcn_y1 + 0.05}] $edge_x [expr {$vcn_y2 - 0.05}]

# OUTPUT

set extblock [list [expr {[unit_x 0] - 0.68}] [expr {$res_y - 7.86}] [expr {[unit_x 30] + 0.68}] [expr {$res_y + 7.86}]]
write_gds bias_core [list $extblock]
quit -noprompt
