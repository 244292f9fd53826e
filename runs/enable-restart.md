# EN raised again during the kick, and the floor's delay

Written by hand from the exploration runs named in each section. Each was one `signoff sim` of a deck or configuration kept outside the project, except section 3, which ran the project's own configuration. Overshoot is the worst output's peak past its final value in % of it, settling the time to within 1% of final.

The enable deck's events are those of bench/enable.sp on commit a144975: EN rises at 10 us (EN), drops at 18 us, rises again at 20 us, drops at 20.2 us while the kick runs and rises at 20.4 us (restart), and on the 5 uA instance RANGE changes while EN is low from 28 to 32 us.

## 1. Before the change

Commit 4a8df07 with a copy of that enable deck that also writes node voltages: signoff/giebel_bias.toml's netlists and layouts (six blocks extracted, the start-up from its schematic), with the crossing corners added. Overshoot in %.

| Corner | 500 nA, EN | 500 nA, restart | 5 uA, EN | 5 uA, restart |
|---|---|---|---|---|
| tt | 0.01 | 0.01 | 2.60 | 1.70 |
| ss_cold | 0.00 | 0.02 | 7.76 | 10.81 |
| ff_hot | 0.16 | 0.16 | 6.53 | 8.28 |
| ff, -40 C, 2.2 V, bcs passives | 0.00 | 0.01 | 13.37 | 20.83 |
| ss, -40 C, 3.6 V | 1.04 | 0.01 | 1.12 | 0.02 |
| ff, 125 C, 2.2 V | 0.05 | 0.07 | 8.20 | 11.68 |
| ss, -40 C, 2.2 V, bcs passives | 0.00 | 14.45 | 6.76 | 15.67 |

## 2. kick_ref alone

kick_ref from its schematic, both ranges, KB and KI from the supply through 1 kOhm with 10 ns edges, RP into a copy of the start-up's RP diode (eight 2u/2u fingers). The kick runs from 5 us to 9 us, from 10.0 to 10.2 us and again from 10.4 us. Peak is the largest RP current over its final value after the first kick (first) and after the last one (restart), t10 the time after the kick starts until the current stays within 10% of final. Before: kick_ref of commit 4a8df07, its PMOS supply behind the header MHD. After: the same without MHD, its PMOS side on VDD, as in commit a144975.

| Corner | Range | Peak before, first / restart | t10 before (us) | Peak after, first / restart | t10 after (us) |
|---|---|---|---|---|---|
| tt | 500 nA | 1.07 / 1.10 | 0.74 / 0.33 | 1.01 / 1.10 | 0.68 / 0.33 |
| tt | 5 uA | 2.07 / 2.24 | 0.32 / 0.32 | 2.02 / 2.24 | 0.32 / 0.32 |
| ss_cold | 500 nA | 1.29 / 1.20 | 1.07 / 0.81 | 1.05 / 1.20 | 0.48 / 0.87 |
| ss_cold | 5 uA | 2.49 / 3.28 | 0.48 / 0.45 | 2.14 / 1.76 | 0.49 / 0.48 |
| ff_hot | 500 nA | 2.45 / 2.21 | 0.81 / 0.79 | 2.44 / 2.22 | 0.81 / 0.79 |
| ff_hot | 5 uA | 1.90 / 2.27 | 0.30 / 0.31 | 1.90 / 2.27 | 0.30 / 0.31 |
| ff, -40 C, 2.2 V, bcs | 500 nA | 1.46 / 1.09 | 0.92 / 0.76 | 1.09 / 1.07 | 0.87 / 0.34 |
| ff, -40 C, 2.2 V, bcs | 5 uA | 2.66 / 4.10 | 0.38 / 0.45 | 2.38 / 2.81 | 0.38 / 0.38 |
| ss, -40 C, 3.6 V | 500 nA | 1.07 / 1.03 | 1.04 / 0.78 | 1.08 / 1.03 | 1.05 / 0.78 |
| ss, -40 C, 3.6 V | 5 uA | 2.27 / 2.19 | 0.32 / 0.32 | 2.18 / 2.18 | 0.32 / 0.32 |
| ff, 125 C, 2.2 V | 500 nA | 2.00 / 1.79 | 0.55 / 0.59 | 1.83 / 1.77 | 0.59 / 0.60 |
| ff, 125 C, 2.2 V | 5 uA | 1.69 / 1.85 | 0.34 / 0.41 | 1.62 / 1.57 | 0.35 / 0.35 |
| ss, -40 C, 2.2 V, bcs | 500 nA | 2.18 / 9.95 | 1.09 / 1.78 | 1.41 / 1.11 | 1.03 / 0.91 |
| ss, -40 C, 2.2 V, bcs | 5 uA | 3.44 / 3.85 | 0.54 / 0.50 | 2.95 / 2.26 | 0.53 / 0.44 |
| ff, 125 C, 3.6 V, wcs | 500 nA | 2.28 / 2.09 | 0.84 / 0.78 | 2.27 / 2.09 | 0.84 / 0.78 |
| ff, 125 C, 3.6 V, wcs | 5 uA | 1.76 / 2.04 | 0.32 / 0.34 | 1.76 / 2.04 | 0.32 / 0.33 |

The copy rings for a few hundred ns on either range, and its peak is no reference the floor may aim at. The 500 nA floor waits about 1 us at ss_cold, the 5 uA one took about 50 ns before the change.

## 3. After the change

The netlists of commit a144975. "Schematic" runs simulated kick_ref and the start-up from their schematics (a configuration like signoff/giebel_bias.toml without kick_ref's layout, which was being redrawn); "drawn" runs are `signoff sim signoff/giebel_bias.toml enable --samples 0` with kick_ref extracted and the start-up from its schematic. The rows enable_overshoot_hi_ff_cold_2v2 and restart_* are the project's own in signoff/giebel_bias.toml.

| Corner | Run | 500 nA overshoot, EN / restart | 500 nA settling (us) | 5 uA overshoot, EN / restart | 5 uA settling (us) |
|---|---|---|---|---|---|
| tt | schematic | 0.01 / 0.02 | 3.61 to 3.69 | 0.63 / 0.86 | 0.63 |
| tt | drawn | 0.01 / 0.01 | 3.61 to 3.66 | 0.63 / 0.80 | 0.63 |
| ss_cold | schematic | 0.00 / 0.00 | 4.33 to 4.38 | 4.72 / 4.82 | 1.18 to 1.38 |
| ss_cold | drawn | 0.00 / 0.00 | 4.34 to 4.39 | 4.90 / 4.97 | 1.21 to 1.40 |
| ff_hot | schematic | 0.14 / 0.12 | 3.01 to 3.07 | 0.39 / 0.49 | 0.56 |
| ff_hot | drawn | 0.14 / 0.15 | 2.97 to 3.00 | 0.35 / 0.30 | 0.56 to 0.57 |
| ff, -40 C, 2.2 V, bcs | schematic | 0.00 / 0.02 | 3.17 to 3.20 | 3.55 / 3.40 | 0.88 to 0.90 |
| ff, -40 C, 2.2 V, bcs | drawn | 0.00 / 0.02 | 3.18 to 3.22 | 3.75 / 3.51 | 0.88 to 0.90 |
| ss, -40 C, 3.6 V | schematic | 0.00 / 0.01 | 4.44 to 4.58 | 1.18 / 0.26 | 0.74 to 1.22 |
| ff, 125 C, 2.2 V | schematic | 0.02 / 0.02 | 2.99 to 3.01 | 4.65 / 4.64 | 0.88 to 0.89 |
| ss, -40 C, 2.2 V, bcs | schematic | 0.00 / 0.00 | 3.03 to 3.19 | 6.68 / 6.60 | 0.90 to 1.00 |
| ff, 125 C, 3.6 V, wcs | schematic | 0.06 / 0.05 | 3.94 to 4.00 | 0.23 / 0.29 | 0.71 |

Settling spans the EN, restart and disabled range change events of each range. The 500 nA outputs settle as before the change; on the 5 uA range the senses release the kick before CFEN is full at ss_cold and at ss with bcs passives, so the loop lands from the knees, and its own overshoot there (6.68%) is what the start-up before the change gave after EN (6.76%).
