# Start-up under mismatch

Written by sweeps/sweep.sh (make startup-mismatch) from `signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 30` with bias_core extracted and the other blocks on their schematics, commit 92fac16 with uncommitted changes, 2026-12-26.
Each block is the command's own output for one bench at one corner, misses and failed runs included.
signoff sim judges every row at the corner it is given, so the rows that the specification sets at typical alone (iout_lo_typical, iout_hi_typical, idd_lo, idd_hi) print as missed at other corners; they are no limit there.

## startup_parts at ss_cold

```
startup_parts ss_cold mismatch: t_lo=0..6.071(sigma 2.27), t_hi=0..0.9652(sigma 0.404)
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/startup-mismatch/ss_cold-startup_parts/spec
```

## enable at ss_cold

```
enable ss_cold mismatch: overshoot_lo=0.0004158..3.156(sigma 0.42), settle_lo=3.114..4.988(sigma 0.343), overshoot_hi=7.173..8.539(sigma 0.315), settle_hi=1.101..1.16(sigma 0.0138), overshoot_lo_disabled_range_change=0.0004158..0.1337(sigma 0.0362), settle_lo_disabled_range_change=3.204..4.387(sigma 0.307)
row enable_overshoot_lo_mismatch, met on the schematic: 3.156 % (at most 10) at ss_cold sample 17; 60 values from 0.0004158 to 3.156
row enable_overshoot_hi_mismatch, met on the schematic: 8.539 % (at most 10) at ss_cold sample 29; 30 values from 7.173 to 8.539
Not a sign-off. Schematic of control, casc_bias, startup, kick_ref, out_src and 1 more; runs in build/sweeps/startup-mismatch/ss_cold-enable/spec
```

## startup_parts at ss_cold_3v6

```
```

## enable at ss_cold_3v6

```
```
