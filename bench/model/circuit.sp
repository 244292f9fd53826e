model circuit: every output of the whole IP at the corner, both ranges

.include header.spice
.include cells.spice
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
tran 20n 40u uic
foreach load xsrc0 xsrc1 xsrc2 xsrc3 xsnk0 xsnk1 xsnk2 xsnk3
  meas tran lo_{$load} avg i(v.xlow.{$load}.vmeter) from=36u to=40u
  meas tran hi_{$load} avg i(v.xhigh.{$load}.vmeter) from=36u to=40u
end
.endc
.end
