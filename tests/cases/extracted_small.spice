* small extracted block for tests/test_node_caps.py
.subckt small VDD VSS OUT BIAS
X0 OUT BIAS mid VDD sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u
X1 mid VDD OUT VDD sg13_hv_pmos ad=1p pd=4u as=0.5p
+ ps=3u w=2u l=0.5u
X2 BIAS BIAS VSS VSS sg13_hv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.5u
C0 OUT VDD 1.5e-15
C1 VDD OUT 2.5f
C2 OUT VSS 7e-16
C3 BIAS VSS 3e-15
C4 OUT OUT 9e-15
.ends small
