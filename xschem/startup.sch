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
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MSPC l=0.5u w=5.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 30 480 70 {lab=K}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=K}
N 440 0 400 0 {lab=VCP}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VCP}
N 480 -30 480 -70 {lab=SP}
C {lab_pin.sym} 480 -70 0 1 {name=l7 lab=SP}
N 480 0 600 0 {lab=VDD}
C {lab_pin.sym} 600 0 0 1 {name=l8 lab=VDD}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MSN l=0.5u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 -30 1400 -70 {lab=SN}
C {lab_pin.sym} 1400 -70 0 1 {name=l13 lab=SN}
N 1360 0 1320 0 {lab=VN}
C {lab_pin.sym} 1320 0 0 0 {name=l14 lab=VN}
N 1400 30 1400 70 {lab=VSS}
C {lab_pin.sym} 1400 70 0 1 {name=l15 lab=VSS}
N 1400 0 1520 0 {lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {sense, NMOS side 1/4} 1340 90 0 0 0.2 0.2 {layer=8}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MKP l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 610 20 570 {lab=VP}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=VP}
N -20 640 -60 640 {lab=KI}
C {lab_pin.sym} -60 640 0 0 {name=l48 lab=KI}
N 20 670 20 710 {lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l49 lab=VSS}
N 20 640 140 640 {lab=VSS}
C {lab_pin.sym} 140 640 0 1 {name=l50 lab=VSS}
T {kick currents set by length} -40 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 640 0 0 {name=MKCP l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 610 480 570 {lab=VCP}
C {lab_pin.sym} 480 570 0 1 {name=l51 lab=VCP}
N 440 640 400 640 {lab=KI}
C {lab_pin.sym} 400 640 0 0 {name=l52 lab=KI}
N 480 670 480 710 {lab=VSS}
C {lab_pin.sym} 480 710 0 1 {name=l53 lab=VSS}
N 480 640 600 640 {lab=VSS}
C {lab_pin.sym} 600 640 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 640 0 0 {name=MKN l=30u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 670 940 710 {lab=VN}
C {lab_pin.sym} 940 710 0 1 {name=l55 lab=VN}
N 900 640 860 640 {lab=KB}
C {lab_pin.sym} 860 640 0 0 {name=l56 lab=KB}
N 940 610 940 570 {lab=VDD}
C {lab_pin.sym} 940 570 0 1 {name=l57 lab=VDD}
N 940 640 1060 640 {lab=VDD}
C {lab_pin.sym} 1060 640 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 640 0 0 {name=MKCN l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 670 1400 710 {lab=VCN}
C {lab_pin.sym} 1400 710 0 1 {name=l59 lab=VCN}
N 1360 640 1320 640 {lab=KB}
C {lab_pin.sym} 1320 640 0 0 {name=l60 lab=KB}
N 1400 610 1400 570 {lab=VDD}
C {lab_pin.sym} 1400 570 0 1 {name=l61 lab=VDD}
N 1400 640 1520 640 {lab=VDD}
C {lab_pin.sym} 1520 640 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 640 0 0 {name=MKNO l=150u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 670 1860 710 {lab=VNO}
C {lab_pin.sym} 1860 710 0 1 {name=l63 lab=VNO}
N 1820 640 1780 640 {lab=KB}
C {lab_pin.sym} 1780 640 0 0 {name=l64 lab=KB}
N 1860 610 1860 570 {lab=VDD}
C {lab_pin.sym} 1860 570 0 1 {name=l65 lab=VDD}
N 1860 640 1980 640 {lab=VDD}
C {lab_pin.sym} 1980 640 0 1 {name=l66 lab=VDD}
