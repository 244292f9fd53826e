enable: every output after an EN rise on both ranges, and after EN returns with RANGE changed while disabled
.include $ROOT/bench/lib/fixtures.spice
.include $ROOT/spice/giebel_bias.spice

* SUPPLY
vsupply ramp 0 pwl(0 0 1u {vdd})
rsupply ramp supply 10

* PINS
* each pin is the supply times a logic state with 10 ns edges, so no pin rises above VDD
* main pair: EN at 10 us, one instance on each range
* range change while disabled: 5 uA range running, EN low at 30 us, RANGE low at 35 us,
* EN high at 40 us; its own supply resistor keeps its edges off the main pair
venable_state enable_state 0 pwl(0 0 10u 0 10.01u 1)
vsequence_en_state sequence_en_state 0 pwl(0 0 10u 0 10.01u 1 30u 1 30.01u 0 40u 0 40.01u 1)
vsequence_range_state sequence_range_state 0 pwl(0 1 35u 1 35.01u 0)
ben en_source 0 v=v(ramp)*v(enable_state)
bsequence_en sequence_en_source 0 v=v(ramp)*v(sequence_en_state)
bsequence_range sequence_range_source 0 v=v(ramp)*v(sequence_range_state)

ren en_source en 1k
rrange_high ramp range_high 1k
rrange_low 0 range_low 1k
xmain_low supply en range_low ip_loaded
xmain_high supply en range_high ip_loaded

rsupply_sequence ramp supply_sequence 10
rsequence_en sequence_en_source sequence_en 1k
rsequence_range sequence_range_source sequence_range 1k
xsequence_low supply_sequence sequence_en sequence_range ip_loaded

.control
set output_names = ( src0 src1 src2 src3 snk0 snk1 snk2 snk3 )
set instances = ( main_low main_high sequence_low )
foreach instance $instances
  foreach output $output_names
    save i(v.x{$instance}.x{$output}.vmeter)
  end
end
tran 20n 60u 0 50n uic
set columns = ( )
foreach instance $instances
  foreach output $output_names
    let {$instance}_{$output} = i(v.x{$instance}.x{$output}.vmeter)
    set columns = ( $columns {$instance}_{$output} )
  end
end
set wr_singlescale
set wr_vecnames
wrdata currents.dat $columns
.endc
.end
