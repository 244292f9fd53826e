enable: every output after an EN rise on both ranges, after EN raised again during the kick, and after EN returns with RANGE changed while disabled
.include $ROOT/bench/lib/fixtures.spice
.include $ROOT/spice/giebel_bias.spice

* SUPPLY
vsupply ramp 0 pwl(0 0 1u {vdd})
rsupply ramp supply 10

* PINS
* each pin is the supply times a logic state with 10 ns edges, so no pin rises above VDD
* both instances: EN at 10 us, low at 18 us; restart at 20 us, EN low again at 20.2 us
* while the kick runs, and high at 20.4 us
* 5 uA instance: then EN low at 28 us, RANGE low at 30 us and EN high at 32 us, the range
* change while disabled. Its own supply resistor keeps its edges off the 500 nA instance.
venable_state enable_state 0 pwl(0 0 10u 0 10.01u 1 18u 1 18.01u 0 20u 0 20.01u 1 20.2u 1 20.21u 0
+ 20.4u 0 20.41u 1)
vsequence_en_state sequence_en_state 0 pwl(0 0 10u 0 10.01u 1 18u 1 18.01u 0 20u 0 20.01u 1 20.2u 1
+ 20.21u 0 20.4u 0 20.41u 1 28u 1 28.01u 0 32u 0 32.01u 1)
vsequence_range_state sequence_range_state 0 pwl(0 1 30u 1 30.01u 0)
ben en_source 0 v=v(ramp)*v(enable_state)
bsequence_en sequence_en_source 0 v=v(ramp)*v(sequence_en_state)
bsequence_range sequence_range_source 0 v=v(ramp)*v(sequence_range_state)

ren en_source en 1k
rrange_low 0 range_low 1k
xmain_low supply en range_low ip_loaded

rsupply_sequence ramp supply_sequence 10
rsequence_en sequence_en_source sequence_en 1k
rsequence_range sequence_range_source sequence_range 1k
xsequence supply_sequence sequence_en sequence_range ip_loaded

.control
set output_names = ( src0 src1 src2 src3 snk0 snk1 snk2 snk3 )
foreach instance ( main_low sequence )
  foreach output $output_names
    save i(v.x{$instance}.x{$output}.vmeter)
  end
end
tran 20n 45u 0 50n uic

* the 5 uA instance's currents go out twice: as main_high for its EN rise and restart, and
* as sequence_low for the range change while disabled
set columns = ( )
foreach output $output_names
  let main_low_{$output} = i(v.xmain_low.x{$output}.vmeter)
  set columns = ( $columns main_low_{$output} )
end
foreach output $output_names
  let main_high_{$output} = i(v.xsequence.x{$output}.vmeter)
  set columns = ( $columns main_high_{$output} )
end
foreach output $output_names
  let sequence_low_{$output} = i(v.xsequence.x{$output}.vmeter)
  set columns = ( $columns sequence_low_{$output} )
end
set wr_singlescale
set wr_vecnames
wrdata currents.dat $columns
.endc
.end
