v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {casc_bias: written by draw_blocks.py from its device tables} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=VP}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=VCP}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=VN}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VCN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=22.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VCN1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {quarter copy of the loop} -40 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPBC l=0.5u w=11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=VCN}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VCP}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=VCN1}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNT l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VCN}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=XN}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {self-cascode top} 800 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MNB l=15u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=XN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {ratio 30 keeps MN2 saturated on the 500 nA range} 1220 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNQ l=0.5u w=25u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VCP1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=VN}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {quarter copy of MN1} 1640 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNQC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=VCP}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=VCP1}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPT l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VCP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=XP}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {self-cascode top} -40 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MPB2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=XP}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=VCP}
C {lab_pin.sym} 440 230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=VDD}
T {ratio 8 sets 0.12 to 0.32 V on D1P} 380 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=CVCN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l33 lab=VCN}
C {lab_pin.sym} 840 290 0 1 {name=l34 lab=VSS}
T {rail cap for supply steps} 800 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=CVCP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l35 lab=VCP}
C {lab_pin.sym} 1260 290 0 1 {name=l36 lab=VDD}
T {rail cap for supply steps} 1220 310 0 0 0.2 0.2 {layer=8}
