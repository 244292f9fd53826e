v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {90 um2 each for 2% sigma} 260 -100 0 0 0.2 0.2 {layer=8}
T {small drain, little pin to VDD coupling} 260 0 0 0 0.2 0.2 {layer=8}
C {iopin.sym} 0 -160 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 220 0 1 {name=p1 lab=VSS}
C {ipin.sym} 100 -80 0 0 {name=p2 lab=VP}
C {ipin.sym} 100 20 0 0 {name=p3 lab=VCP}
C {opin.sym} 640 180 0 0 {name=p4 lab=ISRC0}
C {opin.sym} 640 210 0 0 {name=p5 lab=ISRC1}
C {opin.sym} 640 240 0 0 {name=p6 lab=ISRC2}
C {opin.sym} 640 270 0 0 {name=p7 lab=ISRC3}
N 0 -160 200 -160 {lab=VDD}
N 200 -160 240 -160 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -80 0 0 {name=M[0:3] l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 160 -80 100 -80 {lab=VP}
N 200 -160 200 -110 {lab=VDD}
N 200 -80 240 -80 {lab=VDD}
N 240 -80 240 -160 {lab=VDD}
N 200 -50 200 -30 {lab=S0,S1,S2,S3 bus=true}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=S0,S1,S2,S3}
N 200 -30 200 -10 {lab=S0,S1,S2,S3 bus=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 20 0 0 {name=MC[0:3] l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 160 20 100 20 {lab=VCP}
N 200 20 240 20 {lab=VDD}
C {lab_pin.sym} 240 20 0 1 {name=l2 lab=VDD}
N 200 50 200 100 {lab=ISRC0,ISRC1,ISRC2,ISRC3 bus=true}
N 200 100 360 100 {lab=ISRC0,ISRC1,ISRC2,ISRC3 bus=true}
N 360 100 520 100 {lab=ISRC0,ISRC1,ISRC2,ISRC3 bus=true}
C {lab_pin.sym} 520 100 0 1 {name=l3 lab=ISRC0,ISRC1,ISRC2,ISRC3}
