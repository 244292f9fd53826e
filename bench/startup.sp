startup: every output after a 1 us supply ramp, a 1 ms supply ramp and an EN rise, both ranges
.include $ROOT/bench/lib/fixtures.spice
.include $ROOT/spice/giebel_bias.spice

* FAST RAMP, EN WITH THE SUPPLY
vsupply_fast ramp_fast 0 pwl(0 0 1u {vdd})
rsupply_fast ramp_fast supply_fast 10
ren_fast ramp_fast en_fast 1k
rrange_fast_high ramp_fast range_fast_high 1k
rrange_fast_low 0 range_fast_low 1k
xfast_low supply_fast en_fast range_fast_low ip_loaded
xfast_high supply_fast en_fast range_fast_high ip_loaded

* SLOW RAMP, EN WITH THE SUPPLY
vsupply_slow ramp_slow 0 pwl(0 0 1m {vdd})
rsupply_slow ramp_slow supply_slow 10
ren_slow ramp_slow en_slow 1k
rrange_slow_high ramp_slow range_slow_high 1k
rrange_slow_low 0 range_slow_low 1k
xslow_low supply_slow en_slow range_slow_low ip_loaded
xslow_high supply_slow en_slow range_slow_high ip_loaded

* EN RISE AT 20 US
vsupply_enable ramp_enable 0 pwl(0 0 1u {vdd})
rsupply_enable ramp_enable supply_enable 10
ven enable_source 0 pwl(0 0 20u 0 20.01u {vdd})
ren enable_source en_enable 1k
rrange_enable_high ramp_enable range_enable_high 1k
rrange_enable_low 0 range_enable_low 1k
xenable_low supply_enable en_enable range_enable_low ip_loaded
xenable_high supply_enable en_enable range_enable_high ip_loaded

.control
set pair_names = ( fast slow enable )
set output_names = ( src0 src1 src2 src3 snk0 snk1 snk2 snk3 )
foreach pair $pair_names
  foreach range low high
    foreach output $output_names
      save i(v.x{$pair}_{$range}.x{$output}.vmeter)
    end
  end
end
tran 100n 1.03m 0 200n uic
set columns = ( )
foreach pair $pair_names
  foreach range low high
    foreach output $output_names
      let {$pair}_{$range}_{$output} = i(v.x{$pair}_{$range}.x{$output}.vmeter)
      set columns = ( $columns {$pair}_{$range}_{$output} )
    end
  end
end
set wr_singlescale
set wr_vecnames
wrdata currents.dat $columns
.endc
.end
