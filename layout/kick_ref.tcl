source [file join [file dirname [info script]] common.tcl]

# ROWS OF SMALL DEVICES
# Small devices have a gate contact on one side only. In a row they stand
# on a common diffusion edge, gate up (side 1) or flipped (side -1), and
# every column runs on Metal1 to its net's Metal2 track in the channel
# beside that edge. A rail given as {y m1} is met on Metal1 with no via.

proc small_device {name kind w l nf} {
    global mos_common small_size
    make_device $name $kind [dict merge $mos_common [list w $w l $l nf $nf topc 1 botc 0]]
    set small_size($name) [list $w $l $nf]
}

# Stretch a track to x
proc reach {channel net x} {
    global channels track_span
    lappend track_span($channel,$net) $x
    return [lindex [dict get $channels($channel) $net] 0]
}

proc drop {channel net x from} {
    global channels
    lassign [dict get $channels($channel) $net] y rail
    if {$rail eq "m1"} {
        rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $y
        return
    }
    reach $channel $net $x
    rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $y
    via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc row {edge side sd_channel gate_channel devices} {
    global small_size
    foreach {name cell x nets} $devices {
        lassign $small_size($cell) w l nf
        place $cell $name $x [expr {$edge + $side * ($w / 2.0 + 0.095)}] [expr {$side > 0 ? 0 : "v"}]
        for {set k 0} {$k <= $nf} {incr k} {
            drop $sd_channel [lindex $nets [expr {$k + 1}]] \
                [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}] [expr {$edge + $side * 0.3}]
        }
        drop $gate_channel [lindex $nets 0] $x [expr {$edge + $side * ($w + 0.2)}]
    }
}

# Via1 from a track down onto a tie ring or strip
proc tie {channel net x} {
    set y [reach $channel $net $x]
    via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal3 riser over a net's tracks in several channels. A number among
# the stops only stretches the riser, to meet a bridge or a tie.
proc riser {net x stops} {
    set ys {}
    foreach stop $stops {
        if {[string is double $stop]} {
            lappend ys $stop
            continue
        }
        set y [reach $stop $net $x]
        via via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# Metal4 between two risers
proc bridge {y x1 x2} {
    rect m4 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    foreach x [list $x1 $x2] {
        via via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Tracks are drawn last, once every via on them is known
proc draw_tracks {} {
    global channels track_span
    foreach key [array names track_span] {
        lassign [split $key ,] channel net
        set y [lindex [dict get $channels($channel) $net] 0]
        set xs [lsort -real $track_span($key)]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

# DEVICE CELLS

set mos_common {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 1}
make_device kick_ref_mn_unit sg13_hv_nmos [dict merge $mos_common {w 10 l 0.5 nf 5}]
make_device kick_ref_mn_dummy_side sg13_hv_nmos [dict merge $mos_common {w 10 l 0.5 nf 2}]
make_device kick_ref_mn_dummy_end sg13_hv_nmos [dict merge $mos_common {w 2 l 0.5 nf 5}]
make_device kick_ref_mn_dummy_corner sg13_hv_nmos [dict merge $mos_common {w 2 l 0.5 nf 2}]
make_device kick_ref_mnc_short sg13_hv_nmos [dict merge $mos_common {w 8 l 0.5 nf 1}]
make_device kick_ref_mnc_long sg13_hv_nmos [dict merge $mos_common {w 8 l 1 nf 1}]
make_device kick_ref_msw sg13_hv_nmos [dict merge $mos_common {w 10 l 0.5 nf 2}]
make_device kick_ref_res_upper rppd {w 1 l 14.5 nx 32 guard 0 bar 0 vias 0 doports 0}
make_device kick_ref_res_lower rppd {w 1 l 14.5 nx 31 guard 0 bar 0 vias 0 doports 0}
make_device kick_ref_ccn cap_cmim {w 10 l 10 doports 0}

small_device kick_ref_mp_mirror sg13_hv_pmos 6 3 1
small_device kick_ref_mp_cascode sg13_hv_pmos 6 0.5 1
small_device kick_ref_mpbc sg13_hv_pmos 4 0.5 1
small_device kick_ref_mpco sg13_hv_pmos 6 0.5 2
small_device kick_ref_mpt sg13_hv_pmos 2 1 1
small_device kick_ref_mpb2 sg13_hv_pmos 1 8 1
small_device kick_ref_mp_clamp sg13_hv_pmos 1 0.5 1
small_device kick_ref_mp_detect sg13_hv_pmos 2 2 1
small_device kick_ref_mp_small sg13_hv_pmos 0.5 0.5 1
small_device kick_ref_mp_seed sg13_hv_pmos 0.5 10 1
small_device kick_ref_msc sg13_hv_pmos 0.5 20 1

small_device kick_ref_mn_switch sg13_hv_nmos 4 0.5 1
small_device kick_ref_mn_clamp sg13_hv_nmos 1 0.5 1
small_device kick_ref_mn_small sg13_hv_nmos 0.5 0.5 1
small_device kick_ref_min1 sg13_hv_nmos 0.5 1 1
small_device kick_ref_mnt sg13_hv_nmos 2 0.5 1
small_device kick_ref_mnb sg13_hv_nmos 2 15 1
small_device kick_ref_mnd sg13_hv_nmos 3 6 1
small_device kick_ref_mno sg13_hv_nmos 3.3 6 4
small_device kick_ref_mnq sg13_hv_nmos 12.5 0.5 2
small_device kick_ref_mnu sg13_hv_nmos 8.335 0.5 3
small_device kick_ref_mns sg13_hv_nmos 10 0.5 4
small_device kick_ref_msp sg13_hv_nmos 0.5 80 1

load kick_ref
box values 0 0 0 0

# FLOORPLAN
# Two resistor rows at the bottom left, the NMOS array above them with MSW
# at its left, then the spines and cascodes. The PMOS wells and the small
# devices fill the right-hand side, and MSP runs along the top edge.
# An MN unit is 4.7 x 10 um of diffusion, a row of resistors 17.16 um from
# tie strip to tie strip.

set res_x 1.2                           ;# centre of the left dummy resistors
set res_pitch 1.48
set lower_y 9.28
set upper_y [expr {$lower_y + 17.16}]   ;# rows share their middle tie strip
set msw_x 2.2
set msw_y [expr {$upper_y + 14.68}]
set mn_x 14.9                           ;# centre of MN1
set mn_y [expr {$upper_y + 28.88}]      ;# NMOS ring bottom on the upper tie strip
set mn_pitch_x 5.0
set mn_pitch_y 11.14
set block_right 85.6
set rail_x 85.3                         ;# centre of the right-hand tie strip

set spine_vs {26.2 27.2}
set spine_d2n {27.8 28.8}
set spine_vn {29.4 30.4}
set spine_vp {34.5 35.5}
set cascode_x 32.5
set vcn_x 33.9                          ;# VCN riser beside the cascodes
set mnc1_y [expr {$mn_y + 5.3}]
set mnc2_y [expr {$mn_y + 14.5}]

# NMOS ARRAY
# MN1 is the centre of a 3x3 array of equal units with the eight MN2 units
# around it, so both centroids sit at the array centre. A ring of dummies
# gives every unit the same neighbours.

pair_array_place kick_ref 2.35
set ring_left [expr {$mn_x - $ring_x - 0.6}]
set ring_right [expr {$mn_x + $ring_x + 0.6}]
set ring_top [expr {$mn_y + $ring_y + 0.6}]

# Drain and source tracks on Metal2, one set per row. In the outer rows the
# VS and D2N tracks are 1.7 um wide next to the middle of the row, over as
# little of each other's source and drain columns as their vias need: at
# 4.3 um they coupled D2N to VS by 42 fF and D2N to VN by 22 fF, which moved
# the copy's release transient and the 5 uA range's EN overshoot
set row_tracks(0) {VS {-1.95 -0.25} D2N {0.25 1.95}}
set row_tracks(1) {VS {-4.55 -2.65} VSS {-2.15 -0.25} D1N {0.25 2.15} D2N {2.65 4.55}}
set row_tracks(2) $row_tracks(0)
set track_end [dict create VS [expr {[lindex $spine_vs 1] + 0.3}] \
    D2N [expr {[lindex $spine_d2n 1] + 0.3}] \
    D1N [expr {$cascode_x - 0.1}] VSS [expr {$mn_x + 7.55}]]
set array_left [expr {$mn_x - 7.55}]

pair_array_wiring 5 [expr {$cascode_x - 0.3}] [expr {$cascode_x + 0.75}] [expr {$mn_x - 7.4}]

# ARRAY SPINES
spine $spine_vs [expr {$upper_y + 7.1}] [lindex $track(2,VS) 1]
foreach row {0 1 2} {spine_via $spine_vs $track($row,VS)}
spine $spine_d2n [lindex $track(0,D2N) 0] [lindex $track(2,D2N) 1]
foreach row {0 1 2} {spine_via $spine_d2n $track($row,D2N)}

spine $spine_vn [lindex $vn_buses 0 0] [lindex $vn_buses end 1]
foreach bus $vn_buses {
    lassign $bus y1 y2
    via via2 [expr {[lindex $spine_vn 0] + 0.1}] [expr {$y1 + 0.05}] \
        [expr {[lindex $spine_vn 1] - 0.1}] [expr {$y2 - 0.05}]
}

# NMOS CASCODES
# MNC1 stands on the D1N track and the VN bus, MNC2 on the D2N track and
# the VP stub, with their gates (VCN) joined between them.

place kick_ref_mnc_short MNC1 $cascode_x $mnc1_y
place kick_ref_mnc_long MNC2 $cascode_x $mnc2_y
column_via [expr {$cascode_x - 0.44}] [list [expr {$mnc1_y - 3.83}] [lindex $track(1,D1N) 1]]
column_via [expr {$cascode_x + 0.44}] $vn_cascode_bus
column_via [expr {$cascode_x - 0.69}] $track(2,D2N)

set vp_stub [list [expr {$mn_y + 16.2}] [expr {$mn_y + 18.2}]]
rect m2 [expr {$cascode_x + 0.4}] [lindex $vp_stub 0] [lindex $spine_vp 1] [lindex $vp_stub 1]
column_via [expr {$cascode_x + 0.69}] $vp_stub
spine $spine_vp [lindex $vp_stub 0] [lindex $vp_stub 1]
spine_via $spine_vp $vp_stub

set vcn_y1 [expr {$mnc1_y + 4.115}]
set vcn_y2 [expr {$mnc2_y - 4.115}]
rect m1 [expr {$cascode_x - 0.44}] $vcn_y1 [expr {$cascode_x + 0.44}] $vcn_y2
rect m2 [expr {$cascode_x - 0.5}] [expr {$vcn_y1 + 0.05}] [expr {$vcn_x + 0.25}] [expr {$vcn_y2 - 0.05}]
via via1 [expr {$cascode_x - 0.3}] [expr {$vcn_y1 + 0.15}] [expr {$cascode_x + 0.3}] [expr {$vcn_y2 - 0.15}]
via via2 [expr {$vcn_x - 0.1}] [expr {$vcn_y1 + 0.2}] [expr {$vcn_x + 0.1}] [expr {$vcn_y2 - 0.2}]

# RESISTOR ROWS
# R1 to R30 run left to right in the upper row and R31 to R59 back in the
# lower one, with a dummy at each end of each row. Units are joined top
# and bottom in turn, which leaves VS, TAP and the link between the rows
# on top of the upper row, next to MSW and the VS spine.

place kick_ref_res_upper RUPPER [expr {$res_x + 15.5 * $res_pitch}] $upper_y
place kick_ref_res_lower RLOWER [expr {$res_x + 16 * $res_pitch}] $lower_y
proc unit_x {position} {
    global res_x res_pitch
    return [expr {$res_x + $position * $res_pitch}]
}
proc head {row_y side} {
    return [list [expr {$row_y + $side * 7.49 - 0.145}] [expr {$row_y + $side * 7.49 + 0.145}]]
}
proc join_heads {row_y side left right} {
    lassign [head $row_y $side] y1 y2
    rect m1 [expr {[unit_x $left] - 0.48}] $y1 [expr {[unit_x $right] + 0.48}] $y2
}

for {set k 1} {$k < 30} {incr k} {
    join_heads $upper_y [expr {$k % 2 ? -1 : 1}] $k [expr {$k + 1}]
}
for {set k 31} {$k < 59} {incr k} {
    join_heads $lower_y [expr {$k % 2 ? -1 : 1}] [expr {60 - $k}] [expr {61 - $k}]
}

set strips [list [expr {$lower_y - 8.88}] [expr {$lower_y + 8.28}] [expr {$upper_y + 8.28}]]
foreach y $strips right [list $block_right 48.6 $block_right] {
    ptap 0.4 $y $right [expr {$y + 0.6}]
}

# Dummies and the VSS end of R59 go to the tie strips
foreach {row_y positions} [list $upper_y {0 31} $lower_y {1 31}] {
    foreach position $positions {
        set x [unit_x $position]
        rect m1 [expr {$x - 0.48}] [expr {$row_y - 8.3}] [expr {$x + 0.48}] [expr {$row_y - 7.345}]
        rect m1 [expr {$x - 0.48}] [expr {$row_y + 7.345}] [expr {$x + 0.48}] [expr {$row_y + 8.3}]
    }
}
set x [unit_x 2]
rect m1 [expr {$x - 0.48}] [expr {$lower_y - 8.3}] [expr {$x + 0.48}] [expr {$lower_y - 7.345}]

# The strips join on Metal2 over the right-hand dummies
set x [unit_x 31]
rect m2 [expr {$x - 0.4}] [lindex $strips 0] [expr {$x + 0.4}] [expr {[lindex $strips 2] + 0.6}]
foreach y $strips {
    via via1 [expr {$x - 0.3}] [expr {$y + 0.1}] [expr {$x + 0.3}] [expr {$y + 0.5}]
}

# R30 drops to R31 on Metal2 over its own body
set x [unit_x 30]
rect m2 [expr {$x - 0.4}] [expr {$lower_y + 7.2}] [expr {$x + 0.4}] [expr {$upper_y + 7.78}]
foreach row_y [list $lower_y $upper_y] {
    via via1 [expr {$x - 0.3}] [expr {$row_y + 7.39}] [expr {$x + 0.3}] [expr {$row_y + 7.59}]
}

# VS reaches the top of R1 along Metal3
set vs_line [list [expr {$upper_y + 7.1}] [expr {$upper_y + 7.9}]]
set x [unit_x 1]
rect m3 [expr {$x - 0.5}] [lindex $vs_line 0] [lindex $spine_vs 1] [lindex $vs_line 1]
via_stack {via1 via2} [expr {$x - 0.3}] [expr {$upper_y + 7.39}] [expr {$x + 0.3}] [expr {$upper_y + 7.59}]

# SWITCH
# MSW stands on the upper tie strip left of the array, TAP on its upper
# half and VSS on its lower half. TAP comes from the head between R6 and
# R7 along the strip.

place kick_ref_msw MSW $msw_x $msw_y
set tap_stub [list [expr {$msw_y + 0.25}] [expr {$msw_y + 4.55}]]
set vss_stub [list [expr {$msw_y - 4.55}] [expr {$msw_y - 0.25}]]
set tap_line [list [expr {$upper_y + 8.28}] [expr {$upper_y + 8.88}]]
set tap_x [expr {([unit_x 6] + [unit_x 7]) / 2.0}]
set tap_riser_x [expr {$msw_x + 1.6}]
rect m2 [expr {$tap_x - 0.3}] [expr {$upper_y + 7.34}] [expr {$tap_x + 0.3}] [lindex $tap_line 1]
via via1 [expr {$tap_x - 0.2}] [expr {$upper_y + 7.39}] [expr {$tap_x + 0.2}] [expr {$upper_y + 7.59}]
rect m2 [expr {$tap_riser_x - 0.3}] [lindex $tap_line 0] [expr {$tap_x + 0.3}] [lindex $tap_line 1]
rect m2 [expr {$tap_riser_x - 0.3}] [lindex $tap_line 0] [expr {$tap_riser_x + 0.3}] [lindex $tap_stub 1]
rect m2 [expr {$msw_x - 1.2}] [lindex $tap_stub 0] [expr {$tap_riser_x + 0.3}] [lindex $tap_stub 1]
rect m2 [expr {$msw_x - 1.2}] [lindex $vss_stub 0] [expr {$msw_x + 0.5}] [lindex $vss_stub 1]
set x [unit_x 0]
rect m2 [expr {$x - 0.4}] [lindex $strips 0] [expr {$x + 0.4}] [lindex $vss_stub 1]
foreach y $strips {
    via via1 [expr {$x - 0.3}] [expr {$y + 0.1}] [expr {$x + 0.3}] [expr {$y + 0.5}]
}
for {set k 0} {$k <= 2} {incr k} {
    set stub [expr {$k % 2 ? $vss_stub : $tap_stub}]
    column_via [expr {$msw_x - 0.88 + 0.88 * $k}] $stub
}
set rsel [list [expr {$msw_y + 5.07}] [expr {$msw_y + 5.9}]]
bar_via [expr {$msw_x - 0.78}] [expr {$msw_x + 0.78}] [expr {$msw_y + 5.22}]
rect m2 0.4 [lindex $rsel 0] [expr {$msw_x + 0.82}] [lindex $rsel 1]

# MIRROR WELL
# The mirror row (gates on VP) faces the cascode row across one channel.
# Each cascode source stands under its mirror drain, so D1P, D2P and VCN1
# are straight Metal1 columns. MP1 and MP2 sit side by side, sources on
# the left.

set channels(vddk_top) {KI 73.85 VP 74.45}
set channels(vddk_middle) {XP 61.85 ND 62.45 VCN 63.05 VN 63.65 D1P 64.25 D2P 64.25 VCN1 64.25
    DOP 64.85 VCP 65.45 VP 66.05 VDD 66.65}
set channels(vddk_bottom) {VCP 54.6}

row 67.2 1 vddk_middle vddk_top {
    MCP kick_ref_mp_clamp 42.59 {KI VP VDD}
    MCCP kick_ref_mp_clamp 44.17 {KI VCP VDD}
    MPO1 kick_ref_mp_mirror 47.0 {VP DOP VDD}
    MP1 kick_ref_mp_mirror 51.08 {VP VDD D1P}
    MP2 kick_ref_mp_mirror 55.16 {VP VDD D2P}
    MPB kick_ref_mp_mirror 59.24 {VP VDD VCN1}
    MPO2 kick_ref_mp_mirror 63.32 {VP VDD DOP}
}
row 61.3 -1 vddk_middle vddk_bottom {
    MPB2 kick_ref_mpb2 42.72 {VCP VDD XP}
    MPT kick_ref_mpt 49.4 {VCP XP VCP}
    MPC1 kick_ref_mp_cascode 52.33 {VCP VN D1P}
    MPC2 kick_ref_mp_cascode 56.41 {VCP VP D2P}
    MPBC kick_ref_mpbc 60.49 {VCP VCN VCN1}
    MPCO kick_ref_mpco 64.13 {VCP DOP ND DOP}
}

rect nwell 35.98 52.53 67.62 76.52
ring ntap 36.62 53.15 67.0 75.9 1.0
tie vddk_middle VDD 37.12
tie vddk_middle VDD 66.25

# MSP ROW
# MSP lies along the top edge, flipped so that its drain and source face
# the tie strip, and MSPE stands at its source end.

set channels(msp_low) {UPB 76.3 KI 76.9}
set channels(msp_high) {VP 78.8 SP 78.8 VSS {79.6 m1}}
row 78.25 -1 msp_high msp_low {
    MSP kick_ref_msp 42.6 {UPB VP SP}
    MSPE kick_ref_mn_clamp 83.93 {KI SP VSS}
}

# Tie strips along the top and the right-hand edge
ptap 0.4 79.3 $block_right 79.9
ptap [expr {$block_right - 0.6}] 0.4 $block_right 79.9

# OUTPUT STAGE AND VCN BIAS
# MNO stands on the upper tie strip. The VCN bias, MND and the clamps on
# VN, VCN and ND sit above it, below the mirror well.

set channels(above_strip) {VSS {35.02 m1} OD 35.77 UF 36.37 OK 36.37 UD 36.97 RP 37.57}
set channels(bias_low) {ND 40.27 XN 40.87 VCN 41.47 VSS 42.07 D2N 42.67 VS 43.27 VN 43.87}
set channels(bias_high) {VCN 48.07 ND 48.67 UPB 49.27 KB 49.87}

row 36.32 1 above_strip bias_low {
    MNO kick_ref_mno 49.2 {ND OD VSS OD VSS OD}
}
row 44.42 1 bias_low bias_high {
    MSN kick_ref_mn_clamp 37.19 {UPB D2N VS}
    MCN kick_ref_mn_clamp 38.77 {KB VN VSS}
    MCCN kick_ref_mn_clamp 40.35 {KB VCN VSS}
    MNT kick_ref_mnt 41.93 {VCN VCN XN}
    MNB kick_ref_mnb 50.76 {VCN XN VSS}
    MND kick_ref_mnd 62.34 {ND ND VSS}
    MCD kick_ref_mn_clamp 66.67 {KB ND VSS}
}

# DETECTOR AND VCP BIAS
# The VN-gated copies MNU, MNS and MNQ with their switches, right of the
# mirror well.

set channels(detector_middle) {KI 47.11 VN 47.71 UP 48.31 VS 48.91 SD 49.51 QF 49.51 VCP1 50.11
    VSS 50.71 VCP 51.31}
set channels(detector_top) {VN 65.01 VCN 65.61 KI 66.21}

row 38.12 1 above_strip detector_middle {
    MNUF kick_ref_mn_switch 70.99 {KI VSS UF}
    MNU kick_ref_mnu 73.45 {VN UF UD UF UD}
    MSO kick_ref_mn_switch 75.91 {UP OD OK}
    MSOK kick_ref_mn_switch 77.49 {KI OK RP}
}
row 51.86 1 detector_middle detector_top {
    MNSC kick_ref_mn_switch 70.99 {VCN UP SD}
    MNS kick_ref_mns 73.89 {VN SD VS SD VS SD}
    MNQC kick_ref_mn_switch 76.79 {VCN VCP VCP1}
    MNQ kick_ref_mnq 78.81 {VN VCP1 QF VCP1}
    MNQF kick_ref_mn_switch 80.83 {KI QF VSS}
}
tie detector_middle VSS $rail_x

# VDD WELL
# The seeds and the logic that drives them. The upper row is flipped so
# that both rows reach the VDD ring on Metal1.

set channels(vdd_top) {VDD {32.98 m1} SC 32.03 P1 32.03 VCN 31.43 SN 30.83 VN 30.23
    UPB 29.63 SGD 29.03 UD 28.43}
set channels(vdd_middle) {UP 26.23 UPB 25.63 KI 25.03 SGD 24.43 KB 23.83 UD 23.23}
set channels(vdd_bottom) {SN 18.03 VCP 17.43 SQ 16.83 UD 15.63 UP 15.03 VDD {14.08 m1}}

row 27.88 -1 vdd_top vdd_middle {
    MSC kick_ref_msc 62.14 {SGD VDD SC}
    MSCE kick_ref_mp_clamp 73.47 {KB SC VCN}
    MSE kick_ref_mp_clamp 75.05 {KB SN VN}
    MIP1E kick_ref_mp_small 76.63 {KB VDD P1}
    MIP1 kick_ref_mp_clamp 78.21 {UP P1 UPB}
    MIP2 kick_ref_mp_small 79.79 {UPB VDD SGD}
    MCUD kick_ref_mp_clamp 81.37 {KI VDD UD}
}
row 18.58 1 vdd_bottom vdd_middle {
    MSD kick_ref_mp_seed 57.14 {SGD VDD SN}
    MSQ kick_ref_mp_seed 68.22 {SGD VCP SQ}
    MPUD kick_ref_mp_detect 77.63 {UD UD VDD}
    MPU kick_ref_mp_detect 80.71 {UD VDD UP}
}

rect nwell 49.4 12.96 84.35 34.1
ring ntap 50.02 13.58 83.73 33.48 1.0

# INVERTERS
set channels(inverter_low) {VSS {0.7 m1} UPB 1.45 SGD 2.05 SQ 2.65 UP 3.25}
set channels(inverter_high) {UP 5.45 KB 6.05 UPB 6.65 KI 7.25}
row 3.8 1 inverter_low inverter_high {
    MIN1 kick_ref_min1 62.0 {UP UPB VSS}
    MFU kick_ref_mn_small 63.83 {KB VSS UPB}
    MIN2 kick_ref_mn_small 65.41 {UPB SGD VSS}
    MSQE kick_ref_mn_clamp 66.99 {KI VSS SQ}
    MCU kick_ref_mn_clamp 68.57 {KB UP VSS}
}

# RISERS AND BRIDGES
# Nets that cross the block change to Metal4 bridges, which pass over the
# Metal3 risers and the array spines.

set vs_spine_x [expr {([lindex $spine_vs 0] + [lindex $spine_vs 1]) / 2.0}]
set vn_spine_x [expr {([lindex $spine_vn 0] + [lindex $spine_vn 1]) / 2.0}]
set d2n_spine_x [expr {([lindex $spine_d2n 0] + [lindex $spine_d2n 1]) / 2.0}]
set vp_spine_x [expr {([lindex $spine_vp 0] + [lindex $spine_vp 1]) / 2.0}]

riser VP $vp_spine_x {vddk_middle vddk_top msp_high}
riser VN $vn_spine_x {bias_low vddk_middle}
riser D2N $d2n_spine_x {bias_low 45.0}
reach bias_low VS 27.0      ;# joins the VS track of the array's lower row
riser VCN $vcn_x {bias_low bias_high vddk_middle 66.3}
riser VCP 47.8 {vddk_bottom vddk_middle 53.9}
riser ND 64.6 {bias_low bias_high vddk_middle}
riser VDD 66.75 {vddk_middle 14.08}   ;# the mirror well from the VDD ring
via_stack {via1 via2} 66.65 13.83 66.85 14.33
riser VSS 67.6 {bias_low 35.02}
via_stack {via1 via2} 67.5 34.82 67.7 35.22 ;# onto the upper tie strip
riser UPB 68.6 {inverter_low inverter_high vdd_middle vdd_top bias_high msp_low}
riser KB 69.2 {inverter_high vdd_middle bias_high}
riser VS 69.8 {detector_middle 49.5}
riser VCP 70.4 {vdd_bottom detector_middle 53.9}
riser SN 61.0 {vdd_bottom vdd_top}
riser SGD 65.9 {inverter_low vdd_middle vdd_top}
riser SQ 67.4 {inverter_low vdd_bottom}
riser UD 81.2 {vdd_bottom vdd_middle vdd_top above_strip}
riser UP 81.8 {inverter_low inverter_high vdd_bottom vdd_middle detector_middle}
riser VN 82.4 {vdd_top detector_middle detector_top 64.3}
riser VCN 83.0 {vdd_top detector_top 66.3}
riser KI $rail_x {inverter_high vdd_middle detector_middle detector_top vddk_top msp_low}

bridge 49.5 $vs_spine_x 69.8
bridge 53.9 47.8 70.4
bridge 64.3 $vn_spine_x 82.4
bridge 66.3 $vcn_x 83.0

# KB and RP leave on their tracks at the right-hand edge
reach inverter_high KB [expr {$block_right - 0.25}]
reach above_strip RP [expr {$block_right - 0.25}]
draw_tracks

# CCN
# Over MN1 and its neighbours, its VSS plate shielding them. The VCN plate
# leaves on a TopMetal1 tab to an island over the VCN riser.

set ccn_y 65.3
place kick_ref_ccn CCN $mn_x $ccn_y
rect m6 [expr {$mn_x + 4.0}] [expr {$ccn_y - 1.0}] [expr {$vcn_x + 0.8}] [expr {$ccn_y + 1.0}]
rect m5 [expr {$vcn_x - 0.8}] [expr {$ccn_y - 0.8}] [expr {$vcn_x + 0.8}] 66.7
rect via5 [expr {$vcn_x - 0.31}] [expr {$ccn_y - 0.31}] [expr {$vcn_x + 0.31}] [expr {$ccn_y + 0.31}]
via via4 [expr {$vcn_x - 0.2}] 66.1 [expr {$vcn_x + 0.2}] 66.5

set x [expr {$ring_left + 0.3}]
rect m5 [expr {$x - 0.3}] [expr {$ccn_y - 0.5}] [expr {$mn_x - 5.0}] [expr {$ccn_y + 0.5}]
via_stack {via1 via2 via3 via4} [expr {$x - 0.2}] [expr {$ccn_y - 0.2}] [expr {$x + 0.2}] [expr {$ccn_y + 0.2}]

# PORTS
label_port VDD m1 1 50.02 20.0 51.02 21.0
label_port VSS m1 2 0.4 0.4 1.4 1.0
label_port KI m3 3 [expr {$rail_x - 0.15}] 40.0 [expr {$rail_x + 0.15}] 41.0
label_port KB m2 4 [expr {$block_right - 0.6}] 5.9 $block_right 6.2
label_port RSEL m2 5 0.4 [lindex $rsel 0] 1.0 [lindex $rsel 1]
label_port RP m2 6 [expr {$block_right - 0.6}] 37.42 $block_right 37.72

# OUTPUT

set extblocks {}
foreach {row_y first last} [list $upper_y 0 31 $lower_y 1 31] {
    lappend extblocks [list [expr {[unit_x $first] - 0.68}] [expr {$row_y - 7.86}] \
        [expr {[unit_x $last] + 0.68}] [expr {$row_y + 7.86}]]
}
write_gds kick_ref $extblocks
quit -noprompt
