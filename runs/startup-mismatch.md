# Start-up under mismatch

Written by sweeps/sweep.sh (make startup-mismatch) from `signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 30` on the schematic, commit 67521df, 2026-12-25.
Each block is the command's own output for one bench at one corner, misses and failed runs included.
signoff sim judges every row at the corner it is given, so the rows that the specification sets at typical alone (iout_lo_typical, iout_hi_typical, idd_lo, idd_hi) print as missed at other corners; they are no limit there.

## startup_parts at ss_cold

```
startup_parts ss_cold mismatch: t_lo=0..6.781(sigma 2.25), t_hi=0..0.9104(sigma 0.37)
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/startup-mismatch/ss_cold-startup_parts/spec
```

## enable at ss_cold

```
enable ss_cold mismatch: 2 of 30 runs failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.30161e-05, timestep = 6.25e-20: trouble with node "supply_sequence", tran simulation(s) aborted and 1 more; see build/sweeps/startup-mismatch/ss_cold-enable/spec/enable/ss_cold_sample_15/run.log
row enable_overshoot_lo_mismatch, not measured: 2 of 30 runs gave no value: at ss_cold sample 15, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.30161e-05, timestep = 6.25e-20: trouble with node "supply_sequence", tran simulation(s) aborted and 1 more; see build/sweeps/startup-mismatch/ss_cold-enable/spec/enable/ss_cold_sample_15/run.log
row enable_overshoot_hi_mismatch, not measured: 2 of 30 runs gave no value: at ss_cold sample 15, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.30161e-05, timestep = 6.25e-20: trouble with node "supply_sequence", tran simulation(s) aborted and 1 more; see build/sweeps/startup-mismatch/ss_cold-enable/spec/enable/ss_cold_sample_15/run.log
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/startup-mismatch/ss_cold-enable/spec
```

## startup_parts at ss_cold_3v6

```
startup_parts ss_cold_3v6 mismatch: 1 of 30 runs failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.45715e-05, timestep = 2.5e-19: trouble with node "supply_enable", tran simulation(s) aborted and 1 more; see build/sweeps/startup-mismatch/ss_cold_3v6-startup_parts/spec/startup_parts/ss_cold_3v6_sample_1/run.log
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/startup-mismatch/ss_cold_3v6-startup_parts/spec
```

## enable at ss_cold_3v6

```
enable ss_cold_3v6 mismatch: 1 of 30 runs failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.28016e-05, timestep = 6.25e-20: trouble with node "supply", tran simulation(s) aborted and 1 more; see build/sweeps/startup-mismatch/ss_cold_3v6-enable/spec/enable/ss_cold_3v6_sample_7/run.log
row enable_overshoot_lo_mismatch, not measured: 1 of 30 runs gave no value: at ss_cold_3v6 sample 7, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.28016e-05, timestep = 6.25e-20: trouble with node "supply", tran simulation(s) aborted and 1 more; see build/sweeps/startup-mismatch/ss_cold_3v6-enable/spec/enable/ss_cold_3v6_sample_7/run.log
row enable_overshoot_hi_mismatch, not measured: 1 of 30 runs gave no value: at ss_cold_3v6 sample 7, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.28016e-05, timestep = 6.25e-20: trouble with node "supply", tran simulation(s) aborted and 1 more; see build/sweeps/startup-mismatch/ss_cold_3v6-enable/spec/enable/ss_cold_3v6_sample_7/run.log
Not a sign-off. Schematic of control, bias_core, casc_bias, startup, kick_ref and 2 more; runs in build/sweeps/startup-mismatch/ss_cold_3v6-enable/spec
```

## Worst figures of the samples that ran

Read from the post.log of every sample of the runs above (build/sweeps/startup-mismatch), since signoff sim prints no range for a bench once one of its runs fails.

| Corner | Start-up to 5%, 500 nA (samples) | Samples flagged locked | EN overshoot 500 nA / 5 uA | After the disabled range change | EN settling 500 nA / 5 uA | Runs stopped by the simulator |
|---|---|---|---|---|---|---|
| ss_cold | 6.78 us (90 events) | 0 | 6.18% / 9.53% | 4.65% | 5.29 us / 1.18 us | enable samples 15 and 22 |
| ss_cold_3v6 | 5.75 us (87 events) | 0 | 8.82% / 3.66% | 7.78% | 6.99 us / 0.87 us | startup sample 1, enable sample 7 |

Every stopped run stopped at the kick's release. The cause and the change that followed are in doc/failures.md (release senses that trip at the final current).
