# Giebel-Bias

Giebel-Bias is a self-biased master bias current generator for the analog peripherals of a microcontroller on IHP SG13G2. A beta-multiplier loop of sg13_hv MOS sets a PTAT current through an rppd resistor, I = UT·ln(8)/R, and eight cascoded outputs copy it: four sources from VDD and four sinks to VSS. RANGE selects 500 nA or 5 uA per output. The IP runs untrimmed from one 2.2 to 3.6 V supply over -40 to 125 C and uses sg13_hv MOS, rppd and cap_cmim only.

```
 EN, RANGE
     |
 +---v-----+  ENB, RSEL   +-------------------------+  VP, VCP   +---------+
 | control |------------->| bias_core               |----------->| out_src |--> ISRC[3:0]
 |         |--+           |  PMOS mirror, cascoded  |            +---------+
 +---------+  | clamps    |  NMOS pair 1+8, cascoded|  VP, VCP,  +---------+
              +---------->|  R in rppd units, tap   |  VCN       | out_snk |--> ISNK[3:0]
 +---------+   kick       |  CP, CN, Cc             |----------->| own VNO |
 | startup |<------------>|                         |            +---------+
 +----^----+   sense      +-----+-------------^-----+
      | RP, KI                  |             |
 +----v-----+             VP, VN|             |VCP, VCN
 | kick_ref |             +-----v-------------+-----+
 +----------+             | casc_bias               |
                          +-------------------------+
```

## Results

Figures from one whole `signoff run signoff/giebel_bias.toml` in .ci/run on a clean clone of commit 7d8d925. bias_core is drawn and every bench runs on its extraction, while the other six blocks are simulated from their schematics, so every transistor figure below is marked extracted core. Corners: tt is typical, 3.3 V, 27 C; ss_cold is slow, 2.2 V, -40 C with wcs resistors and caps; ff_hot is fast, 3.6 V, 125 C with bcs resistors and caps.

| Row | Limit | Figure (worst) | Bench, corner | View | Status |
|---|---|---|---|---|---|
| Output current, 500 nA range, typical | 475 to 525 nA | 497.9 to 502.2 nA | accuracy, tt | extracted core | met |
| Output current, 5 uA range, typical | 4.75 to 5.25 uA | 4.986 to 4.999 uA | accuracy, tt | extracted core | met |
| Output current, 500 nA range, corners | 250 to 1000 nA | 359.3 to 725.0 nA | accuracy, ss_cold and ff_hot | extracted core | met |
| Output current, 5 uA range, corners | 2.5 to 10 uA | 3.602 to 7.541 uA | accuracy, ss_cold and ff_hot | extracted core | met |
| Line sensitivity, 500 nA range | below 2 %/V | 1.45 %/V | line, ff_hot | extracted core | met |
| Line sensitivity, 5 uA range | below 2 %/V | 0.46 %/V | line, ss_cold | extracted core | met |
| Start-up to 5%, 500 nA range | 10 us | 5.35 us | startup, ss_cold | extracted core | met |
| Start-up to 5%, 5 uA range | 10 us | 0.85 us | startup, ss_cold | extracted core | met |
| Overshoot, 500 nA range | below 10% | 9.0% | stability, ss_cold | extracted core | met |
| Overshoot, 5 uA range | below 10% | 7.8% | stability, ss_cold | extracted core | met |
| Settling to 1%, 500 nA range | 5 us | 4.21 us | stability, ss_cold | extracted core | met |
| Settling to 1%, 5 uA range | 5 us | 1.17 us | stability, ss_cold | extracted core | met |
| Output mismatch sigma, sources and sinks, 500 nA | below 3% | 1.82%, 1.89% | mismatch, tt, 30 samples | extracted core | met |
| Output mismatch sigma, sources and sinks, 5 uA | below 3% | 1.55%, 1.29% | mismatch, tt, 30 samples | extracted core | met |
| Supply current less outputs, 500 nA range | below 3 uA | 2.02 uA | supply, tt | extracted core | met |
| Supply current less outputs, 5 uA range | below 30 uA | 20.01 uA | supply, tt | extracted core | met |
| Power-down current | below 200 nA | 14.7 nA | supply, ff_hot | extracted core | met |
| Model against transistors | below 3% | not built | | model | open |

The project's own rows in the same run:

| Row | Limit | Figure (worst) | Bench, corner | Status |
|---|---|---|---|---|
| Overshoot after EN with RANGE changed while disabled | below 10% | 0.19% | stability, every corner | met |
| Overshoot after EN and the steps at ss, -40 C, 3.6 V, 500 nA and 5 uA | below 10% | 9.0%, 3.7% | stability, ss_cold at 3.6 V | met |
| Overshoot with RANGE changed while disabled at ss, -40 C, 3.6 V | below 10% | 0.02% | stability, ss_cold at 3.6 V | met |
| Overshoot after EN under mismatch, 500 nA and 5 uA | below 10% in every sample | 0.11%, 0.46% | enable, tt, 30 samples | met |

The crossings (ss at -40 C and 3.6 V, ff at 125 C and 2.2 V, ss with bcs passives, ff with wcs passives) met every row that applies there in runs/crossings.md, with EN settling of at most 4.75 us and overshoot in the binding rows of at most 6.8%. That record is of commit 1405d78, on the schematic, before the release senses and the reference stacks changed and before the core was drawn, and it has not been run again. On the drawn core, single runs of the stability bench gave 8.9% supply-step overshoot at ss with bcs passives and 9.0% at ss_cold (doc/failures.md). make startup-mismatch ran on commit 67521df (runs/startup-mismatch.md): no sample locked, and four of its 120 runs stopped in the simulator at the kick's release, which the change of the release senses mended. Every open row stands in signoff/pending with its reason.

## Layout

bias_core is drawn by layout/bias_core.tcl (doc/bias_core_layout.png, rendered by `make layout-plot`). MN1 sits at the centre of a 3x3 array of the pair units with a ring of dummies and a substrate-tie ring, MP1 and MP2 share one interdigitated diffusion with dummy fingers at both ends, the 29 rppd units lie in one row with a dummy at each end and MSW beside the tap, and CN and CP cover the NMOS array and the PMOS row with VSS and VDD on their bottom plates. The PMOS well runs on under the VP routing so that VP couples to VDD rather than to the substrate.

| Figure | Value | Run |
|---|---|---|
| Area as drawn (bias_core.area_um2) | 3789.9 um2 | signoff run signoff/bias_core.toml in .ci/run, commit 7d8d925 |
| DRC (kit deck), LVS | clean, match | the same run |
| LU.b, farthest N+ from a substrate tie | 16.71 um (3.29 um inside 20 um) | make rule-margins in the same .ci/run |
| Wide-metal spacing, Metal1 / Metal2 / Metal3 / Metal5 | 0.300 / 0.375 / 0.600 / 0.600 um (rules 0.22 / 0.24 / 0.24 / 0.6 um) | make rule-margins in the same .ci/run |

The analog configuration's own row (line sensitivity with the core extracted) cannot be judged there while the other blocks are undrawn, since signoff then treats the deck as not drawn. It stands in signoff/pending with the same figure from signoff/giebel_bias.toml.

## Design

MN1 and the eight MN2 units are 100u/0.5u each, the PMOS mirror and every output copy of VP is a 90u/1u unit, every sink is an 80u/2.8u unit, and the resistor is 29 rppd units of 1u by 14.5u with the 5 uA tap under unit 3. CP is 28u by 28u and CN 34u by 34u of cap_cmim. The cascode gates VCN and VCP come from half-size copies of the loop current into self-cascode diodes. Their headroom grows with current, so MNC1 and MPC2, which sit on the diode sides of the loop, may leave saturation at the hot corner. That costs nothing, because VN and VP are set by MN1 and MP2.

The start-up runs from EN until cascoded copies of VP, VN and VNO each pass 0.6 of their final current. Its reference comes from kick_ref, a half-size copy of the loop with its own seeds and its own RANGE tap. The copy runs only while the kick is on and sinks four times the loop's final current from the start-up's diode RP, and every aim in the start-up is a whole finger of that diode, so the landing tracks the loop over process, temperature, supply and RANGE.
- Weak-inversion followers (knees) pull VP, VN and VNO to where the loop would carry a tenth of its final current, and VCP and VCN to half their diode current. A tenth is far enough below final that the knees' own mismatch does not matter, and at the final operating point they carry almost nothing.
- The landing is a feed-forward floor on MN1. It injects the shortfall of a copy of MP1 below 0.94 of the final current, so the loop cannot stay below 0.94 and the floor adds nothing once the loop is above it. VP and the sinks then settle as diodes on MN2 and MR.
- The floor waits for a small capacitor charged by one reference finger, because the copy overshoots its own final current for a few hundred ns after its seeds let go.
- After release the copy, the knees and the floor are off, and the sense copies have nothing to work against, so the start-up draws no current. The knee gates only drift after release, so no edge reaches a bias node.

Each output pin drives the next stage in the benches: the input of a cascoded sg13_hv mirror whose far rail a clamped servo moves so that the pin sits 0.7 V from the output's own rail.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 2.2 to 3.6 V |
| VSS | supply | ground and substrate |
| EN | input, VDD-level CMOS | high runs the IP, low powers it down |
| RANGE | input, VDD-level CMOS | low gives 500 nA, high gives 5 uA per output |
| ISRC[3:0] | output | cascoded PMOS current sources from VDD, 0.7 V compliance |
| ISNK[3:0] | output | cascoded NMOS current sinks to VSS, 0.7 V compliance |

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | the seven leaf schematics, typed out by xschem/draw_blocks.py from its device tables |
| spice/giebel_bias.spice | hand-written top level |
| bench/ | one ngspice deck per bench, the load fixtures in bench/lib, and measure.py, which turns the currents a deck writes into figures |
| signoff/ | the sign-off configurations (giebel_bias of kind models, bias_core of kind analog), their copies of the locked limits, and the pending list |
| layout/ | the Magic script that draws bias_core, and rule_margins.py, which measures LU.b and the wide-metal spacing on the drawn layout |
| sweeps/ | the configuration with the crossing corners and the script behind make crossings and make startup-mismatch |
| runs/ | records of the sweeps that run outside CI |
| tests/ | tests of measure.py and rule_margins.py, and the planted faults |
| doc/ | the design review table, the design failures, and the layout picture with the script that renders it |

## Commands

- `make` netlists the schematics and runs the accuracy and supply benches at tt, which print every output current and the supply current.
- `make test` netlists the schematics, runs the project's own tests and then `signoff run` on both configurations in signoff/. This is what CI runs (.ci/run).
- `make sim BENCH=stability CORNER=ss_cold` runs one bench at one corner.
- `make layout` draws bias_core into build/layout/bias_core.gds, `make rule-margins` prints the LU.b and wide-metal margins of that layout, and `make layout-plot` renders doc/bias_core_layout.png.
- `make schematics` types the schematics out again after the device tables in xschem/draw_blocks.py change.
- `make crossings` runs the accuracy, startup and stability benches once at each crossing of the specification's ranges (sweeps/crossings.toml) and writes runs/crossings.md.
- `make startup-mismatch` runs the startup deck (as startup_parts, which allows for the spread between separate parts) and the enable bench with 30 fixed-seed mismatch samples at ss_cold and at ss, -40 C, 3.6 V and writes runs/startup-mismatch.md. The enable bench gives the overshoot and settling after EN and after the disabled range change; the stability bench would add the supply steps at about 40 minutes a corner. Each startup sample at ss_cold takes about 8 minutes on one core, so the whole target takes over an hour on 8 cores.

## Tools

The project needs ngspice, xschem, Magic, the KLayout Python module, Python 3 with pytest, make, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command that runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
