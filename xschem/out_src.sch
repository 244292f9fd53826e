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
N 20 30 20 70 {lab=S0}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=S0}
N -20 0 -60 0 {lab=VP}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=VP}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VDD}
N 20 0 140 0 {lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VDD}
T {90 um2 for 2% sigma} -40 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MC0 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 30 480 70 {lab=ISRC0}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=ISRC0}
N 440 0 400 0 {lab=VCP}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VCP}
N 480 -30 480 -70 {lab=S0}
C {lab_pin.sym} 480 -70 0 1 {name=l7 lab=S0}
N 480 0 600 0 {lab=VDD}
C {lab_pin.sym} 600 0 0 1 {name=l8 lab=VDD}
T {small drain, pin to VDD coupling} 420 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 920 0 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
N 920 -30 920 -70 {lab=ISRC0}
C {lab_pin.sym} 920 -70 0 1 {name=l9 lab=ISRC0}
N 920 30 920 70 {lab=VSS}
C {lab_pin.sym} 920 70 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=M1 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 30 1400 70 {lab=S1}
C {lab_pin.sym} 1400 70 0 1 {name=l11 lab=S1}
N 1360 0 1320 0 {lab=VP}
C {lab_pin.sym} 1320 0 0 0 {name=l12 lab=VP}
N 1400 -30 1400 -70 {lab=VDD}
C {lab_pin.sym} 1400 -70 0 1 {name=l13 lab=VDD}
N 1400 0 1520 0 {lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 0 0 0 {name=MC1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 30 1860 70 {lab=ISRC1}
C {lab_pin.sym} 1860 70 0 1 {name=l15 lab=ISRC1}
N 1820 0 1780 0 {lab=VCP}
C {lab_pin.sym} 1780 0 0 0 {name=l16 lab=VCP}
N 1860 -30 1860 -70 {lab=S1}
C {lab_pin.sym} 1860 -70 0 1 {name=l17 lab=S1}
N 1860 0 1980 0 {lab=VDD}
C {lab_pin.sym} 1980 0 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
N 2300 -30 2300 -70 {lab=ISRC1}
C {lab_pin.sym} 2300 -70 0 1 {name=l19 lab=ISRC1}
N 2300 30 2300 70 {lab=VSS}
C {lab_pin.sym} 2300 70 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M2 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 350 20 390 {lab=S2}
C {lab_pin.sym} 20 390 0 1 {name=l21 lab=S2}
N -20 320 -60 320 {lab=VP}
C {lab_pin.sym} -60 320 0 0 {name=l22 lab=VP}
N 20 290 20 250 {lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=VDD}
N 20 320 140 320 {lab=VDD}
C {lab_pin.sym} 140 320 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 320 0 0 {name=MC2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 350 480 390 {lab=ISRC2}
C {lab_pin.sym} 480 390 0 1 {name=l25 lab=ISRC2}
N 440 320 400 320 {lab=VCP}
C {lab_pin.sym} 400 320 0 0 {name=l26 lab=VCP}
N 480 290 480 250 {lab=S2}
C {lab_pin.sym} 480 250 0 1 {name=l27 lab=S2}
N 480 320 600 320 {lab=VDD}
C {lab_pin.sym} 600 320 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 920 320 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
N 920 290 920 250 {lab=ISRC2}
C {lab_pin.sym} 920 250 0 1 {name=l29 lab=ISRC2}
N 920 350 920 390 {lab=VSS}
C {lab_pin.sym} 920 390 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 320 0 0 {name=M3 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 350 1400 390 {lab=S3}
C {lab_pin.sym} 1400 390 0 1 {name=l31 lab=S3}
N 1360 320 1320 320 {lab=VP}
C {lab_pin.sym} 1320 320 0 0 {name=l32 lab=VP}
N 1400 290 1400 250 {lab=VDD}
C {lab_pin.sym} 1400 250 0 1 {name=l33 lab=VDD}
N 1400 320 1520 320 {lab=VDD}
C {lab_pin.sym} 1520 320 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 320 0 0 {name=MC3 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 350 1860 390 {lab=ISRC3}
C {lab_pin.sym} 1860 390 0 1 {name=l35 lab=ISRC3}
N 1820 320 1780 320 {lab=VCP}
C {lab_pin.sym} 1780 320 0 0 {name=l36 lab=VCP}
N 1860 290 1860 250 {lab=S3}
C {lab_pin.sym} 1860 250 0 1 {name=l37 lab=S3}
N 1860 320 1980 320 {lab=VDD}
C {lab_pin.sym} 1980 320 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2300 320 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
N 2300 290 2300 250 {lab=ISRC3}
C {lab_pin.sym} 2300 250 0 1 {name=l39 lab=ISRC3}
N 2300 350 2300 390 {lab=VSS}
C {lab_pin.sym} 2300 390 0 1 {name=l40 lab=VSS}
