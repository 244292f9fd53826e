# Crossings

Written by sweeps/sweep.sh (make crossings) from `signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0` with bias_core extracted and the other blocks on their schematics, commit be30e44, 2026-12-26.
Each block is the command's own output for one bench at one corner, misses and failed runs included.
signoff sim judges every row at the corner it is given, so the rows that the specification sets at typical alone (iout_lo_typical, iout_hi_typical, idd_lo, idd_hi) print as missed at other corners; they are no limit there.

## accuracy at ss_cold_3v6

```
accuracy ss_cold_3v6: low_xsrc0=3.6663e-07, high_xsrc0=3.6351e-06, iout_lo=364.53..366.63, iout_hi=3.6258..3.6351, low_xsrc1=3.6663e-07, high_xsrc1=3.6351e-06, low_xsrc2=3.6663e-07, high_xsrc2=3.6351e-06, low_xsrc3=3.6663e-07, high_xsrc3=3.6351e-06, low_xsnk0=3.6453e-07, high_xsnk0=3.6258e-06, low_xsnk1=3.6453e-07, high_xsnk1=3.6258e-06, low_xsnk2=3.6453e-07, high_xsnk2=3.6258e-06, low_xsnk3=3.6453e-07, high_xsnk3=3.6258e-06
row iout_lo_typical, missed on the schematic: 364.529 nA (at least 475, at most 525) at ss_cold_3v6; 2 values from 364.53 to 366.63, 2 outside
row iout_hi_typical, missed on the schematic: 3.62576 uA (at least 4.75, at most 5.25) at ss_cold_3v6; 2 values from 3.6258 to 3.6351, 2 outside
row iout_lo_corners, met on the schematic: 364.529 nA (at least 250, at most 1000) at ss_cold_3v6; 2 values from 364.53 to 366.63
row iout_hi_corners, met on the schematic: 3.62576 uA (at least 2.5, at most 10) at ss_cold_3v6; 2 values from 3.6258 to 3.6351
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ss_cold_3v6-accuracy/spec
```

## startup at ss_cold_3v6

```
startup ss_cold_3v6: t_lo=0..4.538, t_hi=0..0.5614
row startup_lo, met on the schematic: 4.538 us (at most 10) at ss_cold_3v6; 3 values from 0 to 4.538
row startup_hi, met on the schematic: 0.5614 us (at most 10) at ss_cold_3v6; 3 values from 0 to 0.5614
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ss_cold_3v6-startup/spec
```

## stability at ss_cold_3v6

```
stability ss_cold_3v6: overshoot_lo=0.01894..8.964, settle_lo=1.287..4.519, overshoot_hi=1.034..3.702, settle_hi=0.2361..1.017, overshoot_lo_disabled_range_change=0.02049, settle_lo_disabled_range_change=4.456, overshoot_lo_from_2v2_up=9.429, settle_lo_from_2v2_up=1.313, overshoot_hi_from_2v2_up=3.849, settle_hi_from_2v2_up=0.2263, overshoot_lo_from_3v6_down=8.611, settle_lo_from_3v6_down=1.32, overshoot_hi_from_3v6_down=3.675, settle_hi_from_3v6_down=0.2313, overshoot_lo_range_up=12.96, settle_lo_range_up=0.962, overshoot_hi_range_up=0.7613, settle_hi_range_up=0, overshoot_lo_range_down=15.45, settle_lo_range_down=3.331, overshoot_hi_range_down=0.1174, settle_hi_range_down=0
stability ss_cold_3v6 vdd=3.6: overshoot_lo=0.01894..8.964, settle_lo=1.287..4.519, overshoot_hi=1.034..3.702, settle_hi=0.2361..1.017, overshoot_lo_disabled_range_change=0.02049, settle_lo_disabled_range_change=4.456, overshoot_lo_from_2v2_up=9.429, settle_lo_from_2v2_up=1.313, overshoot_hi_from_2v2_up=3.849, settle_hi_from_2v2_up=0.2263, overshoot_lo_from_3v6_down=8.611, settle_lo_from_3v6_down=1.32, overshoot_hi_from_3v6_down=3.675, settle_hi_from_3v6_down=0.2313, overshoot_lo_range_up=12.96, settle_lo_range_up=0.962, overshoot_hi_range_up=0.7613, settle_hi_range_up=0, overshoot_lo_range_down=15.45, settle_lo_range_down=3.331, overshoot_hi_range_down=0.1174, settle_hi_range_down=0
row overshoot_lo, met on the schematic: 8.964 % (at most 10) at ss_cold_3v6; 4 values from 0.01894 to 8.964
row overshoot_hi, met on the schematic: 3.702 % (at most 10) at ss_cold_3v6; 3 values from 1.034 to 3.702
row settle_lo, met on the schematic: 4.519 us (at most 5) at ss_cold_3v6; 4 values from 1.287 to 4.519
row settle_hi, met on the schematic: 1.017 us (at most 5) at ss_cold_3v6; 3 values from 0.2361 to 1.017
row disabled_range_change, met on the schematic: 0.02049 % (at most 10) at ss_cold_3v6
row overshoot_lo_ss_cold_3v6, met on the schematic: 8.964 % (at most 10) at ss_cold_3v6 vdd=3.6; 4 values from 0.01894 to 8.964
row overshoot_hi_ss_cold_3v6, met on the schematic: 3.702 % (at most 10) at ss_cold_3v6 vdd=3.6; 3 values from 1.034 to 3.702
row disabled_range_change_ss_cold_3v6, met on the schematic: 0.02049 % (at most 10) at ss_cold_3v6 vdd=3.6
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ss_cold_3v6-stability/spec
```

## accuracy at ff_hot_2v2

```
accuracy ff_hot_2v2: low_xsrc0=7.1353e-07, high_xsrc0=7.4503e-06, iout_lo=703.79..713.52, iout_hi=7.4503..7.4961, low_xsrc1=7.1353e-07, high_xsrc1=7.4503e-06, low_xsrc2=7.1353e-07, high_xsrc2=7.4503e-06, low_xsrc3=7.1353e-07, high_xsrc3=7.4503e-06, low_xsnk0=7.0379e-07, high_xsnk0=7.4961e-06, low_xsnk1=7.0379e-07, high_xsnk1=7.4961e-06, low_xsnk2=7.0379e-07, high_xsnk2=7.4961e-06, low_xsnk3=7.0379e-07, high_xsnk3=7.4961e-06
row iout_lo_typical, missed on the schematic: 713.525 nA (at least 475, at most 525) at ff_hot_2v2; 2 values from 703.79 to 713.52, 2 outside
row iout_hi_typical, missed on the schematic: 7.49609 uA (at least 4.75, at most 5.25) at ff_hot_2v2; 2 values from 7.4503 to 7.4961, 2 outside
row iout_lo_corners, met on the schematic: 713.525 nA (at least 250, at most 1000) at ff_hot_2v2; 2 values from 703.79 to 713.52
row iout_hi_corners, met on the schematic: 7.49609 uA (at least 2.5, at most 10) at ff_hot_2v2; 2 values from 7.4503 to 7.4961
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ff_hot_2v2-accuracy/spec
```

## startup at ff_hot_2v2

```
startup ff_hot_2v2: t_lo=0..2.904, t_hi=0..0.8717
row startup_lo, met on the schematic: 2.904 us (at most 10) at ff_hot_2v2; 3 values from 0 to 2.904
row startup_hi, met on the schematic: 0.8717 us (at most 10) at ff_hot_2v2; 3 values from 0 to 0.8717
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ff_hot_2v2-startup/spec
```

## stability at ff_hot_2v2

```
stability ff_hot_2v2: overshoot_lo=0.0172..4.543, settle_lo=0.851..3.002, overshoot_hi=1.839..7.034, settle_hi=0.1682..0.8016, overshoot_lo_disabled_range_change=0.04019, settle_lo_disabled_range_change=3.002, overshoot_lo_from_2v2_up=5.09, settle_lo_from_2v2_up=0.9469, overshoot_hi_from_2v2_up=1.918, settle_hi_from_2v2_up=0.1723, overshoot_lo_from_3v6_down=2.757, settle_lo_from_3v6_down=0.9007, overshoot_hi_from_3v6_down=1.886, settle_hi_from_3v6_down=0.169, overshoot_lo_range_up=8.469, settle_lo_range_up=0.8385, overshoot_hi_range_up=0.2993, settle_hi_range_up=0, overshoot_lo_range_down=14.09, settle_lo_range_down=2.755, overshoot_hi_range_down=0.05561, settle_hi_range_down=0
stability ff_hot_2v2 vdd=3.6: overshoot_lo=0.1773..4.543, settle_lo=0.8726..3.036, overshoot_hi=1.17..1.903, settle_hi=0.1703..0.5869, overshoot_lo_disabled_range_change=0.1872, settle_lo_disabled_range_change=3.036, overshoot_lo_from_2v2_up=5.09, settle_lo_from_2v2_up=0.9408, overshoot_hi_from_2v2_up=1.918, settle_hi_from_2v2_up=0.1798, overshoot_lo_from_3v6_down=2.758, settle_lo_from_3v6_down=0.8778, overshoot_hi_from_3v6_down=1.886, settle_hi_from_3v6_down=0.1739, overshoot_lo_range_up=8.441, settle_lo_range_up=0.8323, overshoot_hi_range_up=0.2993, settle_hi_range_up=0, overshoot_lo_range_down=14.09, settle_lo_range_down=2.761, overshoot_hi_range_down=0.05568, settle_hi_range_down=0
row overshoot_lo, met on the schematic: 4.543 % (at most 10) at ff_hot_2v2; 4 values from 0.0172 to 4.543
row overshoot_hi, met on the schematic: 7.034 % (at most 10) at ff_hot_2v2; 3 values from 1.839 to 7.034
row settle_lo, met on the schematic: 3.002 us (at most 5) at ff_hot_2v2; 4 values from 0.851 to 3.002
row settle_hi, met on the schematic: 0.8016 us (at most 5) at ff_hot_2v2; 3 values from 0.1682 to 0.8016
row disabled_range_change, met on the schematic: 0.04019 % (at most 10) at ff_hot_2v2
row overshoot_lo_ss_cold_3v6, met on the schematic: 4.543 % (at most 10) at ff_hot_2v2 vdd=3.6; 4 values from 0.1773 to 4.543
row overshoot_hi_ss_cold_3v6, met on the schematic: 1.903 % (at most 10) at ff_hot_2v2 vdd=3.6; 3 values from 1.17 to 1.903
row disabled_range_change_ss_cold_3v6, met on the schematic: 0.1872 % (at most 10) at ff_hot_2v2 vdd=3.6
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ff_hot_2v2-stability/spec
```

## accuracy at ss_cold_bcs

```
accuracy ss_cold_bcs: low_xsrc0=4.4261e-07, high_xsrc0=4.4244e-06, iout_lo=438.78..442.61, iout_hi=4.4102..4.4244, low_xsrc1=4.4261e-07, high_xsrc1=4.4244e-06, low_xsrc2=4.4261e-07, high_xsrc2=4.4244e-06, low_xsrc3=4.4261e-07, high_xsrc3=4.4244e-06, low_xsnk0=4.3878e-07, high_xsnk0=4.4102e-06, low_xsnk1=4.3878e-07, high_xsnk1=4.4102e-06, low_xsnk2=4.3878e-07, high_xsnk2=4.4102e-06, low_xsnk3=4.3878e-07, high_xsnk3=4.4102e-06
row iout_lo_typical, missed on the schematic: 438.78 nA (at least 475, at most 525) at ss_cold_bcs; 2 values from 438.78 to 442.61, 2 outside
row iout_hi_typical, missed on the schematic: 4.4102 uA (at least 4.75, at most 5.25) at ss_cold_bcs; 2 values from 4.4102 to 4.4244, 2 outside
row iout_lo_corners, met on the schematic: 438.78 nA (at least 250, at most 1000) at ss_cold_bcs; 2 values from 438.78 to 442.61
row iout_hi_corners, met on the schematic: 4.4102 uA (at least 2.5, at most 10) at ss_cold_bcs; 2 values from 4.4102 to 4.4244
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ss_cold_bcs-accuracy/spec
```

## startup at ss_cold_bcs

```
startup ss_cold_bcs: t_lo=0..4.359, t_hi=0..0.7112
row startup_lo, met on the schematic: 4.359 us (at most 10) at ss_cold_bcs; 3 values from 0 to 4.359
row startup_hi, met on the schematic: 0.7112 us (at most 10) at ss_cold_bcs; 3 values from 0 to 0.7112
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ss_cold_bcs-startup/spec
```

## stability at ss_cold_bcs

```
stability ss_cold_bcs: overshoot_lo=0.07548..8.858, settle_lo=0.9988..2.878, overshoot_hi=3.334..7.045, settle_hi=0.1917..0.829, overshoot_lo_disabled_range_change=0.07548, settle_lo_disabled_range_change=2.719, overshoot_lo_from_2v2_up=9.323, settle_lo_from_2v2_up=0.9994, overshoot_hi_from_2v2_up=3.478, settle_hi_from_2v2_up=0.2085, overshoot_lo_from_3v6_down=8.501, settle_lo_from_3v6_down=1.036, overshoot_hi_from_3v6_down=3.346, settle_hi_from_3v6_down=0.2063, overshoot_lo_range_up=15.28, settle_lo_range_up=0.7509, overshoot_hi_range_up=0.7059, settle_hi_range_up=0, overshoot_lo_range_down=20.66, settle_lo_range_down=2.536, overshoot_hi_range_down=0.1049, settle_hi_range_down=0
stability ss_cold_bcs vdd=3.6: overshoot_lo=0.05604..8.859, settle_lo=1.001..3.321, overshoot_hi=1.102..3.368, settle_hi=0.2035..0.6411, overshoot_lo_disabled_range_change=0.05926, settle_lo_disabled_range_change=3.294, overshoot_lo_from_2v2_up=9.323, settle_lo_from_2v2_up=0.9828, overshoot_hi_from_2v2_up=3.477, settle_hi_from_2v2_up=0.2021, overshoot_lo_from_3v6_down=8.501, settle_lo_from_3v6_down=1.049, overshoot_hi_from_3v6_down=3.345, settle_hi_from_3v6_down=0.2148, overshoot_lo_range_up=15.28, settle_lo_range_up=0.7392, overshoot_hi_range_up=0.7016, settle_hi_range_up=0, overshoot_lo_range_down=20.68, settle_lo_range_down=2.553, overshoot_hi_range_down=0.1068, settle_hi_range_down=0
row overshoot_lo, met on the schematic: 8.858 % (at most 10) at ss_cold_bcs; 4 values from 0.07548 to 8.858
row overshoot_hi, met on the schematic: 7.045 % (at most 10) at ss_cold_bcs; 3 values from 3.334 to 7.045
row settle_lo, met on the schematic: 2.878 us (at most 5) at ss_cold_bcs; 4 values from 0.9988 to 2.878
row settle_hi, met on the schematic: 0.829 us (at most 5) at ss_cold_bcs; 3 values from 0.1917 to 0.829
row disabled_range_change, met on the schematic: 0.07548 % (at most 10) at ss_cold_bcs
row overshoot_lo_ss_cold_3v6, met on the schematic: 8.859 % (at most 10) at ss_cold_bcs vdd=3.6; 4 values from 0.05604 to 8.859
row overshoot_hi_ss_cold_3v6, met on the schematic: 3.368 % (at most 10) at ss_cold_bcs vdd=3.6; 3 values from 1.102 to 3.368
row disabled_range_change_ss_cold_3v6, met on the schematic: 0.05926 % (at most 10) at ss_cold_bcs vdd=3.6
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ss_cold_bcs-stability/spec
```

## accuracy at ff_hot_wcs

```
accuracy ff_hot_wcs: low_xsrc0=5.9387e-07, high_xsrc0=6.069e-06, iout_lo=587.75..593.87, iout_hi=6.069..6.1009, low_xsrc1=5.9387e-07, high_xsrc1=6.069e-06, low_xsrc2=5.9387e-07, high_xsrc2=6.069e-06, low_xsrc3=5.9387e-07, high_xsrc3=6.069e-06, low_xsnk0=5.8775e-07, high_xsnk0=6.1009e-06, low_xsnk1=5.8775e-07, high_xsnk1=6.1009e-06, low_xsnk2=5.8775e-07, high_xsnk2=6.1009e-06, low_xsnk3=5.8775e-07, high_xsnk3=6.1009e-06
row iout_lo_typical, missed on the schematic: 593.871 nA (at least 475, at most 525) at ff_hot_wcs; 2 values from 587.75 to 593.87, 2 outside
row iout_hi_typical, missed on the schematic: 6.10091 uA (at least 4.75, at most 5.25) at ff_hot_wcs; 2 values from 6.069 to 6.1009, 2 outside
row iout_lo_corners, met on the schematic: 587.752 nA (at least 250, at most 1000) at ff_hot_wcs; 2 values from 587.75 to 593.87
row iout_hi_corners, met on the schematic: 6.06902 uA (at least 2.5, at most 10) at ff_hot_wcs; 2 values from 6.069 to 6.1009
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ff_hot_wcs-accuracy/spec
```

## startup at ff_hot_wcs

```
startup ff_hot_wcs: t_lo=0..3.161, t_hi=0..0.6369
row startup_lo, met on the schematic: 3.161 us (at most 10) at ff_hot_wcs; 3 values from 0 to 3.161
row startup_hi, met on the schematic: 0.6369 us (at most 10) at ff_hot_wcs; 3 values from 0 to 0.6369
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ff_hot_wcs-startup/spec
```

## stability at ff_hot_wcs

```
stability ff_hot_wcs: overshoot_lo=0.07554..5.444, settle_lo=1.12..3.987, overshoot_hi=0.06081..2.089, settle_hi=0.2003..0.7205, overshoot_lo_disabled_range_change=0.08962, settle_lo_disabled_range_change=3.959, overshoot_lo_from_2v2_up=5.156, settle_lo_from_2v2_up=1.191, overshoot_hi_from_2v2_up=2.143, settle_hi_from_2v2_up=0.1994, overshoot_lo_from_3v6_down=5.589, settle_lo_from_3v6_down=1.135, overshoot_hi_from_3v6_down=2.065, settle_hi_from_3v6_down=0.1938, overshoot_lo_range_up=7.095, settle_lo_range_up=1.059, overshoot_hi_range_up=0.3241, settle_hi_range_up=0, overshoot_lo_range_down=9.321, settle_lo_range_down=3.54, overshoot_hi_range_down=0.06135, settle_hi_range_down=0
stability ff_hot_wcs vdd=3.6: overshoot_lo=0.07554..5.444, settle_lo=1.12..3.987, overshoot_hi=0.06081..2.089, settle_hi=0.2003..0.7205, overshoot_lo_disabled_range_change=0.08962, settle_lo_disabled_range_change=3.959, overshoot_lo_from_2v2_up=5.156, settle_lo_from_2v2_up=1.191, overshoot_hi_from_2v2_up=2.143, settle_hi_from_2v2_up=0.1994, overshoot_lo_from_3v6_down=5.589, settle_lo_from_3v6_down=1.135, overshoot_hi_from_3v6_down=2.065, settle_hi_from_3v6_down=0.1938, overshoot_lo_range_up=7.095, settle_lo_range_up=1.059, overshoot_hi_range_up=0.3241, settle_hi_range_up=0, overshoot_lo_range_down=9.321, settle_lo_range_down=3.54, overshoot_hi_range_down=0.06135, settle_hi_range_down=0
row overshoot_lo, met on the schematic: 5.444 % (at most 10) at ff_hot_wcs; 4 values from 0.07554 to 5.444
row overshoot_hi, met on the schematic: 2.089 % (at most 10) at ff_hot_wcs; 3 values from 0.06081 to 2.089
row settle_lo, met on the schematic: 3.987 us (at most 5) at ff_hot_wcs; 4 values from 1.12 to 3.987
row settle_hi, met on the schematic: 0.7205 us (at most 5) at ff_hot_wcs; 3 values from 0.2003 to 0.7205
row disabled_range_change, met on the schematic: 0.08962 % (at most 10) at ff_hot_wcs
row overshoot_lo_ss_cold_3v6, met on the schematic: 5.444 % (at most 10) at ff_hot_wcs vdd=3.6; 4 values from 0.07554 to 5.444
row overshoot_hi_ss_cold_3v6, met on the schematic: 2.089 % (at most 10) at ff_hot_wcs vdd=3.6; 3 values from 0.06081 to 2.089
row disabled_range_change_ss_cold_3v6, met on the schematic: 0.08962 % (at most 10) at ff_hot_wcs vdd=3.6
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/crossings/ff_hot_wcs-stability/spec
```
