* a leaf netlist with an ideal source and an unknown model, for the device test
.subckt broken VDD VSS OUT
XM1 OUT IN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
VBIAS IN VSS 0.6
XM2 OUT IN VDD VDD nokit_nmos w=1u l=0.5u
.ends
