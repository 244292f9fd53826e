v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {no header: the clamps hold the PMOS gates at VDD
while KI is low, so every kick starts alike} 260 -975 0 0 0.2 0.2 {layer=8}
T {same stack and
current as the core} 465 -240 0 0 0.2 0.2 {layer=8}
T {holds VCN through
the seed overshoot} 615 0 0 0 0.2 0.2 {layer=8}
T {small gate so
VP slews fast} 1150 -760 0 0 0.2 0.2 {layer=8}
T {half core unit,
core inversion level} 1150 -30 0 0 0.2 0.2 {layer=8}
T {half core switch} 1860 180 0 0 0.2 0.2 {layer=8}
T {MN1 replica} 2360 -230 0 0 0.2 0.2 {layer=8}
T {trips as MN2
reaches a quarter} 1890 20 0 1 0.2 0.2 {layer=8}
T {two legs give
twice the copy} 2790 -830 0 0 0.2 0.2 {layer=8}
T {strong inversion
for matching} 2570 -50 0 1 0.2 0.2 {layer=8}
T {seeds stay off
while KI is low} 650 1260 0 0 0.2 0.2 {layer=8}
T {long for about 1 uA} 860 1245 0 0 0.2 0.2 {layer=8}
T {VN edge couples into D2N,
drained here} 1080 1230 0 0 0.2 0.2 {layer=8}
T {long for about 1 uA} 1660 760 0 0 0.2 0.2 {layer=8}
T {cascodes need
bias to start} 1960 760 0 0 0.2 0.2 {layer=8}
T {cascode bias first} 2260 1000 0 0 0.2 0.2 {layer=8}
N 40 -1000 2400 -1000 {lab=VDD}
N 220 -880 1660 -880 {lab=VDD}
N 40 400 3040 400 {lab=VSS}
N 220 -1000 220 -880 {lab=VDD}
N 240 -400 240 -230 {lab=VCN}
N 240 -170 240 400 {lab=VSS}
N 240 -200 280 -200 {lab=VSS}
N 280 -200 280 400 {lab=VSS}
N 160 -200 200 -200 {lab=KB}
N 400 -880 400 -810 {lab=VDD}
N 400 -780 440 -780 {lab=VDD}
N 440 -880 440 -780 {lab=VDD}
N 320 -780 360 -780 {lab=VP}
N 400 -750 400 -670 {lab=VCN1}
N 360 -640 400 -640 {lab=VDD}
N 440 -640 740 -640 {lab=VCP}
N 400 -610 400 -400 {lab=VCN}
N 400 -400 400 -230 {lab=VCN}
N 400 -170 400 -90 {lab=XN}
N 400 -30 400 400 {lab=VSS}
N 400 -200 440 -200 {lab=VSS}
N 400 -60 440 -60 {lab=VSS}
N 440 -200 440 400 {lab=VSS}
N 320 -200 360 -200 {lab=VCN}
N 320 -60 360 -60 {lab=VCN}
N 320 -400 320 -60 {lab=VCN}
N 240 -400 320 -400 {lab=VCN}
N 320 -400 400 -400 {lab=VCN}
N 400 -400 600 -400 {lab=VCN}
N 600 -400 680 -400 {lab=VCN}
N 600 -400 600 -130 {lab=VCN}
N 600 -70 600 400 {lab=VSS}
N 680 -400 680 -200 {lab=VCN}
N 680 -200 760 -200 {lab=VCN}
N 600 -880 600 -750 {lab=VDD}
N 600 -690 600 -640 {lab=VCP}
N 600 -720 640 -720 {lab=VDD}
N 640 -880 640 -720 {lab=VDD}
N 520 -720 560 -720 {lab=KI}
N 800 -880 800 -810 {lab=VDD}
N 800 -780 840 -780 {lab=VDD}
N 840 -880 840 -640 {lab=VDD}
N 800 -640 840 -640 {lab=VDD}
N 800 -750 800 -670 {lab=XP}
N 740 -780 760 -780 {lab=VCP}
N 740 -640 760 -640 {lab=VCP}
N 740 -780 740 -520 {lab=VCP}
N 740 -520 800 -520 {lab=VCP}
N 800 -610 800 -520 {lab=VCP}
N 800 -520 800 -230 {lab=VCP}
N 800 -520 960 -520 {lab=VCP}
N 960 -520 960 -640 {lab=VCP}
N 960 -640 1060 -640 {lab=VCP}
N 800 -200 840 -200 {lab=VSS}
N 800 -60 840 -60 {lab=VSS}
N 720 -60 760 -60 {lab=VN}
N 700 80 760 80 {lab=KI}
N 800 110 800 400 {lab=VSS}
N 800 80 840 80 {lab=VSS}
N 840 -200 840 400 {lab=VSS}
N 800 -170 800 -90 {lab=VCP1}
N 800 -30 800 50 {lab=QF}
N 1100 -880 1100 -810 {lab=VDD}
N 1060 -780 1100 -780 {lab=VDD}
N 1060 -880 1060 -780 {lab=VDD}
N 1100 -640 1140 -640 {lab=VDD}
N 1100 -750 1100 -670 {lab=D1P}
N 1100 -610 1100 -400 {lab=VN}
N 1100 -400 1100 -230 {lab=VN}
N 1100 -400 1300 -400 {lab=VN}
N 1300 -400 1300 -60 {lab=VN}
N 1020 -200 1060 -200 {lab=VCN}
N 1100 -200 1140 -200 {lab=VSS}
N 1100 -170 1100 -90 {lab=D1N}
N 1100 -30 1100 400 {lab=VSS}
N 1060 -60 1100 -60 {lab=VSS}
N 1060 -60 1060 400 {lab=VSS}
N 1140 -780 1260 -780 {lab=VP}
N 1260 -780 1460 -780 {lab=VP}
N 1260 -780 1260 -520 {lab=VP}
N 1260 -520 1500 -520 {lab=VP}
N 1140 -60 1300 -60 {lab=VN}
N 1300 -60 1460 -60 {lab=VN}
N 1300 -60 1300 70 {lab=VN}
N 1300 130 1300 400 {lab=VSS}
N 1300 100 1340 100 {lab=VSS}
N 1340 100 1340 400 {lab=VSS}
N 1220 100 1260 100 {lab=KB}
N 1500 -880 1500 -810 {lab=VDD}
N 1500 -780 1540 -780 {lab=VDD}
N 1540 -880 1540 -640 {lab=VDD}
N 1420 -640 1460 -640 {lab=VCP}
N 1500 -640 1540 -640 {lab=VDD}
N 1500 -750 1500 -670 {lab=D2P}
N 1500 -610 1500 -520 {lab=VP}
N 1500 -520 1500 -230 {lab=VP}
N 1420 -200 1460 -200 {lab=VCN}
N 1500 -200 1540 -200 {lab=VSS}
N 1500 -60 1540 -60 {lab=VSS}
N 1500 -170 1500 -90 {lab=D2N}
N 1500 -30 1500 0 {lab=VS}
N 1500 0 2000 0 {lab=VS}
N 1660 -880 1660 -730 {lab=VDD}
N 1660 -670 1660 -520 {lab=VP}
N 1500 -520 1660 -520 {lab=VP}
N 1540 -700 1660 -700 {lab=VDD}
N 1700 -700 1740 -700 {lab=KI}
N 1660 200 1780 200 {lab=TAP}
N 1700 230 1740 230 {lab=RSEL}
N 1780 260 1780 400 {lab=VSS}
N 1780 230 1820 230 {lab=VSS}
N 1820 230 1820 400 {lab=VSS}
N 2000 -1000 2000 -810 {lab=VDD}
N 1960 -780 2000 -780 {lab=VDD}
N 1960 -1000 1960 -780 {lab=VDD}
N 2300 -1000 2300 -810 {lab=VDD}
N 2300 -780 2340 -780 {lab=VDD}
N 2340 -1000 2340 -640 {lab=VDD}
N 2040 -780 2200 -780 {lab=UD}
N 2200 -780 2260 -780 {lab=UD}
N 2200 -780 2200 -700 {lab=UD}
N 2200 -700 2300 -700 {lab=UD}
N 2300 -750 2300 -700 {lab=UD}
N 2300 -700 2300 -560 {lab=UD}
N 2300 -560 2300 -230 {lab=UD}
N 2400 -1000 2400 -670 {lab=VDD}
N 2400 -610 2400 -560 {lab=UD}
N 2300 -560 2400 -560 {lab=UD}
N 2340 -640 2400 -640 {lab=VDD}
N 2440 -640 2480 -640 {lab=KI}
N 2220 -200 2260 -200 {lab=VN}
N 2300 -200 2340 -200 {lab=VSS}
N 2220 -60 2260 -60 {lab=KI}
N 2300 -30 2300 400 {lab=VSS}
N 2300 -60 2340 -60 {lab=VSS}
N 2340 -200 2340 400 {lab=VSS}
N 2300 -170 2300 -90 {lab=UF}
N 1920 -200 1960 -200 {lab=VCN}
N 2000 -200 2060 -200 {lab=VSS}
N 1920 -60 1960 -60 {lab=VN}
N 2000 -30 2000 0 {lab=VS}
N 2000 -60 2060 -60 {lab=VSS}
N 2000 -170 2000 -90 {lab=SD}
N 2000 -750 2000 -400 {lab=UP}
N 2000 -400 2000 -230 {lab=UP}
N 2100 -400 2100 -330 {lab=UP}
N 2000 -400 2100 -400 {lab=UP}
N 2100 -270 2100 400 {lab=VSS}
N 2060 -300 2100 -300 {lab=VSS}
N 2060 -300 2060 400 {lab=VSS}
N 2140 -300 2180 -300 {lab=KB}
N 2600 -880 2780 -880 {lab=VDD}
N 2700 -880 2700 -810 {lab=VDD}
N 2700 -780 2740 -780 {lab=VDD}
N 2740 -880 2740 -640 {lab=VDD}
N 2620 -780 2660 -780 {lab=VP}
N 2700 -640 2740 -640 {lab=VDD}
N 2620 -640 2660 -640 {lab=VCP}
N 2700 -750 2700 -670 {lab=DOP}
N 2700 -610 2700 -400 {lab=ND}
N 2700 -400 2700 -160 {lab=ND}
N 2700 -160 2700 -90 {lab=ND}
N 2700 -30 2700 400 {lab=VSS}
N 2660 -60 2700 -60 {lab=VSS}
N 2600 -400 2600 -330 {lab=ND}
N 2600 -400 2700 -400 {lab=ND}
N 2600 -270 2600 400 {lab=VSS}
N 2600 -300 2660 -300 {lab=VSS}
N 2660 -300 2660 400 {lab=VSS}
N 2520 -300 2560 -300 {lab=KB}
N 2740 -60 2840 -60 {lab=ND}
N 2840 -60 2960 -60 {lab=ND}
N 2840 -60 2840 -160 {lab=ND}
N 2700 -160 2840 -160 {lab=ND}
N 3000 -30 3000 400 {lab=VSS}
N 3000 -60 3040 -60 {lab=VSS}
N 3040 -340 3040 400 {lab=VSS}
N 2920 -200 2960 -200 {lab=UP}
N 3000 -200 3040 -200 {lab=VSS}
N 2920 -340 2960 -340 {lab=KI}
N 3000 -340 3040 -340 {lab=VSS}
N 3000 -310 3000 -230 {lab=OK}
N 3000 -170 3000 -90 {lab=OD}
N 3000 -370 3000 -480 {lab=RP}
N 3000 -480 3120 -480 {lab=RP}
N 200 700 2240 700 {lab=VDD}
N 200 1500 2240 1500 {lab=VSS}
N 400 700 400 770 {lab=VDD}
N 320 800 360 800 {lab=KB}
N 400 800 440 800 {lab=VDD}
N 400 940 440 940 {lab=VDD}
N 440 700 440 940 {lab=VDD}
N 400 830 400 910 {lab=P1}
N 400 970 400 1060 {lab=UPB}
N 400 1060 400 1170 {lab=UPB}
N 400 1230 400 1500 {lab=VSS}
N 400 1200 440 1200 {lab=VSS}
N 440 1200 440 1500 {lab=VSS}
N 320 940 360 940 {lab=UP}
N 320 1200 360 1200 {lab=UP}
N 320 940 320 1200 {lab=UP}
N 240 1060 320 1060 {lab=UP}
N 600 1170 600 1060 {lab=UPB}
N 520 1200 560 1200 {lab=KB}
N 600 1230 600 1500 {lab=VSS}
N 600 1200 640 1200 {lab=VSS}
N 640 1200 640 1500 {lab=VSS}
N 400 1060 1220 1060 {lab=UPB}
N 720 1060 720 1200 {lab=UPB}
N 720 1200 760 1200 {lab=UPB}
N 800 1170 800 1120 {lab=VP}
N 800 1200 840 1200 {lab=VSS}
N 800 1230 800 1310 {lab=SP}
N 720 1340 760 1340 {lab=KI}
N 800 1370 800 1500 {lab=VSS}
N 800 1340 840 1340 {lab=VSS}
N 840 1200 840 1500 {lab=VSS}
N 920 1060 920 1200 {lab=UPB}
N 920 1200 960 1200 {lab=UPB}
N 1000 1170 1000 1120 {lab=D2N}
N 1000 1230 1000 1280 {lab=VS}
N 1000 1200 1040 1200 {lab=VSS}
N 1040 1200 1040 1500 {lab=VSS}
N 1300 700 1300 910 {lab=VDD}
N 1300 940 1340 940 {lab=VDD}
N 1340 700 1340 940 {lab=VDD}
N 1300 1230 1300 1500 {lab=VSS}
N 1300 1200 1340 1200 {lab=VSS}
N 1340 1200 1340 1500 {lab=VSS}
N 1220 940 1260 940 {lab=UPB}
N 1220 1200 1260 1200 {lab=UPB}
N 1220 940 1220 1200 {lab=UPB}
N 1300 970 1300 1060 {lab=SGD}
N 1300 1060 1300 1170 {lab=SGD}
N 1300 1060 2060 1060 {lab=SGD}
N 1600 700 1600 770 {lab=VDD}
N 1460 1060 1460 800 {lab=SGD}
N 1460 800 1560 800 {lab=SGD}
N 1600 800 1640 800 {lab=VDD}
N 1600 940 1640 940 {lab=VDD}
N 1640 700 1640 940 {lab=VDD}
N 1530 940 1560 940 {lab=KB}
N 1600 830 1600 910 {lab=SN}
N 1600 970 1600 1010 {lab=VN}
N 1900 700 1900 770 {lab=VDD}
N 1760 1060 1760 800 {lab=SGD}
N 1760 800 1860 800 {lab=SGD}
N 1900 800 1940 800 {lab=VDD}
N 1900 940 1940 940 {lab=VDD}
N 1940 700 1940 940 {lab=VDD}
N 1830 940 1860 940 {lab=KB}
N 1900 830 1900 910 {lab=SC}
N 1900 970 1900 1010 {lab=VCN}
N 2200 910 2200 860 {lab=VCP}
N 2060 1060 2060 940 {lab=SGD}
N 2060 940 2160 940 {lab=SGD}
N 2200 940 2240 940 {lab=VDD}
N 2240 700 2240 940 {lab=VDD}
N 2200 970 2200 1170 {lab=SQ}
N 2120 1200 2160 1200 {lab=KI}
N 2200 1230 2200 1500 {lab=VSS}
N 2200 1200 2240 1200 {lab=VSS}
N 2240 1200 2240 1500 {lab=VSS}
C {iopin.sym} 40 -1000 0 1 {name=p0 lab=VDD}
C {iopin.sym} 40 400 0 1 {name=p1 lab=VSS}
C {ipin.sym} 700 80 0 0 {name=p2 lab=KI}
C {ipin.sym} 100 -940 0 0 {name=p3 lab=KB}
C {ipin.sym} 1700 230 0 0 {name=p4 lab=RSEL}
C {iopin.sym} 3120 -480 0 0 {name=p5 lab=RP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -60 0 1 {name=MN1 l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -60 0 0 {name=MN2[1:8] l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -200 0 0 {name=MNC1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -200 0 0 {name=MNC2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -780 0 1 {name=MP1 l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -780 0 0 {name=MP2 l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -640 0 0 {name=MPC1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -640 0 0 {name=MPC2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 230 0 0 {name=MSW l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -780 0 0 {name=MPB l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -640 0 1 {name=MPBC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -200 0 0 {name=MNT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -60 0 0 {name=MNB l=15u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CCN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -60 0 0 {name=MNQ l=0.5u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 80 0 0 {name=MNQF l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -200 0 0 {name=MNQC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -640 0 0 {name=MPT l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -780 0 0 {name=MPB2 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -780 0 0 {name=MPO[1:2] l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -640 0 0 {name=MPCO l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -60 0 1 {name=MND l=6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -60 0 0 {name=MNO l=6u w=13.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -340 0 0 {name=MSOK l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -200 0 0 {name=MSO l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -200 0 0 {name=MNU l=0.5u w=25u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -60 0 0 {name=MNUF l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -780 0 0 {name=MPUD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -780 0 1 {name=MPU l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -60 0 0 {name=MNS l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -200 0 0 {name=MNSC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1200 0 0 {name=MIN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 940 0 0 {name=MIP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 800 0 0 {name=MIP1E l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1200 0 0 {name=MFU l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1200 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 940 0 0 {name=MIP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1200 0 0 {name=MSP l=80u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1340 0 0 {name=MSPE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 940 0 0 {name=MSQ l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1200 0 0 {name=MSQE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1200 0 0 {name=MSN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 800 0 0 {name=MSD l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 940 0 0 {name=MSE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 800 0 0 {name=MSC l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 940 0 0 {name=MSCE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -700 0 1 {name=MCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -720 0 0 {name=MCCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -640 0 1 {name=MCUD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 100 0 0 {name=MCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -200 0 0 {name=MCCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 -300 0 0 {name=MCD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -300 0 1 {name=MCU l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1620 100 0 0 {name=R[1:6] w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 300 0 0 {name=R[7:59] w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 70 0 0 {name=l1 lab=VS,R[1:5]}
C {lab_pin.sym} 1620 130 0 0 {name=l2 lab=R[1:5],TAP}
C {lab_pin.sym} 1620 270 0 0 {name=l3 lab=TAP,R[7:58]}
C {lab_pin.sym} 1620 330 0 0 {name=l4 lab=R[7:58],VSS}
C {lab_pin.sym} 1660 200 0 0 {name=l5 lab=TAP}
C {lab_pin.sym} 160 -200 0 0 {name=l6 lab=KB}
C {lab_pin.sym} 320 -780 0 0 {name=l7 lab=VP}
C {lab_pin.sym} 360 -640 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 720 -60 0 0 {name=l9 lab=VN}
C {lab_pin.sym} 520 -720 0 0 {name=l10 lab=KI}
C {lab_pin.sym} 1140 -640 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l12 lab=VCN}
C {lab_pin.sym} 1140 -200 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l14 lab=KB}
C {lab_pin.sym} 1420 -640 0 0 {name=l15 lab=VCP}
C {lab_pin.sym} 1420 -200 0 0 {name=l16 lab=VCN}
C {lab_pin.sym} 1540 -200 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1540 -60 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1740 -700 0 1 {name=l19 lab=KI}
C {lab_pin.sym} 2480 -640 0 1 {name=l20 lab=KI}
C {lab_pin.sym} 2220 -200 0 0 {name=l21 lab=VN}
C {lab_pin.sym} 2220 -60 0 0 {name=l22 lab=KI}
C {lab_pin.sym} 1920 -200 0 0 {name=l23 lab=VCN}
C {lab_pin.sym} 1920 -60 0 0 {name=l24 lab=VN}
C {lab_pin.sym} 2180 -300 0 1 {name=l25 lab=KB}
C {lab_pin.sym} 2600 -880 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 2620 -780 0 0 {name=l27 lab=VP}
C {lab_pin.sym} 2620 -640 0 0 {name=l28 lab=VCP}
C {lab_pin.sym} 2520 -300 0 0 {name=l29 lab=KB}
C {lab_pin.sym} 2920 -200 0 0 {name=l30 lab=UP}
C {lab_pin.sym} 2920 -340 0 0 {name=l31 lab=KI}
C {lab_pin.sym} 200 700 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 200 1500 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l34 lab=KB}
C {lab_pin.sym} 240 1060 0 0 {name=l35 lab=UP}
C {lab_pin.sym} 520 1200 0 0 {name=l36 lab=KB}
C {lab_pin.sym} 800 1120 0 1 {name=l37 lab=VP}
C {lab_pin.sym} 720 1340 0 0 {name=l38 lab=KI}
C {lab_pin.sym} 1000 1120 0 1 {name=l39 lab=D2N}
C {lab_pin.sym} 1000 1280 0 1 {name=l40 lab=VS}
C {lab_pin.sym} 1530 940 0 0 {name=l41 lab=KB}
C {lab_pin.sym} 1600 1010 0 1 {name=l42 lab=VN}
C {lab_pin.sym} 1830 940 0 0 {name=l43 lab=KB}
C {lab_pin.sym} 1900 1010 0 1 {name=l44 lab=VCN}
C {lab_pin.sym} 2200 860 0 1 {name=l45 lab=VCP}
C {lab_pin.sym} 2120 1200 0 0 {name=l46 lab=KI}
C {lab_wire.sym} 340 -880 0 0 {name=l76 lab=VDD}
C {lab_wire.sym} 400 -710 0 0 {name=l47 lab=VCN1}
C {lab_wire.sym} 400 -130 0 0 {name=l48 lab=XN}
C {lab_wire.sym} 500 -400 0 0 {name=l49 lab=VCN}
C {lab_wire.sym} 800 -710 0 0 {name=l50 lab=XP}
C {lab_wire.sym} 800 -130 0 0 {name=l51 lab=VCP1}
C {lab_wire.sym} 800 10 0 0 {name=l52 lab=QF}
C {lab_wire.sym} 880 -520 0 0 {name=l53 lab=VCP}
C {lab_wire.sym} 1100 -710 0 0 {name=l54 lab=D1P}
C {lab_wire.sym} 1100 -130 0 0 {name=l55 lab=D1N}
C {lab_wire.sym} 1200 -400 0 0 {name=l56 lab=VN}
C {lab_wire.sym} 1360 -520 0 0 {name=l57 lab=VP}
C {lab_wire.sym} 1500 -710 0 0 {name=l58 lab=D2P}
C {lab_wire.sym} 1500 -130 0 0 {name=l59 lab=D2N}
C {lab_wire.sym} 1760 0 0 0 {name=l60 lab=VS}
C {lab_wire.sym} 2000 -130 0 0 {name=l61 lab=SD}
C {lab_wire.sym} 2000 -600 0 0 {name=l62 lab=UP}
C {lab_wire.sym} 2300 -130 0 0 {name=l63 lab=UF}
C {lab_wire.sym} 2300 -400 0 0 {name=l64 lab=UD}
C {lab_wire.sym} 2700 -710 0 0 {name=l65 lab=DOP}
C {lab_wire.sym} 2700 -300 0 0 {name=l66 lab=ND}
C {lab_wire.sym} 3000 -270 0 0 {name=l67 lab=OK}
C {lab_wire.sym} 3000 -130 0 0 {name=l68 lab=OD}
C {lab_wire.sym} 400 870 0 0 {name=l69 lab=P1}
C {lab_wire.sym} 500 1060 0 0 {name=l70 lab=UPB}
C {lab_wire.sym} 800 1270 0 0 {name=l71 lab=SP}
C {lab_wire.sym} 1400 1060 0 0 {name=l72 lab=SGD}
C {lab_wire.sym} 1600 870 0 0 {name=l73 lab=SN}
C {lab_wire.sym} 1900 870 0 0 {name=l74 lab=SC}
C {lab_wire.sym} 2200 1080 0 0 {name=l75 lab=SQ}
