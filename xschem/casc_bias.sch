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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 20 70 {lab=VCN1}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VCN1}
N -20 0 -60 0 {lab=VP}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=VP}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VDD}
N 20 0 140 0 {lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VDD}
T {half copy, VCN settles with the loop} -40 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MPBC l=0.5u w=22u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 30 480 70 {lab=VCN}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=VCN}
N 440 0 400 0 {lab=VCP}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VCP}
N 480 -30 480 -70 {lab=VCN1}
C {lab_pin.sym} 480 -70 0 1 {name=l7 lab=VCN1}
N 480 0 600 0 {lab=VDD}
C {lab_pin.sym} 600 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=MNT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 -30 940 -70 {lab=VCN}
C {lab_pin.sym} 940 -70 0 1 {name=l9 lab=VCN}
N 900 0 860 0 {lab=VCN}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=VCN}
N 940 30 940 70 {lab=XN}
C {lab_pin.sym} 940 70 0 1 {name=l11 lab=XN}
N 940 0 1060 0 {lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {self-cascode top} 880 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MNB l=15u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 -30 1400 -70 {lab=XN}
C {lab_pin.sym} 1400 -70 0 1 {name=l13 lab=XN}
N 1360 0 1320 0 {lab=VCN}
C {lab_pin.sym} 1320 0 0 0 {name=l14 lab=VCN}
N 1400 30 1400 70 {lab=VSS}
C {lab_pin.sym} 1400 70 0 1 {name=l15 lab=VSS}
N 1400 0 1520 0 {lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {ratio 30 keeps MN2 saturated on the 500 nA range} 1340 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MNQ l=0.5u w=50u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 -30 1860 -70 {lab=VCP1}
C {lab_pin.sym} 1860 -70 0 1 {name=l17 lab=VCP1}
N 1820 0 1780 0 {lab=VN}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=VN}
N 1860 30 1860 70 {lab=VSS}
C {lab_pin.sym} 1860 70 0 1 {name=l19 lab=VSS}
N 1860 0 1980 0 {lab=VSS}
C {lab_pin.sym} 1980 0 0 1 {name=l20 lab=VSS}
T {half copy of MN1} 1800 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MNQC l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 -30 2320 -70 {lab=VCP}
C {lab_pin.sym} 2320 -70 0 1 {name=l21 lab=VCP}
N 2280 0 2240 0 {lab=VCN}
C {lab_pin.sym} 2240 0 0 0 {name=l22 lab=VCN}
N 2320 30 2320 70 {lab=VCP1}
C {lab_pin.sym} 2320 70 0 1 {name=l23 lab=VCP1}
N 2320 0 2440 0 {lab=VSS}
C {lab_pin.sym} 2440 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MPT l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 350 20 390 {lab=VCP}
C {lab_pin.sym} 20 390 0 1 {name=l25 lab=VCP}
N -20 320 -60 320 {lab=VCP}
C {lab_pin.sym} -60 320 0 0 {name=l26 lab=VCP}
N 20 290 20 250 {lab=XP}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=XP}
N 20 320 140 320 {lab=VDD}
C {lab_pin.sym} 140 320 0 1 {name=l28 lab=VDD}
T {self-cascode top} -40 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 320 0 0 {name=MPB2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 350 480 390 {lab=XP}
C {lab_pin.sym} 480 390 0 1 {name=l29 lab=XP}
N 440 320 400 320 {lab=VCP}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=VCP}
N 480 290 480 250 {lab=VDD}
C {lab_pin.sym} 480 250 0 1 {name=l31 lab=VDD}
N 480 320 600 320 {lab=VDD}
C {lab_pin.sym} 600 320 0 1 {name=l32 lab=VDD}
T {ratio 8 sets 0.12 to 0.32 V on D1P} 420 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 920 320 0 0 {name=CVCN model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
N 920 290 920 250 {lab=VCN}
C {lab_pin.sym} 920 250 0 1 {name=l33 lab=VCN}
N 920 350 920 390 {lab=VSS}
C {lab_pin.sym} 920 390 0 1 {name=l34 lab=VSS}
T {small, so VCN recovers from the kick} 880 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1380 320 0 0 {name=CVCP model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
N 1380 290 1380 250 {lab=VCP}
C {lab_pin.sym} 1380 250 0 1 {name=l35 lab=VCP}
N 1380 350 1380 390 {lab=VDD}
C {lab_pin.sym} 1380 390 0 1 {name=l36 lab=VDD}
T {small, so VCP recovers from the kick} 1340 410 0 0 0.2 0.2 {layer=8}
