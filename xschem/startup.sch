v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -600 2 0 {name=p0 lab=VDD}
C {iopin.sym} -100 0 2 0 {name=p1 lab=VSS}
C {ipin.sym} 3680 -210 0 0 {name=p2 lab=ENA}
C {iopin.sym} 1040 -540 2 0 {name=p3 lab=VP}
C {iopin.sym} 1040 -440 2 0 {name=p4 lab=VCP}
C {iopin.sym} 1940 -60 2 0 {name=p5 lab=VN}
C {iopin.sym} 1940 -160 2 0 {name=p6 lab=VCN}
C {iopin.sym} 2840 -60 2 0 {name=p7 lab=VNO}
C {opin.sym} 6160 -210 0 0 {name=p8 lab=KI}
C {opin.sym} 5760 -300 0 0 {name=p9 lab=KB}
C {iopin.sym} -60 -460 2 0 {name=p10 lab=RP}
C {ipin.sym} 4640 550 0 0 {name=p11 lab=RSEL}
N -100 -600 3320 -600 {lab=VDD}
N -100 0 6480 0 {lab=VSS}

T {REFERENCE RAILS} 0 -720 0 0 0.3 0.3 {layer=8}
T {kick_ref sinks 4x the final loop current from RP, so every aim in this block
tracks the loop over process, temperature, supply and RANGE} 0 -680 0 0 0.2 0.2 {layer=8}
T {RP diode, eight fingers
at half the final current} 130 -440 0 0 0.2 0.2 {layer=8}
T {RB mirror and diode,
same eight fingers} 250 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -540 0 0 {name=MRPU l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 40 -570 40 -600 {lab=VDD}
N 40 -540 60 -540 {lab=VDD}
N 60 -540 60 -600 {lab=VDD}
N 0 -540 -40 -540 {lab=KI}
C {lab_pin.sym} -40 -540 0 0 {name=l1 lab=KI}
N 40 -510 40 -460 {lab=RP}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -540 0 1 {name=MRPD l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -570 280 -600 {lab=VDD}
N 280 -540 260 -540 {lab=VDD}
N 260 -540 260 -600 {lab=VDD}
N 280 -510 280 -460 {lab=RP}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -540 0 0 {name=MRBM l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 440 -570 440 -600 {lab=VDD}
N 440 -540 460 -540 {lab=VDD}
N 460 -540 460 -600 {lab=VDD}
N 320 -540 360 -540 {lab=RP}
N 360 -540 400 -540 {lab=RP}
N 360 -540 360 -460 {lab=RP}
N -60 -460 40 -460 {lab=RP}
N 40 -460 280 -460 {lab=RP}
N 280 -460 360 -460 {lab=RP}
N 440 -510 440 -160 {lab=RB}
N 440 -160 440 -90 {lab=RB}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -60 0 1 {name=MRBD l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 -30 440 0 {lab=VSS}
N 440 -60 420 -60 {lab=VSS}
N 420 -60 420 0 {lab=VSS}
N 480 -60 480 -160 {lab=RB}
N 440 -160 480 -160 {lab=RB}
N 480 -160 640 -160 {lab=RB}
N 640 -160 720 -160 {lab=RB}
C {lab_pin.sym} 720 -160 0 1 {name=l2 lab=RB}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -60 0 0 {name=MRBO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 640 -90 640 -160 {lab=RB}
N 640 -30 640 0 {lab=VSS}
N 640 -60 660 -60 {lab=VSS}
N 660 -60 660 0 {lab=VSS}
N 600 -60 560 -60 {lab=KB}
C {lab_pin.sym} 560 -60 0 0 {name=l3 lab=KB}

T {SENSES} 980 -720 0 0 0.3 0.3 {layer=8}
T {cascoded copies at 1/0.6 of a unit against one reference finger, so each trips at 0.6 of the final current} 980 -680 0 0 0.2 0.2 {layer=8}
T {VP copy, trips at 0.6 of final
so the node swings fast} 1220 -565 0 0 0.2 0.2 {layer=8}
T {narrow, so the KP swing at
release hardly moves VCP} 1220 -465 0 0 0.2 0.2 {layer=8}
T {one reference finger,
4x4 for matching} 1220 -145 0 0 0.2 0.2 {layer=8}
T {weak, acts only
once every sense
has tripped} 1720 -470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -540 0 0 {name=MSP l=1u w=75u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 -570 1120 -600 {lab=VDD}
N 1120 -540 1140 -540 {lab=VDD}
N 1140 -440 1140 -600 {lab=VDD}
N 1080 -540 1040 -540 {lab=VP}
N 1120 -510 1120 -470 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -440 0 0 {name=MSPC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 -440 1140 -440 {lab=VDD}
N 1080 -440 1040 -440 {lab=VCP}
N 1120 -410 1120 -190 {lab=KP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1090 -120 0 0 {name=MSPT[1:4] l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1110 -150 1110 -180 {lab=KP,MSPTX[1:3] bus=true}
C {lab_wire.sym} 1110 -165 0 0 {name=w1 lab=KP,MSPTX[1:3]}
C {bus_tap.sym} 1110 -180 0 0 {name=t1 lab=KP}
N 1110 -90 1110 -60 {lab=MSPTX[1:3],VSS bus=true}
C {lab_pin.sym} 1110 -60 0 0 {name=w2 lab=MSPTX[1:3],VSS}
N 1070 -120 1030 -120 {lab=RB}
C {lab_pin.sym} 1030 -120 0 0 {name=l4 lab=RB}
N 1110 -120 1140 -120 {lab=VSS}
N 1140 -120 1140 0 {lab=VSS}
N 1120 -300 1520 -300 {lab=KP}
N 1520 -300 1620 -300 {lab=KP}
C {lab_pin.sym} 1620 -300 0 1 {name=l5 lab=KP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -540 0 1 {name=MSPL2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -570 1520 -600 {lab=VDD}
N 1520 -540 1500 -540 {lab=VDD}
N 1500 -440 1500 -600 {lab=VDD}
N 1560 -540 1600 -540 {lab=ENB}
C {lab_pin.sym} 1600 -540 0 1 {name=l6 lab=ENB}
N 1520 -510 1520 -470 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -440 0 1 {name=MSPL l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -440 1500 -440 {lab=VDD}
N 1560 -440 1600 -440 {lab=LANDN}
C {lab_pin.sym} 1600 -440 0 1 {name=l7 lab=LANDN}
N 1520 -410 1520 -90 {lab=KP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -60 0 1 {name=MSPR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 -30 1520 0 {lab=VSS}
N 1520 -60 1500 -60 {lab=VSS}
N 1500 -60 1500 0 {lab=VSS}
N 1560 -60 1600 -60 {lab=ENB}
C {lab_pin.sym} 1600 -60 0 1 {name=l8 lab=ENB}

T {VN copy} 2130 -85 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1990 -480 0 0 {name=MSNT[1:4] l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2010 -510 2010 -540 {lab=MSNTX[1:3],VDD bus=true}
C {lab_pin.sym} 2010 -540 0 0 {name=w3 lab=MSNTX[1:3],VDD}
N 2010 -450 2010 -420 {lab=KN,MSNTX[1:3] bus=true}
C {lab_wire.sym} 2010 -435 0 0 {name=w4 lab=KN,MSNTX[1:3]}
C {bus_tap.sym} 2010 -420 1 0 {name=t4 lab=KN}
N 2020 -410 2020 -190 {lab=KN}
N 1970 -480 1930 -480 {lab=RP}
C {lab_pin.sym} 1930 -480 0 0 {name=l9 lab=RP}
N 2010 -480 2040 -480 {lab=VDD}
N 2040 -480 2040 -600 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -160 0 0 {name=MSNC l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1980 -160 1940 -160 {lab=VCN}
N 2020 -130 2020 -90 {}
N 2020 -160 2040 -160 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=MSN l=0.5u w=83.33u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1980 -60 1940 -60 {lab=VN}
N 2020 -30 2020 0 {lab=VSS}
N 2020 -60 2040 -60 {lab=VSS}
N 2040 -160 2040 0 {lab=VSS}
N 2020 -300 2420 -300 {lab=KN}
N 2420 -300 2520 -300 {lab=KN}
C {lab_pin.sym} 2520 -300 0 1 {name=l10 lab=KN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -540 0 1 {name=MSNR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 -570 2420 -600 {lab=VDD}
N 2420 -540 2400 -540 {lab=VDD}
N 2400 -540 2400 -600 {lab=VDD}
N 2460 -540 2500 -540 {lab=ENA}
C {lab_pin.sym} 2500 -540 0 1 {name=l11 lab=ENA}
N 2420 -510 2420 -190 {lab=KN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -160 0 1 {name=MSNL l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2460 -160 2500 -160 {lab=LAND}
C {lab_pin.sym} 2500 -160 0 1 {name=l12 lab=LAND}
N 2420 -130 2420 -90 {}
N 2420 -160 2400 -160 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -60 0 1 {name=MSNL2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2460 -60 2500 -60 {lab=ENA}
C {lab_pin.sym} 2500 -60 0 1 {name=l13 lab=ENA}
N 2420 -30 2420 0 {lab=VSS}
N 2420 -60 2400 -60 {lab=VSS}
N 2400 -160 2400 0 {lab=VSS}

T {VNO copy at the sink length} 3030 -85 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2890 -480 0 0 {name=MSOT[1:4] l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2910 -510 2910 -540 {lab=MSOTX[1:3],VDD bus=true}
C {lab_pin.sym} 2910 -540 0 0 {name=w5 lab=MSOTX[1:3],VDD}
N 2910 -450 2910 -420 {lab=KO,MSOTX[1:3] bus=true}
C {lab_wire.sym} 2910 -435 0 0 {name=w6 lab=KO,MSOTX[1:3]}
C {bus_tap.sym} 2910 -420 1 0 {name=t6 lab=KO}
N 2920 -410 2920 -190 {lab=KO}
N 2870 -480 2830 -480 {lab=RP}
C {lab_pin.sym} 2830 -480 0 0 {name=l14 lab=RP}
N 2910 -480 2940 -480 {lab=VDD}
N 2940 -480 2940 -600 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -160 0 0 {name=MSOC l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2880 -160 2840 -160 {lab=VCN}
C {lab_pin.sym} 2840 -160 0 0 {name=l15 lab=VCN}
N 2920 -130 2920 -90 {}
N 2920 -160 2940 -160 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -60 0 0 {name=MSO l=2.8u w=66.67u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2880 -60 2840 -60 {lab=VNO}
N 2920 -30 2920 0 {lab=VSS}
N 2920 -60 2940 -60 {lab=VSS}
N 2940 -160 2940 0 {lab=VSS}
N 2920 -300 3320 -300 {lab=KO}
N 3320 -300 3420 -300 {lab=KO}
C {lab_pin.sym} 3420 -300 0 1 {name=l16 lab=KO}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 -540 0 1 {name=MSOR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3320 -570 3320 -600 {lab=VDD}
N 3320 -540 3300 -540 {lab=VDD}
N 3300 -540 3300 -600 {lab=VDD}
N 3360 -540 3400 -540 {lab=ENA}
C {lab_pin.sym} 3400 -540 0 1 {name=l17 lab=ENA}
N 3320 -510 3320 -190 {lab=KO}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 -160 0 1 {name=MSOL l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3360 -160 3400 -160 {lab=LAND}
C {lab_pin.sym} 3400 -160 0 1 {name=l18 lab=LAND}
N 3320 -130 3320 -90 {}
N 3320 -160 3300 -160 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 -60 0 1 {name=MSOL2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3360 -60 3400 -60 {lab=ENA}
C {lab_pin.sym} 3400 -60 0 1 {name=l19 lab=ENA}
N 3320 -30 3320 0 {lab=VSS}
N 3320 -60 3300 -60 {lab=VSS}
N 3300 -160 3300 0 {lab=VSS}

T {KICK LOGIC} 3640 -720 0 0 0.3 0.3 {layer=8}
T {the kick runs from ENA until VP, VN and VNO all pass their thresholds} 3640 -680 0 0 0.2 0.2 {layer=8}
T {NAND of the three senses} 4640 -460 0 0 0.2 0.2 {layer=8}
T {KB low while kicking} 5600 -460 0 0 0.2 0.2 {layer=8}
T {about 10 ns edges, so kick_ref turns off cleanly} 5700 20 0 0 0.2 0.2 {layer=8}
N 3640 -420 6480 -420 {lab=VDD}
C {lab_pin.sym} 3640 -420 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -360 0 0 {name=MIPE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3780 -390 3780 -420 {lab=VDD}
N 3780 -360 3800 -360 {lab=VDD}
N 3800 -360 3800 -420 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 -60 0 0 {name=MINE l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3780 -30 3780 0 {lab=VSS}
N 3780 -60 3800 -60 {lab=VSS}
N 3800 -60 3800 0 {lab=VSS}
N 3740 -360 3740 -60 {lab=ENA}
N 3680 -210 3740 -210 {lab=ENA}
N 3780 -330 3780 -90 {lab=ENB}
N 3780 -210 3860 -210 {lab=ENB}
C {lab_pin.sym} 3860 -210 0 1 {name=l21 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 -360 0 0 {name=MIPK l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4060 -390 4060 -420 {lab=VDD}
N 4060 -360 4080 -360 {lab=VDD}
N 4080 -360 4080 -420 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 -60 0 0 {name=MINK l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4060 -30 4060 0 {lab=VSS}
N 4060 -60 4080 -60 {lab=VSS}
N 4080 -60 4080 0 {lab=VSS}
N 4020 -360 4020 -60 {lab=KN}
N 3980 -210 4020 -210 {lab=KN}
C {lab_pin.sym} 3980 -210 0 0 {name=l22 lab=KN}
N 4060 -330 4060 -90 {lab=KNB}
N 4060 -210 4140 -210 {lab=KNB}
C {lab_pin.sym} 4140 -210 0 1 {name=l23 lab=KNB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 -360 0 0 {name=MIPO l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4380 -390 4380 -420 {lab=VDD}
N 4380 -360 4400 -360 {lab=VDD}
N 4400 -360 4400 -420 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 -60 0 0 {name=MINO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4380 -30 4380 0 {lab=VSS}
N 4380 -60 4400 -60 {lab=VSS}
N 4400 -60 4400 0 {lab=VSS}
N 4340 -360 4340 -60 {lab=KO}
N 4300 -210 4340 -210 {lab=KO}
C {lab_pin.sym} 4300 -210 0 0 {name=l24 lab=KO}
N 4380 -330 4380 -90 {lab=KOB}
N 4380 -210 4460 -210 {lab=KOB}
C {lab_pin.sym} 4460 -210 0 1 {name=l25 lab=KOB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 -360 0 0 {name=ML1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4660 -390 4660 -420 {lab=VDD}
N 4660 -360 4680 -360 {lab=VDD}
N 4680 -360 4680 -420 {lab=VDD}
N 4620 -360 4580 -360 {lab=KP}
C {lab_pin.sym} 4580 -360 0 0 {name=l26 lab=KP}
N 4660 -330 4660 -300 {lab=LANDN}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 -360 0 0 {name=ML2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4900 -390 4900 -420 {lab=VDD}
N 4900 -360 4920 -360 {lab=VDD}
N 4920 -360 4920 -420 {lab=VDD}
N 4860 -360 4820 -360 {lab=KNB}
C {lab_pin.sym} 4820 -360 0 0 {name=l27 lab=KNB}
N 4900 -330 4900 -300 {lab=LANDN}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 -360 0 0 {name=ML3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5140 -390 5140 -420 {lab=VDD}
N 5140 -360 5160 -360 {lab=VDD}
N 5160 -360 5160 -420 {lab=VDD}
N 5100 -360 5060 -360 {lab=KOB}
C {lab_pin.sym} 5060 -360 0 0 {name=l28 lab=KOB}
N 5140 -330 5140 -250 {lab=LANDN}
N 4660 -300 5140 -300 {lab=LANDN}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 -220 0 0 {name=ML4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5100 -220 5060 -220 {lab=KP}
C {lab_pin.sym} 5060 -220 0 0 {name=l29 lab=KP}
N 5140 -190 5140 -170 {}
N 5140 -220 5160 -220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 -140 0 0 {name=ML5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5100 -140 5060 -140 {lab=KNB}
C {lab_pin.sym} 5060 -140 0 0 {name=l30 lab=KNB}
N 5140 -110 5140 -90 {}
N 5140 -140 5160 -140 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 -60 0 0 {name=ML6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5100 -60 5060 -60 {lab=KOB}
C {lab_pin.sym} 5060 -60 0 0 {name=l31 lab=KOB}
N 5140 -30 5140 0 {lab=VSS}
N 5140 -60 5160 -60 {lab=VSS}
N 5160 -220 5160 0 {lab=VSS}
N 5140 -280 5360 -280 {lab=LANDN}
C {lab_wire.sym} 5260 -280 0 0 {name=w7 lab=LANDN}
N 5360 -360 5360 -60 {lab=LANDN}
N 5360 -360 5380 -360 {lab=LANDN}
N 5360 -60 5620 -60 {lab=LANDN}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -360 0 0 {name=MB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5420 -390 5420 -420 {lab=VDD}
N 5420 -360 5440 -360 {lab=VDD}
N 5440 -360 5440 -420 {lab=VDD}
N 5420 -330 5420 -300 {lab=KB}
C {sg13g2_pr/sg13_hv_pmos.sym} 5640 -360 0 0 {name=MB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5660 -390 5660 -420 {lab=VDD}
N 5660 -360 5680 -360 {lab=VDD}
N 5680 -360 5680 -420 {lab=VDD}
N 5620 -360 5580 -360 {lab=ENA}
C {lab_pin.sym} 5580 -360 0 0 {name=l32 lab=ENA}
N 5660 -330 5660 -170 {lab=KB}
N 5420 -300 5660 -300 {lab=KB}
N 5660 -300 5760 -300 {lab=KB}
C {sg13g2_pr/sg13_hv_nmos.sym} 5640 -140 0 0 {name=MB3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5620 -140 5580 -140 {lab=ENA}
C {lab_pin.sym} 5580 -140 0 0 {name=l33 lab=ENA}
N 5660 -110 5660 -90 {}
N 5660 -140 5680 -140 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5640 -60 0 0 {name=MB4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5660 -30 5660 0 {lab=VSS}
N 5660 -60 5680 -60 {lab=VSS}
N 5680 -140 5680 0 {lab=VSS}
N 5660 -250 5940 -250 {lab=KB}
C {sg13g2_pr/cap_cmim.sym} 5800 -120 0 0 {name=CKB model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
N 5800 -250 5800 -150 {lab=KB}
N 5800 -90 5800 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5960 -360 0 0 {name=MIKP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5980 -390 5980 -420 {lab=VDD}
N 5980 -360 6000 -360 {lab=VDD}
N 6000 -360 6000 -420 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5960 -60 0 0 {name=MIKN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5980 -30 5980 0 {lab=VSS}
N 5980 -60 6000 -60 {lab=VSS}
N 6000 -60 6000 0 {lab=VSS}
N 5940 -360 5940 -60 {lab=KB}
N 5980 -330 5980 -90 {lab=KI}
N 5980 -210 6160 -210 {lab=KI}
C {sg13g2_pr/cap_cmim.sym} 6080 -120 0 0 {name=CKI model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
N 6080 -210 6080 -150 {lab=KI}
N 6080 -90 6080 0 {lab=VSS}

T {RELEASE LATCH} 6300 -600 0 0 0.3 0.3 {layer=8}
T {once LANDN starts to fall, LAND drives
the senses the rest of the way} 6300 -560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 6440 -360 0 0 {name=MLIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6460 -390 6460 -420 {lab=VDD}
N 6460 -360 6480 -360 {lab=VDD}
N 6480 -360 6480 -420 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 6440 -60 0 0 {name=MLIN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6460 -30 6460 0 {lab=VSS}
N 6460 -60 6480 -60 {lab=VSS}
N 6480 -60 6480 0 {lab=VSS}
N 6420 -360 6420 -60 {lab=LANDN}
N 6380 -210 6420 -210 {lab=LANDN}
C {lab_pin.sym} 6380 -210 0 0 {name=l34 lab=LANDN}
N 6460 -330 6460 -90 {lab=LAND}
N 6460 -210 6540 -210 {lab=LAND}
C {lab_pin.sym} 6540 -210 0 1 {name=l35 lab=LAND}

T {KNEES} -100 220 0 0 0.3 0.3 {layer=8}
T {each knee gate starts at the rail that turns its follower on, and drifts slowly after release} -100 255 0 0 0.2 0.2 {layer=8}
N -100 400 7940 400 {lab=VDD}
C {lab_pin.sym} -100 400 0 0 {name=l36 lab=VDD}
N -100 1000 7940 1000 {lab=VSS}
C {lab_pin.sym} -100 1000 0 0 {name=l37 lab=VSS}

T {VP KNEE} 0 300 0 0 0.3 0.3 {layer=8}
T {a weak-inversion follower stops where MP2 would carry a tenth of its final current} 0 335 0 0 0.2 0.2 {layer=8}
T {stack off while disabled} 220 445 0 0 0.2 0.2 {layer=8}
T {MP2 replica at a tenth of its density} 220 545 0 0 0.2 0.2 {layer=8}
T {level shift, weak inversion} 220 645 0 0 0.2 0.2 {layer=8}
T {knee current, final/16} 220 865 0 0 0.2 0.2 {layer=8}
T {follower equal to the level shift} 920 745 0 0 0.2 0.2 {layer=8}
T {slew current, eight times final} 920 865 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 460 0 0 {name=MPE l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 430 120 400 {lab=VDD}
N 120 460 140 460 {lab=VDD}
N 140 660 140 400 {lab=VDD}
N 80 460 40 460 {lab=ENB}
C {lab_pin.sym} 40 460 0 0 {name=l38 lab=ENB}
N 120 490 120 530 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 560 0 0 {name=MPR l=1u w=56.25u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 560 140 560 {lab=VDD}
N 80 560 60 560 {}
N 60 560 60 610 {}
N 60 610 120 610 {}
N 120 590 120 630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 660 0 0 {name=MPS l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 660 140 660 {lab=VDD}
N 80 660 60 660 {lab=GP}
N 60 660 60 710 {lab=GP}
N 60 710 120 710 {lab=GP}
N 120 690 120 850 {lab=GP}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 880 0 0 {name=MPM l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 910 120 1000 {lab=VSS}
N 120 880 140 880 {lab=VSS}
N 140 880 140 1000 {lab=VSS}
N 80 880 40 880 {lab=RB}
C {lab_pin.sym} 40 880 0 0 {name=l39 lab=RB}
N 120 760 540 760 {lab=GP}
N 540 760 780 760 {lab=GP}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 880 0 1 {name=MPGP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 850 540 760 {lab=GP}
N 540 910 540 1000 {lab=VSS}
N 540 880 520 880 {lab=VSS}
N 520 880 520 1000 {lab=VSS}
N 580 880 620 880 {lab=ENB}
C {lab_pin.sym} 620 880 0 1 {name=l40 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 760 0 0 {name=MPF l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 730 820 700 {lab=VP}
N 820 700 760 700 {lab=VP}
C {lab_pin.sym} 760 700 0 0 {name=l41 lab=VP}
N 820 760 840 760 {lab=VDD}
N 840 760 840 400 {lab=VDD}
N 820 790 820 850 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 880 0 0 {name=MPT l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 910 820 1000 {lab=VSS}
N 820 880 840 880 {lab=VSS}
N 840 880 840 1000 {lab=VSS}
N 780 880 740 880 {lab=RB}
C {lab_pin.sym} 740 880 0 0 {name=l42 lab=RB}

T {VN KNEE} 1300 300 0 0 0.3 0.3 {layer=8}
T {MN1 replica at a tenth of its density} 1520 825 0 0 0.2 0.2 {layer=8}
T {stack off while disabled} 1520 925 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 460 0 0 {name=MNM l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 430 1420 400 {lab=VDD}
N 1420 460 1440 460 {lab=VDD}
N 1440 460 1440 400 {lab=VDD}
N 1380 460 1340 460 {lab=RP}
C {lab_pin.sym} 1340 460 0 0 {name=l43 lab=RP}
N 1420 490 1420 710 {lab=GN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 740 0 0 {name=MNS l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 740 1360 740 {lab=GN}
N 1360 740 1360 690 {lab=GN}
N 1360 690 1420 690 {lab=GN}
N 1420 770 1420 810 {}
N 1420 740 1440 740 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 840 0 0 {name=MNR l=0.5u w=62.5u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 840 1360 840 {}
N 1360 840 1360 790 {}
N 1360 790 1420 790 {}
N 1420 870 1420 910 {}
N 1420 840 1440 840 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 940 0 0 {name=MNE l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 970 1420 1000 {lab=VSS}
N 1420 940 1440 940 {lab=VSS}
N 1440 740 1440 1000 {lab=VSS}
N 1380 940 1340 940 {lab=ENA}
C {lab_pin.sym} 1340 940 0 0 {name=l44 lab=ENA}
N 1420 600 1840 600 {lab=GN}
N 1840 600 2080 600 {lab=GN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 460 0 1 {name=MPGN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1840 430 1840 400 {lab=VDD}
N 1840 460 1820 460 {lab=VDD}
N 1820 460 1820 400 {lab=VDD}
N 1880 460 1920 460 {lab=ENA}
C {lab_pin.sym} 1920 460 0 1 {name=l45 lab=ENA}
N 1840 490 1840 600 {lab=GN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 460 0 0 {name=MNT l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2120 430 2120 400 {lab=VDD}
N 2120 460 2140 460 {lab=VDD}
N 2140 460 2140 400 {lab=VDD}
N 2080 460 2040 460 {lab=RP}
C {lab_pin.sym} 2040 460 0 0 {name=l46 lab=RP}
N 2120 490 2120 570 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MNF l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 630 2120 680 {lab=VN}
N 2120 680 2060 680 {lab=VN}
C {lab_pin.sym} 2060 680 0 0 {name=l47 lab=VN}
N 2120 600 2140 600 {lab=VSS}
N 2140 600 2140 1000 {lab=VSS}

T {VNO KNEE} 2400 300 0 0 0.3 0.3 {layer=8}
T {MNR replica at a tenth of its density} 2620 825 0 0 0.2 0.2 {layer=8}
T {two times final} 3320 445 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 460 0 0 {name=MOM l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2520 430 2520 400 {lab=VDD}
N 2520 460 2540 460 {lab=VDD}
N 2540 460 2540 400 {lab=VDD}
N 2480 460 2440 460 {lab=RP}
C {lab_pin.sym} 2440 460 0 0 {name=l48 lab=RP}
N 2520 490 2520 710 {lab=GO}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 740 0 0 {name=MOS l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2480 740 2460 740 {lab=GO}
N 2460 740 2460 690 {lab=GO}
N 2460 690 2520 690 {lab=GO}
N 2520 770 2520 810 {}
N 2520 740 2540 740 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 840 0 0 {name=MOR l=2.8u w=50u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2480 840 2460 840 {}
N 2460 840 2460 790 {}
N 2460 790 2520 790 {}
N 2520 870 2520 910 {}
N 2520 840 2540 840 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 940 0 0 {name=MOE l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2520 970 2520 1000 {lab=VSS}
N 2520 940 2540 940 {lab=VSS}
N 2540 740 2540 1000 {lab=VSS}
N 2480 940 2440 940 {lab=ENA}
C {lab_pin.sym} 2440 940 0 0 {name=l49 lab=ENA}
N 2520 600 2940 600 {lab=GO}
N 2940 600 3180 600 {lab=GO}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 460 0 1 {name=MPGO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2940 430 2940 400 {lab=VDD}
N 2940 460 2920 460 {lab=VDD}
N 2920 460 2920 400 {lab=VDD}
N 2980 460 3020 460 {lab=ENA}
C {lab_pin.sym} 3020 460 0 1 {name=l50 lab=ENA}
N 2940 490 2940 600 {lab=GO}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 460 0 0 {name=MOT l=0.5u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3220 430 3220 400 {lab=VDD}
N 3220 460 3240 460 {lab=VDD}
N 3240 460 3240 400 {lab=VDD}
N 3180 460 3140 460 {lab=RP}
C {lab_pin.sym} 3140 460 0 0 {name=l51 lab=RP}
N 3220 490 3220 570 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 600 0 0 {name=MOF l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3220 630 3220 680 {lab=VNO}
N 3220 680 3160 680 {lab=VNO}
C {lab_pin.sym} 3160 680 0 0 {name=l52 lab=VNO}
N 3220 600 3240 600 {lab=VSS}
N 3240 600 3240 1000 {lab=VSS}

T {VN FLOOR} 3600 300 0 0 0.3 0.3 {layer=8}
T {MN1 carries at least 0.94 of the final current, fed forward from a copy of MP1} 3600 335 0 0 0.2 0.2 {layer=8}
T {MP1 copy at 1/0.94
of half a unit} 3820 445 0 0 0.2 0.2 {layer=8}
T {aim, one reference finger,
4x4 for matching} 3820 885 0 0 0.2 0.2 {layer=8}
T {shortfall of MP1
below the aim} 3990 535 0 0 0.2 0.2 {layer=8}
T {twice the half-size
shortfall into VN} 4420 445 0 0 0.2 0.2 {layer=8}
T {keeps the PMOS
drain off VN} 4340 740 0 0 0.2 0.2 {layer=8}
T {one reference finger
charges CFEN, 500 nA} 4520 500 0 1 0.2 0.2 {layer=8}
T {an eighth of a finger on
the 5 uA range, where the
reference rings longer
against its own current} 4960 445 0 0 0.2 0.2 {layer=8}
T {clears CFEN while EN is low,
so every start waits again} 4330 1020 0 0 0.2 0.2 {layer=8}
T {slow off, so VN sees
no edge at release} 4820 925 0 0 0.2 0.2 {layer=8}
T {floor waits out
the reference's
start-up overshoot} 4380 860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 460 0 0 {name=MFC l=1u w=47.87u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3720 430 3720 400 {lab=VDD}
N 3720 460 3740 460 {lab=VDD}
N 3740 560 3740 400 {lab=VDD}
N 3680 460 3640 460 {lab=VP}
C {lab_pin.sym} 3640 460 0 0 {name=l53 lab=VP}
N 3720 490 3720 530 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 560 0 0 {name=MFCC l=0.5u w=23.94u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3720 560 3740 560 {lab=VDD}
N 3680 560 3640 560 {lab=VCP}
C {lab_pin.sym} 3640 560 0 0 {name=l54 lab=VCP}
N 3720 590 3720 730 {lab=FF}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 760 0 0 {name=MFAC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3680 760 3640 760 {lab=VCN}
C {lab_pin.sym} 3640 760 0 0 {name=l55 lab=VCN}
N 3720 760 3740 760 {lab=VSS}
N 3740 760 3740 1000 {lab=VSS}
N 3720 790 3720 840 {lab=FF1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3690 900 0 0 {name=MFA[1:4] l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3710 870 3710 850 {lab=FF1,MFAX[1:3] bus=true}
C {lab_wire.sym} 3710 860 0 0 {name=w8 lab=FF1,MFAX[1:3]}
C {bus_tap.sym} 3710 850 0 0 {name=t7 lab=FF1}
N 3710 930 3710 950 {lab=MFAX[1:3],VSS bus=true}
C {lab_pin.sym} 3710 950 0 0 {name=w9 lab=MFAX[1:3],VSS}
N 3670 900 3630 900 {lab=RB}
C {lab_pin.sym} 3630 900 0 0 {name=l56 lab=RB}
N 3710 900 3740 900 {lab=VSS}
N 3720 660 4140 660 {lab=FF}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 460 0 1 {name=MFD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4140 430 4140 400 {lab=VDD}
N 4140 460 4120 460 {lab=VDD}
N 4120 460 4120 400 {lab=VDD}
N 4140 490 4140 660 {lab=FF}
N 4180 460 4220 460 {lab=FF}
N 4220 460 4280 460 {lab=FF}
N 4220 460 4220 520 {lab=FF}
N 4220 520 4140 520 {lab=FF}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 460 0 0 {name=MFP l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4320 430 4320 400 {lab=VDD}
N 4320 460 4340 460 {lab=VDD}
N 4340 460 4340 400 {lab=VDD}
N 4320 490 4320 570 {lab=FV}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 600 2 0 {name=MFSW l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4320 630 4320 700 {lab=VN}
C {lab_pin.sym} 4320 700 0 1 {name=l57 lab=VN}
N 4320 600 4280 600 {lab=VSS}
N 4280 600 4280 1000 {lab=VSS}
N 4360 600 4720 600 {lab=FEN}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 460 0 0 {name=MFE1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4720 430 4720 400 {lab=VDD}
N 4720 460 4740 460 {lab=VDD}
N 4740 460 4740 400 {lab=VDD}
N 4680 460 4640 460 {lab=RP}
C {lab_pin.sym} 4640 460 0 0 {name=l58 lab=RP}
N 4720 490 4720 520 {lab=CHARGE}
C {lab_wire.sym} 4720 505 0 0 {name=w10 lab=CHARGE}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 550 0 0 {name=MFER l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4720 550 4740 550 {lab=VDD}
N 4740 550 4740 460 {lab=VDD}
N 4680 550 4640 550 {lab=RSEL}
N 4720 580 4720 910 {lab=FEN}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 460 0 0 {name=MFEH l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4920 430 4920 400 {lab=VDD}
N 4920 460 4940 460 {lab=VDD}
N 4940 460 4940 400 {lab=VDD}
N 4880 460 4860 460 {lab=RP}
C {lab_pin.sym} 4860 460 0 0 {name=l70 lab=RP}
N 4920 490 4920 600 {lab=FEN}
N 4720 600 4920 600 {lab=FEN}
C {sg13g2_pr/sg13_hv_nmos.sym} 4520 940 0 0 {name=MFX l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4540 910 4540 600 {lab=FEN}
N 4540 970 4540 1000 {lab=VSS}
N 4540 940 4560 940 {lab=VSS}
N 4560 940 4560 1000 {lab=VSS}
N 4500 940 4460 940 {lab=ENB}
C {lab_pin.sym} 4460 940 0 0 {name=l71 lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 940 0 0 {name=MFE2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4720 970 4720 1000 {lab=VSS}
N 4720 940 4740 940 {lab=VSS}
N 4740 940 4740 1000 {lab=VSS}
N 4680 940 4640 940 {lab=KB}
C {lab_pin.sym} 4640 940 0 0 {name=l59 lab=KB}
C {sg13g2_pr/cap_cmim.sym} 4600 800 0 0 {name=CFEN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 4600 770 4600 600 {lab=FEN}
N 4600 830 4600 1000 {lab=VSS}

T {VCN KNEE} 5300 300 0 0 0.3 0.3 {layer=8}
T {replica of the casc_bias VCN stack} 5300 335 0 0 0.2 0.2 {layer=8}
T {cascode knee gates move
slowly at release, and start on} 5880 600 0 0 0.2 0.2 {layer=8}
T {twice the knee current,
so VCN is not overdriven} 6420 545 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 460 0 0 {name=MCNM l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5420 430 5420 400 {lab=VDD}
N 5420 460 5440 460 {lab=VDD}
N 5440 460 5440 400 {lab=VDD}
N 5380 460 5340 460 {lab=RP}
C {lab_pin.sym} 5340 460 0 0 {name=l60 lab=RP}
N 5420 490 5420 610 {lab=GCN}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 640 0 0 {name=MCNS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5380 640 5360 640 {lab=GCN}
N 5360 640 5360 590 {lab=GCN}
N 5360 590 5420 590 {lab=GCN}
N 5420 670 5420 710 {}
N 5420 640 5440 640 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 740 0 0 {name=MCNR2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5380 690 5380 740 {}
N 5380 740 5380 840 {}
N 5380 690 5420 690 {}
N 5420 770 5420 810 {}
N 5420 740 5440 740 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 840 0 0 {name=MCNR1 l=15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5420 870 5420 910 {}
N 5420 840 5440 840 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 940 0 0 {name=MCNE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5420 970 5420 1000 {lab=VSS}
N 5420 940 5440 940 {lab=VSS}
N 5440 640 5440 1000 {lab=VSS}
N 5380 940 5340 940 {lab=ENA}
C {lab_pin.sym} 5340 940 0 0 {name=l61 lab=ENA}
N 5420 560 5840 560 {lab=GCN}
N 5840 560 6080 560 {lab=GCN}
N 6080 560 6280 560 {lab=GCN}
C {sg13g2_pr/sg13_hv_pmos.sym} 5860 460 0 1 {name=MPGCN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5840 430 5840 400 {lab=VDD}
N 5840 460 5820 460 {lab=VDD}
N 5820 460 5820 400 {lab=VDD}
N 5880 460 5920 460 {lab=ENA}
C {lab_pin.sym} 5920 460 0 1 {name=l62 lab=ENA}
N 5840 490 5840 560 {lab=GCN}
C {sg13g2_pr/cap_cmim.sym} 6080 500 2 1 {name=CGCN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 6080 470 6080 400 {lab=VDD}
N 6080 530 6080 560 {lab=GCN}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 460 0 0 {name=MCNT l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6320 430 6320 400 {lab=VDD}
N 6320 460 6340 460 {lab=VDD}
N 6340 460 6340 400 {lab=VDD}
N 6280 460 6240 460 {lab=RP}
C {lab_pin.sym} 6240 460 0 0 {name=l63 lab=RP}
N 6320 490 6320 530 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 560 0 0 {name=MCNF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6320 590 6320 640 {lab=VCN}
N 6320 640 6260 640 {lab=VCN}
C {lab_pin.sym} 6260 640 0 0 {name=l64 lab=VCN}
N 6320 560 6340 560 {lab=VSS}
N 6340 560 6340 1000 {lab=VSS}

T {VCP KNEE} 6900 300 0 0 0.3 0.3 {layer=8}
T {replica of the casc_bias VCP stack} 6900 335 0 0 0.2 0.2 {layer=8}
T {cascode knee gates move
slowly at release, and start on} 7300 790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 460 0 0 {name=MCPE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7020 430 7020 400 {lab=VDD}
N 7020 460 7040 460 {lab=VDD}
N 7040 760 7040 400 {lab=VDD}
N 6980 460 6940 460 {lab=ENB}
C {lab_pin.sym} 6940 460 0 0 {name=l65 lab=ENB}
N 7020 490 7020 530 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 560 0 0 {name=MCPR1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7020 560 7040 560 {lab=VDD}
N 7020 590 7020 630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 660 0 0 {name=MCPR2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7020 660 7040 660 {lab=VDD}
N 6980 560 6980 660 {}
N 6980 660 6980 710 {}
N 6980 710 7020 710 {}
N 7020 690 7020 730 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 760 0 0 {name=MCPS l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7020 760 7040 760 {lab=VDD}
N 6980 760 6960 760 {lab=GCP}
N 6960 760 6960 810 {lab=GCP}
N 6960 810 7020 810 {lab=GCP}
N 7020 790 7020 910 {lab=GCP}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 940 0 0 {name=MCPM l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7020 970 7020 1000 {lab=VSS}
N 7020 940 7040 940 {lab=VSS}
N 7040 940 7040 1000 {lab=VSS}
N 6980 940 6940 940 {lab=RB}
C {lab_pin.sym} 6940 940 0 0 {name=l66 lab=RB}
N 7020 860 7440 860 {lab=GCP}
N 7440 860 7660 860 {lab=GCP}
N 7660 860 7880 860 {lab=GCP}
C {sg13g2_pr/sg13_hv_nmos.sym} 7460 940 0 1 {name=MPGCP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7440 910 7440 860 {lab=GCP}
N 7440 970 7440 1000 {lab=VSS}
N 7440 940 7420 940 {lab=VSS}
N 7420 940 7420 1000 {lab=VSS}
N 7480 940 7520 940 {lab=ENB}
C {lab_pin.sym} 7520 940 0 1 {name=l67 lab=ENB}
C {sg13g2_pr/cap_cmim.sym} 7660 910 0 0 {name=CGCP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 7660 880 7660 860 {lab=GCP}
N 7660 940 7660 1000 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7900 860 0 0 {name=MCPF l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7920 830 7920 790 {lab=VCP}
N 7920 790 7860 790 {lab=VCP}
C {lab_pin.sym} 7860 790 0 0 {name=l68 lab=VCP}
N 7920 860 7940 860 {lab=VDD}
N 7940 860 7940 400 {lab=VDD}
N 7920 890 7920 910 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7900 940 0 0 {name=MCPT l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7920 970 7920 1000 {lab=VSS}
N 7920 940 7940 940 {lab=VSS}
N 7940 940 7940 1000 {lab=VSS}
N 7880 940 7840 940 {lab=RB}
C {lab_pin.sym} 7840 940 0 0 {name=l69 lab=RB}
