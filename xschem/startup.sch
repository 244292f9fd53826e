v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: written by draw_blocks.py from its device tables} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=ENA}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=VP}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=VCP}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VN}
C {iopin.sym} -200 40 0 0 {name=p6 lab=VCN}
C {iopin.sym} -200 80 0 0 {name=p7 lab=VNO}
C {opin.sym} -200 120 0 0 {name=p8 lab=KI}
C {opin.sym} -200 160 0 0 {name=p9 lab=KB}
C {iopin.sym} -200 200 0 0 {name=p10 lab=RP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MINE l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -70 {lab=ENB}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=ENB}
N -20 0 -60 0 {lab=ENA}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=ENA}
N 20 30 20 70 {lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=VSS}
N 20 0 140 0 {lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MIPE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 30 480 70 {lab=ENB}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=ENB}
N 440 0 400 0 {lab=ENA}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ENA}
N 480 -30 480 -70 {lab=VDD}
C {lab_pin.sym} 480 -70 0 1 {name=l7 lab=VDD}
N 480 0 600 0 {lab=VDD}
C {lab_pin.sym} 600 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=MINK l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 -30 940 -70 {lab=KNB}
C {lab_pin.sym} 940 -70 0 1 {name=l9 lab=KNB}
N 900 0 860 0 {lab=KN}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=KN}
N 940 30 940 70 {lab=VSS}
C {lab_pin.sym} 940 70 0 1 {name=l11 lab=VSS}
N 940 0 1060 0 {lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=MIPK l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 30 1400 70 {lab=KNB}
C {lab_pin.sym} 1400 70 0 1 {name=l13 lab=KNB}
N 1360 0 1320 0 {lab=KN}
C {lab_pin.sym} 1320 0 0 0 {name=l14 lab=KN}
N 1400 -30 1400 -70 {lab=VDD}
C {lab_pin.sym} 1400 -70 0 1 {name=l15 lab=VDD}
N 1400 0 1520 0 {lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MINO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 -30 1860 -70 {lab=KOB}
C {lab_pin.sym} 1860 -70 0 1 {name=l17 lab=KOB}
N 1820 0 1780 0 {lab=KO}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=KO}
N 1860 30 1860 70 {lab=VSS}
C {lab_pin.sym} 1860 70 0 1 {name=l19 lab=VSS}
N 1860 0 1980 0 {lab=VSS}
C {lab_pin.sym} 1980 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 0 0 0 {name=MIPO l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 30 2320 70 {lab=KOB}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=KOB}
N 2280 0 2240 0 {lab=KO}
C {lab_pin.sym} 2240 0 0 0 {name=l22 lab=KO}
N 2320 -30 2320 -70 {lab=VDD}
C {lab_pin.sym} 2320 -70 0 1 {name=l23 lab=VDD}
N 2320 0 2440 0 {lab=VDD}
C {lab_pin.sym} 2440 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=ML1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 350 20 390 {lab=LANDN}
C {lab_pin.sym} 20 390 0 1 {name=l25 lab=LANDN}
N -20 320 -60 320 {lab=KP}
C {lab_pin.sym} -60 320 0 0 {name=l26 lab=KP}
N 20 290 20 250 {lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=VDD}
N 20 320 140 320 {lab=VDD}
C {lab_pin.sym} 140 320 0 1 {name=l28 lab=VDD}
T {NAND of the three senses} -40 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 320 0 0 {name=ML2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 350 480 390 {lab=LANDN}
C {lab_pin.sym} 480 390 0 1 {name=l29 lab=LANDN}
N 440 320 400 320 {lab=KNB}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=KNB}
N 480 290 480 250 {lab=VDD}
C {lab_pin.sym} 480 250 0 1 {name=l31 lab=VDD}
N 480 320 600 320 {lab=VDD}
C {lab_pin.sym} 600 320 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 320 0 0 {name=ML3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 350 940 390 {lab=LANDN}
C {lab_pin.sym} 940 390 0 1 {name=l33 lab=LANDN}
N 900 320 860 320 {lab=KOB}
C {lab_pin.sym} 860 320 0 0 {name=l34 lab=KOB}
N 940 290 940 250 {lab=VDD}
C {lab_pin.sym} 940 250 0 1 {name=l35 lab=VDD}
N 940 320 1060 320 {lab=VDD}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 320 0 0 {name=ML4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 290 1400 250 {lab=LANDN}
C {lab_pin.sym} 1400 250 0 1 {name=l37 lab=LANDN}
N 1360 320 1320 320 {lab=KP}
C {lab_pin.sym} 1320 320 0 0 {name=l38 lab=KP}
N 1400 350 1400 390 {lab=LA}
C {lab_pin.sym} 1400 390 0 1 {name=l39 lab=LA}
N 1400 320 1520 320 {lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 320 0 0 {name=ML5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 290 1860 250 {lab=LA}
C {lab_pin.sym} 1860 250 0 1 {name=l41 lab=LA}
N 1820 320 1780 320 {lab=KNB}
C {lab_pin.sym} 1780 320 0 0 {name=l42 lab=KNB}
N 1860 350 1860 390 {lab=LB}
C {lab_pin.sym} 1860 390 0 1 {name=l43 lab=LB}
N 1860 320 1980 320 {lab=VSS}
C {lab_pin.sym} 1980 320 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 320 0 0 {name=ML6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 290 2320 250 {lab=LB}
C {lab_pin.sym} 2320 250 0 1 {name=l45 lab=LB}
N 2280 320 2240 320 {lab=KOB}
C {lab_pin.sym} 2240 320 0 0 {name=l46 lab=KOB}
N 2320 350 2320 390 {lab=VSS}
C {lab_pin.sym} 2320 390 0 1 {name=l47 lab=VSS}
N 2320 320 2440 320 {lab=VSS}
C {lab_pin.sym} 2440 320 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 670 20 710 {lab=KB}
C {lab_pin.sym} 20 710 0 1 {name=l49 lab=KB}
N -20 640 -60 640 {lab=ENA}
C {lab_pin.sym} -60 640 0 0 {name=l50 lab=ENA}
N 20 610 20 570 {lab=VDD}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=VDD}
N 20 640 140 640 {lab=VDD}
C {lab_pin.sym} 140 640 0 1 {name=l52 lab=VDD}
T {KB low while kicking} -40 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 640 0 0 {name=MB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 670 480 710 {lab=KB}
C {lab_pin.sym} 480 710 0 1 {name=l53 lab=KB}
N 440 640 400 640 {lab=LANDN}
C {lab_pin.sym} 400 640 0 0 {name=l54 lab=LANDN}
N 480 610 480 570 {lab=VDD}
C {lab_pin.sym} 480 570 0 1 {name=l55 lab=VDD}
N 480 640 600 640 {lab=VDD}
C {lab_pin.sym} 600 640 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 640 0 0 {name=MB3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 610 940 570 {lab=KB}
C {lab_pin.sym} 940 570 0 1 {name=l57 lab=KB}
N 900 640 860 640 {lab=ENA}
C {lab_pin.sym} 860 640 0 0 {name=l58 lab=ENA}
N 940 670 940 710 {lab=BA}
C {lab_pin.sym} 940 710 0 1 {name=l59 lab=BA}
N 940 640 1060 640 {lab=VSS}
C {lab_pin.sym} 1060 640 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 640 0 0 {name=MB4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 610 1400 570 {lab=BA}
C {lab_pin.sym} 1400 570 0 1 {name=l61 lab=BA}
N 1360 640 1320 640 {lab=LANDN}
C {lab_pin.sym} 1320 640 0 0 {name=l62 lab=LANDN}
N 1400 670 1400 710 {lab=VSS}
C {lab_pin.sym} 1400 710 0 1 {name=l63 lab=VSS}
N 1400 640 1520 640 {lab=VSS}
C {lab_pin.sym} 1520 640 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 640 0 0 {name=MIKN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 610 1860 570 {lab=KI}
C {lab_pin.sym} 1860 570 0 1 {name=l65 lab=KI}
N 1820 640 1780 640 {lab=KB}
C {lab_pin.sym} 1780 640 0 0 {name=l66 lab=KB}
N 1860 670 1860 710 {lab=VSS}
C {lab_pin.sym} 1860 710 0 1 {name=l67 lab=VSS}
N 1860 640 1980 640 {lab=VSS}
C {lab_pin.sym} 1980 640 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 640 0 0 {name=MIKP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 670 2320 710 {lab=KI}
C {lab_pin.sym} 2320 710 0 1 {name=l69 lab=KI}
N 2280 640 2240 640 {lab=KB}
C {lab_pin.sym} 2240 640 0 0 {name=l70 lab=KB}
N 2320 610 2320 570 {lab=VDD}
C {lab_pin.sym} 2320 570 0 1 {name=l71 lab=VDD}
N 2320 640 2440 640 {lab=VDD}
C {lab_pin.sym} 2440 640 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CKB model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
N 0 930 0 890 {lab=KB}
C {lab_pin.sym} 0 890 0 1 {name=l73 lab=KB}
N 0 990 0 1030 {lab=VSS}
C {lab_pin.sym} 0 1030 0 1 {name=l74 lab=VSS}
T {about 10 ns edges, so kick_ref turns off cleanly} -40 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 460 960 0 0 {name=CKI model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
N 460 930 460 890 {lab=KI}
C {lab_pin.sym} 460 890 0 1 {name=l75 lab=KI}
N 460 990 460 1030 {lab=VSS}
C {lab_pin.sym} 460 1030 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 960 0 0 {name=MSP l=1u w=75u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 990 940 1030 {lab=SP}
C {lab_pin.sym} 940 1030 0 1 {name=l77 lab=SP}
N 900 960 860 960 {lab=VP}
C {lab_pin.sym} 860 960 0 0 {name=l78 lab=VP}
N 940 930 940 890 {lab=VDD}
C {lab_pin.sym} 940 890 0 1 {name=l79 lab=VDD}
N 940 960 1060 960 {lab=VDD}
C {lab_pin.sym} 1060 960 0 1 {name=l80 lab=VDD}
T {VP copy, trips at 0.6 of final so the node swings fast} 880 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 960 0 0 {name=MSPC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 990 1400 1030 {lab=KP}
C {lab_pin.sym} 1400 1030 0 1 {name=l81 lab=KP}
N 1360 960 1320 960 {lab=VCP}
C {lab_pin.sym} 1320 960 0 0 {name=l82 lab=VCP}
N 1400 930 1400 890 {lab=SP}
C {lab_pin.sym} 1400 890 0 1 {name=l83 lab=SP}
N 1400 960 1520 960 {lab=VDD}
C {lab_pin.sym} 1520 960 0 1 {name=l84 lab=VDD}
T {narrow, so the KP swing at release hardly moves VCP} 1340 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 960 0 0 {name=MSPT1 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 930 1860 890 {lab=KP}
C {lab_pin.sym} 1860 890 0 1 {name=l85 lab=KP}
N 1820 960 1780 960 {lab=RB}
C {lab_pin.sym} 1780 960 0 0 {name=l86 lab=RB}
N 1860 990 1860 1030 {lab=MSPTX1}
C {lab_pin.sym} 1860 1030 0 1 {name=l87 lab=MSPTX1}
N 1860 960 1980 960 {lab=VSS}
C {lab_pin.sym} 1980 960 0 1 {name=l88 lab=VSS}
T {one reference finger, 4x4 for matching} 1800 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 960 0 0 {name=MSPT2 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 930 2320 890 {lab=MSPTX1}
C {lab_pin.sym} 2320 890 0 1 {name=l89 lab=MSPTX1}
N 2280 960 2240 960 {lab=RB}
C {lab_pin.sym} 2240 960 0 0 {name=l90 lab=RB}
N 2320 990 2320 1030 {lab=MSPTX2}
C {lab_pin.sym} 2320 1030 0 1 {name=l91 lab=MSPTX2}
N 2320 960 2440 960 {lab=VSS}
C {lab_pin.sym} 2440 960 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MSPT3 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1250 20 1210 {lab=MSPTX2}
C {lab_pin.sym} 20 1210 0 1 {name=l93 lab=MSPTX2}
N -20 1280 -60 1280 {lab=RB}
C {lab_pin.sym} -60 1280 0 0 {name=l94 lab=RB}
N 20 1310 20 1350 {lab=MSPTX3}
C {lab_pin.sym} 20 1350 0 1 {name=l95 lab=MSPTX3}
N 20 1280 140 1280 {lab=VSS}
C {lab_pin.sym} 140 1280 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1280 0 0 {name=MSPT4 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 1250 480 1210 {lab=MSPTX3}
C {lab_pin.sym} 480 1210 0 1 {name=l97 lab=MSPTX3}
N 440 1280 400 1280 {lab=RB}
C {lab_pin.sym} 400 1280 0 0 {name=l98 lab=RB}
N 480 1310 480 1350 {lab=VSS}
C {lab_pin.sym} 480 1350 0 1 {name=l99 lab=VSS}
N 480 1280 600 1280 {lab=VSS}
C {lab_pin.sym} 600 1280 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1280 0 0 {name=MSPR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 1250 940 1210 {lab=KP}
C {lab_pin.sym} 940 1210 0 1 {name=l101 lab=KP}
N 900 1280 860 1280 {lab=ENB}
C {lab_pin.sym} 860 1280 0 0 {name=l102 lab=ENB}
N 940 1310 940 1350 {lab=VSS}
C {lab_pin.sym} 940 1350 0 1 {name=l103 lab=VSS}
N 940 1280 1060 1280 {lab=VSS}
C {lab_pin.sym} 1060 1280 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1280 0 0 {name=MSN l=0.5u w=83.33u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 1250 1400 1210 {lab=SN}
C {lab_pin.sym} 1400 1210 0 1 {name=l105 lab=SN}
N 1360 1280 1320 1280 {lab=VN}
C {lab_pin.sym} 1320 1280 0 0 {name=l106 lab=VN}
N 1400 1310 1400 1350 {lab=VSS}
C {lab_pin.sym} 1400 1350 0 1 {name=l107 lab=VSS}
N 1400 1280 1520 1280 {lab=VSS}
C {lab_pin.sym} 1520 1280 0 1 {name=l108 lab=VSS}
T {VN copy} 1340 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1280 0 0 {name=MSNC l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 1250 1860 1210 {lab=KN}
C {lab_pin.sym} 1860 1210 0 1 {name=l109 lab=KN}
N 1820 1280 1780 1280 {lab=VCN}
C {lab_pin.sym} 1780 1280 0 0 {name=l110 lab=VCN}
N 1860 1310 1860 1350 {lab=SN}
C {lab_pin.sym} 1860 1350 0 1 {name=l111 lab=SN}
N 1860 1280 1980 1280 {lab=VSS}
C {lab_pin.sym} 1980 1280 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1280 0 0 {name=MSNT1 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 1310 2320 1350 {lab=KN}
C {lab_pin.sym} 2320 1350 0 1 {name=l113 lab=KN}
N 2280 1280 2240 1280 {lab=RP}
C {lab_pin.sym} 2240 1280 0 0 {name=l114 lab=RP}
N 2320 1250 2320 1210 {lab=MSNTX1}
C {lab_pin.sym} 2320 1210 0 1 {name=l115 lab=MSNTX1}
N 2320 1280 2440 1280 {lab=VDD}
C {lab_pin.sym} 2440 1280 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MSNT2 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1630 20 1670 {lab=MSNTX1}
C {lab_pin.sym} 20 1670 0 1 {name=l117 lab=MSNTX1}
N -20 1600 -60 1600 {lab=RP}
C {lab_pin.sym} -60 1600 0 0 {name=l118 lab=RP}
N 20 1570 20 1530 {lab=MSNTX2}
C {lab_pin.sym} 20 1530 0 1 {name=l119 lab=MSNTX2}
N 20 1600 140 1600 {lab=VDD}
C {lab_pin.sym} 140 1600 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1600 0 0 {name=MSNT3 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 1630 480 1670 {lab=MSNTX2}
C {lab_pin.sym} 480 1670 0 1 {name=l121 lab=MSNTX2}
N 440 1600 400 1600 {lab=RP}
C {lab_pin.sym} 400 1600 0 0 {name=l122 lab=RP}
N 480 1570 480 1530 {lab=MSNTX3}
C {lab_pin.sym} 480 1530 0 1 {name=l123 lab=MSNTX3}
N 480 1600 600 1600 {lab=VDD}
C {lab_pin.sym} 600 1600 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1600 0 0 {name=MSNT4 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 1630 940 1670 {lab=MSNTX3}
C {lab_pin.sym} 940 1670 0 1 {name=l125 lab=MSNTX3}
N 900 1600 860 1600 {lab=RP}
C {lab_pin.sym} 860 1600 0 0 {name=l126 lab=RP}
N 940 1570 940 1530 {lab=VDD}
C {lab_pin.sym} 940 1530 0 1 {name=l127 lab=VDD}
N 940 1600 1060 1600 {lab=VDD}
C {lab_pin.sym} 1060 1600 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1600 0 0 {name=MSNR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 1630 1400 1670 {lab=KN}
C {lab_pin.sym} 1400 1670 0 1 {name=l129 lab=KN}
N 1360 1600 1320 1600 {lab=ENA}
C {lab_pin.sym} 1320 1600 0 0 {name=l130 lab=ENA}
N 1400 1570 1400 1530 {lab=VDD}
C {lab_pin.sym} 1400 1530 0 1 {name=l131 lab=VDD}
N 1400 1600 1520 1600 {lab=VDD}
C {lab_pin.sym} 1520 1600 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1600 0 0 {name=MSO l=2.8u w=66.67u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 1570 1860 1530 {lab=SO}
C {lab_pin.sym} 1860 1530 0 1 {name=l133 lab=SO}
N 1820 1600 1780 1600 {lab=VNO}
C {lab_pin.sym} 1780 1600 0 0 {name=l134 lab=VNO}
N 1860 1630 1860 1670 {lab=VSS}
C {lab_pin.sym} 1860 1670 0 1 {name=l135 lab=VSS}
N 1860 1600 1980 1600 {lab=VSS}
C {lab_pin.sym} 1980 1600 0 1 {name=l136 lab=VSS}
T {VNO copy at the sink length} 1800 1690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1600 0 0 {name=MSOC l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 1570 2320 1530 {lab=KO}
C {lab_pin.sym} 2320 1530 0 1 {name=l137 lab=KO}
N 2280 1600 2240 1600 {lab=VCN}
C {lab_pin.sym} 2240 1600 0 0 {name=l138 lab=VCN}
N 2320 1630 2320 1670 {lab=SO}
C {lab_pin.sym} 2320 1670 0 1 {name=l139 lab=SO}
N 2320 1600 2440 1600 {lab=VSS}
C {lab_pin.sym} 2440 1600 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MSOT1 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1950 20 1990 {lab=KO}
C {lab_pin.sym} 20 1990 0 1 {name=l141 lab=KO}
N -20 1920 -60 1920 {lab=RP}
C {lab_pin.sym} -60 1920 0 0 {name=l142 lab=RP}
N 20 1890 20 1850 {lab=MSOTX1}
C {lab_pin.sym} 20 1850 0 1 {name=l143 lab=MSOTX1}
N 20 1920 140 1920 {lab=VDD}
C {lab_pin.sym} 140 1920 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1920 0 0 {name=MSOT2 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 1950 480 1990 {lab=MSOTX1}
C {lab_pin.sym} 480 1990 0 1 {name=l145 lab=MSOTX1}
N 440 1920 400 1920 {lab=RP}
C {lab_pin.sym} 400 1920 0 0 {name=l146 lab=RP}
N 480 1890 480 1850 {lab=MSOTX2}
C {lab_pin.sym} 480 1850 0 1 {name=l147 lab=MSOTX2}
N 480 1920 600 1920 {lab=VDD}
C {lab_pin.sym} 600 1920 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1920 0 0 {name=MSOT3 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 1950 940 1990 {lab=MSOTX2}
C {lab_pin.sym} 940 1990 0 1 {name=l149 lab=MSOTX2}
N 900 1920 860 1920 {lab=RP}
C {lab_pin.sym} 860 1920 0 0 {name=l150 lab=RP}
N 940 1890 940 1850 {lab=MSOTX3}
C {lab_pin.sym} 940 1850 0 1 {name=l151 lab=MSOTX3}
N 940 1920 1060 1920 {lab=VDD}
C {lab_pin.sym} 1060 1920 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1920 0 0 {name=MSOT4 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 1950 1400 1990 {lab=MSOTX3}
C {lab_pin.sym} 1400 1990 0 1 {name=l153 lab=MSOTX3}
N 1360 1920 1320 1920 {lab=RP}
C {lab_pin.sym} 1320 1920 0 0 {name=l154 lab=RP}
N 1400 1890 1400 1850 {lab=VDD}
C {lab_pin.sym} 1400 1850 0 1 {name=l155 lab=VDD}
N 1400 1920 1520 1920 {lab=VDD}
C {lab_pin.sym} 1520 1920 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 1920 0 0 {name=MSOR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 1950 1860 1990 {lab=KO}
C {lab_pin.sym} 1860 1990 0 1 {name=l157 lab=KO}
N 1820 1920 1780 1920 {lab=ENA}
C {lab_pin.sym} 1780 1920 0 0 {name=l158 lab=ENA}
N 1860 1890 1860 1850 {lab=VDD}
C {lab_pin.sym} 1860 1850 0 1 {name=l159 lab=VDD}
N 1860 1920 1980 1920 {lab=VDD}
C {lab_pin.sym} 1980 1920 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1920 0 0 {name=MLIN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 1890 2320 1850 {lab=LAND}
C {lab_pin.sym} 2320 1850 0 1 {name=l161 lab=LAND}
N 2280 1920 2240 1920 {lab=LANDN}
C {lab_pin.sym} 2240 1920 0 0 {name=l162 lab=LANDN}
N 2320 1950 2320 1990 {lab=VSS}
C {lab_pin.sym} 2320 1990 0 1 {name=l163 lab=VSS}
N 2320 1920 2440 1920 {lab=VSS}
C {lab_pin.sym} 2440 1920 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=MLIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 2270 20 2310 {lab=LAND}
C {lab_pin.sym} 20 2310 0 1 {name=l165 lab=LAND}
N -20 2240 -60 2240 {lab=LANDN}
C {lab_pin.sym} -60 2240 0 0 {name=l166 lab=LANDN}
N 20 2210 20 2170 {lab=VDD}
C {lab_pin.sym} 20 2170 0 1 {name=l167 lab=VDD}
N 20 2240 140 2240 {lab=VDD}
C {lab_pin.sym} 140 2240 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2240 0 0 {name=MSPL l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 2270 480 2310 {lab=KP}
C {lab_pin.sym} 480 2310 0 1 {name=l169 lab=KP}
N 440 2240 400 2240 {lab=LANDN}
C {lab_pin.sym} 400 2240 0 0 {name=l170 lab=LANDN}
N 480 2210 480 2170 {lab=SPL}
C {lab_pin.sym} 480 2170 0 1 {name=l171 lab=SPL}
N 480 2240 600 2240 {lab=VDD}
C {lab_pin.sym} 600 2240 0 1 {name=l172 lab=VDD}
T {weak, acts only once every sense has tripped} 420 2330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 2240 0 0 {name=MSPL2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 2270 940 2310 {lab=SPL}
C {lab_pin.sym} 940 2310 0 1 {name=l173 lab=SPL}
N 900 2240 860 2240 {lab=ENB}
C {lab_pin.sym} 860 2240 0 0 {name=l174 lab=ENB}
N 940 2210 940 2170 {lab=VDD}
C {lab_pin.sym} 940 2170 0 1 {name=l175 lab=VDD}
N 940 2240 1060 2240 {lab=VDD}
C {lab_pin.sym} 1060 2240 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 2240 0 0 {name=MSNL l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 2210 1400 2170 {lab=KN}
C {lab_pin.sym} 1400 2170 0 1 {name=l177 lab=KN}
N 1360 2240 1320 2240 {lab=LAND}
C {lab_pin.sym} 1320 2240 0 0 {name=l178 lab=LAND}
N 1400 2270 1400 2310 {lab=SNL}
C {lab_pin.sym} 1400 2310 0 1 {name=l179 lab=SNL}
N 1400 2240 1520 2240 {lab=VSS}
C {lab_pin.sym} 1520 2240 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 2240 0 0 {name=MSNL2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 2210 1860 2170 {lab=SNL}
C {lab_pin.sym} 1860 2170 0 1 {name=l181 lab=SNL}
N 1820 2240 1780 2240 {lab=ENA}
C {lab_pin.sym} 1780 2240 0 0 {name=l182 lab=ENA}
N 1860 2270 1860 2310 {lab=VSS}
C {lab_pin.sym} 1860 2310 0 1 {name=l183 lab=VSS}
N 1860 2240 1980 2240 {lab=VSS}
C {lab_pin.sym} 1980 2240 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2240 0 0 {name=MSOL l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 2210 2320 2170 {lab=KO}
C {lab_pin.sym} 2320 2170 0 1 {name=l185 lab=KO}
N 2280 2240 2240 2240 {lab=LAND}
C {lab_pin.sym} 2240 2240 0 0 {name=l186 lab=LAND}
N 2320 2270 2320 2310 {lab=SOL}
C {lab_pin.sym} 2320 2310 0 1 {name=l187 lab=SOL}
N 2320 2240 2440 2240 {lab=VSS}
C {lab_pin.sym} 2440 2240 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2560 0 0 {name=MSOL2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2530 20 2490 {lab=SOL}
C {lab_pin.sym} 20 2490 0 1 {name=l189 lab=SOL}
N -20 2560 -60 2560 {lab=ENA}
C {lab_pin.sym} -60 2560 0 0 {name=l190 lab=ENA}
N 20 2590 20 2630 {lab=VSS}
C {lab_pin.sym} 20 2630 0 1 {name=l191 lab=VSS}
N 20 2560 140 2560 {lab=VSS}
C {lab_pin.sym} 140 2560 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2560 0 0 {name=MRPD l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 2590 480 2630 {lab=RP}
C {lab_pin.sym} 480 2630 0 1 {name=l193 lab=RP}
N 440 2560 400 2560 {lab=RP}
C {lab_pin.sym} 400 2560 0 0 {name=l194 lab=RP}
N 480 2530 480 2490 {lab=VDD}
C {lab_pin.sym} 480 2490 0 1 {name=l195 lab=VDD}
N 480 2560 600 2560 {lab=VDD}
C {lab_pin.sym} 600 2560 0 1 {name=l196 lab=VDD}
T {RP diode, reference from kick_ref} 420 2650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 2560 0 0 {name=MRPU l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 2590 940 2630 {lab=RP}
C {lab_pin.sym} 940 2630 0 1 {name=l197 lab=RP}
N 900 2560 860 2560 {lab=KI}
C {lab_pin.sym} 860 2560 0 0 {name=l198 lab=KI}
N 940 2530 940 2490 {lab=VDD}
C {lab_pin.sym} 940 2490 0 1 {name=l199 lab=VDD}
N 940 2560 1060 2560 {lab=VDD}
C {lab_pin.sym} 1060 2560 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2560 0 0 {name=MRBM l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 2590 1400 2630 {lab=RB}
C {lab_pin.sym} 1400 2630 0 1 {name=l201 lab=RB}
N 1360 2560 1320 2560 {lab=RP}
C {lab_pin.sym} 1320 2560 0 0 {name=l202 lab=RP}
N 1400 2530 1400 2490 {lab=VDD}
C {lab_pin.sym} 1400 2490 0 1 {name=l203 lab=VDD}
N 1400 2560 1520 2560 {lab=VDD}
C {lab_pin.sym} 1520 2560 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 2560 0 0 {name=MRBD l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 2530 1860 2490 {lab=RB}
C {lab_pin.sym} 1860 2490 0 1 {name=l205 lab=RB}
N 1820 2560 1780 2560 {lab=RB}
C {lab_pin.sym} 1780 2560 0 0 {name=l206 lab=RB}
N 1860 2590 1860 2630 {lab=VSS}
C {lab_pin.sym} 1860 2630 0 1 {name=l207 lab=VSS}
N 1860 2560 1980 2560 {lab=VSS}
C {lab_pin.sym} 1980 2560 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2560 0 0 {name=MRBO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 2530 2320 2490 {lab=RB}
C {lab_pin.sym} 2320 2490 0 1 {name=l209 lab=RB}
N 2280 2560 2240 2560 {lab=KB}
C {lab_pin.sym} 2240 2560 0 0 {name=l210 lab=KB}
N 2320 2590 2320 2630 {lab=VSS}
C {lab_pin.sym} 2320 2630 0 1 {name=l211 lab=VSS}
N 2320 2560 2440 2560 {lab=VSS}
C {lab_pin.sym} 2440 2560 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=MPM l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2850 20 2810 {lab=GP}
C {lab_pin.sym} 20 2810 0 1 {name=l213 lab=GP}
N -20 2880 -60 2880 {lab=RB}
C {lab_pin.sym} -60 2880 0 0 {name=l214 lab=RB}
N 20 2910 20 2950 {lab=VSS}
C {lab_pin.sym} 20 2950 0 1 {name=l215 lab=VSS}
N 20 2880 140 2880 {lab=VSS}
C {lab_pin.sym} 140 2880 0 1 {name=l216 lab=VSS}
T {knee current, final/16} -40 2970 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2880 0 0 {name=MPE l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 2910 480 2950 {lab=PRS}
C {lab_pin.sym} 480 2950 0 1 {name=l217 lab=PRS}
N 440 2880 400 2880 {lab=ENB}
C {lab_pin.sym} 400 2880 0 0 {name=l218 lab=ENB}
N 480 2850 480 2810 {lab=VDD}
C {lab_pin.sym} 480 2810 0 1 {name=l219 lab=VDD}
N 480 2880 600 2880 {lab=VDD}
C {lab_pin.sym} 600 2880 0 1 {name=l220 lab=VDD}
T {stack off while disabled} 420 2970 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 2880 0 0 {name=MPR l=1u w=56.25u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 2910 940 2950 {lab=R1P}
C {lab_pin.sym} 940 2950 0 1 {name=l221 lab=R1P}
N 900 2880 860 2880 {lab=R1P}
C {lab_pin.sym} 860 2880 0 0 {name=l222 lab=R1P}
N 940 2850 940 2810 {lab=PRS}
C {lab_pin.sym} 940 2810 0 1 {name=l223 lab=PRS}
N 940 2880 1060 2880 {lab=VDD}
C {lab_pin.sym} 1060 2880 0 1 {name=l224 lab=VDD}
T {MP2 replica at a tenth of its density} 880 2970 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2880 0 0 {name=MPS l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 2910 1400 2950 {lab=GP}
C {lab_pin.sym} 1400 2950 0 1 {name=l225 lab=GP}
N 1360 2880 1320 2880 {lab=GP}
C {lab_pin.sym} 1320 2880 0 0 {name=l226 lab=GP}
N 1400 2850 1400 2810 {lab=R1P}
C {lab_pin.sym} 1400 2810 0 1 {name=l227 lab=R1P}
N 1400 2880 1520 2880 {lab=VDD}
C {lab_pin.sym} 1520 2880 0 1 {name=l228 lab=VDD}
T {level shift, weak inversion} 1340 2970 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 2880 0 0 {name=MPF l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 2910 1860 2950 {lab=PF}
C {lab_pin.sym} 1860 2950 0 1 {name=l229 lab=PF}
N 1820 2880 1780 2880 {lab=GP}
C {lab_pin.sym} 1780 2880 0 0 {name=l230 lab=GP}
N 1860 2850 1860 2810 {lab=VP}
C {lab_pin.sym} 1860 2810 0 1 {name=l231 lab=VP}
N 1860 2880 1980 2880 {lab=VDD}
C {lab_pin.sym} 1980 2880 0 1 {name=l232 lab=VDD}
T {follower equal to the level shift} 1800 2970 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2880 0 0 {name=MPT l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 2850 2320 2810 {lab=PF}
C {lab_pin.sym} 2320 2810 0 1 {name=l233 lab=PF}
N 2280 2880 2240 2880 {lab=RB}
C {lab_pin.sym} 2240 2880 0 0 {name=l234 lab=RB}
N 2320 2910 2320 2950 {lab=VSS}
C {lab_pin.sym} 2320 2950 0 1 {name=l235 lab=VSS}
N 2320 2880 2440 2880 {lab=VSS}
C {lab_pin.sym} 2440 2880 0 1 {name=l236 lab=VSS}
T {slew current, eight times final} 2260 2970 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MNM l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 3230 20 3270 {lab=GN}
C {lab_pin.sym} 20 3270 0 1 {name=l237 lab=GN}
N -20 3200 -60 3200 {lab=RP}
C {lab_pin.sym} -60 3200 0 0 {name=l238 lab=RP}
N 20 3170 20 3130 {lab=VDD}
C {lab_pin.sym} 20 3130 0 1 {name=l239 lab=VDD}
N 20 3200 140 3200 {lab=VDD}
C {lab_pin.sym} 140 3200 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 3200 0 0 {name=MNE l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 3170 480 3130 {lab=NRS}
C {lab_pin.sym} 480 3130 0 1 {name=l241 lab=NRS}
N 440 3200 400 3200 {lab=ENA}
C {lab_pin.sym} 400 3200 0 0 {name=l242 lab=ENA}
N 480 3230 480 3270 {lab=VSS}
C {lab_pin.sym} 480 3270 0 1 {name=l243 lab=VSS}
N 480 3200 600 3200 {lab=VSS}
C {lab_pin.sym} 600 3200 0 1 {name=l244 lab=VSS}
T {stack off while disabled} 420 3290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 3200 0 0 {name=MNR l=0.5u w=62.5u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 3170 940 3130 {lab=R1N}
C {lab_pin.sym} 940 3130 0 1 {name=l245 lab=R1N}
N 900 3200 860 3200 {lab=R1N}
C {lab_pin.sym} 860 3200 0 0 {name=l246 lab=R1N}
N 940 3230 940 3270 {lab=NRS}
C {lab_pin.sym} 940 3270 0 1 {name=l247 lab=NRS}
N 940 3200 1060 3200 {lab=VSS}
C {lab_pin.sym} 1060 3200 0 1 {name=l248 lab=VSS}
T {MN1 replica at a tenth of its density} 880 3290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3200 0 0 {name=MNS l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 3170 1400 3130 {lab=GN}
C {lab_pin.sym} 1400 3130 0 1 {name=l249 lab=GN}
N 1360 3200 1320 3200 {lab=GN}
C {lab_pin.sym} 1320 3200 0 0 {name=l250 lab=GN}
N 1400 3230 1400 3270 {lab=R1N}
C {lab_pin.sym} 1400 3270 0 1 {name=l251 lab=R1N}
N 1400 3200 1520 3200 {lab=VSS}
C {lab_pin.sym} 1520 3200 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 3200 0 0 {name=MNF l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 3170 1860 3130 {lab=NF}
C {lab_pin.sym} 1860 3130 0 1 {name=l253 lab=NF}
N 1820 3200 1780 3200 {lab=GN}
C {lab_pin.sym} 1780 3200 0 0 {name=l254 lab=GN}
N 1860 3230 1860 3270 {lab=VN}
C {lab_pin.sym} 1860 3270 0 1 {name=l255 lab=VN}
N 1860 3200 1980 3200 {lab=VSS}
C {lab_pin.sym} 1980 3200 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 3200 0 0 {name=MNT l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 3230 2320 3270 {lab=NF}
C {lab_pin.sym} 2320 3270 0 1 {name=l257 lab=NF}
N 2280 3200 2240 3200 {lab=RP}
C {lab_pin.sym} 2240 3200 0 0 {name=l258 lab=RP}
N 2320 3170 2320 3130 {lab=VDD}
C {lab_pin.sym} 2320 3130 0 1 {name=l259 lab=VDD}
N 2320 3200 2440 3200 {lab=VDD}
C {lab_pin.sym} 2440 3200 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3520 0 0 {name=MFC l=1u w=47.87u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 3550 20 3590 {lab=FCS}
C {lab_pin.sym} 20 3590 0 1 {name=l261 lab=FCS}
N -20 3520 -60 3520 {lab=VP}
C {lab_pin.sym} -60 3520 0 0 {name=l262 lab=VP}
N 20 3490 20 3450 {lab=VDD}
C {lab_pin.sym} 20 3450 0 1 {name=l263 lab=VDD}
N 20 3520 140 3520 {lab=VDD}
C {lab_pin.sym} 140 3520 0 1 {name=l264 lab=VDD}
T {MP1 copy at 1/0.94 of half a unit} -40 3610 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 3520 0 0 {name=MFCC l=0.5u w=23.94u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 3550 480 3590 {lab=FF}
C {lab_pin.sym} 480 3590 0 1 {name=l265 lab=FF}
N 440 3520 400 3520 {lab=VCP}
C {lab_pin.sym} 400 3520 0 0 {name=l266 lab=VCP}
N 480 3490 480 3450 {lab=FCS}
C {lab_pin.sym} 480 3450 0 1 {name=l267 lab=FCS}
N 480 3520 600 3520 {lab=VDD}
C {lab_pin.sym} 600 3520 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 3520 0 0 {name=MFA1 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 3490 940 3450 {lab=FF1}
C {lab_pin.sym} 940 3450 0 1 {name=l269 lab=FF1}
N 900 3520 860 3520 {lab=RB}
C {lab_pin.sym} 860 3520 0 0 {name=l270 lab=RB}
N 940 3550 940 3590 {lab=MFAX1}
C {lab_pin.sym} 940 3590 0 1 {name=l271 lab=MFAX1}
N 940 3520 1060 3520 {lab=VSS}
C {lab_pin.sym} 1060 3520 0 1 {name=l272 lab=VSS}
T {aim, one reference finger, 4x4 for matching} 880 3610 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3520 0 0 {name=MFA2 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 3490 1400 3450 {lab=MFAX1}
C {lab_pin.sym} 1400 3450 0 1 {name=l273 lab=MFAX1}
N 1360 3520 1320 3520 {lab=RB}
C {lab_pin.sym} 1320 3520 0 0 {name=l274 lab=RB}
N 1400 3550 1400 3590 {lab=MFAX2}
C {lab_pin.sym} 1400 3590 0 1 {name=l275 lab=MFAX2}
N 1400 3520 1520 3520 {lab=VSS}
C {lab_pin.sym} 1520 3520 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 3520 0 0 {name=MFA3 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 3490 1860 3450 {lab=MFAX2}
C {lab_pin.sym} 1860 3450 0 1 {name=l277 lab=MFAX2}
N 1820 3520 1780 3520 {lab=RB}
C {lab_pin.sym} 1780 3520 0 0 {name=l278 lab=RB}
N 1860 3550 1860 3590 {lab=MFAX3}
C {lab_pin.sym} 1860 3590 0 1 {name=l279 lab=MFAX3}
N 1860 3520 1980 3520 {lab=VSS}
C {lab_pin.sym} 1980 3520 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 3520 0 0 {name=MFA4 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 3490 2320 3450 {lab=MFAX3}
C {lab_pin.sym} 2320 3450 0 1 {name=l281 lab=MFAX3}
N 2280 3520 2240 3520 {lab=RB}
C {lab_pin.sym} 2240 3520 0 0 {name=l282 lab=RB}
N 2320 3550 2320 3590 {lab=VSS}
C {lab_pin.sym} 2320 3590 0 1 {name=l283 lab=VSS}
N 2320 3520 2440 3520 {lab=VSS}
C {lab_pin.sym} 2440 3520 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3840 0 0 {name=MFAC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 3810 20 3770 {lab=FF}
C {lab_pin.sym} 20 3770 0 1 {name=l285 lab=FF}
N -20 3840 -60 3840 {lab=VCN}
C {lab_pin.sym} -60 3840 0 0 {name=l286 lab=VCN}
N 20 3870 20 3910 {lab=FF1}
C {lab_pin.sym} 20 3910 0 1 {name=l287 lab=FF1}
N 20 3840 140 3840 {lab=VSS}
C {lab_pin.sym} 140 3840 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 3840 0 0 {name=MFD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 3870 480 3910 {lab=FF}
C {lab_pin.sym} 480 3910 0 1 {name=l289 lab=FF}
N 440 3840 400 3840 {lab=FF}
C {lab_pin.sym} 400 3840 0 0 {name=l290 lab=FF}
N 480 3810 480 3770 {lab=VDD}
C {lab_pin.sym} 480 3770 0 1 {name=l291 lab=VDD}
N 480 3840 600 3840 {lab=VDD}
C {lab_pin.sym} 600 3840 0 1 {name=l292 lab=VDD}
T {shortfall of MP1 below the aim} 420 3930 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 3840 0 0 {name=MFP l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 3870 940 3910 {lab=FV}
C {lab_pin.sym} 940 3910 0 1 {name=l293 lab=FV}
N 900 3840 860 3840 {lab=FF}
C {lab_pin.sym} 860 3840 0 0 {name=l294 lab=FF}
N 940 3810 940 3770 {lab=VDD}
C {lab_pin.sym} 940 3770 0 1 {name=l295 lab=VDD}
N 940 3840 1060 3840 {lab=VDD}
C {lab_pin.sym} 1060 3840 0 1 {name=l296 lab=VDD}
T {twice the half-size shortfall into VN} 880 3930 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3840 0 0 {name=MFSW l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 3810 1400 3770 {lab=VN}
C {lab_pin.sym} 1400 3770 0 1 {name=l297 lab=VN}
N 1360 3840 1320 3840 {lab=FEN}
C {lab_pin.sym} 1320 3840 0 0 {name=l298 lab=FEN}
N 1400 3870 1400 3910 {lab=FV}
C {lab_pin.sym} 1400 3910 0 1 {name=l299 lab=FV}
N 1400 3840 1520 3840 {lab=VSS}
C {lab_pin.sym} 1520 3840 0 1 {name=l300 lab=VSS}
T {keeps the PMOS drain off VN} 1340 3930 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 3840 0 0 {name=MFE1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 3870 1860 3910 {lab=FEN}
C {lab_pin.sym} 1860 3910 0 1 {name=l301 lab=FEN}
N 1820 3840 1780 3840 {lab=RP}
C {lab_pin.sym} 1780 3840 0 0 {name=l302 lab=RP}
N 1860 3810 1860 3770 {lab=VDD}
C {lab_pin.sym} 1860 3770 0 1 {name=l303 lab=VDD}
N 1860 3840 1980 3840 {lab=VDD}
C {lab_pin.sym} 1980 3840 0 1 {name=l304 lab=VDD}
T {one reference finger charges CFEN} 1800 3930 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 3840 0 0 {name=MFE2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 3810 2320 3770 {lab=FEN}
C {lab_pin.sym} 2320 3770 0 1 {name=l305 lab=FEN}
N 2280 3840 2240 3840 {lab=KB}
C {lab_pin.sym} 2240 3840 0 0 {name=l306 lab=KB}
N 2320 3870 2320 3910 {lab=VSS}
C {lab_pin.sym} 2320 3910 0 1 {name=l307 lab=VSS}
N 2320 3840 2440 3840 {lab=VSS}
C {lab_pin.sym} 2440 3840 0 1 {name=l308 lab=VSS}
T {slow off, so VN sees no edge at release} 2260 3930 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 4160 0 0 {name=CFEN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 0 4130 0 4090 {lab=FEN}
C {lab_pin.sym} 0 4090 0 1 {name=l309 lab=FEN}
N 0 4190 0 4230 {lab=VSS}
C {lab_pin.sym} 0 4230 0 1 {name=l310 lab=VSS}
T {floor waits out the reference's start-up overshoot} -40 4250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 4160 0 0 {name=MOM l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 4190 480 4230 {lab=GO}
C {lab_pin.sym} 480 4230 0 1 {name=l311 lab=GO}
N 440 4160 400 4160 {lab=RP}
C {lab_pin.sym} 400 4160 0 0 {name=l312 lab=RP}
N 480 4130 480 4090 {lab=VDD}
C {lab_pin.sym} 480 4090 0 1 {name=l313 lab=VDD}
N 480 4160 600 4160 {lab=VDD}
C {lab_pin.sym} 600 4160 0 1 {name=l314 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 4160 0 0 {name=MOE l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 4130 940 4090 {lab=ORS}
C {lab_pin.sym} 940 4090 0 1 {name=l315 lab=ORS}
N 900 4160 860 4160 {lab=ENA}
C {lab_pin.sym} 860 4160 0 0 {name=l316 lab=ENA}
N 940 4190 940 4230 {lab=VSS}
C {lab_pin.sym} 940 4230 0 1 {name=l317 lab=VSS}
N 940 4160 1060 4160 {lab=VSS}
C {lab_pin.sym} 1060 4160 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 4160 0 0 {name=MOR l=2.8u w=50u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 4130 1400 4090 {lab=R1O}
C {lab_pin.sym} 1400 4090 0 1 {name=l319 lab=R1O}
N 1360 4160 1320 4160 {lab=R1O}
C {lab_pin.sym} 1320 4160 0 0 {name=l320 lab=R1O}
N 1400 4190 1400 4230 {lab=ORS}
C {lab_pin.sym} 1400 4230 0 1 {name=l321 lab=ORS}
N 1400 4160 1520 4160 {lab=VSS}
C {lab_pin.sym} 1520 4160 0 1 {name=l322 lab=VSS}
T {MNR replica at a tenth of its density} 1340 4250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 4160 0 0 {name=MOS l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 4130 1860 4090 {lab=GO}
C {lab_pin.sym} 1860 4090 0 1 {name=l323 lab=GO}
N 1820 4160 1780 4160 {lab=GO}
C {lab_pin.sym} 1780 4160 0 0 {name=l324 lab=GO}
N 1860 4190 1860 4230 {lab=R1O}
C {lab_pin.sym} 1860 4230 0 1 {name=l325 lab=R1O}
N 1860 4160 1980 4160 {lab=VSS}
C {lab_pin.sym} 1980 4160 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 4160 0 0 {name=MOF l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 4130 2320 4090 {lab=OF}
C {lab_pin.sym} 2320 4090 0 1 {name=l327 lab=OF}
N 2280 4160 2240 4160 {lab=GO}
C {lab_pin.sym} 2240 4160 0 0 {name=l328 lab=GO}
N 2320 4190 2320 4230 {lab=VNO}
C {lab_pin.sym} 2320 4230 0 1 {name=l329 lab=VNO}
N 2320 4160 2440 4160 {lab=VSS}
C {lab_pin.sym} 2440 4160 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4480 0 0 {name=MOT l=0.5u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 4510 20 4550 {lab=OF}
C {lab_pin.sym} 20 4550 0 1 {name=l331 lab=OF}
N -20 4480 -60 4480 {lab=RP}
C {lab_pin.sym} -60 4480 0 0 {name=l332 lab=RP}
N 20 4450 20 4410 {lab=VDD}
C {lab_pin.sym} 20 4410 0 1 {name=l333 lab=VDD}
N 20 4480 140 4480 {lab=VDD}
C {lab_pin.sym} 140 4480 0 1 {name=l334 lab=VDD}
T {two times final} -40 4570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 4480 0 0 {name=MCNM l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 4510 480 4550 {lab=GCN}
C {lab_pin.sym} 480 4550 0 1 {name=l335 lab=GCN}
N 440 4480 400 4480 {lab=RP}
C {lab_pin.sym} 400 4480 0 0 {name=l336 lab=RP}
N 480 4450 480 4410 {lab=VDD}
C {lab_pin.sym} 480 4410 0 1 {name=l337 lab=VDD}
N 480 4480 600 4480 {lab=VDD}
C {lab_pin.sym} 600 4480 0 1 {name=l338 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 4480 0 0 {name=MCNR2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 4450 940 4410 {lab=R2C}
C {lab_pin.sym} 940 4410 0 1 {name=l339 lab=R2C}
N 900 4480 860 4480 {lab=R2C}
C {lab_pin.sym} 860 4480 0 0 {name=l340 lab=R2C}
N 940 4510 940 4550 {lab=R1C}
C {lab_pin.sym} 940 4550 0 1 {name=l341 lab=R1C}
N 940 4480 1060 4480 {lab=VSS}
C {lab_pin.sym} 1060 4480 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 4480 0 0 {name=MCNE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 4450 1400 4410 {lab=CRS}
C {lab_pin.sym} 1400 4410 0 1 {name=l343 lab=CRS}
N 1360 4480 1320 4480 {lab=ENA}
C {lab_pin.sym} 1320 4480 0 0 {name=l344 lab=ENA}
N 1400 4510 1400 4550 {lab=VSS}
C {lab_pin.sym} 1400 4550 0 1 {name=l345 lab=VSS}
N 1400 4480 1520 4480 {lab=VSS}
C {lab_pin.sym} 1520 4480 0 1 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 4480 0 0 {name=MCNR1 l=15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 4450 1860 4410 {lab=R1C}
C {lab_pin.sym} 1860 4410 0 1 {name=l347 lab=R1C}
N 1820 4480 1780 4480 {lab=R2C}
C {lab_pin.sym} 1780 4480 0 0 {name=l348 lab=R2C}
N 1860 4510 1860 4550 {lab=CRS}
C {lab_pin.sym} 1860 4550 0 1 {name=l349 lab=CRS}
N 1860 4480 1980 4480 {lab=VSS}
C {lab_pin.sym} 1980 4480 0 1 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 4480 0 0 {name=MCNS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 4450 2320 4410 {lab=GCN}
C {lab_pin.sym} 2320 4410 0 1 {name=l351 lab=GCN}
N 2280 4480 2240 4480 {lab=GCN}
C {lab_pin.sym} 2240 4480 0 0 {name=l352 lab=GCN}
N 2320 4510 2320 4550 {lab=R2C}
C {lab_pin.sym} 2320 4550 0 1 {name=l353 lab=R2C}
N 2320 4480 2440 4480 {lab=VSS}
C {lab_pin.sym} 2440 4480 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4800 0 0 {name=MCNF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 4770 20 4730 {lab=CNF}
C {lab_pin.sym} 20 4730 0 1 {name=l355 lab=CNF}
N -20 4800 -60 4800 {lab=GCN}
C {lab_pin.sym} -60 4800 0 0 {name=l356 lab=GCN}
N 20 4830 20 4870 {lab=VCN}
C {lab_pin.sym} 20 4870 0 1 {name=l357 lab=VCN}
N 20 4800 140 4800 {lab=VSS}
C {lab_pin.sym} 140 4800 0 1 {name=l358 lab=VSS}
T {twice the knee current, so VCN is not overdriven} -40 4890 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 4800 0 0 {name=MCNT l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 4830 480 4870 {lab=CNF}
C {lab_pin.sym} 480 4870 0 1 {name=l359 lab=CNF}
N 440 4800 400 4800 {lab=RP}
C {lab_pin.sym} 400 4800 0 0 {name=l360 lab=RP}
N 480 4770 480 4730 {lab=VDD}
C {lab_pin.sym} 480 4730 0 1 {name=l361 lab=VDD}
N 480 4800 600 4800 {lab=VDD}
C {lab_pin.sym} 600 4800 0 1 {name=l362 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 4800 0 0 {name=MCPM l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 4770 940 4730 {lab=GCP}
C {lab_pin.sym} 940 4730 0 1 {name=l363 lab=GCP}
N 900 4800 860 4800 {lab=RB}
C {lab_pin.sym} 860 4800 0 0 {name=l364 lab=RB}
N 940 4830 940 4870 {lab=VSS}
C {lab_pin.sym} 940 4870 0 1 {name=l365 lab=VSS}
N 940 4800 1060 4800 {lab=VSS}
C {lab_pin.sym} 1060 4800 0 1 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 4800 0 0 {name=MCPR2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 4830 1400 4870 {lab=R2Q}
C {lab_pin.sym} 1400 4870 0 1 {name=l367 lab=R2Q}
N 1360 4800 1320 4800 {lab=R2Q}
C {lab_pin.sym} 1320 4800 0 0 {name=l368 lab=R2Q}
N 1400 4770 1400 4730 {lab=R1Q}
C {lab_pin.sym} 1400 4730 0 1 {name=l369 lab=R1Q}
N 1400 4800 1520 4800 {lab=VDD}
C {lab_pin.sym} 1520 4800 0 1 {name=l370 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 4800 0 0 {name=MCPE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 4830 1860 4870 {lab=QRS}
C {lab_pin.sym} 1860 4870 0 1 {name=l371 lab=QRS}
N 1820 4800 1780 4800 {lab=ENB}
C {lab_pin.sym} 1780 4800 0 0 {name=l372 lab=ENB}
N 1860 4770 1860 4730 {lab=VDD}
C {lab_pin.sym} 1860 4730 0 1 {name=l373 lab=VDD}
N 1860 4800 1980 4800 {lab=VDD}
C {lab_pin.sym} 1980 4800 0 1 {name=l374 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 4800 0 0 {name=MCPR1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 4830 2320 4870 {lab=R1Q}
C {lab_pin.sym} 2320 4870 0 1 {name=l375 lab=R1Q}
N 2280 4800 2240 4800 {lab=R2Q}
C {lab_pin.sym} 2240 4800 0 0 {name=l376 lab=R2Q}
N 2320 4770 2320 4730 {lab=QRS}
C {lab_pin.sym} 2320 4730 0 1 {name=l377 lab=QRS}
N 2320 4800 2440 4800 {lab=VDD}
C {lab_pin.sym} 2440 4800 0 1 {name=l378 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5120 0 0 {name=MCPS l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 5150 20 5190 {lab=GCP}
C {lab_pin.sym} 20 5190 0 1 {name=l379 lab=GCP}
N -20 5120 -60 5120 {lab=GCP}
C {lab_pin.sym} -60 5120 0 0 {name=l380 lab=GCP}
N 20 5090 20 5050 {lab=R2Q}
C {lab_pin.sym} 20 5050 0 1 {name=l381 lab=R2Q}
N 20 5120 140 5120 {lab=VDD}
C {lab_pin.sym} 140 5120 0 1 {name=l382 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 5120 0 0 {name=MCPF l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 5150 480 5190 {lab=CPF}
C {lab_pin.sym} 480 5190 0 1 {name=l383 lab=CPF}
N 440 5120 400 5120 {lab=GCP}
C {lab_pin.sym} 400 5120 0 0 {name=l384 lab=GCP}
N 480 5090 480 5050 {lab=VCP}
C {lab_pin.sym} 480 5050 0 1 {name=l385 lab=VCP}
N 480 5120 600 5120 {lab=VDD}
C {lab_pin.sym} 600 5120 0 1 {name=l386 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 5120 0 0 {name=MCPT l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 5090 940 5050 {lab=CPF}
C {lab_pin.sym} 940 5050 0 1 {name=l387 lab=CPF}
N 900 5120 860 5120 {lab=RB}
C {lab_pin.sym} 860 5120 0 0 {name=l388 lab=RB}
N 940 5150 940 5190 {lab=VSS}
C {lab_pin.sym} 940 5190 0 1 {name=l389 lab=VSS}
N 940 5120 1060 5120 {lab=VSS}
C {lab_pin.sym} 1060 5120 0 1 {name=l390 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 5120 0 0 {name=MPGP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 5090 1400 5050 {lab=GP}
C {lab_pin.sym} 1400 5050 0 1 {name=l391 lab=GP}
N 1360 5120 1320 5120 {lab=ENB}
C {lab_pin.sym} 1320 5120 0 0 {name=l392 lab=ENB}
N 1400 5150 1400 5190 {lab=VSS}
C {lab_pin.sym} 1400 5190 0 1 {name=l393 lab=VSS}
N 1400 5120 1520 5120 {lab=VSS}
C {lab_pin.sym} 1520 5120 0 1 {name=l394 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 5120 0 0 {name=MPGCP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 5090 1860 5050 {lab=GCP}
C {lab_pin.sym} 1860 5050 0 1 {name=l395 lab=GCP}
N 1820 5120 1780 5120 {lab=ENB}
C {lab_pin.sym} 1780 5120 0 0 {name=l396 lab=ENB}
N 1860 5150 1860 5190 {lab=VSS}
C {lab_pin.sym} 1860 5190 0 1 {name=l397 lab=VSS}
N 1860 5120 1980 5120 {lab=VSS}
C {lab_pin.sym} 1980 5120 0 1 {name=l398 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 5120 0 0 {name=MPGN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 5150 2320 5190 {lab=GN}
C {lab_pin.sym} 2320 5190 0 1 {name=l399 lab=GN}
N 2280 5120 2240 5120 {lab=ENA}
C {lab_pin.sym} 2240 5120 0 0 {name=l400 lab=ENA}
N 2320 5090 2320 5050 {lab=VDD}
C {lab_pin.sym} 2320 5050 0 1 {name=l401 lab=VDD}
N 2320 5120 2440 5120 {lab=VDD}
C {lab_pin.sym} 2440 5120 0 1 {name=l402 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5440 0 0 {name=MPGO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 5470 20 5510 {lab=GO}
C {lab_pin.sym} 20 5510 0 1 {name=l403 lab=GO}
N -20 5440 -60 5440 {lab=ENA}
C {lab_pin.sym} -60 5440 0 0 {name=l404 lab=ENA}
N 20 5410 20 5370 {lab=VDD}
C {lab_pin.sym} 20 5370 0 1 {name=l405 lab=VDD}
N 20 5440 140 5440 {lab=VDD}
C {lab_pin.sym} 140 5440 0 1 {name=l406 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 5440 0 0 {name=MPGCN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 5470 480 5510 {lab=GCN}
C {lab_pin.sym} 480 5510 0 1 {name=l407 lab=GCN}
N 440 5440 400 5440 {lab=ENA}
C {lab_pin.sym} 400 5440 0 0 {name=l408 lab=ENA}
N 480 5410 480 5370 {lab=VDD}
C {lab_pin.sym} 480 5370 0 1 {name=l409 lab=VDD}
N 480 5440 600 5440 {lab=VDD}
C {lab_pin.sym} 600 5440 0 1 {name=l410 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 920 5440 0 0 {name=CGCP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 920 5410 920 5370 {lab=GCP}
C {lab_pin.sym} 920 5370 0 1 {name=l411 lab=GCP}
N 920 5470 920 5510 {lab=VSS}
C {lab_pin.sym} 920 5510 0 1 {name=l412 lab=VSS}
T {cascode knee gates move slowly at release, and start on} 880 5530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1380 5440 0 0 {name=CGCN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 1380 5410 1380 5370 {lab=GCN}
C {lab_pin.sym} 1380 5370 0 1 {name=l413 lab=GCN}
N 1380 5470 1380 5510 {lab=VDD}
C {lab_pin.sym} 1380 5510 0 1 {name=l414 lab=VDD}
