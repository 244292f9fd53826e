mismatch: outputs 0 and 1 of each kind after a 1 us supply ramp, both ranges
.include $ROOT/bench/lib/fixtures.spice
.include $ROOT/spice/giebel_bias.spice

* SUPPLY AND PINS
vsupply ramp 0 pwl(0 0 1u {vdd})
rsupply ramp supply 10
ren ramp en 1k
rrange_high ramp range_high 1k
rrange_low 0 range_low 1k

xlow supply en range_low ip_loaded
xhigh supply en range_high ip_loaded

.control
save i(v.xlow.xsrc0.vmeter) i(v.xlow.xsrc1.vmeter) i(v.xlow.xsnk0.vmeter) i(v.xlow.xsnk1.vmeter)
save i(v.xhigh.xsrc0.vmeter) i(v.xhigh.xsrc1.vmeter) i(v.xhigh.xsnk0.vmeter) i(v.xhigh.xsnk1.vmeter)
tran 50n 16u uic
foreach output src0 src1 snk0 snk1
  let dut_low_{$output} = i(v.xlow.x{$output}.vmeter)
  let dut_high_{$output} = i(v.xhigh.x{$output}.vmeter)
end
set wr_singlescale
set wr_vecnames
wrdata currents.dat dut_low_src0 dut_low_src1 dut_low_snk0 dut_low_snk1 dut_high_src0 dut_high_src1 dut_high_snk0 dut_high_snk1
.endc
.end
