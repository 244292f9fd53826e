v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_src: written by draw_blocks.py from its device tables} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=VP}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=VCP}
C {opin.sym} -200 -40 0 0 {name=p4 lab=ISRC0}
C {opin.sym} -200 0 0 0 {name=p5 lab=ISRC1}
C {opin.sym} -200 40 0 0 {name=p6 lab=ISRC2}
C {opin.sym} -200 80 0 0 {name=p7 lab=ISRC3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M0 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=S0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {90 um2 for 2% sigma} -40 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MC0 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=ISRC0}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VCP}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=S0}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {small drain, pin to VDD coupling} 380 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 840 0 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l9 lab=ISRC0}
C {lab_pin.sym} 840 30 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M1 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l11 lab=S1}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=VP}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MC1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l15 lab=ISRC1}
C {lab_pin.sym} 1660 0 0 0 {name=l16 lab=VCP}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=S1}
C {lab_pin.sym} 1700 0 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=ISRC1}
C {lab_pin.sym} 2100 30 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M2 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=S2}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=VP}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MC2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l25 lab=ISRC2}
C {lab_pin.sym} 400 260 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 440 230 0 1 {name=l27 lab=S2}
C {lab_pin.sym} 440 260 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 840 260 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l29 lab=ISRC2}
C {lab_pin.sym} 840 290 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M3 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l31 lab=S3}
C {lab_pin.sym} 1240 260 0 0 {name=l32 lab=VP}
C {lab_pin.sym} 1280 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1280 260 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=MC3 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l35 lab=ISRC3}
C {lab_pin.sym} 1660 260 0 0 {name=l36 lab=VCP}
C {lab_pin.sym} 1700 230 0 1 {name=l37 lab=S3}
C {lab_pin.sym} 1700 260 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2100 260 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l39 lab=ISRC3}
C {lab_pin.sym} 2100 290 0 1 {name=l40 lab=VSS}
