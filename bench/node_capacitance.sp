node_capacitance: small-signal capacitance of VN and VS of the drawn core at its operating point, 500 nA range
.include $ROOT/bench/lib/fixtures.spice
.include $ROOT/spice/giebel_bias.spice

* OPERATING POINT
* the whole IP settles after a 1 us ramp; its gate voltages are then copied onto
* the ports of a second core, whose loop they cut
vsupply ramp 0 pwl(0 0 1u {vdd})
rsupply ramp supply 10
ren ramp en 1k
rrange 0 range 1k
xlow supply en range ip_loaded

* CORE UNDER TEST
* every port is held at AC ground except the one driven; VS is left free
vdd_core vdd_core 0 {vdd}
vp_core vp_core 0 0
vcp_core vcp_core 0 0
vn_core vn_core 0 0 ac 0
vcn_core vcn_core 0 0
xcore vdd_core 0 0 vp_core vcp_core vn_core vcn_core bias_core
iinject 0 xcore.vs dc 0 ac 0

.control
save v(xlow.xip.vp) v(xlow.xip.vcp) v(xlow.xip.vn) v(xlow.xip.vcn) i(vn_core) v(xcore.vs)
tran 20n 40u uic
let vp_final = v(xlow.xip.vp)[length(v(xlow.xip.vp)) - 1]
let vcp_final = v(xlow.xip.vcp)[length(v(xlow.xip.vcp)) - 1]
let vn_final = v(xlow.xip.vn)[length(v(xlow.xip.vn)) - 1]
let vcn_final = v(xlow.xip.vcn)[length(v(xlow.xip.vcn)) - 1]
alter vp_core dc = vp_final
alter vcp_core dc = vcp_final
alter vn_core dc = vn_final
alter vcn_core dc = vcn_final

echo "vn = $&vn_final"

* C = Im(Y) / omega at 100 kHz, far below the loop's own poles
alter vn_core ac = 1
ac lin 1 1e5 1e5
let c_vn = -imag(i(vn_core)) / (2 * pi * 1e5) * 1e12
echo "c_vn = $&c_vn"
alter vn_core ac = 0
alter iinject ac = 1
ac lin 1 1e5 1e5
let c_s = imag(1 / v(xcore.vs)) / (2 * pi * 1e5) * 1e12
let c_vn_over_c_s = ac1.c_vn / c_s
echo "c_s = $&c_s"
echo "c_vn_over_c_s = $&c_vn_over_c_s"
.endc
.end
