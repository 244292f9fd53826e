source [file join [file dirname [info script]] common.tcl]

# PLACEMENT AND WIRING
# A device stands on its diffusion edge, gate contact up (side 1) or down
# (side -1). Large devices take Metal2 tracks straight over their columns,
# small ones drop on Metal1 into the channel beside the edge. Tracks are
# kept per net and height and drawn last; Metal3 risers and Metal4 bridges
# join them.

proc device {name kind w l nf {joined 1}} {
    global mos_common size
    make_device startup_$name $kind [dict merge $mos_common [list w $w l $l nf $nf conn_gates $joined]]
    set size($name) [list $w $l $nf]
}

proc stand {name cell x edge side} {
    global size inst
    lassign $size($cell) w
    place startup_$cell $name $x [expr {$edge + $side * ($w / 2.0 + 0.095)}] [expr {$side > 0 ? 0 : "v"}]
    set inst($name) [list $cell $x $edge $side]
}

proc geometry {name} {
    global size inst
    lassign $inst($name) cell x edge side
    return [concat $size($cell) $x $edge $side]
}

proc column {name k} {
    lassign [geometry $name] w l nf x
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc bar {name} {
    lassign [geometry $name] w l nf x edge side
    return [expr {$edge + $side * ($w + 0.22)}]
}

# Devices side by side from x, a gap apart; returns the next free x
proc line {x gap devices} {
    global size
    set centres {}
    foreach cell $devices {
        lassign $size($cell) w l nf
        set width [expr {$nf * ($l + 0.38) + 0.3}]
        lappend centres [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    return [list $centres $x]
}

proc reach {net y x} {
    global track_span
    lappend track_span($net,[on_grid $y]) $x
}

proc hook {name k net y} {
    set x [column $name $k]
    via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    reach $net $y $x
}

proc gate {name net} {
    lassign [geometry $name] w l nf
    set x1 [expr {[column $name 0] + 0.1}]
    set x2 [expr {[column $name $nf] - 0.1}]
    bar_via $x1 $x2 [bar $name]
    reach $net [bar $name] $x1
    reach $net [bar $name] $x2
}

# Column on Metal1 into its own gate bar
proc diode {name k} {
    lassign [geometry $name] w l nf x edge side
    set x [column $name $k]
    set y1 [expr {$edge + $side * ($w - 0.1)}]
    set y2 [expr {$edge + $side * ($w + 0.3)}]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Column on Metal1 out of its diffusion edge to y, onto a tie
proc strap {name k y} {
    lassign [geometry $name] w l nf x edge side
    set x [column $name $k]
    rect m1 [expr {$x - 0.13}] [expr {$edge + $side * 0.3}] [expr {$x + 0.13}] $y
}

# Small devices in a row drop their columns on Metal1 to the channel on
# the far side of the edge and their gates to the channel beyond the gate
# bars. A net given as {y m1} is met on Metal1 with no via, and a column
# named - is left for a link or a diode.
proc drop {channel net x from} {
    global channels
    set y [dict get $channels($channel) $net]
    rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [lindex $y 0]
    if {[llength $y] == 1} {
        via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        reach $net $y $x
    }
}

proc row {edge side sd_channel gate_channel devices} {
    foreach {name cell x nets} $devices {
        stand $name $cell $x $edge $side
        lassign [geometry $name] w l nf
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $nets [expr {$k + 1}]]
            if {$net ne "-"} {
                drop $sd_channel $net [column $name $k] [expr {$edge + $side * 0.3}]
            }
        }
        lassign [lindex $nets 0] net offset
        if {$net ne "-"} {
            drop $gate_channel $net [expr {$x + ($offset eq "" ? 0 : $offset)}] [expr {$edge + $side * ($w + 0.2)}]
        }
    }
}

# Two neighbouring columns joined on Metal1 just outside the edge
proc link {name1 k1 name2 k2} {
    lassign [geometry $name1] w l nf x edge side
    set x1 [column $name1 $k1]
    set x2 [column $name2 $k2]
    set y1 [expr {$edge + $side * 0.3}]
    set y2 [expr {$edge - $side * 0.35}]
    rect m1 [expr {$x1 - 0.13}] $y1 [expr {$x1 + 0.13}] $y2
    rect m1 [expr {$x2 - 0.13}] $y1 [expr {$x2 + 0.13}] $y2
    rect m1 [expr {$x1 - 0.13}] $y2 [expr {$x2 + 0.13}] [expr {$edge - $side * 0.09}]
}

proc ch {channel net} {
    global channels
    return [lindex [dict get $channels($channel) $net] 0]
}

# Devices from x, a gap apart, as a row list
proc devices {x gap names cells nets} {
    lassign [line $x $gap $cells] centres
    set list {}
    foreach name $names cell $cells centre $centres net $nets {
        lappend list $name $cell $centre $net
    }
    return $list
}

proc riser {net x ys {extents {}}} {
    foreach y $ys {
        via via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        reach $net $y $x
    }
    set ys [lsort -real [concat $ys $extents]]
    set y1 [expr {[lindex $ys 0] - 0.15}]
    set y2 [expr {[lindex $ys end] + 0.15}]
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Risers at each x from their track stops to a Metal4 bridge at y
proc route {net y terminals} {
    set xs {}
    foreach {x stops} $terminals {
        riser $net $x $stops $y
        via via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect m4 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

proc draw_tracks {} {
    global track_span
    foreach key [array names track_span] {
        lassign [split $key ,] net y
        set xs [lsort -real $track_span($key)]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

# DEVICE CELLS

set mos_common {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 1 topc 1 botc 0}
device mso sg13_hv_nmos 33.34 2.8 2
device mor sg13_hv_nmos 25 2.8 2
device msn sg13_hv_nmos 13.89 0.5 6
device mnr sg13_hv_nmos 10.42 0.5 6
device mn_pair sg13_hv_nmos 10 1 1
device mn_array sg13_hv_nmos 2 2 10 0
device mn_small sg13_hv_nmos 0.5 0.5 1
device mn_narrow sg13_hv_nmos 0.5 2 1
device mn_unit sg13_hv_nmos 1 0.5 1
device mn_cascode sg13_hv_nmos 2 0.5 1
device mn_enable sg13_hv_nmos 4 0.5 1
device mn_tail sg13_hv_nmos 4 0.5 2
device mn_tail_half sg13_hv_nmos 2 0.5 2
device mcns sg13_hv_nmos 1 1 1
device mcnf sg13_hv_nmos 2 1 1
device mcnr1 sg13_hv_nmos 0.5 15 1
device mfe2 sg13_hv_nmos 0.5 20 1
device mpm sg13_hv_nmos 1 4 1
device mcpm sg13_hv_nmos 0.5 4 1

make_device startup_cap_large cap_cmim {w 12 l 12 doports 0}
make_device startup_cap_medium cap_cmim {w 6 l 6 doports 0}
make_device startup_cap_small cap_cmim {w 3 l 3 doports 0}
device msp sg13_hv_pmos 18.75 1 4
device mfc sg13_hv_pmos 15.96 1 3
device mfcc sg13_hv_pmos 11.97 0.5 2
device mpr sg13_hv_pmos 14.06 1 4
device mp_pair sg13_hv_pmos 10 1 1
device mp_array sg13_hv_pmos 2 2 10 0
device mp_small sg13_hv_pmos 0.5 0.5 1
device mp_unit sg13_hv_pmos 1 0.5 1
device mp_narrow sg13_hv_pmos 0.5 2 1
device mp_cascode sg13_hv_pmos 2 0.5 1
device mp_long sg13_hv_pmos 1 4 1
device mcnm sg13_hv_pmos 0.5 4 1
device mot sg13_hv_pmos 1 0.5 2
device mcpr1 sg13_hv_pmos 1 2 1
device mcps sg13_hv_pmos 1 1 1
device mpe sg13_hv_pmos 4 0.5 1
device mfd sg13_hv_pmos 2 1 1
device mfp sg13_hv_pmos 2 1 2
device mfe1 sg13_hv_pmos 2 2 1
device mfeh sg13_hv_pmos 1 8 1
device mnt sg13_hv_pmos 4 0.5 2
device mcnt sg13_hv_pmos 2 0.5 2

load startup
box values 0 0 0 0

# FLOORPLAN

set block_right 61.6
set nmos_edge 1.4

# NMOS ROW
# MSO, MOR, the two NMOS pairs, MNR and MSN stand on the bottom tie strip
# with their gates up. Each pair is one finger a device, placed
# dummy A B B A dummy with every finger the same way round.

ptap 0.27 0.27 [expr {$block_right - 0.27}] 0.87
ptap 0.27 0.27 0.87 37.1

lassign [line 1.4 0.35 {mso mor}] centres x
lassign $centres mso_x mor_x
stand MSO mso $mso_x $nmos_edge 1
stand MOR mor $mor_x $nmos_edge 1
set pair_cells [lrepeat 6 mn_pair]
lassign [line $x 0.3 $pair_cells] knee_o x
lassign [line [expr {$x + 0.05}] 0.3 $pair_cells] knee_n x
lassign [line [expr {$x + 0.05}] 0.35 {mnr msn}] centres x
lassign $centres mnr_x msn_x
stand MNR mnr $mnr_x $nmos_edge 1
stand MSN msn $msn_x $nmos_edge 1

foreach {prefix centres names} [list O $knee_o {MODL MOS1 MOF1 MOF2 MOS2 MODR} N $knee_n {MNDL MNS1 MNF1 MNF2 MNS2 MNDR}] {
    foreach name $names x $centres {
        stand $name mn_pair $x $nmos_edge 1
    }
}

foreach name {MSO MSN} {
    lassign [geometry $name] w l nf
    for {set k 0} {$k <= $nf} {incr k 2} {strap $name $k 0.57}
}
foreach name {MODL MODR MNDL MNDR} {
    foreach k {0 1} {strap $name $k 0.57}
    diode $name 0
}

# Tracks over the row
hook MOR 1 net19 2.0
diode MOR 1
foreach k {0 2} {hook MOR $k net20 24.5}
foreach {name source drain gate} {MOS1 net19 net18 net18 MOS2 net19 net18 net18 MOF1 VNO net21 net18 MOF2 VNO net21 net18
    MNS1 net15 net14 net14 MNS2 net15 net14 net14 MNF1 VN net17 net14 MNF2 VN net17 net14} {
    hook $name 0 $source [dict get {net19 2.0 VNO 3.0 net15 2.0 VN 3.0} $source]
    if {$drain eq $gate} {
        diode $name 1
    } else {
        hook $name 1 $drain 4.0
    }
}
foreach {first last} {MOS1 MOS2 MNS1 MNS2} {
    set y [bar $first]
    rect m1 [column $first 0] [expr {$y - 0.08}] [column $last 1] [expr {$y + 0.08}]
}
foreach k {1 3 5} {
    hook MNR $k net15 2.0
    diode MNR $k
    hook MSN $k net3 2.0
}
foreach k {0 2 4 6} {hook MNR $k net16 5.0}
hook MSO 1 net5 29.5
gate MSO VNO
gate MSN VN

# NMOS ARRAY
# The RB diode MRBD and the stacks MSPT and MFA, 2u/2u fingers eight to a
# row with a dummy at each end, rows placed MSPT MFA MRBD MFA MSPT so that
# all three share one centroid. A stack row runs VSS X3 X2 X1 out X1 X2 X3
# VSS, so each row holds half of every stack device. Facing gate bars are
# joined by a Metal1 plate.

proc slot {name index} {
    lassign [geometry $name] w l nf x edge side
    return [expr {$edge + $side * (0.25 + 0.51 * $index)}]
}

# Column nets in order, hooked onto the tracks given as net slot pairs
proc array_row {name nets slots} {
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set net [lindex $nets $k]
        if {[dict exists $slots $net]} {
            hook $name $k $net [slot $name [dict get $slots $net]]
        }
    }
}

# Array rows have a gate contact for each finger. Facing rows share a
# Metal1 plate over fingers 1 to 8, and each end finger is a dummy with
# its gate on its outer column.
proc gate_plate {lower upper} {
    set y1 [expr {[bar $lower] - 0.08}]
    set y2 [expr {[bar $upper] + 0.08}]
    rect m1 [expr {[column $lower 1] + 0.21}] $y1 [expr {[column $lower 9] - 0.21}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc dummy_gates {name} {
    lassign [geometry $name] w l nf x edge side
    set y1 [expr {$edge + $side * ($w - 0.1)}]
    set y2 [expr {$edge + $side * ($w + 0.3)}]
    set x0 [column $name 0]
    set x10 [column $name 10]
    rect m1 [expr {$x0 - 0.13}] $y1 [expr {$x0 + 0.4}] $y2
    rect m1 [expr {$x10 - 0.4}] $y1 [expr {$x10 + 0.13}] $y2
}

proc bar_point {x y} {
    via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.005
}

set mn_array_x 28.72
set mn_tie_left 15.57
set mn_tie_right 41.27
set mspt_nets {VSS VSS A3 A2 A1 KP A1 A2 A3 VSS VSS}
set mfa_nets {VSS VSS B3 B2 B1 FF1 B1 B2 B3 VSS VSS}
set mrbd_nets {VSS VSS RB VSS RB VSS RB VSS RB VSS VSS}
set mn_array_y 12.6
foreach {name edge side} {MSPTA 0 1 MFAA 5.0 -1 MRBD 5.6 1 MFAB 10.6 -1 MSPTB 11.2 1} {
    stand $name mn_array $mn_array_x [expr {$mn_array_y + $edge}] $side
}
foreach name {MSPTA MSPTB} {array_row $name $mspt_nets {A3 0 A2 1 A1 2 KP 3}}
foreach name {MFAA MFAB} {array_row $name $mfa_nets {B3 0 B2 1 B1 2 FF1 3}}
array_row MRBD $mrbd_nets {VSS 1}
foreach k {2 4 6 8} {diode MRBD $k}

set mn_array_top [expr {$mn_array_y + 13.6}]
ptap $mn_tie_left $mn_array_y [expr {$mn_tie_left + 0.6}] $mn_array_top
ptap $mn_tie_right $mn_array_y [expr {$mn_tie_right + 0.6}] $mn_array_top
foreach name {MSPTA MFAA MRBD MFAB MSPTB} {
    lassign [geometry $name] w l nf x edge side
    set y1 [expr {$edge + $side * 0.5}]
    set y2 [expr {$edge + $side * 1.5}]
    rect m1 $mn_tie_left $y1 [expr {[column $name 1] + 0.13}] $y2
    rect m1 [expr {[column $name 9] - 0.13}] $y1 [expr {$mn_tie_right + 0.6}] $y2
}

set rb_plates [list [gate_plate MSPTA MFAA] [gate_plate MRBD MFAB]]
set y [bar MSPTB]
rect m1 [expr {[column MSPTB 1] + 0.21}] [expr {$y - 0.08}] [expr {[column MSPTB 9] - 0.21}] [expr {$y + 0.08}]
foreach name {MSPTA MFAA MRBD MFAB MSPTB} {dummy_gates $name}
set x [expr {[column MRBD 1] + 1.19}]
foreach y [concat $rb_plates [bar MSPTB]] {bar_point $x $y}
riser RB $x [concat $rb_plates [bar MSPTB]]

proc array_x {k offset} {
    return [expr {[column MRBD $k] + $offset}]
}
foreach {net x} [list A3 [array_x 2 1.19] A2 [array_x 3 1.19] A1 [array_x 4 0.6]] {
    riser $net $x [list [slot MSPTA [dict get {A3 0 A2 1 A1 2} $net]] [slot MSPTB [dict get {A3 0 A2 1 A1 2} $net]]]
}
foreach {net x} [list B3 [array_x 7 1.19] B2 [array_x 6 1.19] B1 [array_x 5 1.78]] {
    riser $net $x [list [slot MFAA [dict get {B3 0 B2 1 B1 2} $net]] [slot MFAB [dict get {B3 0 B2 1 B1 2} $net]]]
}
riser KP [array_x 5 0.6] [list [slot MSPTA 3] [slot MSPTB 3]]
riser FF1 [array_x 4 1.78] [list [slot MFAA 3] [slot MFAB 3]]

# MEDIUM NMOS
# Right of MSN on the bottom strip, tracks over the columns

lassign [line [expr {$msn_x + 3.14}] 0.35 {mn_enable mn_tail mn_enable mn_tail_half mn_cascode}] centres
foreach name {MNE MPT MFAC MCPT MSNC} cell {mn_enable mn_tail mn_enable mn_tail_half mn_cascode} x $centres {
    stand $name $cell $x $nmos_edge 1
}
foreach {name k} {MNE 0 MPT 0 MPT 2 MCPT 0 MCPT 2} {strap $name $k 0.57}
hook MNE 1 net16 5.0
hook MPT 1 net13 4.0
hook MFAC 0 FF1 3.5
hook MFAC 1 net23 4.5
hook MCPT 1 net35 3.0
hook MSNC 0 net3 2.0
hook MSNC 1 KN 3.0
foreach {name net} {MNE ENA MPT RB MFAC VCN MCPT RB MSNC VCN} {gate $name $net}

# Right-hand tie strip, and the strip over the array and MOR
set nmos_top 37.1
ptap [expr {$block_right - 0.87}] 0.27 [expr {$block_right - 0.27}] $nmos_top
ptap 8.41 26.95 [expr {$block_right - 0.27}] 27.55
foreach x [list $mn_tie_left $mn_tie_right] {
    ptap $x $mn_array_top [expr {$x + 0.6}] 26.95
}

# VCN KNEE
# MCNR1 and MCNE hang over MSN, gates down. MCNR2, MCNS and MCNF stand
# above them, MCNR2 right over the end column of MCNR1.

lassign [line 42.6 0.3 {mcnr1 mn_unit}] centres
lassign $centres x1 x2
stand MCNR1 mcnr1 $x1 17.2 -1
stand MCNE mn_unit $x2 17.2 -1
link MCNR1 1 MCNE 0
rect m1 [expr {[column MCNE 1] - 0.13}] 16.5 [expr {$block_right - 0.6}] 16.9
gate MCNE ENA

lassign [line 42.6 0.3 {mn_small mcns mcnf}] centres
lassign $centres x1 x2 x3
stand MCNR2 mn_small $x1 17.9 1
stand MCNS mcns $x2 17.9 1
stand MCNF mcnf $x3 17.9 1
set x [column MCNR2 0]
rect m1 [expr {$x - 0.13}] 16.9 [expr {$x + 0.13}] 18.2
diode MCNR2 1
diode MCNS 1
link MCNR2 1 MCNS 0
gate MCNR2 net27
set x [expr {$x1 + 0.0}]
bar_point $x [bar MCNR1]
riser net27 $x [list [bar MCNR1] [bar MCNR2]]
hook MCNF 0 net30 18.4
hook MCNF 1 VCN 19.4
gate MCNS net26
gate MCNF net26

# ABOVE MOR
# MOE and MSOC stand on the strip over the array

lassign [line 8.6 0.35 {mn_enable mn_cascode}] centres
lassign $centres x1 x2
stand MOE mn_enable $x1 28.05 1
stand MSOC mn_cascode $x2 28.05 1
strap MOE 0 27.25
hook MOE 1 net20 31.0
hook MSOC 0 net5 29.5
hook MSOC 1 KO 29.0
gate MOE ENA
gate MSOC VCN

# NMOS LOGIC
# Two rows share the gate channel between them. The lower one stands on
# the strip over the array, the upper one hangs from the top strip.

set channels(ns_low) {VSS {27.25 m1} VN 28.0 net25 29.1 net12 28.55 net34 28.55 net24 29.1}
set channels(ns_gate) {KB 31.3 KOB 31.3 KN 31.3 net25 31.3 RB 31.3 ENA 31.85 LANDN 32.4 KNB 32.4 ENB 32.4
    LAND 32.95 KP 33.5 KO 34.05}
set channels(ns_high) {VSS {36.8 m1}}
foreach net {RB KI KB LAND LANDN KOB KNB ENB KP KN KO net12 net34} {dict set channels(ns_high) $net 35.95}

# MFX stands between MFE2 and MFSW with its net25 column under the CFEN
# riser. The row starts at 14.12 so that MFSW, MPM and MCPM stay under the
# risers placed for them, and MFE2 drops its gate 7.5 um left of its centre
# to stay on the KB track.
set cells {mfe2 mn_small mn_small mpm mcpm}
lassign [line 14.12 0.3 $cells] centres
set nets {{{KB -7.5} VSS net25} {ENB VSS net25} {net25 VN net24} {RB net12 VSS} {RB net34 VSS}}
set devices {}
foreach name {MFE2 MFX MFSW MPM MCPM} cell $cells x $centres net $nets {lappend devices $name $cell $x $net}
row 29.6 1 ns_low ns_gate $devices

set ns_names {MRBO MIKN MB3 MB4 MLIN ML4 ML5 ML6 MINO MINK MINE MSPR MSNL MSNL2 MSOL MSOL2 MPGP MPGCP}
set cells {}
foreach name $ns_names {
    lappend cells [expr {[string match MS?L* $name] ? "mn_narrow" : "mn_small"}]
}
set nets {{KB RB VSS} {KB KI VSS} {ENA KB -} {LANDN - VSS} {LANDN LAND VSS} {KP LANDN -} {KNB - -} {KOB - VSS}
    {KO KOB VSS} {KN VSS KNB} {ENA VSS ENB} {ENB KP VSS} {LAND KN -} {ENA - VSS} {LAND KO -} {ENA - VSS}
    {ENB net12 VSS} {ENB net34 VSS}}
lassign [line 15.6 0.45 $cells] centres
set devices {}
foreach name $ns_names cell $cells x $centres net $nets {lappend devices $name $cell $x $net}
row 35.2 -1 ns_high ns_gate $devices
foreach {a b} {MB3 MB4 ML4 ML5 ML5 ML6 MSNL MSNL2 MSOL MSOL2} {link $a 1 $b 0}
ptap 0.27 36.5 [expr {$block_right - 0.27}] $nmos_top

# N-WELL
set block_top 68.6
set pmos_edge [expr {$block_top - 2.12}]
rect nwell 0 [expr {$nmos_top + 0.62}] $block_right $block_top
set well_low [expr {$nmos_top + 1.24}]
ntap 0.62 $well_low [expr {$block_right - 0.62}] [expr {$well_low + 1.0}]
ntap 0.62 $well_low 1.62 [expr {$block_top - 0.62}]
ntap [expr {$block_right - 1.62}] $well_low [expr {$block_right - 0.62}] [expr {$block_top - 0.62}]
ntap 0.62 [expr {$block_top - 1.62}] [expr {$block_right - 0.62}] [expr {$block_top - 0.62}]

# PMOS ROW
# MSP, MFC, MFCC, MPR and the VP pair hang from the top strip with their
# gates down and their VDD columns up to the strip.

lassign [line 2.3 0.35 {msp mfc mfcc mpr}] centres x
foreach name {MSP MFC MFCC MPR} cell {msp mfc mfcc mpr} centre $centres {
    stand $name $cell $centre $pmos_edge -1
}
lassign [line $x 0.3 [lrepeat 6 mp_pair]] knee_p x
foreach name {MPDL MPS1 MPF1 MPF2 MPS2 MPDR} centre $knee_p {
    stand $name mp_pair $centre $pmos_edge -1
}
set mp_tie_left [expr {$x + 0.2}]
ntap $mp_tie_left 50.0 [expr {$mp_tie_left + 1.0}] [expr {$block_top - 0.62}]

foreach {name k} {MSP 0 MSP 2 MSP 4 MFC 0 MFC 2 MPDL 0 MPDL 1 MPDR 0 MPDR 1} {strap $name $k [expr {$block_top - 1.12}]}
foreach name {MPDL MPDR} {diode $name 0}
foreach k {1 3} {hook MFC $k net22 60.0}
foreach k {0 2} {hook MFCC $k net22 60.0}
hook MFCC 1 net23 55.0
foreach k {0 2 4} {hook MPR $k net10 53.0}
foreach k {1 3} {diode MPR $k}
hook MPR 1 net11 62.0
foreach {name source drain} {MPS1 net11 net12 MPS2 net11 net12 MPF1 VP net13 MPF2 VP net13} {
    hook $name 0 $source [dict get {net11 62.0 VP 61.0} $source]
    if {$drain eq "net12"} {
        diode $name 1
    } else {
        hook $name 1 $drain 60.0
    }
}
set y [bar MPS1]
rect m1 [column MPS1 0] [expr {$y - 0.08}] [column MPS2 1] [expr {$y + 0.08}]
foreach {name net} {MSP VP MFC VP MFCC VCP} {gate $name $net}

# PMOS ARRAY
# The RP diode MRPD with its mirror MRBM, and the stacks MSNT and MSOT,
# placed MSNT MSOT MRP MRP MSOT MSNT. A reference row runs VDD RP VDD RB
# and so on, so MRPD and MRBM alternate in pairs of fingers.

set mp_array_x [expr {$mp_tie_left + 1.5 + 12.05}]
set msnt_nets {VDD VDD X3 X2 X1 KN X1 X2 X3 VDD VDD}
set msot_nets {VDD VDD Y3 Y2 Y1 KO Y1 Y2 Y3 VDD VDD}
set mrp_nets {VDD VDD RP VDD RB VDD RP VDD RB VDD VDD}
foreach {name edge side} {MSNTA 50.28 1 MSOTA 55.28 -1 MRPA 55.88 1 MRPB 60.88 -1 MSOTB 61.48 1 MSNTB 66.48 -1} {
    stand $name mp_array $mp_array_x $edge $side
}
foreach name {MSNTA MSNTB} {array_row $name $msnt_nets {X3 0 X2 1 X1 2 KN 3}}
foreach name {MSOTA MSOTB} {array_row $name $msot_nets {Y3 0 Y2 1 Y1 2 KO 3}}
foreach name {MRPA MRPB} {
    array_row $name $mrp_nets {VDD 0 RB 2}
    foreach k {2 6} {diode $name $k}
}
set strip_right [expr {$block_right - 1.62}]
foreach name {MSNTA MSOTA MRPA MRPB MSOTB MSNTB} {
    lassign [geometry $name] w l nf x edge side
    set y1 [expr {$edge + $side * 0.1}]
    set y2 [expr {$edge + $side * 1.5}]
    rect m1 $mp_tie_left $y1 [expr {[column $name 1] + 0.15}] $y2
    rect m1 [expr {[column $name 9] - 0.15}] $y1 [expr {$strip_right + 1.0}] $y2
}
set rp_plates [list [gate_plate MSNTA MSOTA] [gate_plate MRPA MRPB] [gate_plate MSOTB MSNTB]]
foreach name {MSNTA MSOTA MRPA MRPB MSOTB MSNTB} {dummy_gates $name}
proc parray_x {k offset} {
    return [expr {[column MRPA $k] + $offset}]
}
set x [parray_x 1 1.19]
foreach y $rp_plates {bar_point $x $y}
riser RP $x $rp_plates
foreach {net x slot} [list X3 [parray_x 2 1.19] 0 X2 [parray_x 3 1.19] 1 X1 [parray_x 4 0.6] 2] {
    riser $net $x [list [slot MSNTA $slot] [slot MSNTB $slot]]
}
foreach {net x slot} [list Y3 [parray_x 7 1.19] 0 Y2 [parray_x 6 1.19] 1 Y1 [parray_x 5 1.78] 2] {
    riser $net $x [list [slot MSOTA $slot] [slot MSOTB $slot]]
}
riser KN [parray_x 5 0.6] [list [slot MSNTA 3] [slot MSNTB 3]]
riser KO [parray_x 4 1.78] [list [slot MSOTA 3] [slot MSOTB 3]]
riser RB [parray_x 8 1.19] [list [slot MRPA 2] [slot MRPB 2]]

# PMOS LOGIC
# One row stands on the bottom strip, the other hangs under MFCC, MPR and
# the pair; they share the gate channel between them.

set ps_low [devices 2.3 0.3 {MRPU MIKP MB1 MB2 MLIP ML1 ML2 ML3 MIPO MIPK MIPE MSPL2 MSPL MSNR MSOR MPGN MNM MPGO MOM MPGCN MCNM MOT MCPE MCPR1 MCPS} \
    {mp_small mp_unit mp_small mp_small mp_unit mp_small mp_small mp_small mp_unit mp_unit mp_unit mp_narrow mp_narrow mp_small mp_small mp_small mp_long mp_small mp_long mp_small mcnm mot mp_unit mcpr1 mcps} \
    {{KI VDD RP} {KB VDD KI} {ENA VDD KB} {LANDN - VDD} {LANDN LAND VDD} {KP VDD LANDN} {KNB - VDD} {KOB VDD LANDN}
     {KO KOB VDD} {KN VDD KNB} {ENA ENB VDD} {{ENB 0.75} VDD -} {LANDN - KP} {ENA KN VDD} {ENA VDD KO} {ENA VDD net14}
     {RP net14 VDD} {ENA VDD net18} {RP net18 VDD} {ENA VDD net26} {RP net26 VDD} {RP VDD net21 VDD} {ENB VDD -}
     {net33 - net32} {net34 net33 -}}]
set ps_high [devices 13.3 0.3 {MSPC MPE MFD MFP MFE1 MNT MCNT MCPR2 MCPF} \
    {mp_cascode mpe mfd mfp mfe1 mnt mcnt mp_cascode mfd} \
    {{VCP KP net1} {ENB net10 VDD} {net23 - VDD} {net23 VDD net24 VDD} {RP CHARGE VDD} {RP VDD net17 VDD}
     {RP VDD net30 VDD} {net33 - net32} {net34 net35 VCP}}]
set channels(ps_low) {VDD {38.84 m1} RP 39.8 KI 39.8 KB 39.8 LAND 39.8 LANDN 39.8 KOB 40.35 KNB 39.8
    ENB 40.35 KP 39.8 KN 40.35 KO 39.8 net14 39.8 net18 39.8 net26 39.8 net21 39.8 net32 39.8 net33 40.35}
set channels(ps_gate) {KI 42.6 KB 43.15 ENA 42.6 LANDN 43.15 KP 43.7 KNB 43.7 KOB 43.7 VCP 44.25 KO 43.7
    ENB 44.25 KN 43.7 net23 43.7 RP 43.7 net33 43.15 net34 44.8 RSEL 45.35}
set channels(ps_high) {net1 50.95 KP 51.5 net10 51.5 VDD 50.95 net24 51.5 CHARGE 51.5 net17 51.5 net30 51.5
    net32 50.95 net35 51.5 VCP 50.95}
foreach k {1 3} {hook MSP $k net1 [ch ps_high net1]}
row 40.9 1 ps_low ps_gate $ps_low
row 50.5 -1 ps_high ps_gate $ps_high
foreach {a b} {MB1 MB2 ML1 ML2 MSPL2 MSPL MCPE MCPR1} {link $a 1 $b 0}
foreach {name k} {MCPS 1 MFD 0 MCPR2 0} {diode $name $k}

# FLOOR ENABLE
# MFEH and MFER hang under the array's tie, right of the upper row, with
# their gates down in the shared gate channel. MFEH's VDD column goes up on
# Metal1 onto the tie; the net25 track above them meets the CFEN riser.
set floor_enable [devices 34.25 0.3 {MFEH MFER} {mfeh mp_unit} {{RP - net25} {RSEL net25 CHARGE}}]
set channels(floor_enable) {net25 49.55 CHARGE 49.55}
row 48.9 -1 floor_enable ps_gate $floor_enable
strap MFEH 0 50.5

# OUTPUT

# ROUTES BETWEEN THE GROUPS

riser VP 8.3 {47.51 50.3 61.0}
riser VNO 8.23 {3.0 34.96}
riser VN 36.73 {3.0 15.51 28.0}
route VCP 47.0 [list 13.89 [list [ch ps_gate VCP]] 15.6 {54.29} 32.31 [list [ch ps_high VCP]]]
riser VCN 59.3 {3.62 5.62}
route VCN 20.5 {57.0 {5.62 19.4} 12.0 {30.27}}
riser ENA 9.2 [list 32.27 [ch ps_gate ENA]]
riser ENA 51.7 {5.62 15.98 31.85}
riser ENA 42.5 [list 31.85 [ch ps_gate ENA]]
riser ENB [column MINE 1] [list 32.4 35.95 [ch ps_gate ENB]]
riser ENB 17.25 [list [ch ps_low ENB] [ch ps_gate ENB]]
riser KP 29.32 {14.38 25.58 33.5}
route KP 51.9 [list [column MSPR 0] {33.5 35.95} 24.09 [list [ch ps_low KP]] 10.29 [list [ch ps_gate KP]] 13.45 [list [ch ps_high KP]]]
route KN 48.5 [list 48.07 [list [slot MSNTA 3]] 24.69 [list [ch ps_low KN]] 16.21 [list [ch ps_gate KN]] [column MSNL 0] {31.3 35.95} 60.05 {3.0}]
route KO 49.1 [list 46.87 [list [slot MSOTA 3]] 27.05 [list [ch ps_low KO]] 14.73 [list [ch ps_gate KO]] [column MSOL 0] {34.05 35.95} 11.16 {29.0}]
route KB 37.7 [list [column MB3 0] {31.3 35.95} 6.19 [list [ch ps_low KB] [ch ps_gate KB]]]
route KI 38.3 [list [column MIKN 0] {35.95} 4.71 [list [ch ps_low KI] [ch ps_gate KI]]]
route LANDN 36.5 [list [column ML4 0] {32.4 35.95} 12.5 [list [ch ps_low LANDN] [ch ps_gate LANDN]]]
route LAND 38.9 [list [column MLIN 0] {32.95 35.95} 8.27 [list [ch ps_low LAND]]]
route KNB 39.5 [list [column MINK 1] {32.4 35.95} 16.65 [list [ch ps_low KNB]] 11.77 [list [ch ps_gate KNB]]]
route KOB 37.1 [list [column MINO 0] {31.3 35.95} 14.29 [list [ch ps_low KOB]] 13.25 [list [ch ps_gate KOB]]]
riser net20 9.9 {24.5 31.0}
set x 28.6
riser VDD $x [list [ch ps_high VDD]] 38.84
via_stack {via1 via2} [expr {$x - 0.1}] 38.59 [expr {$x + 0.1}] 39.09
riser RP 39.14 [list [ch ps_gate RP] [lindex $rp_plates 0]]
route RP 45.4 [list 3.23 [list [ch ps_low RP]] 23.5 [list [ch ps_gate RP]]]
route RB 27.0 [list 20.39 {26.02} [column MRBO 0] {35.95} 44.0 {31.3} 53.2 {5.62} 58.1 {3.62} 55.8 [list [slot MRPA 2]]]
bar_point 24.4 [bar MPS1]
route net12 52.5 [list 24.4 [list [bar MPS1]] 38.21 {28.55}]
route net12 33.8 {38.21 {} 47.87 {35.95}}
route net13 45.4 [list 29.6 {60.0} 54.3 {4.0}]
bar_point 29.9 [bar MNS1]
riser net14 29.9 [list [bar MNS1] [ch ps_low net14]]
bar_point 23.96 [bar MOS1]
route net18 30.5 [list 23.96 [list [bar MOS1]] 34.6 [list [ch ps_low net18]]]
riser net10 16.5 [list [ch ps_high net10] 53.0]
route net23 10.0 [list 18.0 [list 55.0 [ch ps_gate net23]] 56.11 {4.5}]
route FF1 10.6 [list 28.12 {15.82} 55.23 {3.5}]
route net17 27.6 [list 39.6 {4.0} 25.61 [list [ch ps_high net17]]]
route net21 26.4 [list 21.58 {4.0} 48.6 [list [ch ps_low net21]]]
route net35 44.6 [list 58.7 {3.0} 30.93 [list [ch ps_high net35]]]
route net30 44.0 [list 46.21 {18.4} 27.97 [list [ch ps_high net30]]]
riser net33 52.7 [list [ch ps_low net33] [ch ps_gate net33]]
riser net26 45.0 [list 19.12 20.12 [ch ps_low net26]]
route net32 47.6 [list 30.33 [list [ch ps_high net32]] 53.25 [list [ch ps_low net32]]]
route net24 43.4 [list 19.77 [list [ch ps_high net24]] 37.61 {29.1}]
riser net25 36.1 [list 29.1 31.3 [ch floor_enable net25]]
route CHARGE 42.8 [list 21.75 [list [ch ps_high CHARGE]] [column MFER 1] [list [ch floor_enable CHARGE]]]

# RSEL out to a port pad at the right edge
riser RSEL 61.0 [list [ch ps_gate RSEL]] 46.4
route net34 34.4 [list 43.19 {28.55} 49.46 [list 35.95 [ch ps_gate net34]]]

# MIM CAPACITORS
# The top plate leaves on a TopMetal1 tab to a Metal5 island, which drops
# through Via4 onto a Metal4 bridge or, with Via3, onto a riser of its net.
# The island keeps its vias 0.81 um or more from the MIM (MIM.i). The
# bottom plate reaches a tie through a via stack at the end of a Metal5 tab.

proc mim {name cell x y island_x island_y via_y {riser_via 1}} {
    place $cell $name $x $y
    rect m5 [expr {$island_x - 0.8}] [expr {min($via_y, $island_y) - 0.5}] [expr {$island_x + 0.8}] [expr {max($via_y, $island_y) + 0.5}]
    rect via5 [expr {$island_x - 0.31}] [expr {$island_y - 0.31}] [expr {$island_x + 0.31}] [expr {$island_y + 0.31}]
    set cuts [expr {$riser_via ? {via3 via4} : {via4}}]
    via_stack $cuts [expr {$island_x - 0.1}] [expr {$via_y - 0.25}] [expr {$island_x + 0.1}] [expr {$via_y + 0.25}]
}

proc plate_tie {x1 y1 x2 y2 x y} {
    rect m5 $x1 $y1 $x2 $y2
    via_stack {via1 via2 via3 via4} [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$y + 0.25}]
}

mim CGCN startup_cap_large 47.5 58.4 45.0 50.85 49.95
rect m6 44.0 50.1 46.0 53.5
riser net26 45.0 {} {39.8 49.95}
plate_tie 53.0 64.9 54.0 67.48 53.5 67.48

mim CGCP startup_cap_large 51.0 24.0 43.19 29.0 30.1
rect m6 42.2 28.0 47.0 29.8
plate_tie 57.5 21.5 61.03 22.5 61.03 22.0

mim CFEN startup_cap_medium 31.0 33.0 36.1 33.5 32.6
rect m6 33.0 32.5 37.1 34.5

mim CKB startup_cap_small 10.0 34.0 10.0 38.6 37.6 0
rect m6 9.0 35.0 11.0 39.4
plate_tie 7.3 35.9 7.9 37.05 7.6 36.8

mim CKI startup_cap_small 4.0 34.0 4.8 39.2 38.3 0
rect m6 3.3 35.0 5.6 40.0
plate_tie 2.7 35.9 3.3 37.05 3.0 36.8
plate_tie 31.7 36.4 32.3 37.05 32.0 36.8

# PORTS
label_port VDD m1 1 0.62 50.0 1.62 51.0
label_port VSS m1 2 0.27 0.27 1.27 0.87
label_port ENA m3 3 42.35 35.0 42.65 35.6
label_port VP m3 4 8.15 55.0 8.45 55.6
label_port VCP m3 5 15.45 52.0 15.75 52.6
label_port VN m3 6 36.58 8.0 36.88 8.6
label_port VCN m3 7 56.85 12.0 57.15 12.6
label_port VNO m3 8 8.08 15.0 8.38 15.6
label_port KI m3 9 4.56 40.5 4.86 41.0
label_port KB m3 10 [expr {[column MB3 0] - 0.15}] 33.0 [expr {[column MB3 0] + 0.15}] 33.5
label_port RP m3 11 38.99 46.0 39.29 46.5
label_port RSEL m3 12 60.85 45.85 61.15 46.35

draw_tracks
write_gds startup
quit -noprompt
