v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copies the loop current from VP} -150 -370 0 0 0.2 0.2 {layer=8}
T {small drain, VNO must stay with VSS} -150 -270 0 0 0.2 0.2 {layer=8}
T {own reference, same unit as the sinks} -150 -10 0 0 0.2 0.2 {layer=8}
T {clamp, VNO must not hold
charge while disabled} 290 45 0 0 0.2 0.2 {layer=8}
T {224 um2 each for 2% sigma} 940 -20 0 0 0.2 0.2 {layer=8}
C {iopin.sym} 0 -440 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 120 0 1 {name=p1 lab=VSS}
C {ipin.sym} 480 60 0 0 {name=p2 lab=ENB}
C {ipin.sym} 100 -360 0 0 {name=p3 lab=VP}
C {ipin.sym} 100 -260 0 0 {name=p4 lab=VCP}
C {ipin.sym} 100 -100 0 0 {name=p5 lab=VCN}
C {iopin.sym} 100 -180 0 1 {name=p6 lab=VNO}
C {opin.sym} 1340 -140 0 0 {name=p7 lab=ISNK0}
C {opin.sym} 1340 -110 0 0 {name=p8 lab=ISNK1}
C {opin.sym} 1340 -80 0 0 {name=p9 lab=ISNK2}
C {opin.sym} 1340 -50 0 0 {name=p10 lab=ISNK3}
N 0 -440 200 -440 {lab=VDD}
N 200 -440 240 -440 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -360 0 0 {name=MR l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 -440 200 -390 {lab=VDD}
N 200 -360 240 -360 {lab=VDD}
N 240 -360 240 -440 {lab=VDD}
N 160 -360 100 -360 {lab=VP}
N 200 -330 200 -290 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -260 0 0 {name=MRC l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 160 -260 100 -260 {lab=VCP}
N 200 -260 280 -260 {lab=VDD}
C {lab_pin.sym} 280 -260 0 1 {name=l1 lab=VDD}
N 200 -230 200 -180 {lab=VNO}
N 200 -180 200 -130 {lab=VNO}
N 100 -180 200 -180 {lab=VNO}
N 200 -180 400 -180 {lab=VNO}
N 400 -180 400 0 {lab=VNO}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -100 0 0 {name=MNRC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 160 -100 100 -100 {lab=VCN}
N 200 -100 280 -100 {lab=VSS}
C {lab_pin.sym} 280 -100 0 1 {name=l2 lab=VSS}
N 200 -70 200 -30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 0 0 1 {name=MNR l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 200 0 160 0 {lab=VSS}
N 160 0 160 120 {lab=VSS}
N 200 30 200 120 {lab=VSS}
N 240 0 400 0 {lab=VNO}
N 400 0 560 0 {lab=VNO}
N 560 0 680 0 {lab=VNO}
N 680 0 840 0 {lab=VNO}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 60 0 0 {name=MCL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 0 560 30 {lab=VNO}
N 520 60 480 60 {lab=ENB}
N 560 60 600 60 {lab=VSS}
N 600 60 600 120 {lab=VSS}
N 560 90 560 120 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -100 0 0 {name=MC[0:3] l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 840 -100 800 -100 {lab=VCN}
C {lab_pin.sym} 800 -100 0 0 {name=l3 lab=VCN}
N 880 -100 960 -100 {lab=VSS}
C {lab_pin.sym} 960 -100 0 1 {name=l4 lab=VSS}
N 880 -70 880 -30 {bus=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 0 0 0 {name=M[0:3] l=2.8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 0 920 0 {lab=VSS}
N 920 0 920 120 {lab=VSS}
N 880 30 880 120 {lab=VSS}
N 880 -130 880 -180 {lab=ISNK0,ISNK1,ISNK2,ISNK3 bus=true}
N 880 -180 1080 -180 {lab=ISNK0,ISNK1,ISNK2,ISNK3 bus=true}
N 1080 -180 1340 -180 {lab=ISNK0,ISNK1,ISNK2,ISNK3 bus=true}
C {lab_pin.sym} 1340 -180 0 0 {name=l5 lab=ISNK0,ISNK1,ISNK2,ISNK3}
N 0 120 160 120 {lab=VSS}
N 160 120 200 120 {lab=VSS}
N 200 120 560 120 {lab=VSS}
N 560 120 600 120 {lab=VSS}
N 600 120 680 120 {lab=VSS}
N 680 120 880 120 {lab=VSS}
N 880 120 920 120 {lab=VSS}
