line: every output held at 2.2 V, then after a slow ramp to 3.6 V, both ranges
.include $ROOT/bench/lib/fixtures.spice
.include $ROOT/spice/giebel_bias.spice

* SUPPLY AND PINS
* 2.2 V window 25-30 us, 3.6 V window 145-150 us (see the bench's post line)
vsupply ramp 0 pwl(0 0 1u 2.2 30u 2.2 130u 3.6)
rsupply ramp supply 10
ren ramp en 1k
rrange_high ramp range_high 1k
rrange_low 0 range_low 1k

xlow supply en range_low ip_loaded
xhigh supply en range_high ip_loaded

.control
save i(v.xlow.xsrc0.vmeter) i(v.xlow.xsrc1.vmeter) i(v.xlow.xsrc2.vmeter) i(v.xlow.xsrc3.vmeter)
save i(v.xlow.xsnk0.vmeter) i(v.xlow.xsnk1.vmeter) i(v.xlow.xsnk2.vmeter) i(v.xlow.xsnk3.vmeter)
save i(v.xhigh.xsrc0.vmeter) i(v.xhigh.xsrc1.vmeter) i(v.xhigh.xsrc2.vmeter) i(v.xhigh.xsrc3.vmeter)
save i(v.xhigh.xsnk0.vmeter) i(v.xhigh.xsnk1.vmeter) i(v.xhigh.xsnk2.vmeter) i(v.xhigh.xsnk3.vmeter)
tran 50n 150u uic
foreach output src0 src1 src2 src3 snk0 snk1 snk2 snk3
  let dut_low_{$output} = i(v.xlow.x{$output}.vmeter)
  let dut_high_{$output} = i(v.xhigh.x{$output}.vmeter)
end
set wr_singlescale
set wr_vecnames
wrdata currents.dat dut_low_src0 dut_low_src1 dut_low_src2 dut_low_src3 dut_low_snk0 dut_low_snk1 dut_low_snk2 dut_low_snk3 dut_high_src0 dut_high_src1 dut_high_src2 dut_high_src3 dut_high_snk0 dut_high_snk1 dut_high_snk2 dut_high_snk3
.endc
.end
