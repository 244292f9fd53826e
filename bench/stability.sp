stability: EN rise at the corner supply, then 200 mV supply steps from 3.3 V with 100 ns edges, both ranges
.include $ROOT/bench/lib/fixtures.spice
.include $ROOT/spice/giebel_bias.spice

* SUPPLY
* EN at 20 us on the corner supply; 3.3 V from 80 us; step up at 100 us and back at 130 us;
* 2.2 V from 180 us, step up at 190 us; 3.6 V from 240 us, step down at 250 us; 3.3 V from 290 us
vsupply ramp 0 pwl(0 0 1u {vdd} 60u {vdd} 80u 3.3 100u 3.3 100.1u 3.5 130u 3.5 130.1u 3.3
+ 160u 3.3 180u 2.2 190u 2.2 190.1u 2.4 220u 2.4 240u 3.6 250u 3.6 250.1u 3.4 280u 3.4 290u 3.3)
rsupply ramp supply 10

* PINS
* each pin is the supply times a logic state with 10 ns edges, so no pin rises above VDD
* main pair: EN at 20 us; RANGE of the low instance up at 300 us and back at 330 us
* range change while disabled: 5 uA range running, EN low at 40 us, RANGE low at 45 us,
* EN high at 50 us; its own supply resistor keeps its edges off the main pair
venable_state enable_state 0 pwl(0 0 20u 0 20.01u 1)
vtoggle_state toggle_state 0 pwl(0 0 300u 0 300.01u 1 330u 1 330.01u 0)
vsequence_en_state sequence_en_state 0 pwl(0 0 20u 0 20.01u 1 40u 1 40.01u 0 50u 0 50.01u 1)
vsequence_range_state sequence_range_state 0 pwl(0 1 45u 1 45.01u 0)
ben en_source 0 v=v(ramp)*v(enable_state)
btoggle toggle_source 0 v=v(ramp)*v(toggle_state)
bsequence_en sequence_en_source 0 v=v(ramp)*v(sequence_en_state)
bsequence_range sequence_range_source 0 v=v(ramp)*v(sequence_range_state)

ren en_source en 1k
rrange_high en_source range_high 1k
rrange_low toggle_source range_low 1k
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
tran 20n 360u 0 50n uic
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
