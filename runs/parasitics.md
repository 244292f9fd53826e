# Parasitics of the drawn blocks

Written by hand from the runs named in each section; the project's figures for the drawn IP come from CI (README). Six blocks are drawn: bias_core, out_src, out_snk, casc_bias, control and kick_ref. The start-up still simulates from its schematic.

## Capacitances against the layout budgets

`make parasitics` on commit 319fd7f: `signoff extract signoff/bias_core.toml` on the six blocks, then layout/node_caps.py on each extracted netlist. The figures are wiring capacitance between two nets of one block, in fF; the device models carry the junctions and overlaps, and the ISRC drain junction is given as the area and perimeter that the extraction hands the device.

The design review's budgets (L1) are at most 1 fF more from each ISRC to VDD than the schematic had, and at most 3 fF of route capacitance in all from VP, VCP, VN and VCN to the other rail's side.

| Net pair | bias_core | out_src | out_snk | casc_bias | control | Total |
|---|---|---|---|---|---|---|
| ISRC0 to ISRC3 to VDD | | 0.287, 0.266, 0.266, 0.287 | | | | |
| ISRC drain junction | | 3.80 um2, 20.76 um each (the schematic's model: the same) | | | | |
| ISNK0 to ISNK3 to VDD | | | 0.000 each | | | |
| VP to VSS | 7.110 | 1.291 | 0.522 | 0.183 | 0.173 | 9.28 |
| VP to VN | 4.051 | | | | | 4.05 |
| VP to VCN | 0.846 | | | | | 0.85 |
| VCP to VSS | 1.781 | 0.453 | 0.104 | 4.287 | 0.128 | 6.75 |
| VN to VDD | 3.363 | | | 0.010 | 0.002 | 3.38 |
| VCN to VDD | 0.029 | | 0.000 | 0.568 | 0.018 | 0.62 |
| VNO to VDD | | | 0.305 | | | 0.31 |

- The ISRC budget is met: each pin has 0.27 to 0.29 fF of wiring to VDD and the schematic's own drain junction, because each output cascode stays one unsplit two-finger device with its drain in the middle.
- The route budget of 3 fF is missed: about 25 fF in all. About 9 fF of it is the extraction's treatment of the MIM capacitors. Magic's extraction rules for this kit give a cap_cmim top plate 40 aF per um of perimeter to the substrate, the coefficient that the kit's model already holds between the two plates, so CP (112 um of perimeter, VP on top) puts about 4.5 fF on VP to VSS and CVCP in casc_bias as much on VCP to VSS, wherever they sit. With CP removed from a copy of the core, VP to VSS fell by 3.7 fF (doc/failures.md).
- The figure that the budget guards is the overshoot after a supply step, which is met with margin (below), so the budget stays a record and gates nothing.

## Overshoot after the supply step, one block drawn at a time

Worst output after EN and the 200 mV supply steps with 100 ns edges, 500 nA range, ss_cold (ss, -40 C, 2.2 V, wcs passives), from `signoff sim CONFIG stability --corner ss_cold`, where each configuration includes signoff/giebel_bias.toml and adds the layout of one more block.

| Blocks drawn and extracted | overshoot_lo | Circuit | Run |
|---|---|---|---|
| bias_core | 8.964% | Cc 2.8u, outputs with 20 fF wire loads | CI run of commit 2265bc9 |
| + out_src | 9.873% | the same, out_src without its loads | blocks of commit a8fbf42 |
| + out_snk | 10.01% | | blocks of commit a8fbf42 |
| + casc_bias | 10.04% | | blocks of commit a8fbf42 |
| + control | 10.08% | | blocks of commit a8fbf42 |
| + kick_ref | 10.08% | | commit d3cb21b, 11 min 3 s |
| all six | 8.467% | MPC1 beside the VN spine, Cc 2.0u | commit 319fd7f |

The rise came mostly from the outputs losing the 20 fF wire load of their schematics, which had taken displacement current off the measured pins, and from VP's cross-rail capacitance in the drawn core (about 0.19 points a fF). doc/failures.md gives the three attempts and the fix.

On commit 319fd7f, with the six blocks extracted, the same bench gave (signoff sim stability, one run per corner):

| Corner | overshoot_lo | overshoot_hi | settle_lo | settle_hi |
|---|---|---|---|---|
| tt | 6.183% | 3.466% | 3.679 us | 0.656 us |
| ss_cold | 8.467% | 7.842% | 4.323 us | 1.311 us |
| ss, -40 C, 3.6 V (--at vdd=3.6) | 8.466% | 3.068% | 4.588 us | 1.177 us |
| ff_hot | 4.170% | 7.422% | 2.973 us | 0.620 us |
At the crossings of the specification's ranges (`signoff sim sweeps/crossings.toml stability --corner CORNER --samples 0` on commit 319fd7f; runs/crossings.md has the same crossings on the core alone, commit be30e44, in brackets):

| Crossing | overshoot_lo | overshoot_hi | settle_lo | settle_hi |
|---|---|---|---|---|
| ff, 125 C, 2.2 V, bcs passives | 4.170% (4.543%) | 8.486% (7.034%) | 3.051 us (3.002 us) | 0.806 us (0.802 us) |
| ss, -40 C, 2.2 V, bcs passives | 8.201% (8.858%) | 6.684% (7.045%) | 2.986 us (2.878 us) | 0.799 us (0.829 us) |
| ff, 125 C, 3.6 V, wcs passives | 4.296% (5.444%) | 2.167% (2.089%) | 3.921 us (3.987 us) | 0.732 us (0.721 us) |
| ss, -40 C, 3.6 V, wcs passives | 8.466% (8.964%) | 3.068% (3.702%) | 4.588 us (4.519 us) | 1.177 us (1.017 us) |

One figure grew: the overshoot after EN on the 5 uA range at ff, 125 C, 2.2 V, from 7.03% to 8.49%. The enable bench at that crossing with one block drawn at a time besides the core (signoff sim enable, configurations kept outside the project) gave 7.03% with the core alone, 7.08% with out_src and out_snk, 6.97% with casc_bias and control, and 8.25% with kick_ref, and Cc at 2.8u instead of 2.0u gave 8.39% with all six; so drawing kick_ref spent it.
In the same bench with kick_ref drawn, ideal capacitors that cancelled kick_ref's pair-array couplings (VN to VS 21 fF, D2N to VN 22 fF, D2N to VS 42 fF) gave 7.49%, cancelling its VN's 43 fF to VSS gave 7.88%, and cancelling its UPB's 25 fF to VSS or 12 fF to KB changed less than 0.06 points. Two attempts followed (doc/failures.md): the VS and D2N tracks of the array's outer rows cut from 4.3 to 1.7 um (D2N to VS 37.3 fF, D2N to VN 17.5 fF, VN to VS 17.9 fF) gave 8.20% with all six blocks drawn, and a larger floor delay capacitor in the start-up (7u and 8u against 6u) gave 8.21% and 8.23%. The narrower tracks are kept; the rest of the couplings sit between the source and drain columns of the devices themselves. The figure stays 1.8 points inside the specification's 10%.

## Output mismatch before and after drawing

Sigma of the difference of two outputs over their mean, 30 fixed-seed samples at tt.

| Range, outputs | Core drawn, outputs on schematics | Six blocks drawn |
|---|---|---|
| 500 nA, sources | 1.97% | 1.52% |
| 500 nA, sinks | 1.86% | 1.86% |
| 5 uA, sources | 1.31% | 1.41% |
| 5 uA, sinks | 1.69% | 1.13% |

Before: CI run of commit d42a5ab (datasheet). After: `signoff sim signoff/giebel_bias.toml mismatch --corner tt --samples 30` on commit 319fd7f, 8 min 10 s on 8 cores. The extraction renames the devices, so the samples draw different random values for the same device; with 30 samples a sigma is known to about 13%, and both sets of figures lie within that of each other.

## Timed run (design review L5)

The startup bench is the longest single run. With the six blocks extracted, `signoff sim signoff/giebel_bias.toml startup --corner ss_cold` on commit 319fd7f took 24 min 1 s of wall time and 22 min 56 s of CPU time for its one ngspice run (one thread), while the 30 mismatch samples and the other stability and crossing runs above shared the 8 cores. The design review's figure for the core alone was about 16 CPU-minutes, so the five drawn blocks made the run about 1.4 times longer. In CI it runs once per corner beside the other benches; at ss_cold it took 29 min under that load in the CI run of commit 132091d, whose whole .ci/run took 69 min on 8 cores. The enable bench then went from three IP instances over 60 us to two over 45 us (about 390 s to 184 s a sample, 30 samples) and the mismatch bench from 30 us to 16 us, and the .ci/run of commit f4989dd took 50 min 40 s.

## Start-up drawn

layout/startup.tcl draws the start-up (4225.8 um2), and signoff/bias_core.toml lists it since commit 435ffd4. The models configuration does not list it yet, so the CI figures above still simulate its schematic. Exploration runs with its layout added to a copy of signoff/giebel_bias.toml (`signoff sim ... --samples 0` on commit 435ffd4, all seven blocks extracted):

| Bench, corner | Figure | Start-up on its schematic (CI run of f4989dd) | Start-up drawn |
|---|---|---|---|
| stability, ss_cold | overshoot_lo | 8.467% | 8.877% |
| stability, ss_cold | overshoot_hi | 7.756% | 7.306% |
| stability, ss_cold | settle_lo | 4.321 us | 4.619 us |
| stability, ss, -40 C, 3.6 V | overshoot_lo | 8.467% | 8.885% |
| stability, ss, -40 C, 3.6 V | settle_lo | 4.59 us (commit 319fd7f) | 4.868 us |
| stability, ss, -40 C, 3.6 V | disabled_range_change | 0.008% | 0.981% |
| line, ff_hot | sens_lo | 1.441 %/V | 1.442 %/V |
| enable, tt, nominal devices | settle_lo | 3.43 to 3.87 us (30 samples) | 3.96 us |

Drawing the start-up spends 0.41 points of the supply-step overshoot and 0.3 us of EN settling, which leaves 0.13 us at ss, -40 C, 3.6 V. Its couplings onto VP, VN, VCP, VCN and VNO have not been measured yet; they are the next thing to cut before the block joins the models configuration, since the step must not pass 8.47%.

The extracted start-up has little wiring across the rails on the bias nodes (VP 0.44 fF to VSS, VN and VNO none to VDD, VCP 0.10 fF to VP), but VP couples by 10.2 fF in all to nodes inside the start-up (MSP's drain 3.46 fF, MFC's drain 2.13 fF, the VP knee's nodes 4.6 fF). In the one-instance step deck at ss_cold (kept outside the project) the start-up drawn gave 8.88%, and ideal capacitors cancelling those VP couplings gave 8.72%; cancelling VN's and VNO's couplings to the start-up's nodes changed nothing. So about 0.17 of the 0.41 points is VP's coupling into the start-up, all of it the 4.6 fF to the VP knee's nodes (net11, net12, net13; cancelling those three alone gave 8.71%), which sit off after release and follow the step by only about half. Cancelling VCP's 3.6 fF to the start-up's nodes gave 8.86%. The rest is not found yet.
