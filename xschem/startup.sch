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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSP l=1u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 20 70 {lab=SP}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=SP}
N -20 0 -60 0 {lab=VP}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=VP}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VDD}
N 20 0 140 0 {lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VDD}
T {sense, PMOS side 1/8} -40 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MSPC l=0.5u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 30 480 70 {lab=K}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=K}
N 440 0 400 0 {lab=VCP}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VCP}
N 480 -30 480 -70 {lab=SP}
C {lab_pin.sym} 480 -70 0 1 {name=l7 lab=SP}
N 480 0 600 0 {lab=VDD}
C {lab_pin.sym} 600 0 0 1 {name=l8 lab=VDD}
T {small drain, less load on K} 420 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=MSNC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 -30 940 -70 {lab=K}
C {lab_pin.sym} 940 -70 0 1 {name=l9 lab=K}
N 900 0 860 0 {lab=VCN}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=VCN}
N 940 30 940 70 {lab=SN}
C {lab_pin.sym} 940 70 0 1 {name=l11 lab=SN}
N 940 0 1060 0 {lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {needs VCN alive to pull K} 880 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MSN l=0.5u w=50u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 -30 1400 -70 {lab=SN}
C {lab_pin.sym} 1400 -70 0 1 {name=l13 lab=SN}
N 1360 0 1320 0 {lab=VN}
C {lab_pin.sym} 1320 0 0 0 {name=l14 lab=VN}
N 1400 30 1400 70 {lab=VSS}
C {lab_pin.sym} 1400 70 0 1 {name=l15 lab=VSS}
N 1400 0 1520 0 {lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {half of MN1, K falls once VN follows} 1340 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 0 0 0 {name=MKR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 30 1860 70 {lab=K}
C {lab_pin.sym} 1860 70 0 1 {name=l17 lab=K}
N 1820 0 1780 0 {lab=ENA}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=ENA}
N 1860 -30 1860 -70 {lab=VDD}
C {lab_pin.sym} 1860 -70 0 1 {name=l19 lab=VDD}
N 1860 0 1980 0 {lab=VDD}
C {lab_pin.sym} 1980 0 0 1 {name=l20 lab=VDD}
T {K high while disabled} 1800 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CK model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
N 2300 -30 2300 -70 {lab=K}
C {lab_pin.sym} 2300 -70 0 1 {name=l21 lab=K}
N 2300 30 2300 70 {lab=VDD}
C {lab_pin.sym} 2300 70 0 1 {name=l22 lab=VDD}
T {K follows a supply ramp} 2260 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MNA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 350 20 390 {lab=KB}
C {lab_pin.sym} 20 390 0 1 {name=l23 lab=KB}
N -20 320 -60 320 {lab=K}
C {lab_pin.sym} -60 320 0 0 {name=l24 lab=K}
N 20 290 20 250 {lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=VDD}
N 20 320 140 320 {lab=VDD}
C {lab_pin.sym} 140 320 0 1 {name=l26 lab=VDD}
T {NAND of K and ENA} -40 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 320 0 0 {name=MNA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 350 480 390 {lab=KB}
C {lab_pin.sym} 480 390 0 1 {name=l27 lab=KB}
N 440 320 400 320 {lab=ENA}
C {lab_pin.sym} 400 320 0 0 {name=l28 lab=ENA}
N 480 290 480 250 {lab=VDD}
C {lab_pin.sym} 480 250 0 1 {name=l29 lab=VDD}
N 480 320 600 320 {lab=VDD}
C {lab_pin.sym} 600 320 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 320 0 0 {name=MNA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 290 940 250 {lab=KB}
C {lab_pin.sym} 940 250 0 1 {name=l31 lab=KB}
N 900 320 860 320 {lab=K}
C {lab_pin.sym} 860 320 0 0 {name=l32 lab=K}
N 940 350 940 390 {lab=NA}
C {lab_pin.sym} 940 390 0 1 {name=l33 lab=NA}
N 940 320 1060 320 {lab=VSS}
C {lab_pin.sym} 1060 320 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 320 0 0 {name=MNA4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 290 1400 250 {lab=NA}
C {lab_pin.sym} 1400 250 0 1 {name=l35 lab=NA}
N 1360 320 1320 320 {lab=ENA}
C {lab_pin.sym} 1320 320 0 0 {name=l36 lab=ENA}
N 1400 350 1400 390 {lab=VSS}
C {lab_pin.sym} 1400 390 0 1 {name=l37 lab=VSS}
N 1400 320 1520 320 {lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 320 0 0 {name=MIKN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 290 1860 250 {lab=KI}
C {lab_pin.sym} 1860 250 0 1 {name=l39 lab=KI}
N 1820 320 1780 320 {lab=KB}
C {lab_pin.sym} 1780 320 0 0 {name=l40 lab=KB}
N 1860 350 1860 390 {lab=VSS}
C {lab_pin.sym} 1860 390 0 1 {name=l41 lab=VSS}
N 1860 320 1980 320 {lab=VSS}
C {lab_pin.sym} 1980 320 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 320 0 0 {name=MIKP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 350 2320 390 {lab=KI}
C {lab_pin.sym} 2320 390 0 1 {name=l43 lab=KI}
N 2280 320 2240 320 {lab=KB}
C {lab_pin.sym} 2240 320 0 0 {name=l44 lab=KB}
N 2320 290 2320 250 {lab=VDD}
C {lab_pin.sym} 2320 250 0 1 {name=l45 lab=VDD}
N 2320 320 2440 320 {lab=VDD}
C {lab_pin.sym} 2440 320 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MRL l=60u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 610 20 570 {lab=RP}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=RP}
N -20 640 -60 640 {lab=KI}
C {lab_pin.sym} -60 640 0 0 {name=l48 lab=KI}
N 20 670 20 710 {lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l49 lab=VSS}
N 20 640 140 640 {lab=VSS}
C {lab_pin.sym} 140 640 0 1 {name=l50 lab=VSS}
T {kick reference, 1.0 to 2.6 uA} -40 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 640 0 0 {name=MRPD l=2u w=0.5u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
N 480 670 480 710 {lab=RP}
C {lab_pin.sym} 480 710 0 1 {name=l51 lab=RP}
N 440 640 400 640 {lab=RP}
C {lab_pin.sym} 400 640 0 0 {name=l52 lab=RP}
N 480 610 480 570 {lab=VDD}
C {lab_pin.sym} 480 570 0 1 {name=l53 lab=VDD}
N 480 640 600 640 {lab=VDD}
C {lab_pin.sym} 600 640 0 1 {name=l54 lab=VDD}
T {shares set by m, same unit everywhere} 420 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 640 0 0 {name=MRPU l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 670 940 710 {lab=RP}
C {lab_pin.sym} 940 710 0 1 {name=l55 lab=RP}
N 900 640 860 640 {lab=KI}
C {lab_pin.sym} 860 640 0 0 {name=l56 lab=KI}
N 940 610 940 570 {lab=VDD}
C {lab_pin.sym} 940 570 0 1 {name=l57 lab=VDD}
N 940 640 1060 640 {lab=VDD}
C {lab_pin.sym} 1060 640 0 1 {name=l58 lab=VDD}
T {reference off when idle} 880 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 640 0 0 {name=MRM2 l=2u w=0.5u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
N 1400 670 1400 710 {lab=RB}
C {lab_pin.sym} 1400 710 0 1 {name=l59 lab=RB}
N 1360 640 1320 640 {lab=RP}
C {lab_pin.sym} 1320 640 0 0 {name=l60 lab=RP}
N 1400 610 1400 570 {lab=VDD}
C {lab_pin.sym} 1400 570 0 1 {name=l61 lab=VDD}
N 1400 640 1520 640 {lab=VDD}
C {lab_pin.sym} 1520 640 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 640 0 0 {name=MRD l=2u w=0.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
N 1860 610 1860 570 {lab=RB}
C {lab_pin.sym} 1860 570 0 1 {name=l63 lab=RB}
N 1820 640 1780 640 {lab=RB}
C {lab_pin.sym} 1780 640 0 0 {name=l64 lab=RB}
N 1860 670 1860 710 {lab=VSS}
C {lab_pin.sym} 1860 710 0 1 {name=l65 lab=VSS}
N 1860 640 1980 640 {lab=VSS}
C {lab_pin.sym} 1980 640 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 640 0 0 {name=MRBO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 610 2320 570 {lab=RB}
C {lab_pin.sym} 2320 570 0 1 {name=l67 lab=RB}
N 2280 640 2240 640 {lab=KB}
C {lab_pin.sym} 2240 640 0 0 {name=l68 lab=KB}
N 2320 670 2320 710 {lab=VSS}
C {lab_pin.sym} 2320 710 0 1 {name=l69 lab=VSS}
N 2320 640 2440 640 {lab=VSS}
C {lab_pin.sym} 2440 640 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MRM1 l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 930 20 890 {lab=GP}
C {lab_pin.sym} 20 890 0 1 {name=l71 lab=GP}
N -20 960 -60 960 {lab=RB}
C {lab_pin.sym} -60 960 0 0 {name=l72 lab=RB}
N 20 990 20 1030 {lab=VSS}
C {lab_pin.sym} 20 1030 0 1 {name=l73 lab=VSS}
N 20 960 140 960 {lab=VSS}
C {lab_pin.sym} 140 960 0 1 {name=l74 lab=VSS}
T {sets the VP floor} -40 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 960 0 0 {name=MRP1 l=1u w=29u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 990 480 1030 {lab=R1P}
C {lab_pin.sym} 480 1030 0 1 {name=l75 lab=R1P}
N 440 960 400 960 {lab=R1P}
C {lab_pin.sym} 400 960 0 0 {name=l76 lab=R1P}
N 480 930 480 890 {lab=VDD}
C {lab_pin.sym} 480 890 0 1 {name=l77 lab=VDD}
N 480 960 600 960 {lab=VDD}
C {lab_pin.sym} 600 960 0 1 {name=l78 lab=VDD}
T {replica of MP2, same L} 420 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 960 0 0 {name=MRP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 990 940 1030 {lab=GP}
C {lab_pin.sym} 940 1030 0 1 {name=l79 lab=GP}
N 900 960 860 960 {lab=GP}
C {lab_pin.sym} 860 960 0 0 {name=l80 lab=GP}
N 940 930 940 890 {lab=R1P}
C {lab_pin.sym} 940 890 0 1 {name=l81 lab=R1P}
N 940 960 1060 960 {lab=VDD}
C {lab_pin.sym} 1060 960 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 960 0 0 {name=MKP l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 990 1400 1030 {lab=PKA}
C {lab_pin.sym} 1400 1030 0 1 {name=l83 lab=PKA}
N 1360 960 1320 960 {lab=GP}
C {lab_pin.sym} 1320 960 0 0 {name=l84 lab=GP}
N 1400 930 1400 890 {lab=VP}
C {lab_pin.sym} 1400 890 0 1 {name=l85 lab=VP}
N 1400 960 1520 960 {lab=VDD}
C {lab_pin.sym} 1520 960 0 1 {name=l86 lab=VDD}
T {follower, small gate keeps GP fast} 1340 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 960 0 0 {name=MKPL l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 930 1860 890 {lab=PKA}
C {lab_pin.sym} 1860 890 0 1 {name=l87 lab=PKA}
N 1820 960 1780 960 {lab=RB}
C {lab_pin.sym} 1780 960 0 0 {name=l88 lab=RB}
N 1860 990 1860 1030 {lab=VSS}
C {lab_pin.sym} 1860 1030 0 1 {name=l89 lab=VSS}
N 1860 960 1980 960 {lab=VSS}
C {lab_pin.sym} 1980 960 0 1 {name=l90 lab=VSS}
T {about 2.5x the reference} 1800 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 960 0 0 {name=MVC l=1u w=22.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 990 2320 1030 {lab=VCS}
C {lab_pin.sym} 2320 1030 0 1 {name=l91 lab=VCS}
N 2280 960 2240 960 {lab=VP}
C {lab_pin.sym} 2240 960 0 0 {name=l92 lab=VP}
N 2320 930 2320 890 {lab=VDD}
C {lab_pin.sym} 2320 890 0 1 {name=l93 lab=VDD}
N 2320 960 2440 960 {lab=VDD}
C {lab_pin.sym} 2440 960 0 1 {name=l94 lab=VDD}
T {quarter copy of MP1} 2260 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MVCS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1310 20 1350 {lab=GN}
C {lab_pin.sym} 20 1350 0 1 {name=l95 lab=GN}
N -20 1280 -60 1280 {lab=KB}
C {lab_pin.sym} -60 1280 0 0 {name=l96 lab=KB}
N 20 1250 20 1210 {lab=VCS}
C {lab_pin.sym} 20 1210 0 1 {name=l97 lab=VCS}
N 20 1280 140 1280 {lab=VDD}
C {lab_pin.sym} 140 1280 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1280 0 0 {name=MRPM l=30u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 1310 480 1350 {lab=GN}
C {lab_pin.sym} 480 1350 0 1 {name=l99 lab=GN}
N 440 1280 400 1280 {lab=RP}
C {lab_pin.sym} 400 1280 0 0 {name=l100 lab=RP}
N 480 1250 480 1210 {lab=VDD}
C {lab_pin.sym} 480 1210 0 1 {name=l101 lab=VDD}
N 480 1280 600 1280 {lab=VDD}
C {lab_pin.sym} 600 1280 0 1 {name=l102 lab=VDD}
T {small head start for VN} 420 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1280 0 0 {name=MRN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 1250 940 1210 {lab=GN}
C {lab_pin.sym} 940 1210 0 1 {name=l103 lab=GN}
N 900 1280 860 1280 {lab=GN}
C {lab_pin.sym} 860 1280 0 0 {name=l104 lab=GN}
N 940 1310 940 1350 {lab=R1N}
C {lab_pin.sym} 940 1350 0 1 {name=l105 lab=R1N}
N 940 1280 1060 1280 {lab=VSS}
C {lab_pin.sym} 1060 1280 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1280 0 0 {name=MRN1 l=0.5u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 1250 1400 1210 {lab=R1N}
C {lab_pin.sym} 1400 1210 0 1 {name=l107 lab=R1N}
N 1360 1280 1320 1280 {lab=R1N}
C {lab_pin.sym} 1320 1280 0 0 {name=l108 lab=R1N}
N 1400 1310 1400 1350 {lab=VSS}
C {lab_pin.sym} 1400 1350 0 1 {name=l109 lab=VSS}
N 1400 1280 1520 1280 {lab=VSS}
C {lab_pin.sym} 1520 1280 0 1 {name=l110 lab=VSS}
T {sets the VN level against the PMOS copy} 1340 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1280 0 0 {name=MKN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 1250 1860 1210 {lab=NKA}
C {lab_pin.sym} 1860 1210 0 1 {name=l111 lab=NKA}
N 1820 1280 1780 1280 {lab=GN}
C {lab_pin.sym} 1780 1280 0 0 {name=l112 lab=GN}
N 1860 1310 1860 1350 {lab=VN}
C {lab_pin.sym} 1860 1350 0 1 {name=l113 lab=VN}
N 1860 1280 1980 1280 {lab=VSS}
C {lab_pin.sym} 1980 1280 0 1 {name=l114 lab=VSS}
T {follower onto VN} 1800 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1280 0 0 {name=MKNL l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 1310 2320 1350 {lab=NKA}
C {lab_pin.sym} 2320 1350 0 1 {name=l115 lab=NKA}
N 2280 1280 2240 1280 {lab=RP}
C {lab_pin.sym} 2240 1280 0 0 {name=l116 lab=RP}
N 2320 1250 2320 1210 {lab=VDD}
C {lab_pin.sym} 2320 1210 0 1 {name=l117 lab=VDD}
N 2320 1280 2440 1280 {lab=VDD}
C {lab_pin.sym} 2440 1280 0 1 {name=l118 lab=VDD}
T {drives VN and VNO together} 2260 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MKCP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1570 20 1530 {lab=VCP}
C {lab_pin.sym} 20 1530 0 1 {name=l119 lab=VCP}
N -20 1600 -60 1600 {lab=KI}
C {lab_pin.sym} -60 1600 0 0 {name=l120 lab=KI}
N 20 1630 20 1670 {lab=CPL}
C {lab_pin.sym} 20 1670 0 1 {name=l121 lab=CPL}
N 20 1600 140 1600 {lab=VSS}
C {lab_pin.sym} 140 1600 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1600 0 0 {name=MKCPL l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 1570 480 1530 {lab=CPL}
C {lab_pin.sym} 480 1530 0 1 {name=l123 lab=CPL}
N 440 1600 400 1600 {lab=RB}
C {lab_pin.sym} 400 1600 0 0 {name=l124 lab=RB}
N 480 1630 480 1670 {lab=VSS}
C {lab_pin.sym} 480 1670 0 1 {name=l125 lab=VSS}
N 480 1600 600 1600 {lab=VSS}
C {lab_pin.sym} 600 1600 0 1 {name=l126 lab=VSS}
T {1x reference, PMOS cascodes on at 2.2 V} 420 1690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1600 0 0 {name=MKCN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 1630 940 1670 {lab=VCN}
C {lab_pin.sym} 940 1670 0 1 {name=l127 lab=VCN}
N 900 1600 860 1600 {lab=KB}
C {lab_pin.sym} 860 1600 0 0 {name=l128 lab=KB}
N 940 1570 940 1530 {lab=CNL}
C {lab_pin.sym} 940 1530 0 1 {name=l129 lab=CNL}
N 940 1600 1060 1600 {lab=VDD}
C {lab_pin.sym} 1060 1600 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1600 0 0 {name=MKCNL l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 1630 1400 1670 {lab=CNL}
C {lab_pin.sym} 1400 1670 0 1 {name=l131 lab=CNL}
N 1360 1600 1320 1600 {lab=RP}
C {lab_pin.sym} 1320 1600 0 0 {name=l132 lab=RP}
N 1400 1570 1400 1530 {lab=VDD}
C {lab_pin.sym} 1400 1530 0 1 {name=l133 lab=VDD}
N 1400 1600 1520 1600 {lab=VDD}
C {lab_pin.sym} 1520 1600 0 1 {name=l134 lab=VDD}
T {1x reference, more overdrives VCN at 3.3 V} 1340 1690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1600 0 0 {name=MKNO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 1570 1860 1530 {lab=VNO}
C {lab_pin.sym} 1860 1530 0 1 {name=l135 lab=VNO}
N 1820 1600 1780 1600 {lab=KI}
C {lab_pin.sym} 1780 1600 0 0 {name=l136 lab=KI}
N 1860 1630 1860 1670 {lab=VN}
C {lab_pin.sym} 1860 1670 0 1 {name=l137 lab=VN}
N 1860 1600 1980 1600 {lab=VSS}
C {lab_pin.sym} 1980 1600 0 1 {name=l138 lab=VSS}
T {sink gate tied to VN while kicking} 1800 1690 0 0 0.2 0.2 {layer=8}
