v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_snk: written by draw_blocks.py from its device tables} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=ENB}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=VP}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=VCP}
C {ipin.sym} -200 0 0 0 {name=p5 lab=VCN}
C {iopin.sym} -200 40 0 0 {name=p6 lab=VNO}
C {opin.sym} -200 80 0 0 {name=p7 lab=ISNK0}
C {opin.sym} -200 120 0 0 {name=p8 lab=ISNK1}
C {opin.sym} -200 160 0 0 {name=p9 lab=ISNK2}
C {opin.sym} -200 200 0 0 {name=p10 lab=ISNK3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 20 70 {lab=SR}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=SR}
N -20 0 -60 0 {lab=VP}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=VP}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VDD}
N 20 0 140 0 {lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VDD}
T {copy of the loop from VP} -40 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MRC l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 30 480 70 {lab=VNO}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=VNO}
N 440 0 400 0 {lab=VCP}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VCP}
N 480 -30 480 -70 {lab=SR}
C {lab_pin.sym} 480 -70 0 1 {name=l7 lab=SR}
N 480 0 600 0 {lab=VDD}
C {lab_pin.sym} 600 0 0 1 {name=l8 lab=VDD}
T {small drain, VNO must stay with VSS} 420 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=MNRC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 -30 940 -70 {lab=VNO}
C {lab_pin.sym} 940 -70 0 1 {name=l9 lab=VNO}
N 900 0 860 0 {lab=VCN}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=VCN}
N 940 30 940 70 {lab=DR}
C {lab_pin.sym} 940 70 0 1 {name=l11 lab=DR}
N 940 0 1060 0 {lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MNR l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 -30 1400 -70 {lab=DR}
C {lab_pin.sym} 1400 -70 0 1 {name=l13 lab=DR}
N 1360 0 1320 0 {lab=VNO}
C {lab_pin.sym} 1320 0 0 0 {name=l14 lab=VNO}
N 1400 30 1400 70 {lab=VSS}
C {lab_pin.sym} 1400 70 0 1 {name=l15 lab=VSS}
N 1400 0 1520 0 {lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {own reference, same unit as sinks} 1340 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MCL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 -30 1860 -70 {lab=VNO}
C {lab_pin.sym} 1860 -70 0 1 {name=l17 lab=VNO}
N 1820 0 1780 0 {lab=ENB}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=ENB}
N 1860 30 1860 70 {lab=VSS}
C {lab_pin.sym} 1860 70 0 1 {name=l19 lab=VSS}
N 1860 0 1980 0 {lab=VSS}
C {lab_pin.sym} 1980 0 0 1 {name=l20 lab=VSS}
T {clamp, VNO must not hold charge} 1800 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=CWNO model=cparasitic C=30f spiceprefix=X}
N 2300 -30 2300 -70 {lab=VNO}
C {lab_pin.sym} 2300 -70 0 1 {name=l21 lab=VNO}
N 2300 30 2300 70 {lab=VSS}
C {lab_pin.sym} 2300 70 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M0 l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 290 20 250 {lab=D0}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=D0}
N -20 320 -60 320 {lab=VNO}
C {lab_pin.sym} -60 320 0 0 {name=l24 lab=VNO}
N 20 350 20 390 {lab=VSS}
C {lab_pin.sym} 20 390 0 1 {name=l25 lab=VSS}
N 20 320 140 320 {lab=VSS}
C {lab_pin.sym} 140 320 0 1 {name=l26 lab=VSS}
T {224 um2 for 2% sigma} -40 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 320 0 0 {name=MC0 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 290 480 250 {lab=ISNK0}
C {lab_pin.sym} 480 250 0 1 {name=l27 lab=ISNK0}
N 440 320 400 320 {lab=VCN}
C {lab_pin.sym} 400 320 0 0 {name=l28 lab=VCN}
N 480 350 480 390 {lab=D0}
C {lab_pin.sym} 480 390 0 1 {name=l29 lab=D0}
N 480 320 600 320 {lab=VSS}
C {lab_pin.sym} 600 320 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 320 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
N 920 290 920 250 {lab=ISNK0}
C {lab_pin.sym} 920 250 0 1 {name=l31 lab=ISNK0}
N 920 350 920 390 {lab=VSS}
C {lab_pin.sym} 920 390 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 320 0 0 {name=M1 l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 290 1400 250 {lab=D1}
C {lab_pin.sym} 1400 250 0 1 {name=l33 lab=D1}
N 1360 320 1320 320 {lab=VNO}
C {lab_pin.sym} 1320 320 0 0 {name=l34 lab=VNO}
N 1400 350 1400 390 {lab=VSS}
C {lab_pin.sym} 1400 390 0 1 {name=l35 lab=VSS}
N 1400 320 1520 320 {lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 320 0 0 {name=MC1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 290 1860 250 {lab=ISNK1}
C {lab_pin.sym} 1860 250 0 1 {name=l37 lab=ISNK1}
N 1820 320 1780 320 {lab=VCN}
C {lab_pin.sym} 1780 320 0 0 {name=l38 lab=VCN}
N 1860 350 1860 390 {lab=D1}
C {lab_pin.sym} 1860 390 0 1 {name=l39 lab=D1}
N 1860 320 1980 320 {lab=VSS}
C {lab_pin.sym} 1980 320 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 320 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
N 2300 290 2300 250 {lab=ISNK1}
C {lab_pin.sym} 2300 250 0 1 {name=l41 lab=ISNK1}
N 2300 350 2300 390 {lab=VSS}
C {lab_pin.sym} 2300 390 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M2 l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 610 20 570 {lab=D2}
C {lab_pin.sym} 20 570 0 1 {name=l43 lab=D2}
N -20 640 -60 640 {lab=VNO}
C {lab_pin.sym} -60 640 0 0 {name=l44 lab=VNO}
N 20 670 20 710 {lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l45 lab=VSS}
N 20 640 140 640 {lab=VSS}
C {lab_pin.sym} 140 640 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 640 0 0 {name=MC2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 610 480 570 {lab=ISNK2}
C {lab_pin.sym} 480 570 0 1 {name=l47 lab=ISNK2}
N 440 640 400 640 {lab=VCN}
C {lab_pin.sym} 400 640 0 0 {name=l48 lab=VCN}
N 480 670 480 710 {lab=D2}
C {lab_pin.sym} 480 710 0 1 {name=l49 lab=D2}
N 480 640 600 640 {lab=VSS}
C {lab_pin.sym} 600 640 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 640 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
N 920 610 920 570 {lab=ISNK2}
C {lab_pin.sym} 920 570 0 1 {name=l51 lab=ISNK2}
N 920 670 920 710 {lab=VSS}
C {lab_pin.sym} 920 710 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 640 0 0 {name=M3 l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 610 1400 570 {lab=D3}
C {lab_pin.sym} 1400 570 0 1 {name=l53 lab=D3}
N 1360 640 1320 640 {lab=VNO}
C {lab_pin.sym} 1320 640 0 0 {name=l54 lab=VNO}
N 1400 670 1400 710 {lab=VSS}
C {lab_pin.sym} 1400 710 0 1 {name=l55 lab=VSS}
N 1400 640 1520 640 {lab=VSS}
C {lab_pin.sym} 1520 640 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 640 0 0 {name=MC3 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 610 1860 570 {lab=ISNK3}
C {lab_pin.sym} 1860 570 0 1 {name=l57 lab=ISNK3}
N 1820 640 1780 640 {lab=VCN}
C {lab_pin.sym} 1780 640 0 0 {name=l58 lab=VCN}
N 1860 670 1860 710 {lab=D3}
C {lab_pin.sym} 1860 710 0 1 {name=l59 lab=D3}
N 1860 640 1980 640 {lab=VSS}
C {lab_pin.sym} 1980 640 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 640 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
N 2300 610 2300 570 {lab=ISNK3}
C {lab_pin.sym} 2300 570 0 1 {name=l61 lab=ISNK3}
N 2300 670 2300 710 {lab=VSS}
C {lab_pin.sym} 2300 710 0 1 {name=l62 lab=VSS}
