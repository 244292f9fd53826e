supply: supply current less the source outputs on both ranges, then with EN low
.include $ROOT/bench/lib/fixtures.spice
.include $ROOT/spice/giebel_bias.spice

* SUPPLIES AND PINS
* one supply for each range so that each current is read alone; EN falls at 40 us
vsupply_low ramp_low 0 pwl(0 0 1u {vdd})
vsupply_high ramp_high 0 pwl(0 0 1u {vdd})
rsupply_low ramp_low supply_low 10
rsupply_high ramp_high supply_high 10
ven en_source 0 pwl(0 0 1u {vdd} 40u {vdd} 40.01u 0)
ren en_source en 1k
rrange_high ramp_high range_high 1k
rrange_low 0 range_low 1k

xlow supply_low en range_low ip_loaded
xhigh supply_high en range_high ip_loaded

.control
tran 50n 80u uic
foreach range low high
  meas tran total_{$range} avg i(vsupply_{$range}) from=35u to=40u
  meas tran down_{$range} avg i(vsupply_{$range}) from=75u to=80u
  let sources_{$range} = i(v.x{$range}.xsrc0.vmeter)+i(v.x{$range}.xsrc1.vmeter)+i(v.x{$range}.xsrc2.vmeter)+i(v.x{$range}.xsrc3.vmeter)
  meas tran outputs_{$range} avg sources_{$range} from=35u to=40u
end
* a supply source delivering current reads negative
let idd_lo = (-total_low - outputs_low)*1e6
let idd_hi = (-total_high - outputs_high)*1e6
let ipd_low = -down_low*1e9
let ipd_high = -down_high*1e9
echo "idd_lo = $&idd_lo"
echo "idd_hi = $&idd_hi"
echo "ipd = $&ipd_low"
echo "ipd = $&ipd_high"
.endc
.end
