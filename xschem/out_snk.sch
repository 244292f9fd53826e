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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=SR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {copy of the loop from VP} -40 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MRC l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=VNO}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VCP}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=SR}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {small drain, VNO must stay with VSS} 380 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNRC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VNO}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=DR}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MNR l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=DR}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VNO}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {own reference, same unit as sinks} 1220 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MCL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VNO}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {clamp, VNO must not hold charge} 1640 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CWNO model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l21 lab=VNO}
C {lab_pin.sym} 2100 30 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M0 l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=D0}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=VNO}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=VSS}
T {224 um2 for 2% sigma} -40 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MC0 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l27 lab=ISNK0}
C {lab_pin.sym} 400 260 0 0 {name=l28 lab=VCN}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=D0}
C {lab_pin.sym} 440 260 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 260 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l31 lab=ISNK0}
C {lab_pin.sym} 840 290 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=M1 l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l33 lab=D1}
C {lab_pin.sym} 1240 260 0 0 {name=l34 lab=VNO}
C {lab_pin.sym} 1280 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MC1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l37 lab=ISNK1}
C {lab_pin.sym} 1660 260 0 0 {name=l38 lab=VCN}
C {lab_pin.sym} 1700 290 0 1 {name=l39 lab=D1}
C {lab_pin.sym} 1700 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 260 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=ISNK1}
C {lab_pin.sym} 2100 290 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M2 l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l43 lab=D2}
C {lab_pin.sym} -20 520 0 0 {name=l44 lab=VNO}
C {lab_pin.sym} 20 550 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MC2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l47 lab=ISNK2}
C {lab_pin.sym} 400 520 0 0 {name=l48 lab=VCN}
C {lab_pin.sym} 440 550 0 1 {name=l49 lab=D2}
C {lab_pin.sym} 440 520 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 520 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 490 0 1 {name=l51 lab=ISNK2}
C {lab_pin.sym} 840 550 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=M3 l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l53 lab=D3}
C {lab_pin.sym} 1240 520 0 0 {name=l54 lab=VNO}
C {lab_pin.sym} 1280 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1280 520 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MC3 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l57 lab=ISNK3}
C {lab_pin.sym} 1660 520 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 1700 550 0 1 {name=l59 lab=D3}
C {lab_pin.sym} 1700 520 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 520 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l61 lab=ISNK3}
C {lab_pin.sym} 2100 550 0 1 {name=l62 lab=VSS}
