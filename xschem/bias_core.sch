v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:1 mirror, same unit as the outputs} -220 -410 0 0 0.2 0.2 {layer=8}
T {diode through MPC2} 620 -410 0 0 0.2 0.2 {layer=8}
T {EN settling against
step overshoot, VDD
on the bottom plate} 320 -470 0 0 0.2 0.2 {layer=8}
T {cascodes at IC < 1 for 5 uA} -220 -310 0 0 0.2 0.2 {layer=8}
T {6.3 fF: with the drawn core's
4 fF of VP-VN wiring, under
the 12 fF this loop was sized with;
VN on the bottom plate} 380 -225 0 0 0.2 0.2 {layer=8}
T {diode side, may leave
saturation when hot} -220 -115 0 0 0.2 0.2 {layer=8}
T {long for line rejection,
small drain on VP} 660 -115 0 0 0.2 0.2 {layer=8}
T {one pair unit,
diode through MNC1} -220 -15 0 0 0.2 0.2 {layer=8}
T {eight units of 50 um2,
IC 0.15 at 5 uA} 660 -15 0 0 0.2 0.2 {layer=8}
T {EN settling against
step overshoot, VSS
on the bottom plate} 320 100 0 0 0.2 0.2 {layer=8}
T {3.8 kOhm units,
the 5 uA range uses these three} 640 110 0 0 0.2 0.2 {layer=8}
T {shorted by MSW on the 5 uA range} 560 355 0 0 0.2 0.2 {layer=8}
T {Ron 43 Ohm at ss cold,
0.4% of the 5 uA resistor} 840 240 0 0 0.2 0.2 {layer=8}
C {iopin.sym} 0 -520 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 420 0 1 {name=p1 lab=VSS}
C {ipin.sym} 680 260 0 0 {name=p2 lab=RSEL}
C {iopin.sym} 660 -240 0 0 {name=p3 lab=VP}
C {ipin.sym} 20 -300 0 0 {name=p4 lab=VCP}
C {iopin.sym} -60 -180 0 1 {name=p5 lab=VN}
C {ipin.sym} 20 -100 0 0 {name=p6 lab=VCN}
N 0 -520 60 -520 {lab=VDD}
N 60 -520 100 -520 {lab=VDD}
N 100 -520 300 -520 {lab=VDD}
N 300 -520 500 -520 {lab=VDD}
N 500 -520 540 -520 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -400 0 1 {name=MP1 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 100 -520 100 -430 {lab=VDD}
N 100 -400 60 -400 {lab=VDD}
N 60 -400 60 -520 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -400 0 0 {name=MP2 l=1u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 -520 500 -430 {lab=VDD}
N 500 -400 540 -400 {lab=VDD}
N 540 -400 540 -520 {lab=VDD}
N 140 -400 300 -400 {lab=VP}
N 300 -400 460 -400 {lab=VP}
C {sg13g2_pr/cap_cmim.sym} 300 -470 2 0 {name=CP model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
N 300 -520 300 -500 {lab=VDD}
N 300 -440 300 -400 {lab=VP}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -300 0 0 {name=MPC1 l=0.5u w=45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 100 -370 100 -330 {}
N 60 -300 20 -300 {lab=VCP}
N 100 -300 180 -300 {lab=VDD}
C {lab_pin.sym} 180 -300 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 1 {name=MPC2 l=0.5u w=45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 -370 500 -330 {}
N 540 -300 580 -300 {lab=VCP}
C {lab_pin.sym} 580 -300 0 1 {name=l2 lab=VCP}
N 500 -300 420 -300 {lab=VDD}
C {lab_pin.sym} 420 -300 0 0 {name=l3 lab=VDD}
N 300 -400 300 -240 {lab=VP}
N 300 -240 500 -240 {lab=VP}
N 500 -270 500 -240 {lab=VP}
N 500 -240 500 -130 {lab=VP}
N 500 -240 660 -240 {lab=VP}
C {sg13g2_pr/cap_cmim.sym} 300 -210 0 0 {name=CC model=cap_cmim w=2.0u l=2.0u m=1 spiceprefix=X}
N 100 -270 100 -180 {lab=VN}
N 100 -180 100 -130 {lab=VN}
N -60 -180 100 -180 {lab=VN}
N 100 -180 300 -180 {lab=VN}
N 300 -180 300 0 {lab=VN}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -100 0 0 {name=MNC1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 -100 20 -100 {lab=VCN}
N 100 -100 180 -100 {lab=VSS}
C {lab_pin.sym} 180 -100 0 1 {name=l4 lab=VSS}
N 100 -70 100 -30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -100 0 1 {name=MNC2 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 -100 580 -100 {lab=VCN}
C {lab_pin.sym} 580 -100 0 1 {name=l5 lab=VCN}
N 500 -100 420 -100 {lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l6 lab=VSS}
N 500 -70 500 -30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 0 0 1 {name=MN1 l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 0 60 0 {lab=VSS}
N 60 0 60 420 {lab=VSS}
N 100 30 100 420 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MN2[1:8] l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 500 0 580 0 {lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l7 lab=VSS}
N 500 30 500 60 {lab=VS}
C {lab_pin.sym} 500 60 0 0 {name=l8 lab=VS}
N 140 0 300 0 {lab=VN}
N 300 0 460 0 {lab=VN}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=CN model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
N 300 0 300 30 {lab=VN}
N 300 90 300 420 {lab=VSS}
C {sg13g2_pr/rppd.sym} 500 140 0 0 {name=R[1:3] w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 500 90 500 110 {lab=VS,R[1:2] bus=true}
C {lab_pin.sym} 500 90 0 0 {name=l9 lab=VS,R[1:2]}
N 500 170 500 190 {lab=R[1:2],TAP bus=true}
C {lab_pin.sym} 500 190 0 0 {name=l10 lab=R[1:2],TAP}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=R[4:29] w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 500 250 500 270 {lab=TAP,R[4:28] bus=true}
C {lab_pin.sym} 500 250 0 0 {name=l11 lab=TAP,R[4:28]}
N 500 330 500 350 {lab=R[4:28],VSS bus=true}
C {lab_pin.sym} 500 350 0 0 {name=l12 lab=R[4:28],VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 260 0 0 {name=MSW l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 760 230 760 210 {lab=TAP}
C {lab_pin.sym} 760 210 0 0 {name=l13 lab=TAP}
N 720 260 680 260 {lab=RSEL}
N 760 260 800 260 {lab=VSS}
N 800 260 800 420 {lab=VSS}
N 760 290 760 420 {lab=VSS}
N 0 420 60 420 {lab=VSS}
N 60 420 100 420 {lab=VSS}
N 100 420 300 420 {lab=VSS}
N 300 420 760 420 {lab=VSS}
N 760 420 800 420 {lab=VSS}
