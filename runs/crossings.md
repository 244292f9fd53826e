# Crossings

Written by sweeps/sweep.sh (make crossings) from `signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0` on the schematic, commit 1405d78, 2026-12-25.
Each block is the command's own output for one bench at one corner, misses and failed runs included.
signoff sim judges every row at the corner it is given, so the rows that the specification sets at typical alone (iout_lo_typical, iout_hi_typical, idd_lo, idd_hi) print as missed at other corners; they are no limit there.

## accuracy at ss_cold_3v6

```
accuracy ss_cold_3v6: low_xsrc0=3.6663e-07, high_xsrc0=3.6351e-06, iout_lo=364.53..366.63, iout_hi=3.6258..3.6351, low_xsrc1=3.6663e-07, high_xsrc1=3.6351e-06, low_xsrc2=3.6663e-07, high_xsrc2=3.6351e-06, low_xsrc3=3.6663e-07, high_xsrc3=3.6351e-06, low_xsnk0=3.6453e-07, high_xsnk0=3.6258e-06, low_xsnk1=3.6453e-07, high_xsnk1=3.6258e-06, low_xsnk2=3.6453e-07, high_xsnk2=3.6258e-06, low_xsnk3=3.6453e-07, high_xsnk3=3.6258e-06
row iout_lo_typical, missed on the schematic: 364.529 nA (at least 475, at most 525) at ss_cold_3v6; 2 values from 364.53 to 366.63, 2 outside
row iout_hi_typical, missed on the schematic: 3.62576 uA (at least 4.75, at most 5.25) at ss_cold_3v6; 2 values from 3.6258 to 3.6351, 2 outside
row iout_lo_corners, met on the schematic: 364.529 nA (at least 250, at most 1000) at ss_cold_3v6; 2 values from 364.53 to 366.63
row iout_hi_corners, met on the schematic: 3.62576 uA (at least 2.5, at most 10) at ss_cold_3v6; 2 values from 3.6258 to 3.6351
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ss_cold_3v6-accuracy/spec
```

## startup at ss_cold_3v6

```
startup ss_cold_3v6: t_lo=0..4.501, t_hi=0..0.5496
row startup_lo, met on the schematic: 4.501 us (at most 10) at ss_cold_3v6; 3 values from 0 to 4.501
row startup_hi, met on the schematic: 0.5496 us (at most 10) at ss_cold_3v6; 3 values from 0 to 0.5496
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ss_cold_3v6-startup/spec
```

## stability at ss_cold_3v6

```
stability ss_cold_3v6: overshoot_lo=1.739..6.844, settle_lo=1.085..4.754, overshoot_hi=0.9591..2.697, settle_hi=0.1919..0.6723, overshoot_lo_disabled_range_change=1.739, settle_lo_disabled_range_change=4.693, overshoot_lo_from_2v2_up=7.278, settle_lo_from_2v2_up=1.143, overshoot_hi_from_2v2_up=2.819, settle_hi_from_2v2_up=0.2143, overshoot_lo_from_3v6_down=6.702, settle_lo_from_3v6_down=1.118, overshoot_hi_from_3v6_down=2.671, settle_hi_from_3v6_down=0.1947, overshoot_lo_range_up=12.14, settle_lo_range_up=0.9956, overshoot_hi_range_up=0.7608, settle_hi_range_up=0, overshoot_lo_range_down=13.63, settle_lo_range_down=3.378, overshoot_hi_range_down=0.1155, settle_hi_range_down=0
stability ss_cold_3v6 vdd=3.6: overshoot_lo=1.739..6.844, settle_lo=1.085..4.754, overshoot_hi=0.9591..2.697, settle_hi=0.1919..0.6723, overshoot_lo_disabled_range_change=1.739, settle_lo_disabled_range_change=4.693, overshoot_lo_from_2v2_up=7.278, settle_lo_from_2v2_up=1.143, overshoot_hi_from_2v2_up=2.819, settle_hi_from_2v2_up=0.2143, overshoot_lo_from_3v6_down=6.702, settle_lo_from_3v6_down=1.118, overshoot_hi_from_3v6_down=2.671, settle_hi_from_3v6_down=0.1947, overshoot_lo_range_up=12.14, settle_lo_range_up=0.9956, overshoot_hi_range_up=0.7608, settle_hi_range_up=0, overshoot_lo_range_down=13.63, settle_lo_range_down=3.378, overshoot_hi_range_down=0.1155, settle_hi_range_down=0
row overshoot_lo, met on the schematic: 6.844 % (at most 10) at ss_cold_3v6; 4 values from 1.739 to 6.844
row overshoot_hi, met on the schematic: 2.697 % (at most 10) at ss_cold_3v6; 3 values from 0.9591 to 2.697
row settle_lo, met on the schematic: 4.754 us (at most 5) at ss_cold_3v6; 4 values from 1.085 to 4.754
row settle_hi, met on the schematic: 0.6723 us (at most 5) at ss_cold_3v6; 3 values from 0.1919 to 0.6723
row disabled_range_change, met on the schematic: 1.739 % (at most 10) at ss_cold_3v6
row overshoot_lo_ss_cold_3v6, met on the schematic: 6.844 % (at most 10) at ss_cold_3v6 vdd=3.6; 4 values from 1.739 to 6.844
row overshoot_hi_ss_cold_3v6, met on the schematic: 2.697 % (at most 10) at ss_cold_3v6 vdd=3.6; 3 values from 0.9591 to 2.697
row disabled_range_change_ss_cold_3v6, met on the schematic: 1.739 % (at most 10) at ss_cold_3v6 vdd=3.6
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ss_cold_3v6-stability/spec
```

## accuracy at ff_hot_2v2

```
accuracy ff_hot_2v2: low_xsrc0=7.1352e-07, high_xsrc0=7.4503e-06, iout_lo=703.79..713.52, iout_hi=7.4503..7.4961, low_xsrc1=7.1352e-07, high_xsrc1=7.4503e-06, low_xsrc2=7.1352e-07, high_xsrc2=7.4503e-06, low_xsrc3=7.1352e-07, high_xsrc3=7.4503e-06, low_xsnk0=7.0379e-07, high_xsnk0=7.4961e-06, low_xsnk1=7.0379e-07, high_xsnk1=7.4961e-06, low_xsnk2=7.0379e-07, high_xsnk2=7.4961e-06, low_xsnk3=7.0379e-07, high_xsnk3=7.4961e-06
row iout_lo_typical, missed on the schematic: 713.525 nA (at least 475, at most 525) at ff_hot_2v2; 2 values from 703.79 to 713.52, 2 outside
row iout_hi_typical, missed on the schematic: 7.49609 uA (at least 4.75, at most 5.25) at ff_hot_2v2; 2 values from 7.4503 to 7.4961, 2 outside
row iout_lo_corners, met on the schematic: 713.525 nA (at least 250, at most 1000) at ff_hot_2v2; 2 values from 703.79 to 713.52
row iout_hi_corners, met on the schematic: 7.49609 uA (at least 2.5, at most 10) at ff_hot_2v2; 2 values from 7.4503 to 7.4961
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ff_hot_2v2-accuracy/spec
```

## startup at ff_hot_2v2

```
startup ff_hot_2v2: t_lo=0..3.696, t_hi=0..1.694
row startup_lo, met on the schematic: 3.696 us (at most 10) at ff_hot_2v2; 3 values from 0 to 3.696
row startup_hi, met on the schematic: 1.694 us (at most 10) at ff_hot_2v2; 3 values from 0 to 1.694
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ff_hot_2v2-startup/spec
```

## stability at ff_hot_2v2

```
stability ff_hot_2v2: overshoot_lo=7.833e-05..3.649, settle_lo=0.6521..3.113, overshoot_hi=1.298..5.904, settle_hi=0.1284..0.7714, overshoot_lo_disabled_range_change=0.001962, settle_lo_disabled_range_change=3.085, overshoot_lo_from_2v2_up=3.897, settle_lo_from_2v2_up=0.7601, overshoot_hi_from_2v2_up=1.371, settle_hi_from_2v2_up=0.1375, overshoot_lo_from_3v6_down=3.758, settle_lo_from_3v6_down=0.6637, overshoot_hi_from_3v6_down=1.348, settle_hi_from_3v6_down=0.1295, overshoot_lo_range_up=7.466, settle_lo_range_up=0.8272, overshoot_hi_range_up=0.2983, settle_hi_range_up=0, overshoot_lo_range_down=12.06, settle_lo_range_down=2.763, overshoot_hi_range_down=0.05306, settle_hi_range_down=0
stability ff_hot_2v2 vdd=3.6: overshoot_lo=0.113..3.656, settle_lo=0.6563..2.972, overshoot_hi=1.298..3.147, settle_hi=0.1278..0.603, overshoot_lo_disabled_range_change=0.1243, settle_lo_disabled_range_change=2.972, overshoot_lo_from_2v2_up=3.897, settle_lo_from_2v2_up=0.7524, overshoot_hi_from_2v2_up=1.371, settle_hi_from_2v2_up=0.1368, overshoot_lo_from_3v6_down=3.768, settle_lo_from_3v6_down=0.6755, overshoot_hi_from_3v6_down=1.348, settle_hi_from_3v6_down=0.1304, overshoot_lo_range_up=7.535, settle_lo_range_up=0.8056, overshoot_hi_range_up=0.2982, settle_hi_range_up=0, overshoot_lo_range_down=12.05, settle_lo_range_down=2.753, overshoot_hi_range_down=0.05312, settle_hi_range_down=0
row overshoot_lo, met on the schematic: 3.649 % (at most 10) at ff_hot_2v2; 4 values from 7.833e-05 to 3.649
row overshoot_hi, met on the schematic: 5.904 % (at most 10) at ff_hot_2v2; 3 values from 1.298 to 5.904
row settle_lo, met on the schematic: 3.113 us (at most 5) at ff_hot_2v2; 4 values from 0.6521 to 3.113
row settle_hi, met on the schematic: 0.7714 us (at most 5) at ff_hot_2v2; 3 values from 0.1284 to 0.7714
row disabled_range_change, met on the schematic: 0.001962 % (at most 10) at ff_hot_2v2
row overshoot_lo_ss_cold_3v6, met on the schematic: 3.656 % (at most 10) at ff_hot_2v2 vdd=3.6; 4 values from 0.113 to 3.656
row overshoot_hi_ss_cold_3v6, met on the schematic: 3.147 % (at most 10) at ff_hot_2v2 vdd=3.6; 3 values from 1.298 to 3.147
row disabled_range_change_ss_cold_3v6, met on the schematic: 0.1243 % (at most 10) at ff_hot_2v2 vdd=3.6
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ff_hot_2v2-stability/spec
```

## accuracy at ss_cold_bcs

```
accuracy ss_cold_bcs: low_xsrc0=4.4261e-07, high_xsrc0=4.4244e-06, iout_lo=438.78..442.61, iout_hi=4.4102..4.4244, low_xsrc1=4.4261e-07, high_xsrc1=4.4244e-06, low_xsrc2=4.4261e-07, high_xsrc2=4.4244e-06, low_xsrc3=4.4261e-07, high_xsrc3=4.4244e-06, low_xsnk0=4.3878e-07, high_xsnk0=4.4102e-06, low_xsnk1=4.3878e-07, high_xsnk1=4.4102e-06, low_xsnk2=4.3878e-07, high_xsnk2=4.4102e-06, low_xsnk3=4.3878e-07, high_xsnk3=4.4102e-06
row iout_lo_typical, missed on the schematic: 438.78 nA (at least 475, at most 525) at ss_cold_bcs; 2 values from 438.78 to 442.61, 2 outside
row iout_hi_typical, missed on the schematic: 4.4102 uA (at least 4.75, at most 5.25) at ss_cold_bcs; 2 values from 4.4102 to 4.4244, 2 outside
row iout_lo_corners, met on the schematic: 438.78 nA (at least 250, at most 1000) at ss_cold_bcs; 2 values from 438.78 to 442.61
row iout_hi_corners, met on the schematic: 4.4102 uA (at least 2.5, at most 10) at ss_cold_bcs; 2 values from 4.4102 to 4.4244
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ss_cold_bcs-accuracy/spec
```

## startup at ss_cold_bcs

```
startup ss_cold_bcs: t_lo=0..4.112, t_hi=0..0.6922
row startup_lo, met on the schematic: 4.112 us (at most 10) at ss_cold_bcs; 3 values from 0 to 4.112
row startup_hi, met on the schematic: 0.6922 us (at most 10) at ss_cold_bcs; 3 values from 0 to 0.6922
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ss_cold_bcs-startup/spec
```

## stability at ss_cold_bcs

```
stability ss_cold_bcs: overshoot_lo=0.5283..6.573, settle_lo=0.8532..2.818, overshoot_hi=2.338..6.451, settle_hi=0.1761..0.8238, overshoot_lo_disabled_range_change=0.5321, settle_lo_disabled_range_change=2.74, overshoot_lo_from_2v2_up=7.005, settle_lo_from_2v2_up=0.8772, overshoot_hi_from_2v2_up=2.47, settle_hi_from_2v2_up=0.1861, overshoot_lo_from_3v6_down=6.43, settle_lo_from_3v6_down=0.8741, overshoot_hi_from_3v6_down=2.352, settle_hi_from_3v6_down=0.1759, overshoot_lo_range_up=14.3, settle_lo_range_up=0.7569, overshoot_hi_range_up=0.7054, settle_hi_range_up=0, overshoot_lo_range_down=18.46, settle_lo_range_down=2.566, overshoot_hi_range_down=0.1012, settle_hi_range_down=0
stability ss_cold_bcs vdd=3.6: overshoot_lo=2.167..6.573, settle_lo=0.8486..3.472, overshoot_hi=0.738..2.373, settle_hi=0.1756..0.6116, overshoot_lo_disabled_range_change=2.167, settle_lo_disabled_range_change=3.472, overshoot_lo_from_2v2_up=7.005, settle_lo_from_2v2_up=0.8807, overshoot_hi_from_2v2_up=2.47, settle_hi_from_2v2_up=0.1871, overshoot_lo_from_3v6_down=6.43, settle_lo_from_3v6_down=0.8962, overshoot_hi_from_3v6_down=2.353, settle_hi_from_3v6_down=0.1847, overshoot_lo_range_up=14.31, settle_lo_range_up=0.7565, overshoot_hi_range_up=0.6972, settle_hi_range_up=0, overshoot_lo_range_down=18.44, settle_lo_range_down=2.543, overshoot_hi_range_down=0.1041, settle_hi_range_down=0
row overshoot_lo, met on the schematic: 6.573 % (at most 10) at ss_cold_bcs; 4 values from 0.5283 to 6.573
row overshoot_hi, met on the schematic: 6.451 % (at most 10) at ss_cold_bcs; 3 values from 2.338 to 6.451
row settle_lo, met on the schematic: 2.818 us (at most 5) at ss_cold_bcs; 4 values from 0.8532 to 2.818
row settle_hi, met on the schematic: 0.8238 us (at most 5) at ss_cold_bcs; 3 values from 0.1761 to 0.8238
row disabled_range_change, met on the schematic: 0.5321 % (at most 10) at ss_cold_bcs
row overshoot_lo_ss_cold_3v6, met on the schematic: 6.573 % (at most 10) at ss_cold_bcs vdd=3.6; 4 values from 2.167 to 6.573
row overshoot_hi_ss_cold_3v6, met on the schematic: 2.373 % (at most 10) at ss_cold_bcs vdd=3.6; 3 values from 0.738 to 2.373
row disabled_range_change_ss_cold_3v6, met on the schematic: 2.167 % (at most 10) at ss_cold_bcs vdd=3.6
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ss_cold_bcs-stability/spec
```

## accuracy at ff_hot_wcs

```
accuracy ff_hot_wcs: low_xsrc0=5.9397e-07, high_xsrc0=6.0691e-06, iout_lo=587.85..593.97, iout_hi=6.0691..6.101, low_xsrc1=5.9397e-07, high_xsrc1=6.0691e-06, low_xsrc2=5.9397e-07, high_xsrc2=6.0691e-06, low_xsrc3=5.9397e-07, high_xsrc3=6.0691e-06, low_xsnk0=5.8785e-07, high_xsnk0=6.101e-06, low_xsnk1=5.8785e-07, high_xsnk1=6.101e-06, low_xsnk2=5.8785e-07, high_xsnk2=6.101e-06, low_xsnk3=5.8785e-07, high_xsnk3=6.101e-06
row iout_lo_typical, missed on the schematic: 593.97 nA (at least 475, at most 525) at ff_hot_wcs; 2 values from 587.85 to 593.97, 2 outside
row iout_hi_typical, missed on the schematic: 6.10096 uA (at least 4.75, at most 5.25) at ff_hot_wcs; 2 values from 6.0691 to 6.101, 2 outside
row iout_lo_corners, met on the schematic: 587.854 nA (at least 250, at most 1000) at ff_hot_wcs; 2 values from 587.85 to 593.97
row iout_hi_corners, met on the schematic: 6.06907 uA (at least 2.5, at most 10) at ff_hot_wcs; 2 values from 6.0691 to 6.101
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ff_hot_wcs-accuracy/spec
```

## startup at ff_hot_wcs

```
startup ff_hot_wcs: t_lo=0..3.877, t_hi=0..1.755
row startup_lo, met on the schematic: 3.877 us (at most 10) at ff_hot_wcs; 3 values from 0 to 3.877
row startup_hi, met on the schematic: 1.755 us (at most 10) at ff_hot_wcs; 3 values from 0 to 1.755
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ff_hot_wcs-startup/spec
```

## stability at ff_hot_wcs

```
stability ff_hot_wcs: overshoot_lo=0.03907..6.236, settle_lo=0.8052..3.961, overshoot_hi=0.06097..1.537, settle_hi=0.1585..0.7064, overshoot_lo_disabled_range_change=0.05251, settle_lo_disabled_range_change=3.961, overshoot_lo_from_2v2_up=4.055, settle_lo_from_2v2_up=0.9555, overshoot_hi_from_2v2_up=1.58, settle_hi_from_2v2_up=0.166, overshoot_lo_from_3v6_down=6.354, settle_lo_from_3v6_down=0.8393, overshoot_hi_from_3v6_down=1.513, settle_hi_from_3v6_down=0.1579, overshoot_lo_range_up=6.317, settle_lo_range_up=1.087, overshoot_hi_range_up=0.3238, settle_hi_range_up=0, overshoot_lo_range_down=7.883, settle_lo_range_down=3.515, overshoot_hi_range_down=0.05912, settle_hi_range_down=0
stability ff_hot_wcs vdd=3.6: overshoot_lo=0.03907..6.236, settle_lo=0.8052..3.961, overshoot_hi=0.06097..1.537, settle_hi=0.1585..0.7064, overshoot_lo_disabled_range_change=0.05251, settle_lo_disabled_range_change=3.961, overshoot_lo_from_2v2_up=4.055, settle_lo_from_2v2_up=0.9555, overshoot_hi_from_2v2_up=1.58, settle_hi_from_2v2_up=0.166, overshoot_lo_from_3v6_down=6.354, settle_lo_from_3v6_down=0.8393, overshoot_hi_from_3v6_down=1.513, settle_hi_from_3v6_down=0.1579, overshoot_lo_range_up=6.317, settle_lo_range_up=1.087, overshoot_hi_range_up=0.3238, settle_hi_range_up=0, overshoot_lo_range_down=7.883, settle_lo_range_down=3.515, overshoot_hi_range_down=0.05912, settle_hi_range_down=0
row overshoot_lo, met on the schematic: 6.236 % (at most 10) at ff_hot_wcs; 4 values from 0.03907 to 6.236
row overshoot_hi, met on the schematic: 1.537 % (at most 10) at ff_hot_wcs; 3 values from 0.06097 to 1.537
row settle_lo, met on the schematic: 3.961 us (at most 5) at ff_hot_wcs; 4 values from 0.8052 to 3.961
row settle_hi, met on the schematic: 0.7064 us (at most 5) at ff_hot_wcs; 3 values from 0.1585 to 0.7064
row disabled_range_change, met on the schematic: 0.05251 % (at most 10) at ff_hot_wcs
row overshoot_lo_ss_cold_3v6, met on the schematic: 6.236 % (at most 10) at ff_hot_wcs vdd=3.6; 4 values from 0.03907 to 6.236
row overshoot_hi_ss_cold_3v6, met on the schematic: 1.537 % (at most 10) at ff_hot_wcs vdd=3.6; 3 values from 0.06097 to 1.537
row disabled_range_change_ss_cold_3v6, met on the schematic: 0.05251 % (at most 10) at ff_hot_wcs vdd=3.6
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/crossings/ff_hot_wcs-stability/spec
```
