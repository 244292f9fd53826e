v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {half copy, so VCN settles with the loop} 270 -370 0 1 0.2 0.2 {layer=8}
T {self-cascode top} 230 70 0 1 0.2 0.2 {layer=8}
T {length ratio 30 keeps MN2
saturated on the 500 nA range} 230 240 0 1 0.2 0.2 {layer=8}
T {W/L ratio 8 sets
0.12 to 0.32 V on D1P} 730 -390 0 1 0.2 0.2 {layer=8}
T {self-cascode top} 730 -250 0 1 0.2 0.2 {layer=8}
T {half copy of MN1} 770 240 0 1 0.2 0.2 {layer=8}
T {small, so VCN recovers
from the kick} 455 210 0 0 0.2 0.2 {layer=8}
T {small, so VCP recovers
from the kick} 975 -250 0 0 0.2 0.2 {layer=8}
N 80 -440 960 -440 {lab=VDD}
N 80 360 870 360 {lab=VSS}
N 120 -340 280 -340 {lab=VP}
N 320 -440 320 -370 {lab=VDD}
N 320 -340 370 -340 {lab=VDD}
N 370 -440 370 -220 {lab=VDD}
N 320 -220 370 -220 {lab=VDD}
N 320 -310 320 -250 {lab=VCN1}
N 220 -220 280 -220 {lab=VCP}
N 320 -190 320 -20 {lab=VCN}
N 320 -20 320 70 {lab=VCN}
N 240 -20 320 -20 {lab=VCN}
N 240 -20 240 220 {lab=VCN}
N 240 100 280 100 {lab=VCN}
N 240 220 280 220 {lab=VCN}
N 320 130 320 190 {lab=XN}
N 320 250 320 360 {lab=VSS}
N 320 100 370 100 {lab=VSS}
N 320 220 370 220 {lab=VSS}
N 370 100 370 360 {lab=VSS}
N 320 -20 560 -20 {lab=VCN}
N 440 -20 440 130 {lab=VCN}
N 440 190 440 360 {lab=VSS}
N 500 -20 500 100 {lab=VCN}
N 500 100 780 100 {lab=VCN}
N 820 -440 820 -370 {lab=VDD}
N 820 -340 870 -340 {lab=VDD}
N 870 -440 870 -220 {lab=VDD}
N 820 -220 870 -220 {lab=VDD}
N 820 -310 820 -250 {lab=XP}
N 740 -340 780 -340 {lab=VCP}
N 740 -340 740 -120 {lab=VCP}
N 740 -220 780 -220 {lab=VCP}
N 740 -120 820 -120 {lab=VCP}
N 820 -190 820 70 {lab=VCP}
N 820 130 820 190 {lab=VCP1}
N 700 220 780 220 {lab=VN}
N 820 250 820 360 {lab=VSS}
N 820 100 870 100 {lab=VSS}
N 820 220 870 220 {lab=VSS}
N 870 100 870 360 {lab=VSS}
N 820 -20 1040 -20 {lab=VCP}
N 960 -440 960 -330 {lab=VDD}
N 960 -270 960 -20 {lab=VCP}
C {iopin.sym} 80 -440 0 1 {name=p0 lab=VDD}
C {iopin.sym} 80 360 0 1 {name=p1 lab=VSS}
C {ipin.sym} 120 -340 0 0 {name=p2 lab=VP}
C {iopin.sym} 1040 -20 0 0 {name=p3 lab=VCP}
C {ipin.sym} 700 220 0 0 {name=p4 lab=VN}
C {iopin.sym} 560 -20 0 0 {name=p5 lab=VCN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -340 0 0 {name=MPB l=1u w=45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -220 0 0 {name=MPBC l=0.5u w=22u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MNT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=MNB l=15u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 220 0 0 {name=MNQ l=0.5u w=50u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MNQC l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -220 0 0 {name=MPT l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -340 0 0 {name=MPB2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 160 0 0 {name=CVCN model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 -300 2 1 {name=CVCP model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 220 -220 0 0 {name=l1 lab=VCP}
C {lab_wire.sym} 320 -280 0 0 {name=l2 lab=VCN1}
C {lab_wire.sym} 320 160 0 0 {name=l3 lab=XN}
C {lab_wire.sym} 820 -280 0 0 {name=l4 lab=XP}
C {lab_wire.sym} 820 160 0 0 {name=l5 lab=VCP1}
