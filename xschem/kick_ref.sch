v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kick_ref: written by draw_blocks.py from its device tables} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=KI}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=KB}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=RSEL}
C {iopin.sym} -200 0 0 0 {name=p5 lab=RP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MHD l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 20 70 {lab=VDDK}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDDK}
N -20 0 -60 0 {lab=KB}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=KB}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VDD}
N 20 0 140 0 {lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VDD}
T {cuts every leakage path while KI is low} -40 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MN1 l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 -30 480 -70 {lab=D1N}
C {lab_pin.sym} 480 -70 0 1 {name=l5 lab=D1N}
N 440 0 400 0 {lab=VN}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VN}
N 480 30 480 70 {lab=VSS}
C {lab_pin.sym} 480 70 0 1 {name=l7 lab=VSS}
N 480 0 600 0 {lab=VSS}
C {lab_pin.sym} 600 0 0 1 {name=l8 lab=VSS}
T {half core unit, core inversion level} 420 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=MN2A l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 -30 940 -70 {lab=D2N}
C {lab_pin.sym} 940 -70 0 1 {name=l9 lab=D2N}
N 900 0 860 0 {lab=VN}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=VN}
N 940 30 940 70 {lab=VS}
C {lab_pin.sym} 940 70 0 1 {name=l11 lab=VS}
N 940 0 1060 0 {lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MN2B l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 -30 1400 -70 {lab=D2N}
C {lab_pin.sym} 1400 -70 0 1 {name=l13 lab=D2N}
N 1360 0 1320 0 {lab=VN}
C {lab_pin.sym} 1320 0 0 0 {name=l14 lab=VN}
N 1400 30 1400 70 {lab=VS}
C {lab_pin.sym} 1400 70 0 1 {name=l15 lab=VS}
N 1400 0 1520 0 {lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MN2C l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 -30 1860 -70 {lab=D2N}
C {lab_pin.sym} 1860 -70 0 1 {name=l17 lab=D2N}
N 1820 0 1780 0 {lab=VN}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=VN}
N 1860 30 1860 70 {lab=VS}
C {lab_pin.sym} 1860 70 0 1 {name=l19 lab=VS}
N 1860 0 1980 0 {lab=VSS}
C {lab_pin.sym} 1980 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MN2D l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 -30 2320 -70 {lab=D2N}
C {lab_pin.sym} 2320 -70 0 1 {name=l21 lab=D2N}
N 2280 0 2240 0 {lab=VN}
C {lab_pin.sym} 2240 0 0 0 {name=l22 lab=VN}
N 2320 30 2320 70 {lab=VS}
C {lab_pin.sym} 2320 70 0 1 {name=l23 lab=VS}
N 2320 0 2440 0 {lab=VSS}
C {lab_pin.sym} 2440 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MN2E l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 290 20 250 {lab=D2N}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=D2N}
N -20 320 -60 320 {lab=VN}
C {lab_pin.sym} -60 320 0 0 {name=l26 lab=VN}
N 20 350 20 390 {lab=VS}
C {lab_pin.sym} 20 390 0 1 {name=l27 lab=VS}
N 20 320 140 320 {lab=VSS}
C {lab_pin.sym} 140 320 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 320 0 0 {name=MN2F l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 290 480 250 {lab=D2N}
C {lab_pin.sym} 480 250 0 1 {name=l29 lab=D2N}
N 440 320 400 320 {lab=VN}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=VN}
N 480 350 480 390 {lab=VS}
C {lab_pin.sym} 480 390 0 1 {name=l31 lab=VS}
N 480 320 600 320 {lab=VSS}
C {lab_pin.sym} 600 320 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 320 0 0 {name=MN2G l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 290 940 250 {lab=D2N}
C {lab_pin.sym} 940 250 0 1 {name=l33 lab=D2N}
N 900 320 860 320 {lab=VN}
C {lab_pin.sym} 860 320 0 0 {name=l34 lab=VN}
N 940 350 940 390 {lab=VS}
C {lab_pin.sym} 940 390 0 1 {name=l35 lab=VS}
N 940 320 1060 320 {lab=VSS}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 320 0 0 {name=MN2H l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 290 1400 250 {lab=D2N}
C {lab_pin.sym} 1400 250 0 1 {name=l37 lab=D2N}
N 1360 320 1320 320 {lab=VN}
C {lab_pin.sym} 1320 320 0 0 {name=l38 lab=VN}
N 1400 350 1400 390 {lab=VS}
C {lab_pin.sym} 1400 390 0 1 {name=l39 lab=VS}
N 1400 320 1520 320 {lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 320 0 0 {name=MNC1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 290 1860 250 {lab=VN}
C {lab_pin.sym} 1860 250 0 1 {name=l41 lab=VN}
N 1820 320 1780 320 {lab=VCN}
C {lab_pin.sym} 1780 320 0 0 {name=l42 lab=VCN}
N 1860 350 1860 390 {lab=D1N}
C {lab_pin.sym} 1860 390 0 1 {name=l43 lab=D1N}
N 1860 320 1980 320 {lab=VSS}
C {lab_pin.sym} 1980 320 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 320 0 0 {name=MNC2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 290 2320 250 {lab=VP}
C {lab_pin.sym} 2320 250 0 1 {name=l45 lab=VP}
N 2280 320 2240 320 {lab=VCN}
C {lab_pin.sym} 2240 320 0 0 {name=l46 lab=VCN}
N 2320 350 2320 390 {lab=D2N}
C {lab_pin.sym} 2320 390 0 1 {name=l47 lab=D2N}
N 2320 320 2440 320 {lab=VSS}
C {lab_pin.sym} 2440 320 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MP1 l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 670 20 710 {lab=D1P}
C {lab_pin.sym} 20 710 0 1 {name=l49 lab=D1P}
N -20 640 -60 640 {lab=VP}
C {lab_pin.sym} -60 640 0 0 {name=l50 lab=VP}
N 20 610 20 570 {lab=VDDK}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=VDDK}
N 20 640 140 640 {lab=VDDK}
C {lab_pin.sym} 140 640 0 1 {name=l52 lab=VDDK}
T {small gate so VP slews fast} -40 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 640 0 0 {name=MP2 l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 670 480 710 {lab=D2P}
C {lab_pin.sym} 480 710 0 1 {name=l53 lab=D2P}
N 440 640 400 640 {lab=VP}
C {lab_pin.sym} 400 640 0 0 {name=l54 lab=VP}
N 480 610 480 570 {lab=VDDK}
C {lab_pin.sym} 480 570 0 1 {name=l55 lab=VDDK}
N 480 640 600 640 {lab=VDDK}
C {lab_pin.sym} 600 640 0 1 {name=l56 lab=VDDK}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 640 0 0 {name=MPC1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 670 940 710 {lab=VN}
C {lab_pin.sym} 940 710 0 1 {name=l57 lab=VN}
N 900 640 860 640 {lab=VCP}
C {lab_pin.sym} 860 640 0 0 {name=l58 lab=VCP}
N 940 610 940 570 {lab=D1P}
C {lab_pin.sym} 940 570 0 1 {name=l59 lab=D1P}
N 940 640 1060 640 {lab=VDDK}
C {lab_pin.sym} 1060 640 0 1 {name=l60 lab=VDDK}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 640 0 0 {name=MPC2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 670 1400 710 {lab=VP}
C {lab_pin.sym} 1400 710 0 1 {name=l61 lab=VP}
N 1360 640 1320 640 {lab=VCP}
C {lab_pin.sym} 1320 640 0 0 {name=l62 lab=VCP}
N 1400 610 1400 570 {lab=D2P}
C {lab_pin.sym} 1400 570 0 1 {name=l63 lab=D2P}
N 1400 640 1520 640 {lab=VDDK}
C {lab_pin.sym} 1520 640 0 1 {name=l64 lab=VDDK}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 640 0 0 {name=MSW l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 610 1860 570 {lab=TAP}
C {lab_pin.sym} 1860 570 0 1 {name=l65 lab=TAP}
N 1820 640 1780 640 {lab=RSEL}
C {lab_pin.sym} 1780 640 0 0 {name=l66 lab=RSEL}
N 1860 670 1860 710 {lab=VSS}
C {lab_pin.sym} 1860 710 0 1 {name=l67 lab=VSS}
N 1860 640 1980 640 {lab=VSS}
C {lab_pin.sym} 1980 640 0 1 {name=l68 lab=VSS}
T {half core switch} 1800 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 640 0 0 {name=MPB l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 670 2320 710 {lab=VCN1}
C {lab_pin.sym} 2320 710 0 1 {name=l69 lab=VCN1}
N 2280 640 2240 640 {lab=VP}
C {lab_pin.sym} 2240 640 0 0 {name=l70 lab=VP}
N 2320 610 2320 570 {lab=VDDK}
C {lab_pin.sym} 2320 570 0 1 {name=l71 lab=VDDK}
N 2320 640 2440 640 {lab=VDDK}
C {lab_pin.sym} 2440 640 0 1 {name=l72 lab=VDDK}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MPBC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 990 20 1030 {lab=VCN}
C {lab_pin.sym} 20 1030 0 1 {name=l73 lab=VCN}
N -20 960 -60 960 {lab=VCP}
C {lab_pin.sym} -60 960 0 0 {name=l74 lab=VCP}
N 20 930 20 890 {lab=VCN1}
C {lab_pin.sym} 20 890 0 1 {name=l75 lab=VCN1}
N 20 960 140 960 {lab=VDDK}
C {lab_pin.sym} 140 960 0 1 {name=l76 lab=VDDK}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 960 0 0 {name=MNT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 930 480 890 {lab=VCN}
C {lab_pin.sym} 480 890 0 1 {name=l77 lab=VCN}
N 440 960 400 960 {lab=VCN}
C {lab_pin.sym} 400 960 0 0 {name=l78 lab=VCN}
N 480 990 480 1030 {lab=XN}
C {lab_pin.sym} 480 1030 0 1 {name=l79 lab=XN}
N 480 960 600 960 {lab=VSS}
C {lab_pin.sym} 600 960 0 1 {name=l80 lab=VSS}
T {same stack and current as the core} 420 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 960 0 0 {name=MNB l=15u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 930 940 890 {lab=XN}
C {lab_pin.sym} 940 890 0 1 {name=l81 lab=XN}
N 900 960 860 960 {lab=VCN}
C {lab_pin.sym} 860 960 0 0 {name=l82 lab=VCN}
N 940 990 940 1030 {lab=VSS}
C {lab_pin.sym} 940 1030 0 1 {name=l83 lab=VSS}
N 940 960 1060 960 {lab=VSS}
C {lab_pin.sym} 1060 960 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1380 960 0 0 {name=CCN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1380 930 1380 890 {lab=VCN}
C {lab_pin.sym} 1380 890 0 1 {name=l85 lab=VCN}
N 1380 990 1380 1030 {lab=VSS}
C {lab_pin.sym} 1380 1030 0 1 {name=l86 lab=VSS}
T {holds VCN through the seed overshoot} 1340 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 960 0 0 {name=MNQ l=0.5u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 930 1860 890 {lab=VCP1}
C {lab_pin.sym} 1860 890 0 1 {name=l87 lab=VCP1}
N 1820 960 1780 960 {lab=VN}
C {lab_pin.sym} 1780 960 0 0 {name=l88 lab=VN}
N 1860 990 1860 1030 {lab=QF}
C {lab_pin.sym} 1860 1030 0 1 {name=l89 lab=QF}
N 1860 960 1980 960 {lab=VSS}
C {lab_pin.sym} 1980 960 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 960 0 0 {name=MNQF l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 930 2320 890 {lab=QF}
C {lab_pin.sym} 2320 890 0 1 {name=l91 lab=QF}
N 2280 960 2240 960 {lab=KI}
C {lab_pin.sym} 2240 960 0 0 {name=l92 lab=KI}
N 2320 990 2320 1030 {lab=VSS}
C {lab_pin.sym} 2320 1030 0 1 {name=l93 lab=VSS}
N 2320 960 2440 960 {lab=VSS}
C {lab_pin.sym} 2440 960 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MNQC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1250 20 1210 {lab=VCP}
C {lab_pin.sym} 20 1210 0 1 {name=l95 lab=VCP}
N -20 1280 -60 1280 {lab=VCN}
C {lab_pin.sym} -60 1280 0 0 {name=l96 lab=VCN}
N 20 1310 20 1350 {lab=VCP1}
C {lab_pin.sym} 20 1350 0 1 {name=l97 lab=VCP1}
N 20 1280 140 1280 {lab=VSS}
C {lab_pin.sym} 140 1280 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1280 0 0 {name=MPT l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 1310 480 1350 {lab=VCP}
C {lab_pin.sym} 480 1350 0 1 {name=l99 lab=VCP}
N 440 1280 400 1280 {lab=VCP}
C {lab_pin.sym} 400 1280 0 0 {name=l100 lab=VCP}
N 480 1250 480 1210 {lab=XP}
C {lab_pin.sym} 480 1210 0 1 {name=l101 lab=XP}
N 480 1280 600 1280 {lab=VDDK}
C {lab_pin.sym} 600 1280 0 1 {name=l102 lab=VDDK}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1280 0 0 {name=MPB2 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 1310 940 1350 {lab=XP}
C {lab_pin.sym} 940 1350 0 1 {name=l103 lab=XP}
N 900 1280 860 1280 {lab=VCP}
C {lab_pin.sym} 860 1280 0 0 {name=l104 lab=VCP}
N 940 1250 940 1210 {lab=VDDK}
C {lab_pin.sym} 940 1210 0 1 {name=l105 lab=VDDK}
N 940 1280 1060 1280 {lab=VDDK}
C {lab_pin.sym} 1060 1280 0 1 {name=l106 lab=VDDK}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1280 0 0 {name=MPOA l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 1310 1400 1350 {lab=DOP}
C {lab_pin.sym} 1400 1350 0 1 {name=l107 lab=DOP}
N 1360 1280 1320 1280 {lab=VP}
C {lab_pin.sym} 1320 1280 0 0 {name=l108 lab=VP}
N 1400 1250 1400 1210 {lab=VDDK}
C {lab_pin.sym} 1400 1210 0 1 {name=l109 lab=VDDK}
N 1400 1280 1520 1280 {lab=VDDK}
C {lab_pin.sym} 1520 1280 0 1 {name=l110 lab=VDDK}
T {two legs give twice the copy} 1340 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 1280 0 0 {name=MPOB l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 1310 1860 1350 {lab=DOP}
C {lab_pin.sym} 1860 1350 0 1 {name=l111 lab=DOP}
N 1820 1280 1780 1280 {lab=VP}
C {lab_pin.sym} 1780 1280 0 0 {name=l112 lab=VP}
N 1860 1250 1860 1210 {lab=VDDK}
C {lab_pin.sym} 1860 1210 0 1 {name=l113 lab=VDDK}
N 1860 1280 1980 1280 {lab=VDDK}
C {lab_pin.sym} 1980 1280 0 1 {name=l114 lab=VDDK}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1280 0 0 {name=MPCO l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 1310 2320 1350 {lab=ND}
C {lab_pin.sym} 2320 1350 0 1 {name=l115 lab=ND}
N 2280 1280 2240 1280 {lab=VCP}
C {lab_pin.sym} 2240 1280 0 0 {name=l116 lab=VCP}
N 2320 1250 2320 1210 {lab=DOP}
C {lab_pin.sym} 2320 1210 0 1 {name=l117 lab=DOP}
N 2320 1280 2440 1280 {lab=VDDK}
C {lab_pin.sym} 2440 1280 0 1 {name=l118 lab=VDDK}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MND l=6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1570 20 1530 {lab=ND}
C {lab_pin.sym} 20 1530 0 1 {name=l119 lab=ND}
N -20 1600 -60 1600 {lab=ND}
C {lab_pin.sym} -60 1600 0 0 {name=l120 lab=ND}
N 20 1630 20 1670 {lab=VSS}
C {lab_pin.sym} 20 1670 0 1 {name=l121 lab=VSS}
N 20 1600 140 1600 {lab=VSS}
C {lab_pin.sym} 140 1600 0 1 {name=l122 lab=VSS}
T {strong inversion for matching} -40 1690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1600 0 0 {name=MNO l=6u w=13.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 1570 480 1530 {lab=OD}
C {lab_pin.sym} 480 1530 0 1 {name=l123 lab=OD}
N 440 1600 400 1600 {lab=ND}
C {lab_pin.sym} 400 1600 0 0 {name=l124 lab=ND}
N 480 1630 480 1670 {lab=VSS}
C {lab_pin.sym} 480 1670 0 1 {name=l125 lab=VSS}
N 480 1600 600 1600 {lab=VSS}
C {lab_pin.sym} 600 1600 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1600 0 0 {name=MSOK l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 1570 940 1530 {lab=RP}
C {lab_pin.sym} 940 1530 0 1 {name=l127 lab=RP}
N 900 1600 860 1600 {lab=KI}
C {lab_pin.sym} 860 1600 0 0 {name=l128 lab=KI}
N 940 1630 940 1670 {lab=OK}
C {lab_pin.sym} 940 1670 0 1 {name=l129 lab=OK}
N 940 1600 1060 1600 {lab=VSS}
C {lab_pin.sym} 1060 1600 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1600 0 0 {name=MSO l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 1570 1400 1530 {lab=OK}
C {lab_pin.sym} 1400 1530 0 1 {name=l131 lab=OK}
N 1360 1600 1320 1600 {lab=UP}
C {lab_pin.sym} 1320 1600 0 0 {name=l132 lab=UP}
N 1400 1630 1400 1670 {lab=OD}
C {lab_pin.sym} 1400 1670 0 1 {name=l133 lab=OD}
N 1400 1600 1520 1600 {lab=VSS}
C {lab_pin.sym} 1520 1600 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1600 0 0 {name=MNU l=0.5u w=25u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 1570 1860 1530 {lab=UD}
C {lab_pin.sym} 1860 1530 0 1 {name=l135 lab=UD}
N 1820 1600 1780 1600 {lab=VN}
C {lab_pin.sym} 1780 1600 0 0 {name=l136 lab=VN}
N 1860 1630 1860 1670 {lab=UF}
C {lab_pin.sym} 1860 1670 0 1 {name=l137 lab=UF}
N 1860 1600 1980 1600 {lab=VSS}
C {lab_pin.sym} 1980 1600 0 1 {name=l138 lab=VSS}
T {MN1 replica} 1800 1690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1600 0 0 {name=MNUF l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 1570 2320 1530 {lab=UF}
C {lab_pin.sym} 2320 1530 0 1 {name=l139 lab=UF}
N 2280 1600 2240 1600 {lab=KI}
C {lab_pin.sym} 2240 1600 0 0 {name=l140 lab=KI}
N 2320 1630 2320 1670 {lab=VSS}
C {lab_pin.sym} 2320 1670 0 1 {name=l141 lab=VSS}
N 2320 1600 2440 1600 {lab=VSS}
C {lab_pin.sym} 2440 1600 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MPUD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1950 20 1990 {lab=UD}
C {lab_pin.sym} 20 1990 0 1 {name=l143 lab=UD}
N -20 1920 -60 1920 {lab=UD}
C {lab_pin.sym} -60 1920 0 0 {name=l144 lab=UD}
N 20 1890 20 1850 {lab=VDD}
C {lab_pin.sym} 20 1850 0 1 {name=l145 lab=VDD}
N 20 1920 140 1920 {lab=VDD}
C {lab_pin.sym} 140 1920 0 1 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1920 0 0 {name=MPU l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 1950 480 1990 {lab=UP}
C {lab_pin.sym} 480 1990 0 1 {name=l147 lab=UP}
N 440 1920 400 1920 {lab=UD}
C {lab_pin.sym} 400 1920 0 0 {name=l148 lab=UD}
N 480 1890 480 1850 {lab=VDD}
C {lab_pin.sym} 480 1850 0 1 {name=l149 lab=VDD}
N 480 1920 600 1920 {lab=VDD}
C {lab_pin.sym} 600 1920 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1920 0 0 {name=MNS l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 1890 940 1850 {lab=SD}
C {lab_pin.sym} 940 1850 0 1 {name=l151 lab=SD}
N 900 1920 860 1920 {lab=VN}
C {lab_pin.sym} 860 1920 0 0 {name=l152 lab=VN}
N 940 1950 940 1990 {lab=VS}
C {lab_pin.sym} 940 1990 0 1 {name=l153 lab=VS}
N 940 1920 1060 1920 {lab=VSS}
C {lab_pin.sym} 1060 1920 0 1 {name=l154 lab=VSS}
T {trips as MN2 reaches a quarter} 880 2010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1920 0 0 {name=MNSC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 1890 1400 1850 {lab=UP}
C {lab_pin.sym} 1400 1850 0 1 {name=l155 lab=UP}
N 1360 1920 1320 1920 {lab=VCN}
C {lab_pin.sym} 1320 1920 0 0 {name=l156 lab=VCN}
N 1400 1950 1400 1990 {lab=SD}
C {lab_pin.sym} 1400 1990 0 1 {name=l157 lab=SD}
N 1400 1920 1520 1920 {lab=VSS}
C {lab_pin.sym} 1520 1920 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1920 0 0 {name=MIN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 1890 1860 1850 {lab=UPB}
C {lab_pin.sym} 1860 1850 0 1 {name=l159 lab=UPB}
N 1820 1920 1780 1920 {lab=UP}
C {lab_pin.sym} 1780 1920 0 0 {name=l160 lab=UP}
N 1860 1950 1860 1990 {lab=VSS}
C {lab_pin.sym} 1860 1990 0 1 {name=l161 lab=VSS}
N 1860 1920 1980 1920 {lab=VSS}
C {lab_pin.sym} 1980 1920 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1920 0 0 {name=MIP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 1950 2320 1990 {lab=UPB}
C {lab_pin.sym} 2320 1990 0 1 {name=l163 lab=UPB}
N 2280 1920 2240 1920 {lab=UP}
C {lab_pin.sym} 2240 1920 0 0 {name=l164 lab=UP}
N 2320 1890 2320 1850 {lab=P1}
C {lab_pin.sym} 2320 1850 0 1 {name=l165 lab=P1}
N 2320 1920 2440 1920 {lab=VDD}
C {lab_pin.sym} 2440 1920 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=MIP1E l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 2270 20 2310 {lab=P1}
C {lab_pin.sym} 20 2310 0 1 {name=l167 lab=P1}
N -20 2240 -60 2240 {lab=KB}
C {lab_pin.sym} -60 2240 0 0 {name=l168 lab=KB}
N 20 2210 20 2170 {lab=VDD}
C {lab_pin.sym} 20 2170 0 1 {name=l169 lab=VDD}
N 20 2240 140 2240 {lab=VDD}
C {lab_pin.sym} 140 2240 0 1 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 2240 0 0 {name=MFU l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 2210 480 2170 {lab=UPB}
C {lab_pin.sym} 480 2170 0 1 {name=l171 lab=UPB}
N 440 2240 400 2240 {lab=KB}
C {lab_pin.sym} 400 2240 0 0 {name=l172 lab=KB}
N 480 2270 480 2310 {lab=VSS}
C {lab_pin.sym} 480 2310 0 1 {name=l173 lab=VSS}
N 480 2240 600 2240 {lab=VSS}
C {lab_pin.sym} 600 2240 0 1 {name=l174 lab=VSS}
T {seeds stay off while KI is low} 420 2330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2240 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 2210 940 2170 {lab=SGD}
C {lab_pin.sym} 940 2170 0 1 {name=l175 lab=SGD}
N 900 2240 860 2240 {lab=UPB}
C {lab_pin.sym} 860 2240 0 0 {name=l176 lab=UPB}
N 940 2270 940 2310 {lab=VSS}
C {lab_pin.sym} 940 2310 0 1 {name=l177 lab=VSS}
N 940 2240 1060 2240 {lab=VSS}
C {lab_pin.sym} 1060 2240 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2240 0 0 {name=MIP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 2270 1400 2310 {lab=SGD}
C {lab_pin.sym} 1400 2310 0 1 {name=l179 lab=SGD}
N 1360 2240 1320 2240 {lab=UPB}
C {lab_pin.sym} 1320 2240 0 0 {name=l180 lab=UPB}
N 1400 2210 1400 2170 {lab=VDD}
C {lab_pin.sym} 1400 2170 0 1 {name=l181 lab=VDD}
N 1400 2240 1520 2240 {lab=VDD}
C {lab_pin.sym} 1520 2240 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 2240 0 0 {name=MSP l=80u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 2210 1860 2170 {lab=VP}
C {lab_pin.sym} 1860 2170 0 1 {name=l183 lab=VP}
N 1820 2240 1780 2240 {lab=UPB}
C {lab_pin.sym} 1780 2240 0 0 {name=l184 lab=UPB}
N 1860 2270 1860 2310 {lab=SP}
C {lab_pin.sym} 1860 2310 0 1 {name=l185 lab=SP}
N 1860 2240 1980 2240 {lab=VSS}
C {lab_pin.sym} 1980 2240 0 1 {name=l186 lab=VSS}
T {long for about 1 uA} 1800 2330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2240 0 0 {name=MSPE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 2210 2320 2170 {lab=SP}
C {lab_pin.sym} 2320 2170 0 1 {name=l187 lab=SP}
N 2280 2240 2240 2240 {lab=KI}
C {lab_pin.sym} 2240 2240 0 0 {name=l188 lab=KI}
N 2320 2270 2320 2310 {lab=VSS}
C {lab_pin.sym} 2320 2310 0 1 {name=l189 lab=VSS}
N 2320 2240 2440 2240 {lab=VSS}
C {lab_pin.sym} 2440 2240 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2560 0 0 {name=MSQ l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 2590 20 2630 {lab=SQ}
C {lab_pin.sym} 20 2630 0 1 {name=l191 lab=SQ}
N -20 2560 -60 2560 {lab=SGD}
C {lab_pin.sym} -60 2560 0 0 {name=l192 lab=SGD}
N 20 2530 20 2490 {lab=VCP}
C {lab_pin.sym} 20 2490 0 1 {name=l193 lab=VCP}
N 20 2560 140 2560 {lab=VDD}
C {lab_pin.sym} 140 2560 0 1 {name=l194 lab=VDD}
T {cascode bias first} -40 2650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 2560 0 0 {name=MSQE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 2530 480 2490 {lab=SQ}
C {lab_pin.sym} 480 2490 0 1 {name=l195 lab=SQ}
N 440 2560 400 2560 {lab=KI}
C {lab_pin.sym} 400 2560 0 0 {name=l196 lab=KI}
N 480 2590 480 2630 {lab=VSS}
C {lab_pin.sym} 480 2630 0 1 {name=l197 lab=VSS}
N 480 2560 600 2560 {lab=VSS}
C {lab_pin.sym} 600 2560 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2560 0 0 {name=MSN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 2530 940 2490 {lab=D2N}
C {lab_pin.sym} 940 2490 0 1 {name=l199 lab=D2N}
N 900 2560 860 2560 {lab=UPB}
C {lab_pin.sym} 860 2560 0 0 {name=l200 lab=UPB}
N 940 2590 940 2630 {lab=VS}
C {lab_pin.sym} 940 2630 0 1 {name=l201 lab=VS}
N 940 2560 1060 2560 {lab=VSS}
C {lab_pin.sym} 1060 2560 0 1 {name=l202 lab=VSS}
T {VN edge couples into D2N, drained here} 880 2650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2560 0 0 {name=MSD l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 2590 1400 2630 {lab=SN}
C {lab_pin.sym} 1400 2630 0 1 {name=l203 lab=SN}
N 1360 2560 1320 2560 {lab=SGD}
C {lab_pin.sym} 1320 2560 0 0 {name=l204 lab=SGD}
N 1400 2530 1400 2490 {lab=VDD}
C {lab_pin.sym} 1400 2490 0 1 {name=l205 lab=VDD}
N 1400 2560 1520 2560 {lab=VDD}
C {lab_pin.sym} 1520 2560 0 1 {name=l206 lab=VDD}
T {long for about 1 uA} 1340 2650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 2560 0 0 {name=MSE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 2590 1860 2630 {lab=VN}
C {lab_pin.sym} 1860 2630 0 1 {name=l207 lab=VN}
N 1820 2560 1780 2560 {lab=KB}
C {lab_pin.sym} 1780 2560 0 0 {name=l208 lab=KB}
N 1860 2530 1860 2490 {lab=SN}
C {lab_pin.sym} 1860 2490 0 1 {name=l209 lab=SN}
N 1860 2560 1980 2560 {lab=VDD}
C {lab_pin.sym} 1980 2560 0 1 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 2560 0 0 {name=MSC l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 2590 2320 2630 {lab=SC}
C {lab_pin.sym} 2320 2630 0 1 {name=l211 lab=SC}
N 2280 2560 2240 2560 {lab=SGD}
C {lab_pin.sym} 2240 2560 0 0 {name=l212 lab=SGD}
N 2320 2530 2320 2490 {lab=VDD}
C {lab_pin.sym} 2320 2490 0 1 {name=l213 lab=VDD}
N 2320 2560 2440 2560 {lab=VDD}
C {lab_pin.sym} 2440 2560 0 1 {name=l214 lab=VDD}
T {cascodes need bias to start} 2260 2650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2880 0 0 {name=MSCE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 2910 20 2950 {lab=VCN}
C {lab_pin.sym} 20 2950 0 1 {name=l215 lab=VCN}
N -20 2880 -60 2880 {lab=KB}
C {lab_pin.sym} -60 2880 0 0 {name=l216 lab=KB}
N 20 2850 20 2810 {lab=SC}
C {lab_pin.sym} 20 2810 0 1 {name=l217 lab=SC}
N 20 2880 140 2880 {lab=VDD}
C {lab_pin.sym} 140 2880 0 1 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2880 0 0 {name=MCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 2910 480 2950 {lab=VP}
C {lab_pin.sym} 480 2950 0 1 {name=l219 lab=VP}
N 440 2880 400 2880 {lab=KI}
C {lab_pin.sym} 400 2880 0 0 {name=l220 lab=KI}
N 480 2850 480 2810 {lab=VDDK}
C {lab_pin.sym} 480 2810 0 1 {name=l221 lab=VDDK}
N 480 2880 600 2880 {lab=VDDK}
C {lab_pin.sym} 600 2880 0 1 {name=l222 lab=VDDK}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 2880 0 0 {name=MCCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 2910 940 2950 {lab=VCP}
C {lab_pin.sym} 940 2950 0 1 {name=l223 lab=VCP}
N 900 2880 860 2880 {lab=KI}
C {lab_pin.sym} 860 2880 0 0 {name=l224 lab=KI}
N 940 2850 940 2810 {lab=VDDK}
C {lab_pin.sym} 940 2810 0 1 {name=l225 lab=VDDK}
N 940 2880 1060 2880 {lab=VDDK}
C {lab_pin.sym} 1060 2880 0 1 {name=l226 lab=VDDK}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2880 0 0 {name=MCUD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 2910 1400 2950 {lab=UD}
C {lab_pin.sym} 1400 2950 0 1 {name=l227 lab=UD}
N 1360 2880 1320 2880 {lab=KI}
C {lab_pin.sym} 1320 2880 0 0 {name=l228 lab=KI}
N 1400 2850 1400 2810 {lab=VDD}
C {lab_pin.sym} 1400 2810 0 1 {name=l229 lab=VDD}
N 1400 2880 1520 2880 {lab=VDD}
C {lab_pin.sym} 1520 2880 0 1 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 2880 0 0 {name=MCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 2850 1860 2810 {lab=VN}
C {lab_pin.sym} 1860 2810 0 1 {name=l231 lab=VN}
N 1820 2880 1780 2880 {lab=KB}
C {lab_pin.sym} 1780 2880 0 0 {name=l232 lab=KB}
N 1860 2910 1860 2950 {lab=VSS}
C {lab_pin.sym} 1860 2950 0 1 {name=l233 lab=VSS}
N 1860 2880 1980 2880 {lab=VSS}
C {lab_pin.sym} 1980 2880 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2880 0 0 {name=MCCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 2850 2320 2810 {lab=VCN}
C {lab_pin.sym} 2320 2810 0 1 {name=l235 lab=VCN}
N 2280 2880 2240 2880 {lab=KB}
C {lab_pin.sym} 2240 2880 0 0 {name=l236 lab=KB}
N 2320 2910 2320 2950 {lab=VSS}
C {lab_pin.sym} 2320 2950 0 1 {name=l237 lab=VSS}
N 2320 2880 2440 2880 {lab=VSS}
C {lab_pin.sym} 2440 2880 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=MCD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 3170 20 3130 {lab=ND}
C {lab_pin.sym} 20 3130 0 1 {name=l239 lab=ND}
N -20 3200 -60 3200 {lab=KB}
C {lab_pin.sym} -60 3200 0 0 {name=l240 lab=KB}
N 20 3230 20 3270 {lab=VSS}
C {lab_pin.sym} 20 3270 0 1 {name=l241 lab=VSS}
N 20 3200 140 3200 {lab=VSS}
C {lab_pin.sym} 140 3200 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 3200 0 0 {name=MCU l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 3170 480 3130 {lab=UP}
C {lab_pin.sym} 480 3130 0 1 {name=l243 lab=UP}
N 440 3200 400 3200 {lab=KB}
C {lab_pin.sym} 400 3200 0 0 {name=l244 lab=KB}
N 480 3230 480 3270 {lab=VSS}
C {lab_pin.sym} 480 3270 0 1 {name=l245 lab=VSS}
N 480 3200 600 3200 {lab=VSS}
C {lab_pin.sym} 600 3200 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/rppd.sym} 920 3200 0 0 {name=R1 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 3170 920 3130 {lab=VS}
C {lab_pin.sym} 920 3130 0 1 {name=l247 lab=VS}
N 920 3230 920 3270 {lab=R1}
C {lab_pin.sym} 920 3270 0 1 {name=l248 lab=R1}
C {sg13g2_pr/rppd.sym} 1380 3200 0 0 {name=R2 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 3170 1380 3130 {lab=R1}
C {lab_pin.sym} 1380 3130 0 1 {name=l249 lab=R1}
N 1380 3230 1380 3270 {lab=R2}
C {lab_pin.sym} 1380 3270 0 1 {name=l250 lab=R2}
C {sg13g2_pr/rppd.sym} 1840 3200 0 0 {name=R3 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 3170 1840 3130 {lab=R2}
C {lab_pin.sym} 1840 3130 0 1 {name=l251 lab=R2}
N 1840 3230 1840 3270 {lab=R3}
C {lab_pin.sym} 1840 3270 0 1 {name=l252 lab=R3}
C {sg13g2_pr/rppd.sym} 2300 3200 0 0 {name=R4 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 3170 2300 3130 {lab=R3}
C {lab_pin.sym} 2300 3130 0 1 {name=l253 lab=R3}
N 2300 3230 2300 3270 {lab=R4}
C {lab_pin.sym} 2300 3270 0 1 {name=l254 lab=R4}
C {sg13g2_pr/rppd.sym} 0 3520 0 0 {name=R5 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 3490 0 3450 {lab=R4}
C {lab_pin.sym} 0 3450 0 1 {name=l255 lab=R4}
N 0 3550 0 3590 {lab=R5}
C {lab_pin.sym} 0 3590 0 1 {name=l256 lab=R5}
C {sg13g2_pr/rppd.sym} 460 3520 0 0 {name=R6 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 3490 460 3450 {lab=R5}
C {lab_pin.sym} 460 3450 0 1 {name=l257 lab=R5}
N 460 3550 460 3590 {lab=TAP}
C {lab_pin.sym} 460 3590 0 1 {name=l258 lab=TAP}
C {sg13g2_pr/rppd.sym} 920 3520 0 0 {name=R7 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 3490 920 3450 {lab=TAP}
C {lab_pin.sym} 920 3450 0 1 {name=l259 lab=TAP}
N 920 3550 920 3590 {lab=R7}
C {lab_pin.sym} 920 3590 0 1 {name=l260 lab=R7}
C {sg13g2_pr/rppd.sym} 1380 3520 0 0 {name=R8 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 3490 1380 3450 {lab=R7}
C {lab_pin.sym} 1380 3450 0 1 {name=l261 lab=R7}
N 1380 3550 1380 3590 {lab=R8}
C {lab_pin.sym} 1380 3590 0 1 {name=l262 lab=R8}
C {sg13g2_pr/rppd.sym} 1840 3520 0 0 {name=R9 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 3490 1840 3450 {lab=R8}
C {lab_pin.sym} 1840 3450 0 1 {name=l263 lab=R8}
N 1840 3550 1840 3590 {lab=R9}
C {lab_pin.sym} 1840 3590 0 1 {name=l264 lab=R9}
C {sg13g2_pr/rppd.sym} 2300 3520 0 0 {name=R10 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 3490 2300 3450 {lab=R9}
C {lab_pin.sym} 2300 3450 0 1 {name=l265 lab=R9}
N 2300 3550 2300 3590 {lab=R10}
C {lab_pin.sym} 2300 3590 0 1 {name=l266 lab=R10}
C {sg13g2_pr/rppd.sym} 0 3840 0 0 {name=R11 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 3810 0 3770 {lab=R10}
C {lab_pin.sym} 0 3770 0 1 {name=l267 lab=R10}
N 0 3870 0 3910 {lab=R11}
C {lab_pin.sym} 0 3910 0 1 {name=l268 lab=R11}
C {sg13g2_pr/rppd.sym} 460 3840 0 0 {name=R12 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 3810 460 3770 {lab=R11}
C {lab_pin.sym} 460 3770 0 1 {name=l269 lab=R11}
N 460 3870 460 3910 {lab=R12}
C {lab_pin.sym} 460 3910 0 1 {name=l270 lab=R12}
C {sg13g2_pr/rppd.sym} 920 3840 0 0 {name=R13 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 3810 920 3770 {lab=R12}
C {lab_pin.sym} 920 3770 0 1 {name=l271 lab=R12}
N 920 3870 920 3910 {lab=R13}
C {lab_pin.sym} 920 3910 0 1 {name=l272 lab=R13}
C {sg13g2_pr/rppd.sym} 1380 3840 0 0 {name=R14 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 3810 1380 3770 {lab=R13}
C {lab_pin.sym} 1380 3770 0 1 {name=l273 lab=R13}
N 1380 3870 1380 3910 {lab=R14}
C {lab_pin.sym} 1380 3910 0 1 {name=l274 lab=R14}
C {sg13g2_pr/rppd.sym} 1840 3840 0 0 {name=R15 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 3810 1840 3770 {lab=R14}
C {lab_pin.sym} 1840 3770 0 1 {name=l275 lab=R14}
N 1840 3870 1840 3910 {lab=R15}
C {lab_pin.sym} 1840 3910 0 1 {name=l276 lab=R15}
C {sg13g2_pr/rppd.sym} 2300 3840 0 0 {name=R16 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 3810 2300 3770 {lab=R15}
C {lab_pin.sym} 2300 3770 0 1 {name=l277 lab=R15}
N 2300 3870 2300 3910 {lab=R16}
C {lab_pin.sym} 2300 3910 0 1 {name=l278 lab=R16}
C {sg13g2_pr/rppd.sym} 0 4160 0 0 {name=R17 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 4130 0 4090 {lab=R16}
C {lab_pin.sym} 0 4090 0 1 {name=l279 lab=R16}
N 0 4190 0 4230 {lab=R17}
C {lab_pin.sym} 0 4230 0 1 {name=l280 lab=R17}
C {sg13g2_pr/rppd.sym} 460 4160 0 0 {name=R18 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 4130 460 4090 {lab=R17}
C {lab_pin.sym} 460 4090 0 1 {name=l281 lab=R17}
N 460 4190 460 4230 {lab=R18}
C {lab_pin.sym} 460 4230 0 1 {name=l282 lab=R18}
C {sg13g2_pr/rppd.sym} 920 4160 0 0 {name=R19 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 4130 920 4090 {lab=R18}
C {lab_pin.sym} 920 4090 0 1 {name=l283 lab=R18}
N 920 4190 920 4230 {lab=R19}
C {lab_pin.sym} 920 4230 0 1 {name=l284 lab=R19}
C {sg13g2_pr/rppd.sym} 1380 4160 0 0 {name=R20 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 4130 1380 4090 {lab=R19}
C {lab_pin.sym} 1380 4090 0 1 {name=l285 lab=R19}
N 1380 4190 1380 4230 {lab=R20}
C {lab_pin.sym} 1380 4230 0 1 {name=l286 lab=R20}
C {sg13g2_pr/rppd.sym} 1840 4160 0 0 {name=R21 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 4130 1840 4090 {lab=R20}
C {lab_pin.sym} 1840 4090 0 1 {name=l287 lab=R20}
N 1840 4190 1840 4230 {lab=R21}
C {lab_pin.sym} 1840 4230 0 1 {name=l288 lab=R21}
C {sg13g2_pr/rppd.sym} 2300 4160 0 0 {name=R22 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 4130 2300 4090 {lab=R21}
C {lab_pin.sym} 2300 4090 0 1 {name=l289 lab=R21}
N 2300 4190 2300 4230 {lab=R22}
C {lab_pin.sym} 2300 4230 0 1 {name=l290 lab=R22}
C {sg13g2_pr/rppd.sym} 0 4480 0 0 {name=R23 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 4450 0 4410 {lab=R22}
C {lab_pin.sym} 0 4410 0 1 {name=l291 lab=R22}
N 0 4510 0 4550 {lab=R23}
C {lab_pin.sym} 0 4550 0 1 {name=l292 lab=R23}
C {sg13g2_pr/rppd.sym} 460 4480 0 0 {name=R24 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 4450 460 4410 {lab=R23}
C {lab_pin.sym} 460 4410 0 1 {name=l293 lab=R23}
N 460 4510 460 4550 {lab=R24}
C {lab_pin.sym} 460 4550 0 1 {name=l294 lab=R24}
C {sg13g2_pr/rppd.sym} 920 4480 0 0 {name=R25 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 4450 920 4410 {lab=R24}
C {lab_pin.sym} 920 4410 0 1 {name=l295 lab=R24}
N 920 4510 920 4550 {lab=R25}
C {lab_pin.sym} 920 4550 0 1 {name=l296 lab=R25}
C {sg13g2_pr/rppd.sym} 1380 4480 0 0 {name=R26 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 4450 1380 4410 {lab=R25}
C {lab_pin.sym} 1380 4410 0 1 {name=l297 lab=R25}
N 1380 4510 1380 4550 {lab=R26}
C {lab_pin.sym} 1380 4550 0 1 {name=l298 lab=R26}
C {sg13g2_pr/rppd.sym} 1840 4480 0 0 {name=R27 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 4450 1840 4410 {lab=R26}
C {lab_pin.sym} 1840 4410 0 1 {name=l299 lab=R26}
N 1840 4510 1840 4550 {lab=R27}
C {lab_pin.sym} 1840 4550 0 1 {name=l300 lab=R27}
C {sg13g2_pr/rppd.sym} 2300 4480 0 0 {name=R28 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 4450 2300 4410 {lab=R27}
C {lab_pin.sym} 2300 4410 0 1 {name=l301 lab=R27}
N 2300 4510 2300 4550 {lab=R28}
C {lab_pin.sym} 2300 4550 0 1 {name=l302 lab=R28}
C {sg13g2_pr/rppd.sym} 0 4800 0 0 {name=R29 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 4770 0 4730 {lab=R28}
C {lab_pin.sym} 0 4730 0 1 {name=l303 lab=R28}
N 0 4830 0 4870 {lab=R29}
C {lab_pin.sym} 0 4870 0 1 {name=l304 lab=R29}
C {sg13g2_pr/rppd.sym} 460 4800 0 0 {name=R30 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 4770 460 4730 {lab=R29}
C {lab_pin.sym} 460 4730 0 1 {name=l305 lab=R29}
N 460 4830 460 4870 {lab=R30}
C {lab_pin.sym} 460 4870 0 1 {name=l306 lab=R30}
C {sg13g2_pr/rppd.sym} 920 4800 0 0 {name=R31 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 4770 920 4730 {lab=R30}
C {lab_pin.sym} 920 4730 0 1 {name=l307 lab=R30}
N 920 4830 920 4870 {lab=R31}
C {lab_pin.sym} 920 4870 0 1 {name=l308 lab=R31}
C {sg13g2_pr/rppd.sym} 1380 4800 0 0 {name=R32 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 4770 1380 4730 {lab=R31}
C {lab_pin.sym} 1380 4730 0 1 {name=l309 lab=R31}
N 1380 4830 1380 4870 {lab=R32}
C {lab_pin.sym} 1380 4870 0 1 {name=l310 lab=R32}
C {sg13g2_pr/rppd.sym} 1840 4800 0 0 {name=R33 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 4770 1840 4730 {lab=R32}
C {lab_pin.sym} 1840 4730 0 1 {name=l311 lab=R32}
N 1840 4830 1840 4870 {lab=R33}
C {lab_pin.sym} 1840 4870 0 1 {name=l312 lab=R33}
C {sg13g2_pr/rppd.sym} 2300 4800 0 0 {name=R34 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 4770 2300 4730 {lab=R33}
C {lab_pin.sym} 2300 4730 0 1 {name=l313 lab=R33}
N 2300 4830 2300 4870 {lab=R34}
C {lab_pin.sym} 2300 4870 0 1 {name=l314 lab=R34}
C {sg13g2_pr/rppd.sym} 0 5120 0 0 {name=R35 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 5090 0 5050 {lab=R34}
C {lab_pin.sym} 0 5050 0 1 {name=l315 lab=R34}
N 0 5150 0 5190 {lab=R35}
C {lab_pin.sym} 0 5190 0 1 {name=l316 lab=R35}
C {sg13g2_pr/rppd.sym} 460 5120 0 0 {name=R36 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 5090 460 5050 {lab=R35}
C {lab_pin.sym} 460 5050 0 1 {name=l317 lab=R35}
N 460 5150 460 5190 {lab=R36}
C {lab_pin.sym} 460 5190 0 1 {name=l318 lab=R36}
C {sg13g2_pr/rppd.sym} 920 5120 0 0 {name=R37 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 5090 920 5050 {lab=R36}
C {lab_pin.sym} 920 5050 0 1 {name=l319 lab=R36}
N 920 5150 920 5190 {lab=R37}
C {lab_pin.sym} 920 5190 0 1 {name=l320 lab=R37}
C {sg13g2_pr/rppd.sym} 1380 5120 0 0 {name=R38 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 5090 1380 5050 {lab=R37}
C {lab_pin.sym} 1380 5050 0 1 {name=l321 lab=R37}
N 1380 5150 1380 5190 {lab=R38}
C {lab_pin.sym} 1380 5190 0 1 {name=l322 lab=R38}
C {sg13g2_pr/rppd.sym} 1840 5120 0 0 {name=R39 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 5090 1840 5050 {lab=R38}
C {lab_pin.sym} 1840 5050 0 1 {name=l323 lab=R38}
N 1840 5150 1840 5190 {lab=R39}
C {lab_pin.sym} 1840 5190 0 1 {name=l324 lab=R39}
C {sg13g2_pr/rppd.sym} 2300 5120 0 0 {name=R40 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 5090 2300 5050 {lab=R39}
C {lab_pin.sym} 2300 5050 0 1 {name=l325 lab=R39}
N 2300 5150 2300 5190 {lab=R40}
C {lab_pin.sym} 2300 5190 0 1 {name=l326 lab=R40}
C {sg13g2_pr/rppd.sym} 0 5440 0 0 {name=R41 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 5410 0 5370 {lab=R40}
C {lab_pin.sym} 0 5370 0 1 {name=l327 lab=R40}
N 0 5470 0 5510 {lab=R41}
C {lab_pin.sym} 0 5510 0 1 {name=l328 lab=R41}
C {sg13g2_pr/rppd.sym} 460 5440 0 0 {name=R42 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 5410 460 5370 {lab=R41}
C {lab_pin.sym} 460 5370 0 1 {name=l329 lab=R41}
N 460 5470 460 5510 {lab=R42}
C {lab_pin.sym} 460 5510 0 1 {name=l330 lab=R42}
C {sg13g2_pr/rppd.sym} 920 5440 0 0 {name=R43 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 5410 920 5370 {lab=R42}
C {lab_pin.sym} 920 5370 0 1 {name=l331 lab=R42}
N 920 5470 920 5510 {lab=R43}
C {lab_pin.sym} 920 5510 0 1 {name=l332 lab=R43}
C {sg13g2_pr/rppd.sym} 1380 5440 0 0 {name=R44 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 5410 1380 5370 {lab=R43}
C {lab_pin.sym} 1380 5370 0 1 {name=l333 lab=R43}
N 1380 5470 1380 5510 {lab=R44}
C {lab_pin.sym} 1380 5510 0 1 {name=l334 lab=R44}
C {sg13g2_pr/rppd.sym} 1840 5440 0 0 {name=R45 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 5410 1840 5370 {lab=R44}
C {lab_pin.sym} 1840 5370 0 1 {name=l335 lab=R44}
N 1840 5470 1840 5510 {lab=R45}
C {lab_pin.sym} 1840 5510 0 1 {name=l336 lab=R45}
C {sg13g2_pr/rppd.sym} 2300 5440 0 0 {name=R46 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 5410 2300 5370 {lab=R45}
C {lab_pin.sym} 2300 5370 0 1 {name=l337 lab=R45}
N 2300 5470 2300 5510 {lab=R46}
C {lab_pin.sym} 2300 5510 0 1 {name=l338 lab=R46}
C {sg13g2_pr/rppd.sym} 0 5760 0 0 {name=R47 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 5730 0 5690 {lab=R46}
C {lab_pin.sym} 0 5690 0 1 {name=l339 lab=R46}
N 0 5790 0 5830 {lab=R47}
C {lab_pin.sym} 0 5830 0 1 {name=l340 lab=R47}
C {sg13g2_pr/rppd.sym} 460 5760 0 0 {name=R48 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 5730 460 5690 {lab=R47}
C {lab_pin.sym} 460 5690 0 1 {name=l341 lab=R47}
N 460 5790 460 5830 {lab=R48}
C {lab_pin.sym} 460 5830 0 1 {name=l342 lab=R48}
C {sg13g2_pr/rppd.sym} 920 5760 0 0 {name=R49 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 5730 920 5690 {lab=R48}
C {lab_pin.sym} 920 5690 0 1 {name=l343 lab=R48}
N 920 5790 920 5830 {lab=R49}
C {lab_pin.sym} 920 5830 0 1 {name=l344 lab=R49}
C {sg13g2_pr/rppd.sym} 1380 5760 0 0 {name=R50 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 5730 1380 5690 {lab=R49}
C {lab_pin.sym} 1380 5690 0 1 {name=l345 lab=R49}
N 1380 5790 1380 5830 {lab=R50}
C {lab_pin.sym} 1380 5830 0 1 {name=l346 lab=R50}
C {sg13g2_pr/rppd.sym} 1840 5760 0 0 {name=R51 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 5730 1840 5690 {lab=R50}
C {lab_pin.sym} 1840 5690 0 1 {name=l347 lab=R50}
N 1840 5790 1840 5830 {lab=R51}
C {lab_pin.sym} 1840 5830 0 1 {name=l348 lab=R51}
C {sg13g2_pr/rppd.sym} 2300 5760 0 0 {name=R52 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 5730 2300 5690 {lab=R51}
C {lab_pin.sym} 2300 5690 0 1 {name=l349 lab=R51}
N 2300 5790 2300 5830 {lab=R52}
C {lab_pin.sym} 2300 5830 0 1 {name=l350 lab=R52}
C {sg13g2_pr/rppd.sym} 0 6080 0 0 {name=R53 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 6050 0 6010 {lab=R52}
C {lab_pin.sym} 0 6010 0 1 {name=l351 lab=R52}
N 0 6110 0 6150 {lab=R53}
C {lab_pin.sym} 0 6150 0 1 {name=l352 lab=R53}
C {sg13g2_pr/rppd.sym} 460 6080 0 0 {name=R54 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 6050 460 6010 {lab=R53}
C {lab_pin.sym} 460 6010 0 1 {name=l353 lab=R53}
N 460 6110 460 6150 {lab=R54}
C {lab_pin.sym} 460 6150 0 1 {name=l354 lab=R54}
C {sg13g2_pr/rppd.sym} 920 6080 0 0 {name=R55 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 6050 920 6010 {lab=R54}
C {lab_pin.sym} 920 6010 0 1 {name=l355 lab=R54}
N 920 6110 920 6150 {lab=R55}
C {lab_pin.sym} 920 6150 0 1 {name=l356 lab=R55}
C {sg13g2_pr/rppd.sym} 1380 6080 0 0 {name=R56 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 6050 1380 6010 {lab=R55}
C {lab_pin.sym} 1380 6010 0 1 {name=l357 lab=R55}
N 1380 6110 1380 6150 {lab=R56}
C {lab_pin.sym} 1380 6150 0 1 {name=l358 lab=R56}
C {sg13g2_pr/rppd.sym} 1840 6080 0 0 {name=R57 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 6050 1840 6010 {lab=R56}
C {lab_pin.sym} 1840 6010 0 1 {name=l359 lab=R56}
N 1840 6110 1840 6150 {lab=R57}
C {lab_pin.sym} 1840 6150 0 1 {name=l360 lab=R57}
C {sg13g2_pr/rppd.sym} 2300 6080 0 0 {name=R58 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 6050 2300 6010 {lab=R57}
C {lab_pin.sym} 2300 6010 0 1 {name=l361 lab=R57}
N 2300 6110 2300 6150 {lab=R58}
C {lab_pin.sym} 2300 6150 0 1 {name=l362 lab=R58}
C {sg13g2_pr/rppd.sym} 0 6400 0 0 {name=R59 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 6370 0 6330 {lab=R58}
C {lab_pin.sym} 0 6330 0 1 {name=l363 lab=R58}
N 0 6430 0 6470 {lab=VSS}
C {lab_pin.sym} 0 6470 0 1 {name=l364 lab=VSS}
