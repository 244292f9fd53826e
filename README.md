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

doc/datasheet.md gives every figure of the specification with its limit, the run that made it, and whether it comes from the model, the schematic or the extracted core, together with the main curves and the area. In short, every row of the specification is met at the three corners with bias_core extracted, and the real-number model stays within 1.01% of the transistors at every corner (CI run of commit d42a5ab). The items still open are listed in signoff/pending, which CI prints.

## Layout

bias_core is drawn by layout/bias_core.tcl (doc/bias_core_layout.png, rendered by `make layout-plot`). MN1 sits at the centre of a 3x3 array of the pair units with a ring of dummies and a substrate-tie ring, MP1 and MP2 share one interdigitated diffusion with dummy fingers at both ends, the 29 rppd units lie in one row with a dummy at each end and MSW beside the tap, and CN and CP cover the NMOS array and the PMOS row with VSS and VDD on their bottom plates. The PMOS well runs on under the VP routing so that VP couples to VDD rather than to the substrate.

| Figure | Value | Run |
|---|---|---|
| Area as drawn (bias_core.area_um2) | 3789.9 um2 | signoff run signoff/bias_core.toml in .ci/run, commit d42a5ab |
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
| xschem/ | the seven leaf schematics, drawn with wires and written directly, not by a script (runs/schematic-redraw.md compares them with the earlier typed-out ones) |
| spice/giebel_bias.spice | hand-written top level |
| bench/ | one ngspice deck per bench, the load fixtures in bench/lib, measure.py, which turns the currents a deck writes into figures, and model.py with its decks in bench/model, the model bench |
| model/ | the real-number SystemVerilog model, its self-checking testbench, and the parameters that the model bench wrote at each corner |
| signoff/ | the sign-off configurations (giebel_bias of kind models, bias_core of kind analog), their copies of the locked limits, and the pending list |
| layout/ | the Magic script that draws bias_core, and rule_margins.py, which measures LU.b and the wide-metal spacing on the drawn layout |
| sweeps/ | the configuration with the crossing corners and the script behind make crossings and make startup-mismatch |
| runs/ | records of the sweeps that run outside CI |
| tests/ | tests of measure.py, model.py, rule_margins.py and the area estimate, and the planted faults |
| doc/ | the datasheet with its curves and the scripts behind them, the design review table, and the design failures |

## Commands

- `make` netlists the schematics and runs the accuracy and supply benches at tt, which print every output current and the supply current.
- `make test` netlists the schematics, runs the project's own tests and the model's testbench, and then `signoff run` on both configurations in signoff/. This is what CI runs (.ci/run).
- `make model-test` runs the model's self-checking testbench in Icarus on the typical parameters, and `make model-parameters` runs the model bench at the three corners and copies the parameters it writes into model/.
- `make sim BENCH=stability CORNER=ss_cold` runs one bench at one corner.
- `make layout` draws bias_core into build/layout/bias_core.gds, `make rule-margins` prints the LU.b and wide-metal margins of that layout, and `make layout-plot` renders doc/bias_core_layout.png.
- `make area-estimate` prints the area of each block estimated from its device area, scaled by the drawn core, and `make datasheet-plots RUN=...` draws the datasheet's curves from a whole signoff run.
- `make model-crossings` runs the model bench at each crossing and writes runs/model-crossings.md.
- `make crossings` runs the accuracy, startup and stability benches once at each crossing of the specification's ranges (sweeps/crossings.toml) and writes runs/crossings.md.
- `make startup-mismatch` runs the startup deck (as startup_parts, which allows for the spread between separate parts) and the enable bench with 30 fixed-seed mismatch samples at ss_cold and at ss, -40 C, 3.6 V and writes runs/startup-mismatch.md. The enable bench gives the overshoot and settling after EN and after the disabled range change; the stability bench would add the supply steps at about 40 minutes a corner. With bias_core extracted, the startup deck at ss_cold took about an hour for its 30 samples on 8 cores and the enable bench about 13 minutes (commit 92fac16), so the whole target takes about two and a half hours.

## Tools

The project needs ngspice, xschem, Magic, Icarus Verilog, the KLayout Python module, Python 3 with pytest (and matplotlib for the datasheet curves, which CI does not draw), make, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command that runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
