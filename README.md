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

One line per row of the specification, from one whole `signoff run signoff/giebel_bias.toml` in .ci/run on a clean clone of commit f4989dd. Six of the seven blocks (bias_core, out_src, out_snk, casc_bias, control, kick_ref) are drawn, and every bench simulates their extraction with the start-up from its schematic. tt is typical, 3.3 V, 27 C; ss_cold is slow, 2.2 V, -40 C with wcs passives; ff_hot is fast, 3.6 V, 125 C with bcs passives. doc/datasheet.md gives the same figures with their conditions, the curves and the area.

| Row of the specification | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Output current, 500 nA range, typical | 475 to 525 nA | 497.9 to 502.2 nA | tt | extracted |
| Output current, 5 uA range, typical | 4.75 to 5.25 uA | 4.986 to 4.999 uA | tt | extracted |
| Output current, 500 nA range, every corner | 250 to 1000 nA | 359.3 nA | ss_cold | extracted |
| Output current, 5 uA range, every corner | 2.5 to 10 uA | 3.602 uA | ss_cold | extracted |
| Line sensitivity, 2.2 to 3.6 V, 500 nA range | below 2 %/V | 1.441 %/V | ff_hot | extracted |
| Line sensitivity, 2.2 to 3.6 V, 5 uA range | below 2 %/V | 0.463 %/V | ss_cold | extracted |
| Start-up to 5% after a 1 us ramp, a 1 ms ramp and EN, 500 nA range | 10 us | 5.32 us | ss_cold | extracted |
| Start-up to 5%, 5 uA range | 10 us | 0.87 us | ss_cold | extracted |
| Overshoot after EN and 200 mV supply steps, 500 nA range | below 10% | 8.47% | ss_cold | extracted |
| Overshoot after EN and 200 mV supply steps, 5 uA range | below 10% | 7.76% | ss_cold | extracted |
| Settling to 1% after EN and the steps, 500 nA range | 5 us | 4.32 us | ss_cold | extracted |
| Settling to 1% after EN and the steps, 5 uA range | 5 us | 1.32 us | ss_cold | extracted |
| Output mismatch sigma, sources, 500 nA range | below 3% | 1.52% | tt, 30 samples | extracted |
| Output mismatch sigma, sinks, 500 nA range | below 3% | 1.86% | tt, 30 samples | extracted |
| Output mismatch sigma, sources, 5 uA range | below 3% | 1.41% | tt, 30 samples | extracted |
| Output mismatch sigma, sinks, 5 uA range | below 3% | 1.13% | tt, 30 samples | extracted |
| Supply current less the outputs, 500 nA range | below 3 uA | 2.02 uA | tt | extracted |
| Supply current less the outputs, 5 uA range | below 30 uA | 20.01 uA | tt | extracted |
| Power-down current, EN low | below 200 nA | 14.1 nA | ff_hot | extracted |
| Real-number model against the transistors, 500 nA range | below 3% | 1.01% | ss_cold | model |
| Real-number model against the transistors, 5 uA range | below 3% | 0.67% | ss_cold | model |

The project's own rows in the same run are met too: overshoot after EN with RANGE changed while disabled (0.15%, ff_hot), the two overshoot rows and that one again at ss, -40 C and 3.6 V (8.47%, 3.07% and 0.01%), and the overshoot after EN in every one of 30 mismatch samples at tt (1.32% and 5.90%). signoff prints each transistor row as met on the schematic, because the start-up, whose schematic every deck holds, is not drawn yet; the six drawn blocks are simulated from their extraction.

The items still open are listed in signoff/pending, which CI prints.

## Layout

Each drawn block has its own Magic script in layout/, and the procs they share (rectangles on the grid, vias and via stacks, ties and tie rings, device cells, pins, the GDS writer) are in layout/common.tcl. `make layout` draws them into build/layout, and `make layout-plot` renders doc/CELL_layout.png.
- bias_core: MN1 at the centre of a 3x3 array of the pair units with a ring of dummies and a substrate-tie ring; MP1 and MP2 in one interdigitated diffusion with dummy fingers, the cascodes at its ends with MPC1 beside the VN spine; the 29 rppd units in one row with a dummy at each end and MSW beside the tap; CN and CP over the NMOS array and the PMOS row with VSS and VDD on their bottom plates, Cc on the VP tab over the VN spine.
- out_src: the four main devices in one common-centroid row (A B C D D C B A) with a dummy at each end; each cascode one unsplit two-finger device with its drain in the middle.
- out_snk: MR and the four sink main devices in one common-centroid row with dummies, the cascodes unsplit with the drain in the middle, and the PMOS copy that feeds MR.
- kick_ref: its 1+8 pair array common-centroid with dummies and its rppd row with end dummies, as in the core, so that the kick's landing tracks the core.
- casc_bias and control: plain rows.
- startup: the landing pairs (MPS and MPF, MNS and MNF, MOS and MOF) interdigitated with dummies beside their replicas, and the reference fingers of RP and RB with the sense and floor stacks in one PMOS and one NMOS array of 2u/2u fingers with dummies. It is drawn and in the analog configuration, but the models configuration still simulates its schematic (below).

| Figure | bias_core | out_src | out_snk | casc_bias | control | kick_ref | startup |
|---|---|---|---|---|---|---|---|
| Area as drawn (um2) | 3789.9 | 1878.0 | 4076.3 | 1939.8 | 213.0 | 6862.6 | 4225.8 |
| Outline (um) | 47.4 x 80.0 | 54.7 x 34.3 | 74.0 x 55.1 | 31.8 x 61.0 | 16.7 x 12.7 | 85.7 x 80.0 | 61.6 x 68.6 |
| Farthest N+ from a substrate tie, LU.b (limit 20 um) | 16.71 um | no N+ outside the well | 15.83 um | 5.10 um | 1.47 um | 14.60 um | 12.55 um |
| Smallest margin to a metal spacing rule | 0 um (Metal5 wide line at 0.6 um) | 0.175 um (Metal2) | 0.080 um (Metal2) | 0.360 um (Metal5) | no wide line | 0.080 um (Metal1) | 0.030 um (Metal1) |

Every block is DRC clean in the kit's deck, matches its schematic in LVS and is extracted, in `signoff run signoff/bias_core.toml` (areas are CELL.area_um2 there), and the LU.b and spacing figures come from `make rule-margins`. The six columns on the left are from the CI run of commit f4989dd; the start-up was added in commit 435ffd4, where `make`, `make rule-margins` and `signoff run signoff/bias_core.toml` were run again on a clean clone with an empty HOME (9 min 40 s). With all seven blocks drawn, that configuration judges its own row on the extraction and ends in SIGNOFF PASS: line sensitivity 1.442 %/V on the 500 nA range at ff_hot.

The models configuration does not list the start-up's layout yet. In exploration runs with it added (signoff sim on commit 435ffd4), drawing the start-up moved the overshoot after the supply steps at ss_cold from 8.47% to 8.88% and EN settling from 4.32 us to 4.62 us (4.87 us at 3.6 V), so it joins once its routing gives that margin back (runs/parasitics.md).

The design review's layout cases L1 to L5 (doc/design_review.rst) and where each stands:
- L1, supply step with the outputs drawn: overshoot_lo at ss_cold is 8.47% with the six blocks extracted, against 8.96% on the core alone (runs/parasitics.md). Each ISRC keeps the schematic's drain junction and has under 0.3 fF of wiring to VDD; the 3 fF route budget is missed, mostly through the extraction's MIM perimeter, and the step is met by the changes in doc/failures.md.
- L2, RANGE changed while running: an unspecified use, given in the datasheet from the stability bench's running toggles.
- L3, no block deck with ideal neighbours: signoff/bias_core.toml lists the seven drawn blocks for DRC, LVS and extraction, and judges its line row on them.
- L4, route budgets in fF: measured at about 0.19 points of overshoot a fF on VP (doc/failures.md).
- L5, CPU time: the startup bench at ss_cold with six blocks extracted took 24 min on one core when run alone and 29 min in a full CI run (runs/parasitics.md), and the whole .ci/run took 50 min 40 s on 8 cores from a clean clone of commit f4989dd with an empty HOME. The enable bench was cut to two instances and the mismatch bench to 16 us for that; the CI run of the commit before took 69 min.

## Design

MN1 and the eight MN2 units are 100u/0.5u each, the PMOS mirror and every output copy of VP is a 90u/1u unit, every sink is an 80u/2.8u unit, and the resistor is 29 rppd units of 1u by 14.5u with the 5 uA tap under unit 3. CP is 28u by 28u and CN 34u by 34u of cap_cmim, and Cc from VP to VN is 2.0u by 2.0u (6.3 fF), which with the drawn core's 4 fF of VP-VN wiring stays under the 12 fF the loop was sized with. The cascode gates VCN and VCP come from half-size copies of the loop current into self-cascode diodes. Their headroom grows with current, so MNC1 and MPC2, which sit on the diode sides of the loop, may leave saturation at the hot corner. That costs nothing, because VN and VP are set by MN1 and MP2.

The start-up runs from EN until cascoded copies of VP, VN and VNO each pass 0.6 of their final current. Its reference comes from kick_ref, a half-size copy of the loop with its own seeds and its own RANGE tap. The copy runs only while the kick is on and sinks four times the loop's final current from the start-up's diode RP, and every aim in the start-up is a whole finger of that diode, so the landing tracks the loop over process, temperature, supply and RANGE.
- Weak-inversion followers (knees) pull VP, VN and VNO to where the loop would carry a tenth of its final current, and VCP and VCN to half their diode current. A tenth is far enough below final that the knees' own mismatch does not matter, and at the final operating point they carry almost nothing.
- The landing is a feed-forward floor on MN1. It injects the shortfall of a copy of MP1 below 0.94 of the final current, so the loop cannot stay below 0.94 and the floor adds nothing once the loop is above it. VP and the sinks then settle as diodes on MN2 and MR.
- The floor waits for a small capacitor, because the copy rings about its final current for a few hundred ns after its seeds let go, on either range. One reference finger charges it on the 500 nA range and an eighth of one on the 5 uA range, so the wait is about the same time on both. On the 5 uA range the senses can release the kick before the floor is enabled (at ss_cold they do), and the loop then lands from the knees by itself.
- The capacitor is cleared while EN is low, and the copy's PMOS side sits on VDD with its gates clamped to it whenever the copy is off, so a start always begins from the same state, however short the EN low before it.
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
| xschem/ | the seven leaf schematics, drawn with wires and written directly, not by a script (runs/schematic-redraw.md compares them with the earlier typed-out ones) |
| spice/giebel_bias.spice | hand-written top level |
| bench/ | one ngspice deck per bench, the load fixtures in bench/lib, measure.py, which turns the currents a deck writes into figures, and model.py with its decks in bench/model, the model bench |
| model/ | the real-number SystemVerilog model, its self-checking testbench, and the parameters that the model bench wrote at each corner |
| signoff/ | the sign-off configurations (giebel_bias of kind models, bias_core of kind analog), their copies of the locked limits, and the pending list |
| layout/ | one Magic script per drawn block and common.tcl with the procs they share, rule_margins.py, which measures LU.b and the wide-metal spacing on each drawn layout, and node_caps.py, which prints the capacitance between two nets of an extracted netlist |
| sweeps/ | the configuration with the crossing corners and the script behind make crossings and make startup-mismatch, and the node-capacitance configuration |
| runs/ | records of the sweeps that run outside CI, and of the parasitics of the drawn blocks (runs/parasitics.md) |
| tests/ | tests of measure.py, model.py, rule_margins.py, node_caps.py and the area estimate, their cases in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet with its curves and the scripts behind them, the design review table, and the design failures |

## Commands

- `make` netlists the schematics, draws every drawn block, and runs the accuracy and supply benches at tt, which print every output current and the supply current.
- `make test` netlists the schematics, draws the layouts, runs the project's own tests, the model's testbench and the rule margins, and then `signoff run` on both configurations in signoff/. .ci/run installs what the project uses and runs `make` and then `make test`; on commit f4989dd it took 50 min 40 s on 8 cores from a clean clone.
- `make model-test` runs the model's self-checking testbench in Icarus on the typical parameters, and `make model-parameters` runs the model bench at the three corners and copies the parameters it writes into model/.
- `make sim BENCH=stability CORNER=ss_cold` runs one bench at one corner.
- `make layout` draws the seven blocks into build/layout, `make rule-margins` prints the LU.b and wide-metal margins of each, and `make layout-plot` renders doc/CELL_layout.png for each.
- `make parasitics` extracts the drawn blocks and prints the capacitances that runs/parasitics.md holds against the layout budgets, and `make node-capacitance` measures C_VN and C_S of the drawn core at tt, ss_cold and ff_hot (doc/design_review.rst).
- `make area-estimate` prints the area of each block, measured for the drawn blocks in the last `signoff run signoff/bias_core.toml` here and estimated for the start-up from its device area, and `make datasheet-plots RUN=...` draws the datasheet's curves from a whole signoff run.
- `make model-crossings` runs the model bench at each crossing and writes runs/model-crossings.md.
- `make crossings` runs the accuracy, startup and stability benches once at each crossing of the specification's ranges (sweeps/crossings.toml) and writes runs/crossings.md.
- `make startup-mismatch` runs the startup deck (as startup_parts, which allows for the spread between separate parts) and the enable bench with 30 fixed-seed mismatch samples at ss_cold and at ss, -40 C, 3.6 V and writes runs/startup-mismatch.md. The enable bench gives the overshoot and settling after EN and after the disabled range change; the stability bench would add the supply steps at about 40 minutes a corner. With bias_core extracted, the startup deck at ss_cold took about an hour for its 30 samples on 8 cores and the enable bench about 13 minutes (commit 92fac16), so the whole target takes about two and a half hours.

## Tools

The project needs ngspice, xschem, Magic, Icarus Verilog, the KLayout Python module, Python 3 with pytest (and matplotlib for the datasheet curves, which CI does not draw), make, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command that runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
