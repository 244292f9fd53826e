v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control: written by draw_blocks.py from its device tables} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=EN}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=RANGE}
C {opin.sym} -200 -40 0 0 {name=p4 lab=ENB}
C {opin.sym} -200 0 0 0 {name=p5 lab=ENA}
C {opin.sym} -200 40 0 0 {name=p6 lab=RSEL}
C {iopin.sym} -200 80 0 0 {name=p7 lab=VP}
C {iopin.sym} -200 120 0 0 {name=p8 lab=VCP}
C {iopin.sym} -200 160 0 0 {name=p9 lab=VN}
C {iopin.sym} -200 200 0 0 {name=p10 lab=VCN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=I1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -70 {lab=ENB}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=ENB}
N -20 0 -60 0 {lab=EN}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=EN}
N 20 30 20 70 {lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=VSS}
N 20 0 140 0 {lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=I1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 30 480 70 {lab=ENB}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=ENB}
N 440 0 400 0 {lab=EN}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=EN}
N 480 -30 480 -70 {lab=VDD}
C {lab_pin.sym} 480 -70 0 1 {name=l7 lab=VDD}
N 480 0 600 0 {lab=VDD}
C {lab_pin.sym} 600 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=I2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 -30 940 -70 {lab=ENA}
C {lab_pin.sym} 940 -70 0 1 {name=l9 lab=ENA}
N 900 0 860 0 {lab=ENB}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=ENB}
N 940 30 940 70 {lab=VSS}
C {lab_pin.sym} 940 70 0 1 {name=l11 lab=VSS}
N 940 0 1060 0 {lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=I2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 30 1400 70 {lab=ENA}
C {lab_pin.sym} 1400 70 0 1 {name=l13 lab=ENA}
N 1360 0 1320 0 {lab=ENB}
C {lab_pin.sym} 1320 0 0 0 {name=l14 lab=ENB}
N 1400 -30 1400 -70 {lab=VDD}
C {lab_pin.sym} 1400 -70 0 1 {name=l15 lab=VDD}
N 1400 0 1520 0 {lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=I3N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 -30 1860 -70 {lab=RB}
C {lab_pin.sym} 1860 -70 0 1 {name=l17 lab=RB}
N 1820 0 1780 0 {lab=RANGE}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=RANGE}
N 1860 30 1860 70 {lab=VSS}
C {lab_pin.sym} 1860 70 0 1 {name=l19 lab=VSS}
N 1860 0 1980 0 {lab=VSS}
C {lab_pin.sym} 1980 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 0 0 0 {name=I3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 30 2320 70 {lab=RB}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=RB}
N 2280 0 2240 0 {lab=RANGE}
C {lab_pin.sym} 2240 0 0 0 {name=l22 lab=RANGE}
N 2320 -30 2320 -70 {lab=VDD}
C {lab_pin.sym} 2320 -70 0 1 {name=l23 lab=VDD}
N 2320 0 2440 0 {lab=VDD}
C {lab_pin.sym} 2440 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=I4N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 290 20 250 {lab=RSEL}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=RSEL}
N -20 320 -60 320 {lab=RB}
C {lab_pin.sym} -60 320 0 0 {name=l26 lab=RB}
N 20 350 20 390 {lab=VSS}
C {lab_pin.sym} 20 390 0 1 {name=l27 lab=VSS}
N 20 320 140 320 {lab=VSS}
C {lab_pin.sym} 140 320 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 320 0 0 {name=I4P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 350 480 390 {lab=RSEL}
C {lab_pin.sym} 480 390 0 1 {name=l29 lab=RSEL}
N 440 320 400 320 {lab=RB}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=RB}
N 480 290 480 250 {lab=VDD}
C {lab_pin.sym} 480 250 0 1 {name=l31 lab=VDD}
N 480 320 600 320 {lab=VDD}
C {lab_pin.sym} 600 320 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 320 0 0 {name=MCLP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 350 940 390 {lab=VP}
C {lab_pin.sym} 940 390 0 1 {name=l33 lab=VP}
N 900 320 860 320 {lab=ENA}
C {lab_pin.sym} 860 320 0 0 {name=l34 lab=ENA}
N 940 290 940 250 {lab=VDD}
C {lab_pin.sym} 940 250 0 1 {name=l35 lab=VDD}
N 940 320 1060 320 {lab=VDD}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=VDD}
T {power-down clamps} 880 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 320 0 0 {name=MCLCP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 350 1400 390 {lab=VCP}
C {lab_pin.sym} 1400 390 0 1 {name=l37 lab=VCP}
N 1360 320 1320 320 {lab=ENA}
C {lab_pin.sym} 1320 320 0 0 {name=l38 lab=ENA}
N 1400 290 1400 250 {lab=VDD}
C {lab_pin.sym} 1400 250 0 1 {name=l39 lab=VDD}
N 1400 320 1520 320 {lab=VDD}
C {lab_pin.sym} 1520 320 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 320 0 0 {name=MCLN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 290 1860 250 {lab=VN}
C {lab_pin.sym} 1860 250 0 1 {name=l41 lab=VN}
N 1820 320 1780 320 {lab=ENB}
C {lab_pin.sym} 1780 320 0 0 {name=l42 lab=ENB}
N 1860 350 1860 390 {lab=VSS}
C {lab_pin.sym} 1860 390 0 1 {name=l43 lab=VSS}
N 1860 320 1980 320 {lab=VSS}
C {lab_pin.sym} 1980 320 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 320 0 0 {name=MCLCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 290 2320 250 {lab=VCN}
C {lab_pin.sym} 2320 250 0 1 {name=l45 lab=VCN}
N 2280 320 2240 320 {lab=ENB}
C {lab_pin.sym} 2240 320 0 0 {name=l46 lab=ENB}
N 2320 350 2320 390 {lab=VSS}
C {lab_pin.sym} 2320 390 0 1 {name=l47 lab=VSS}
N 2320 320 2440 320 {lab=VSS}
C {lab_pin.sym} 2440 320 0 1 {name=l48 lab=VSS}
