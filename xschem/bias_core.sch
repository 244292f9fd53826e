v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_core: written by draw_blocks.py from its device tables} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=RSEL}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=VP}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=VCP}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VN}
C {ipin.sym} -200 40 0 0 {name=p6 lab=VCN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 20 70 {lab=D1P}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=D1P}
N -20 0 -60 0 {lab=VP}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=VP}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VDD}
N 20 0 140 0 {lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VDD}
T {1:1 mirror, same unit as outputs} -40 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MP2 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 30 480 70 {lab=D2P}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=D2P}
N 440 0 400 0 {lab=VP}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VP}
N 480 -30 480 -70 {lab=VDD}
C {lab_pin.sym} 480 -70 0 1 {name=l7 lab=VDD}
N 480 0 600 0 {lab=VDD}
C {lab_pin.sym} 600 0 0 1 {name=l8 lab=VDD}
T {diode side through MPC2} 420 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=MPC1 l=0.5u w=45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 30 940 70 {lab=VN}
C {lab_pin.sym} 940 70 0 1 {name=l9 lab=VN}
N 900 0 860 0 {lab=VCP}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=VCP}
N 940 -30 940 -70 {lab=D1P}
C {lab_pin.sym} 940 -70 0 1 {name=l11 lab=D1P}
N 940 0 1060 0 {lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VDD}
T {cascode IC < 1 at 5 uA} 880 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=MPC2 l=0.5u w=45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 30 1400 70 {lab=VP}
C {lab_pin.sym} 1400 70 0 1 {name=l13 lab=VP}
N 1360 0 1320 0 {lab=VCP}
C {lab_pin.sym} 1320 0 0 0 {name=l14 lab=VCP}
N 1400 -30 1400 -70 {lab=D2P}
C {lab_pin.sym} 1400 -70 0 1 {name=l15 lab=D2P}
N 1400 0 1520 0 {lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MNC1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 -30 1860 -70 {lab=VN}
C {lab_pin.sym} 1860 -70 0 1 {name=l17 lab=VN}
N 1820 0 1780 0 {lab=VCN}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=VCN}
N 1860 30 1860 70 {lab=D1N}
C {lab_pin.sym} 1860 70 0 1 {name=l19 lab=D1N}
N 1860 0 1980 0 {lab=VSS}
C {lab_pin.sym} 1980 0 0 1 {name=l20 lab=VSS}
T {may leave saturation hot, diode side} 1800 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MNC2 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 -30 2320 -70 {lab=VP}
C {lab_pin.sym} 2320 -70 0 1 {name=l21 lab=VP}
N 2280 0 2240 0 {lab=VCN}
C {lab_pin.sym} 2240 0 0 0 {name=l22 lab=VCN}
N 2320 30 2320 70 {lab=D2N}
C {lab_pin.sym} 2320 70 0 1 {name=l23 lab=D2N}
N 2320 0 2440 0 {lab=VSS}
C {lab_pin.sym} 2440 0 0 1 {name=l24 lab=VSS}
T {long for line rejection, small drain on VP} 2260 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MN1 l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 290 20 250 {lab=D1N}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=D1N}
N -20 320 -60 320 {lab=VN}
C {lab_pin.sym} -60 320 0 0 {name=l26 lab=VN}
N 20 350 20 390 {lab=VSS}
C {lab_pin.sym} 20 390 0 1 {name=l27 lab=VSS}
N 20 320 140 320 {lab=VSS}
C {lab_pin.sym} 140 320 0 1 {name=l28 lab=VSS}
T {pair unit, diode through MNC1} -40 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 320 0 0 {name=MN2A l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 290 480 250 {lab=D2N}
C {lab_pin.sym} 480 250 0 1 {name=l29 lab=D2N}
N 440 320 400 320 {lab=VN}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=VN}
N 480 350 480 390 {lab=VS}
C {lab_pin.sym} 480 390 0 1 {name=l31 lab=VS}
N 480 320 600 320 {lab=VSS}
C {lab_pin.sym} 600 320 0 1 {name=l32 lab=VSS}
T {pair unit 50 um2, IC 0.15 at 5 uA} 420 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 320 0 0 {name=MN2B l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 290 940 250 {lab=D2N}
C {lab_pin.sym} 940 250 0 1 {name=l33 lab=D2N}
N 900 320 860 320 {lab=VN}
C {lab_pin.sym} 860 320 0 0 {name=l34 lab=VN}
N 940 350 940 390 {lab=VS}
C {lab_pin.sym} 940 390 0 1 {name=l35 lab=VS}
N 940 320 1060 320 {lab=VSS}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 320 0 0 {name=MN2C l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 290 1400 250 {lab=D2N}
C {lab_pin.sym} 1400 250 0 1 {name=l37 lab=D2N}
N 1360 320 1320 320 {lab=VN}
C {lab_pin.sym} 1320 320 0 0 {name=l38 lab=VN}
N 1400 350 1400 390 {lab=VS}
C {lab_pin.sym} 1400 390 0 1 {name=l39 lab=VS}
N 1400 320 1520 320 {lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 320 0 0 {name=MN2D l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 290 1860 250 {lab=D2N}
C {lab_pin.sym} 1860 250 0 1 {name=l41 lab=D2N}
N 1820 320 1780 320 {lab=VN}
C {lab_pin.sym} 1780 320 0 0 {name=l42 lab=VN}
N 1860 350 1860 390 {lab=VS}
C {lab_pin.sym} 1860 390 0 1 {name=l43 lab=VS}
N 1860 320 1980 320 {lab=VSS}
C {lab_pin.sym} 1980 320 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 320 0 0 {name=MN2E l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 290 2320 250 {lab=D2N}
C {lab_pin.sym} 2320 250 0 1 {name=l45 lab=D2N}
N 2280 320 2240 320 {lab=VN}
C {lab_pin.sym} 2240 320 0 0 {name=l46 lab=VN}
N 2320 350 2320 390 {lab=VS}
C {lab_pin.sym} 2320 390 0 1 {name=l47 lab=VS}
N 2320 320 2440 320 {lab=VSS}
C {lab_pin.sym} 2440 320 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MN2F l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 610 20 570 {lab=D2N}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=D2N}
N -20 640 -60 640 {lab=VN}
C {lab_pin.sym} -60 640 0 0 {name=l50 lab=VN}
N 20 670 20 710 {lab=VS}
C {lab_pin.sym} 20 710 0 1 {name=l51 lab=VS}
N 20 640 140 640 {lab=VSS}
C {lab_pin.sym} 140 640 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 640 0 0 {name=MN2G l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 610 480 570 {lab=D2N}
C {lab_pin.sym} 480 570 0 1 {name=l53 lab=D2N}
N 440 640 400 640 {lab=VN}
C {lab_pin.sym} 400 640 0 0 {name=l54 lab=VN}
N 480 670 480 710 {lab=VS}
C {lab_pin.sym} 480 710 0 1 {name=l55 lab=VS}
N 480 640 600 640 {lab=VSS}
C {lab_pin.sym} 600 640 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 640 0 0 {name=MN2H l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 610 940 570 {lab=D2N}
C {lab_pin.sym} 940 570 0 1 {name=l57 lab=D2N}
N 900 640 860 640 {lab=VN}
C {lab_pin.sym} 860 640 0 0 {name=l58 lab=VN}
N 940 670 940 710 {lab=VS}
C {lab_pin.sym} 940 710 0 1 {name=l59 lab=VS}
N 940 640 1060 640 {lab=VSS}
C {lab_pin.sym} 1060 640 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/rppd.sym} 1380 640 0 0 {name=R1 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 610 1380 570 {lab=VS}
C {lab_pin.sym} 1380 570 0 1 {name=l61 lab=VS}
N 1380 670 1380 710 {lab=R1}
C {lab_pin.sym} 1380 710 0 1 {name=l62 lab=R1}
T {unit 3.8 kOhm, 5 uA range uses units 1-3} 1340 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1840 640 0 0 {name=R2 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 610 1840 570 {lab=R1}
C {lab_pin.sym} 1840 570 0 1 {name=l63 lab=R1}
N 1840 670 1840 710 {lab=R2}
C {lab_pin.sym} 1840 710 0 1 {name=l64 lab=R2}
C {sg13g2_pr/rppd.sym} 2300 640 0 0 {name=R3 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 610 2300 570 {lab=R2}
C {lab_pin.sym} 2300 570 0 1 {name=l65 lab=R2}
N 2300 670 2300 710 {lab=TAP}
C {lab_pin.sym} 2300 710 0 1 {name=l66 lab=TAP}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R4 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 930 0 890 {lab=TAP}
C {lab_pin.sym} 0 890 0 1 {name=l67 lab=TAP}
N 0 990 0 1030 {lab=R4}
C {lab_pin.sym} 0 1030 0 1 {name=l68 lab=R4}
C {sg13g2_pr/rppd.sym} 460 960 0 0 {name=R5 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 930 460 890 {lab=R4}
C {lab_pin.sym} 460 890 0 1 {name=l69 lab=R4}
N 460 990 460 1030 {lab=R5}
C {lab_pin.sym} 460 1030 0 1 {name=l70 lab=R5}
C {sg13g2_pr/rppd.sym} 920 960 0 0 {name=R6 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 930 920 890 {lab=R5}
C {lab_pin.sym} 920 890 0 1 {name=l71 lab=R5}
N 920 990 920 1030 {lab=R6}
C {lab_pin.sym} 920 1030 0 1 {name=l72 lab=R6}
C {sg13g2_pr/rppd.sym} 1380 960 0 0 {name=R7 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 930 1380 890 {lab=R6}
C {lab_pin.sym} 1380 890 0 1 {name=l73 lab=R6}
N 1380 990 1380 1030 {lab=R7}
C {lab_pin.sym} 1380 1030 0 1 {name=l74 lab=R7}
C {sg13g2_pr/rppd.sym} 1840 960 0 0 {name=R8 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 930 1840 890 {lab=R7}
C {lab_pin.sym} 1840 890 0 1 {name=l75 lab=R7}
N 1840 990 1840 1030 {lab=R8}
C {lab_pin.sym} 1840 1030 0 1 {name=l76 lab=R8}
C {sg13g2_pr/rppd.sym} 2300 960 0 0 {name=R9 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 930 2300 890 {lab=R8}
C {lab_pin.sym} 2300 890 0 1 {name=l77 lab=R8}
N 2300 990 2300 1030 {lab=R9}
C {lab_pin.sym} 2300 1030 0 1 {name=l78 lab=R9}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=R10 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1250 0 1210 {lab=R9}
C {lab_pin.sym} 0 1210 0 1 {name=l79 lab=R9}
N 0 1310 0 1350 {lab=R10}
C {lab_pin.sym} 0 1350 0 1 {name=l80 lab=R10}
C {sg13g2_pr/rppd.sym} 460 1280 0 0 {name=R11 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 1250 460 1210 {lab=R10}
C {lab_pin.sym} 460 1210 0 1 {name=l81 lab=R10}
N 460 1310 460 1350 {lab=R11}
C {lab_pin.sym} 460 1350 0 1 {name=l82 lab=R11}
C {sg13g2_pr/rppd.sym} 920 1280 0 0 {name=R12 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 1250 920 1210 {lab=R11}
C {lab_pin.sym} 920 1210 0 1 {name=l83 lab=R11}
N 920 1310 920 1350 {lab=R12}
C {lab_pin.sym} 920 1350 0 1 {name=l84 lab=R12}
C {sg13g2_pr/rppd.sym} 1380 1280 0 0 {name=R13 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 1250 1380 1210 {lab=R12}
C {lab_pin.sym} 1380 1210 0 1 {name=l85 lab=R12}
N 1380 1310 1380 1350 {lab=R13}
C {lab_pin.sym} 1380 1350 0 1 {name=l86 lab=R13}
C {sg13g2_pr/rppd.sym} 1840 1280 0 0 {name=R14 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 1250 1840 1210 {lab=R13}
C {lab_pin.sym} 1840 1210 0 1 {name=l87 lab=R13}
N 1840 1310 1840 1350 {lab=R14}
C {lab_pin.sym} 1840 1350 0 1 {name=l88 lab=R14}
C {sg13g2_pr/rppd.sym} 2300 1280 0 0 {name=R15 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 1250 2300 1210 {lab=R14}
C {lab_pin.sym} 2300 1210 0 1 {name=l89 lab=R14}
N 2300 1310 2300 1350 {lab=R15}
C {lab_pin.sym} 2300 1350 0 1 {name=l90 lab=R15}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R16 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1570 0 1530 {lab=R15}
C {lab_pin.sym} 0 1530 0 1 {name=l91 lab=R15}
N 0 1630 0 1670 {lab=R16}
C {lab_pin.sym} 0 1670 0 1 {name=l92 lab=R16}
C {sg13g2_pr/rppd.sym} 460 1600 0 0 {name=R17 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 1570 460 1530 {lab=R16}
C {lab_pin.sym} 460 1530 0 1 {name=l93 lab=R16}
N 460 1630 460 1670 {lab=R17}
C {lab_pin.sym} 460 1670 0 1 {name=l94 lab=R17}
C {sg13g2_pr/rppd.sym} 920 1600 0 0 {name=R18 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 1570 920 1530 {lab=R17}
C {lab_pin.sym} 920 1530 0 1 {name=l95 lab=R17}
N 920 1630 920 1670 {lab=R18}
C {lab_pin.sym} 920 1670 0 1 {name=l96 lab=R18}
C {sg13g2_pr/rppd.sym} 1380 1600 0 0 {name=R19 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 1570 1380 1530 {lab=R18}
C {lab_pin.sym} 1380 1530 0 1 {name=l97 lab=R18}
N 1380 1630 1380 1670 {lab=R19}
C {lab_pin.sym} 1380 1670 0 1 {name=l98 lab=R19}
C {sg13g2_pr/rppd.sym} 1840 1600 0 0 {name=R20 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 1570 1840 1530 {lab=R19}
C {lab_pin.sym} 1840 1530 0 1 {name=l99 lab=R19}
N 1840 1630 1840 1670 {lab=R20}
C {lab_pin.sym} 1840 1670 0 1 {name=l100 lab=R20}
C {sg13g2_pr/rppd.sym} 2300 1600 0 0 {name=R21 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 1570 2300 1530 {lab=R20}
C {lab_pin.sym} 2300 1530 0 1 {name=l101 lab=R20}
N 2300 1630 2300 1670 {lab=R21}
C {lab_pin.sym} 2300 1670 0 1 {name=l102 lab=R21}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=R22 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1890 0 1850 {lab=R21}
C {lab_pin.sym} 0 1850 0 1 {name=l103 lab=R21}
N 0 1950 0 1990 {lab=R22}
C {lab_pin.sym} 0 1990 0 1 {name=l104 lab=R22}
C {sg13g2_pr/rppd.sym} 460 1920 0 0 {name=R23 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 1890 460 1850 {lab=R22}
C {lab_pin.sym} 460 1850 0 1 {name=l105 lab=R22}
N 460 1950 460 1990 {lab=R23}
C {lab_pin.sym} 460 1990 0 1 {name=l106 lab=R23}
C {sg13g2_pr/rppd.sym} 920 1920 0 0 {name=R24 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 1890 920 1850 {lab=R23}
C {lab_pin.sym} 920 1850 0 1 {name=l107 lab=R23}
N 920 1950 920 1990 {lab=R24}
C {lab_pin.sym} 920 1990 0 1 {name=l108 lab=R24}
C {sg13g2_pr/rppd.sym} 1380 1920 0 0 {name=R25 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1380 1890 1380 1850 {lab=R24}
C {lab_pin.sym} 1380 1850 0 1 {name=l109 lab=R24}
N 1380 1950 1380 1990 {lab=R25}
C {lab_pin.sym} 1380 1990 0 1 {name=l110 lab=R25}
C {sg13g2_pr/rppd.sym} 1840 1920 0 0 {name=R26 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1840 1890 1840 1850 {lab=R25}
C {lab_pin.sym} 1840 1850 0 1 {name=l111 lab=R25}
N 1840 1950 1840 1990 {lab=R26}
C {lab_pin.sym} 1840 1990 0 1 {name=l112 lab=R26}
C {sg13g2_pr/rppd.sym} 2300 1920 0 0 {name=R27 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 1890 2300 1850 {lab=R26}
C {lab_pin.sym} 2300 1850 0 1 {name=l113 lab=R26}
N 2300 1950 2300 1990 {lab=R27}
C {lab_pin.sym} 2300 1990 0 1 {name=l114 lab=R27}
C {sg13g2_pr/rppd.sym} 0 2240 0 0 {name=R28 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 2210 0 2170 {lab=R27}
C {lab_pin.sym} 0 2170 0 1 {name=l115 lab=R27}
N 0 2270 0 2310 {lab=R28}
C {lab_pin.sym} 0 2310 0 1 {name=l116 lab=R28}
C {sg13g2_pr/rppd.sym} 460 2240 0 0 {name=R29 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 460 2210 460 2170 {lab=R28}
C {lab_pin.sym} 460 2170 0 1 {name=l117 lab=R28}
N 460 2270 460 2310 {lab=VSS}
C {lab_pin.sym} 460 2310 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2240 0 0 {name=MSW l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 2210 940 2170 {lab=TAP}
C {lab_pin.sym} 940 2170 0 1 {name=l119 lab=TAP}
N 900 2240 860 2240 {lab=RSEL}
C {lab_pin.sym} 860 2240 0 0 {name=l120 lab=RSEL}
N 940 2270 940 2310 {lab=VSS}
C {lab_pin.sym} 940 2310 0 1 {name=l121 lab=VSS}
N 940 2240 1060 2240 {lab=VSS}
C {lab_pin.sym} 1060 2240 0 1 {name=l122 lab=VSS}
T {Ron 43 Ohm at ss cold, 0.4% of the 5 uA resistor} 880 2330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1380 2240 0 0 {name=CP model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
N 1380 2210 1380 2170 {lab=VP}
C {lab_pin.sym} 1380 2170 0 1 {name=l123 lab=VP}
N 1380 2270 1380 2310 {lab=VDD}
C {lab_pin.sym} 1380 2310 0 1 {name=l124 lab=VDD}
T {EN settling against step overshoot, VDD on the bottom plate} 1340 2330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1840 2240 0 0 {name=CN model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
N 1840 2210 1840 2170 {lab=VN}
C {lab_pin.sym} 1840 2170 0 1 {name=l125 lab=VN}
N 1840 2270 1840 2310 {lab=VSS}
C {lab_pin.sym} 1840 2310 0 1 {name=l126 lab=VSS}
T {EN settling against step overshoot, VSS on the bottom plate} 1800 2330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2300 2240 0 0 {name=CC model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
N 2300 2210 2300 2170 {lab=VP}
C {lab_pin.sym} 2300 2170 0 1 {name=l127 lab=VP}
N 2300 2270 2300 2310 {lab=VN}
C {lab_pin.sym} 2300 2310 0 1 {name=l128 lab=VN}
T {12 fF, VN on the bottom plate} 2260 2330 0 0 0.2 0.2 {layer=8}
