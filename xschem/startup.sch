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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=SP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {sense, PMOS side 1/8} -40 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MSPC l=0.5u w=5.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=K}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VCP}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=SP}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MSNC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=K}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=SN}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {needs VCN alive to pull K} 800 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MSN l=0.5u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=SN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VN}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {sense, NMOS side 1/4} 1220 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MKR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=K}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ENA}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD}
T {K high while disabled} 1640 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CK model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l21 lab=K}
C {lab_pin.sym} 2100 30 0 1 {name=l22 lab=VDD}
T {K follows a supply ramp} 2060 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MNA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=KB}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=K}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=VDD}
T {NAND of K and ENA} -40 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MNA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l27 lab=KB}
C {lab_pin.sym} 400 260 0 0 {name=l28 lab=ENA}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 440 260 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MNA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l31 lab=KB}
C {lab_pin.sym} 820 260 0 0 {name=l32 lab=K}
C {lab_pin.sym} 860 290 0 1 {name=l33 lab=NA}
C {lab_pin.sym} 860 260 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MNA4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l35 lab=NA}
C {lab_pin.sym} 1240 260 0 0 {name=l36 lab=ENA}
C {lab_pin.sym} 1280 290 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MIKN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l39 lab=KI}
C {lab_pin.sym} 1660 260 0 0 {name=l40 lab=KB}
C {lab_pin.sym} 1700 290 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MIKP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l43 lab=KI}
C {lab_pin.sym} 2080 260 0 0 {name=l44 lab=KB}
C {lab_pin.sym} 2120 230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2120 260 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MKP l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l47 lab=VP}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=KI}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l50 lab=VSS}
T {kick currents set by length} -40 570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MKCP l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l51 lab=VCP}
C {lab_pin.sym} 400 520 0 0 {name=l52 lab=KI}
C {lab_pin.sym} 440 550 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MKN l=30u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l55 lab=VN}
C {lab_pin.sym} 820 520 0 0 {name=l56 lab=KB}
C {lab_pin.sym} 860 490 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 860 520 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MKCN l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l59 lab=VCN}
C {lab_pin.sym} 1240 520 0 0 {name=l60 lab=KB}
C {lab_pin.sym} 1280 490 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1280 520 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MKNO l=150u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l63 lab=VNO}
C {lab_pin.sym} 1660 520 0 0 {name=l64 lab=KB}
C {lab_pin.sym} 1700 490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1700 520 0 1 {name=l66 lab=VDD}
