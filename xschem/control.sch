v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down clamps} 300 -225 0 0 0.2 0.2 {layer=8}
T {power-down clamps} 1020 -305 0 0 0.2 0.2 {layer=8}
N -60 -500 2080 -500 {lab=VDD}
N -60 0 2080 0 {lab=VSS}
N 20 -250 80 -250 {lab=EN}
N 80 -400 80 -100 {lab=EN}
N 120 -430 120 -500 {lab=VDD}
N 120 -400 140 -400 {lab=VDD}
N 140 -400 140 -500 {lab=VDD}
N 120 -70 120 0 {lab=VSS}
N 120 -100 140 -100 {lab=VSS}
N 140 -100 140 0 {lab=VSS}
N 120 -370 120 -130 {lab=ENB}
N 120 -250 860 -250 {lab=ENB}
N 240 -250 240 -300 {lab=ENB}
N 380 -70 380 0 {lab=VSS}
N 380 -100 360 -100 {lab=VSS}
N 360 -100 360 0 {lab=VSS}
N 380 -130 380 -170 {lab=VN}
N 380 -170 300 -170 {lab=VN}
N 580 -70 580 0 {lab=VSS}
N 580 -100 600 -100 {lab=VSS}
N 600 -100 600 0 {lab=VSS}
N 580 -130 580 -170 {lab=VCN}
N 580 -170 660 -170 {lab=VCN}
N 420 -100 540 -100 {lab=ENB}
N 480 -100 480 -250 {lab=ENB}
N 860 -400 860 -100 {lab=ENB}
N 900 -430 900 -500 {lab=VDD}
N 900 -400 920 -400 {lab=VDD}
N 920 -400 920 -500 {lab=VDD}
N 900 -70 900 0 {lab=VSS}
N 900 -100 920 -100 {lab=VSS}
N 920 -100 920 0 {lab=VSS}
N 900 -370 900 -130 {lab=ENA}
N 900 -250 1440 -250 {lab=ENA}
N 1100 -430 1100 -500 {lab=VDD}
N 1100 -400 1080 -400 {lab=VDD}
N 1080 -400 1080 -500 {lab=VDD}
N 1100 -370 1100 -330 {lab=VP}
N 1100 -330 1020 -330 {lab=VP}
N 1300 -430 1300 -500 {lab=VDD}
N 1300 -400 1320 -400 {lab=VDD}
N 1320 -400 1320 -500 {lab=VDD}
N 1300 -370 1300 -330 {lab=VCP}
N 1300 -330 1380 -330 {lab=VCP}
N 1140 -400 1260 -400 {lab=ENA}
N 1200 -400 1200 -250 {lab=ENA}
N 1680 -250 1740 -250 {lab=RANGE}
N 1740 -400 1740 -100 {lab=RANGE}
N 1780 -430 1780 -500 {lab=VDD}
N 1780 -400 1800 -400 {lab=VDD}
N 1800 -400 1800 -500 {lab=VDD}
N 1780 -70 1780 0 {lab=VSS}
N 1780 -100 1800 -100 {lab=VSS}
N 1800 -100 1800 0 {lab=VSS}
N 1780 -370 1780 -130 {lab=RB}
N 1780 -250 2020 -250 {lab=RB}
N 2020 -400 2020 -100 {lab=RB}
N 2060 -430 2060 -500 {lab=VDD}
N 2060 -400 2080 -400 {lab=VDD}
N 2080 -400 2080 -500 {lab=VDD}
N 2060 -70 2060 0 {lab=VSS}
N 2060 -100 2080 -100 {lab=VSS}
N 2080 -100 2080 0 {lab=VSS}
N 2060 -370 2060 -130 {lab=RSEL}
N 2060 -250 2180 -250 {lab=RSEL}
C {iopin.sym} -60 -500 2 0 {name=p0 lab=VDD}
C {iopin.sym} -60 0 2 0 {name=p1 lab=VSS}
C {ipin.sym} 20 -250 0 0 {name=p2 lab=EN}
C {ipin.sym} 1680 -250 0 0 {name=p3 lab=RANGE}
C {opin.sym} 240 -300 0 0 {name=p4 lab=ENB}
C {opin.sym} 1440 -250 0 0 {name=p5 lab=ENA}
C {opin.sym} 2180 -250 0 0 {name=p6 lab=RSEL}
C {iopin.sym} 1020 -330 2 0 {name=p7 lab=VP}
C {iopin.sym} 1380 -330 0 0 {name=p8 lab=VCP}
C {iopin.sym} 300 -170 2 0 {name=p9 lab=VN}
C {iopin.sym} 660 -170 0 0 {name=p10 lab=VCN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=I1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=I1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 1 {name=MCLN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -100 0 0 {name=MCLCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -400 0 0 {name=I2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -100 0 0 {name=I2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -400 0 1 {name=MCLP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -400 0 0 {name=MCLCP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -400 0 0 {name=I3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -100 0 0 {name=I3N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -400 0 0 {name=I4P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -100 0 0 {name=I4N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
