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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=D1P}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {1:1 mirror, same unit as outputs} -40 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP2 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=D2P}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VP}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {diode side through MPC2} 380 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPC1 l=0.5u w=45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=VN}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=D1P}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {cascode IC < 1 at 5 uA} 800 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MPC2 l=0.5u w=45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=VP}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=D2P}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNC1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VN}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=D1N}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {may leave saturation hot, diode side} 1640 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNC2 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=VP}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=D2N}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {long for line rejection, small drain on VP} 2060 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN1 l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=D1N}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VN}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {pair unit, diode through MNC1} -40 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MN2A l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=D2N}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=VN}
C {lab_pin.sym} 440 290 0 1 {name=l31 lab=VS}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=VSS}
T {pair unit 50 um2, IC 0.15 at 5 uA} 380 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MN2B l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 lab=D2N}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=VN}
C {lab_pin.sym} 860 290 0 1 {name=l35 lab=VS}
C {lab_pin.sym} 860 260 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MN2C l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=D2N}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=VN}
C {lab_pin.sym} 1280 290 0 1 {name=l39 lab=VS}
C {lab_pin.sym} 1280 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MN2D l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 lab=D2N}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=VN}
C {lab_pin.sym} 1700 290 0 1 {name=l43 lab=VS}
C {lab_pin.sym} 1700 260 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MN2E l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 lab=D2N}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=VN}
C {lab_pin.sym} 2120 290 0 1 {name=l47 lab=VS}
C {lab_pin.sym} 2120 260 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN2F l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=D2N}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=VN}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=VS}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MN2G l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l53 lab=D2N}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=VN}
C {lab_pin.sym} 440 550 0 1 {name=l55 lab=VS}
C {lab_pin.sym} 440 520 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MN2H l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l57 lab=D2N}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=VN}
C {lab_pin.sym} 860 550 0 1 {name=l59 lab=VS}
C {lab_pin.sym} 860 520 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/rppd.sym} 1260 520 0 0 {name=R1 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 490 0 1 {name=l61 lab=VS}
C {lab_pin.sym} 1260 550 0 1 {name=l62 lab=R1}
T {unit 3.9 kOhm, 5 uA range uses units 1-3} 1220 570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1680 520 0 0 {name=R2 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 490 0 1 {name=l63 lab=R1}
C {lab_pin.sym} 1680 550 0 1 {name=l64 lab=R2}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=R3 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 490 0 1 {name=l65 lab=R2}
C {lab_pin.sym} 2100 550 0 1 {name=l66 lab=TAP}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R4 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l67 lab=TAP}
C {lab_pin.sym} 0 810 0 1 {name=l68 lab=R4}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=R5 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 750 0 1 {name=l69 lab=R4}
C {lab_pin.sym} 420 810 0 1 {name=l70 lab=R5}
C {sg13g2_pr/rppd.sym} 840 780 0 0 {name=R6 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 750 0 1 {name=l71 lab=R5}
C {lab_pin.sym} 840 810 0 1 {name=l72 lab=R6}
C {sg13g2_pr/rppd.sym} 1260 780 0 0 {name=R7 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 750 0 1 {name=l73 lab=R6}
C {lab_pin.sym} 1260 810 0 1 {name=l74 lab=R7}
C {sg13g2_pr/rppd.sym} 1680 780 0 0 {name=R8 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 750 0 1 {name=l75 lab=R7}
C {lab_pin.sym} 1680 810 0 1 {name=l76 lab=R8}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=R9 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 750 0 1 {name=l77 lab=R8}
C {lab_pin.sym} 2100 810 0 1 {name=l78 lab=R9}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R10 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l79 lab=R9}
C {lab_pin.sym} 0 1070 0 1 {name=l80 lab=R10}
C {sg13g2_pr/rppd.sym} 420 1040 0 0 {name=R11 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1010 0 1 {name=l81 lab=R10}
C {lab_pin.sym} 420 1070 0 1 {name=l82 lab=R11}
C {sg13g2_pr/rppd.sym} 840 1040 0 0 {name=R12 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1010 0 1 {name=l83 lab=R11}
C {lab_pin.sym} 840 1070 0 1 {name=l84 lab=R12}
C {sg13g2_pr/rppd.sym} 1260 1040 0 0 {name=R13 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1010 0 1 {name=l85 lab=R12}
C {lab_pin.sym} 1260 1070 0 1 {name=l86 lab=R13}
C {sg13g2_pr/rppd.sym} 1680 1040 0 0 {name=R14 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1010 0 1 {name=l87 lab=R13}
C {lab_pin.sym} 1680 1070 0 1 {name=l88 lab=R14}
C {sg13g2_pr/rppd.sym} 2100 1040 0 0 {name=R15 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1010 0 1 {name=l89 lab=R14}
C {lab_pin.sym} 2100 1070 0 1 {name=l90 lab=R15}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R16 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l91 lab=R15}
C {lab_pin.sym} 0 1330 0 1 {name=l92 lab=R16}
C {sg13g2_pr/rppd.sym} 420 1300 0 0 {name=R17 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1270 0 1 {name=l93 lab=R16}
C {lab_pin.sym} 420 1330 0 1 {name=l94 lab=R17}
C {sg13g2_pr/rppd.sym} 840 1300 0 0 {name=R18 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1270 0 1 {name=l95 lab=R17}
C {lab_pin.sym} 840 1330 0 1 {name=l96 lab=R18}
C {sg13g2_pr/rppd.sym} 1260 1300 0 0 {name=R19 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1270 0 1 {name=l97 lab=R18}
C {lab_pin.sym} 1260 1330 0 1 {name=l98 lab=R19}
C {sg13g2_pr/rppd.sym} 1680 1300 0 0 {name=R20 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1270 0 1 {name=l99 lab=R19}
C {lab_pin.sym} 1680 1330 0 1 {name=l100 lab=R20}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=R21 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1270 0 1 {name=l101 lab=R20}
C {lab_pin.sym} 2100 1330 0 1 {name=l102 lab=R21}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=R22 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 1 {name=l103 lab=R21}
C {lab_pin.sym} 0 1590 0 1 {name=l104 lab=R22}
C {sg13g2_pr/rppd.sym} 420 1560 0 0 {name=R23 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1530 0 1 {name=l105 lab=R22}
C {lab_pin.sym} 420 1590 0 1 {name=l106 lab=R23}
C {sg13g2_pr/rppd.sym} 840 1560 0 0 {name=R24 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1530 0 1 {name=l107 lab=R23}
C {lab_pin.sym} 840 1590 0 1 {name=l108 lab=R24}
C {sg13g2_pr/rppd.sym} 1260 1560 0 0 {name=R25 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1530 0 1 {name=l109 lab=R24}
C {lab_pin.sym} 1260 1590 0 1 {name=l110 lab=R25}
C {sg13g2_pr/rppd.sym} 1680 1560 0 0 {name=R26 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1530 0 1 {name=l111 lab=R25}
C {lab_pin.sym} 1680 1590 0 1 {name=l112 lab=R26}
C {sg13g2_pr/rppd.sym} 2100 1560 0 0 {name=R27 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1530 0 1 {name=l113 lab=R26}
C {lab_pin.sym} 2100 1590 0 1 {name=l114 lab=R27}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=R28 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l115 lab=R27}
C {lab_pin.sym} 0 1850 0 1 {name=l116 lab=R28}
C {sg13g2_pr/rppd.sym} 420 1820 0 0 {name=R29 w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1790 0 1 {name=l117 lab=R28}
C {lab_pin.sym} 420 1850 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1820 0 0 {name=MSW l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l119 lab=TAP}
C {lab_pin.sym} 820 1820 0 0 {name=l120 lab=RSEL}
C {lab_pin.sym} 860 1850 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 860 1820 0 1 {name=l122 lab=VSS}
T {Ron < 1% of 11.6 kOhm at ss cold} 800 1870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1260 1820 0 0 {name=CP model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 1 {name=l123 lab=VP}
C {lab_pin.sym} 1260 1850 0 1 {name=l124 lab=VDD}
T {VDD on the bottom plate} 1220 1870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1680 1820 0 0 {name=CN model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1790 0 1 {name=l125 lab=VN}
C {lab_pin.sym} 1680 1850 0 1 {name=l126 lab=VSS}
T {VSS on the bottom plate} 1640 1870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2100 1820 0 0 {name=CC model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 1 {name=l127 lab=VP}
C {lab_pin.sym} 2100 1850 0 1 {name=l128 lab=VN}
T {gate to gate damping, VN on the bottom plate} 2060 1870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=CWP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l129 lab=VP}
C {lab_pin.sym} 0 2110 0 1 {name=l130 lab=VDD}
T {VP routing shielded to VDD} -40 2130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 420 2080 0 0 {name=CWPX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l131 lab=VP}
C {lab_pin.sym} 420 2110 0 1 {name=l132 lab=VSS}
T {VP cross-rail wiring} 380 2130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 840 2080 0 0 {name=CWN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 840 2050 0 1 {name=l133 lab=VN}
C {lab_pin.sym} 840 2110 0 1 {name=l134 lab=VSS}
T {VN routing shielded to VSS} 800 2130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1260 2080 0 0 {name=CWS model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 1 {name=l135 lab=VS}
C {lab_pin.sym} 1260 2110 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 2080 0 0 {name=CWCP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 2050 0 1 {name=l137 lab=VCP}
C {lab_pin.sym} 1680 2110 0 1 {name=l138 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2100 2080 0 0 {name=CWCN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=l139 lab=VCN}
C {lab_pin.sym} 2100 2110 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=CPLP model=cparasitic C=170f spiceprefix=X}
C {lab_pin.sym} 0 2310 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 0 2370 0 1 {name=l142 lab=VSS}
T {CP bottom plate, 74 aF/um2} -40 2390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 420 2340 0 0 {name=CPLC model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l143 lab=VN}
C {lab_pin.sym} 420 2370 0 1 {name=l144 lab=VSS}
T {CC bottom plate, 74 aF/um2} 380 2390 0 0 0.2 0.2 {layer=8}
