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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=I1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=I2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=ENA}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=I2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=ENA}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=I3N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=RB}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=RANGE}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=I3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=RB}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=RANGE}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=I4N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=RSEL}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=RB}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=I4P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=RSEL}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=RB}
C {lab_pin.sym} 440 230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MCLP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l33 lab=VP}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=ENA}
C {lab_pin.sym} 860 230 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=l36 lab=VDD}
T {power-down clamps} 800 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MCLCP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l37 lab=VCP}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=ENA}
C {lab_pin.sym} 1280 230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1280 260 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MCLN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 lab=VN}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 1700 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MCLCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 lab=VCN}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 2120 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l48 lab=VSS}
