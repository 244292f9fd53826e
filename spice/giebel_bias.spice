* Giebel-Bias top level, hand-written
* leaf blocks come from the netlisted schematics in build/xschem

.subckt giebel_bias VDD VSS EN RANGE ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ISNK3
xcontrol VDD VSS EN RANGE ENB ENA RSEL VP VCP VN VCN control
xcore VDD VSS RSEL VP VCP VN VCN bias_core
xcascode VDD VSS VP VCP VN VCN casc_bias
xstartup VDD VSS ENA VP VCP VN VCN VNO KI KB RP RSEL startup
xkick VDD VSS KI KB RSEL RP kick_ref
xsource VDD VSS VP VCP ISRC0 ISRC1 ISRC2 ISRC3 out_src
xsink VDD VSS ENB VP VCP VCN VNO ISNK0 ISNK1 ISNK2 ISNK3 out_snk
.ends giebel_bias
