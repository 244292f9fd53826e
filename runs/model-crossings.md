# Model at the crossings

Written by sweeps/sweep.sh (make model-crossings) from `signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0` with bias_core extracted and the other blocks on their schematics, commit 45e0d3f, 2026-12-26.
Each block is the command's own output for one bench at one corner, misses and failed runs included.
signoff sim judges every row at the corner it is given, so the rows that the specification sets at typical alone (iout_lo_typical, iout_hi_typical, idd_lo, idd_hi) print as missed at other corners; they are no limit there.

## model at ss_cold_3v6

```
model ss_cold_3v6: model_lo=364.9, circuit_lo=364.53, err_lo=0.105, model_hi=3.6364, circuit_hi=3.6258, err_hi=0.3
row model_lo, met on the schematic: 0.105 % (at most 3) at ss_cold_3v6
row model_hi, met on the schematic: 0.3 % (at most 3) at ss_cold_3v6
Not a sign-off. Schematic of casc_bias, startup, kick_ref, control, out_src and 1 more; runs in build/sweeps/model-crossings/ss_cold_3v6-model/spec
```

## model at ff_hot_2v2

```
model ff_hot_2v2: model_lo=709.67, circuit_lo=703.79, err_lo=0.868, model_hi=7.4751, circuit_hi=7.4503, err_hi=0.334
row model_lo, met on the schematic: 0.868 % (at most 3) at ff_hot_2v2
row model_hi, met on the schematic: 0.334 % (at most 3) at ff_hot_2v2
Not a sign-off. Schematic of casc_bias, startup, kick_ref, control, out_src and 1 more; runs in build/sweeps/model-crossings/ff_hot_2v2-model/spec
```

## model at ss_cold_bcs

```
model ss_cold_bcs: model_lo=443, circuit_lo=438.78, err_lo=0.968, model_hi=4.4385, circuit_hi=4.4102, err_hi=0.646
row model_lo, met on the schematic: 0.968 % (at most 3) at ss_cold_bcs
row model_hi, met on the schematic: 0.646 % (at most 3) at ss_cold_bcs
Not a sign-off. Schematic of casc_bias, startup, kick_ref, control, out_src and 1 more; runs in build/sweeps/model-crossings/ss_cold_bcs-model/spec
```

## model at ff_hot_wcs

```
model ff_hot_wcs: model_lo=584.01, circuit_lo=587.75, err_lo=0.637, model_hi=6.0694, circuit_hi=6.069, err_hi=0.007
row model_lo, met on the schematic: 0.637 % (at most 3) at ff_hot_wcs
row model_hi, met on the schematic: 0.007 % (at most 3) at ff_hot_wcs
Not a sign-off. Schematic of casc_bias, startup, kick_ref, control, out_src and 1 more; runs in build/sweeps/model-crossings/ff_hot_wcs-model/spec
```
