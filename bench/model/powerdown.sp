model power-down: supply current of the whole IP with EN low at three temperatures

.include header.spice
.include cells.spice
.include $ROOT/spice/giebel_bias.spice

vdd ramp 0 pwl(0 0 1u {vdd})
rsupply ramp supply 10
xip supply 0 0 0 s0 s1 s2 s3 k0 k1 k2 k3 giebel_bias
vs0 s0 0 {vdd-0.7}
vs1 s1 0 {vdd-0.7}
vs2 s2 0 {vdd-0.7}
vs3 s3 0 {vdd-0.7}
vk0 k0 0 0.7
vk1 k1 0 0.7
vk2 k2 0 0.7
vk3 k3 0 0.7

.control
foreach celsius -40 27 125
  option temp=$celsius
  tran 20n 10u uic
  meas tran ipd_$celsius avg i(vdd) from=8u to=10u
end
.endc
.end
