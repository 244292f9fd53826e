# Giebel-Bias datasheet

Giebel-Bias is a self-biased master bias current generator for the analog peripherals of a microcontroller on IHP SG13G2. A beta-multiplier loop of sg13_hv MOS sets a current proportional to absolute temperature through an rppd resistor, I = UT·ln(8)/R, and eight cascoded outputs copy it: four sources from VDD and four sinks to VSS. The RANGE pin taps the resistor to select 500 nA or 5 uA per output. The IP runs untrimmed from one 2.2 to 3.6 V supply over -40 to 125 C, starts by itself after the supply or EN, and draws nA when EN is low.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 2.2 to 3.6 V |
| VSS | supply | ground and substrate |
| EN | input, VDD-level CMOS | high runs the IP, low powers it down |
| RANGE | input, VDD-level CMOS | low gives 500 nA, high gives 5 uA per output |
| ISRC0 to ISRC3 | output | cascoded PMOS current sources from VDD |
| ISNK0 to ISNK3 | output | cascoded NMOS current sinks to VSS |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 2.2 to 3.6 V |
| Junction temperature | -40 to 125 C |
| Output compliance | each output pin held at least 0.7 V from its own rail (VDD for sources, VSS for sinks) |
| Output load | the input of a cascoded mirror (the benches use sg13_hv NMOS 10u/1u and PMOS 20u/1u stacks) |
| Supply source | real source impedance and ramps; the benches use 10 Ohm and ramps of 1 us and 1 ms |

## Characteristics

The figures below come from one whole `signoff run signoff/giebel_bias.toml` in .ci/run on a clean clone of commit f4989dd. Six of the seven blocks are drawn (bias_core, out_src, out_snk, casc_bias, control and kick_ref) and every bench simulates their extraction, with the start-up from its schematic, so every transistor figure is marked extracted. Corners: tt is typical, 3.3 V, 27 C; ss_cold is slow, 2.2 V, -40 C with wcs resistors and capacitors; ff_hot is fast, 3.6 V, 125 C with bcs resistors and capacitors. A figure marked model comes from the real-number model below.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Output current, 500 nA range | tt, every output | 497.9 nA | | 502.2 nA | 475 to 525 nA | extracted |
| Output current, 5 uA range | tt, every output | 4.986 uA | | 4.999 uA | 4.75 to 5.25 uA | extracted |
| Output current, 500 nA range | every corner, every output | 359.3 nA | | 725.0 nA | 250 to 1000 nA | extracted |
| Output current, 5 uA range | every corner, every output | 3.602 uA | | 7.541 uA | 2.5 to 10 uA | extracted |
| Line sensitivity, 500 nA range | 2.2 to 3.6 V, worst output, every corner | | | 1.44 %/V (ff_hot) | below 2 %/V | extracted |
| Line sensitivity, 5 uA range | 2.2 to 3.6 V, worst output, every corner | | | 0.46 %/V (ss_cold) | below 2 %/V | extracted |
| Start-up to within 5%, 500 nA range | after a 1 us ramp, a 1 ms ramp and EN, every corner | | | 5.32 us (ss_cold) | 10 us | extracted |
| Start-up to within 5%, 5 uA range | as above | | | 0.87 us (ss_cold) | 10 us | extracted |
| Overshoot, 500 nA range | after EN and 200 mV supply steps with 100 ns edges, every corner | | | 8.47% (ss_cold) | below 10% | extracted |
| Overshoot, 5 uA range | as above | | | 7.76% (ss_cold) | below 10% | extracted |
| Settling to 1%, 500 nA range | as above | | | 4.32 us (ss_cold) | 5 us | extracted |
| Settling to 1%, 5 uA range | as above | | | 1.32 us (ss_cold) | 5 us | extracted |
| Output mismatch sigma, 500 nA range | two outputs against their mean, 30 samples at tt, sources and sinks | | 1.52%, 1.86% | | below 3% | extracted |
| Output mismatch sigma, 5 uA range | as above | | 1.41%, 1.13% | | below 3% | extracted |
| Supply current less the outputs, 500 nA range | tt | | 2.02 uA | | below 3 uA | extracted |
| Supply current less the outputs, 5 uA range | tt | | 20.01 uA | | below 30 uA | extracted |
| Power-down current | EN low, every corner | 0.20 nA | | 14.1 nA (ff_hot) | below 200 nA | extracted |
| Model against the transistors, 500 nA range | worst output; tt, ss_cold, ff_hot | | | 0.38%, 1.01%, 0.59% | below 3% | model |
| Model against the transistors, 5 uA range | as above | | | 0.36%, 0.67%, 0.05% | below 3% | model |

The project adds rows of its own in the same run, all met: overshoot after EN with RANGE changed while disabled (0.15% worst), the binding overshoot rows again at ss, -40 C and 3.6 V (8.47% and 3.07%), and the overshoot after EN under 30 mismatch samples at tt (1.32% and 5.90%).

RANGE may also be changed while the IP runs, which no row of the specification covers. The stability bench toggles it on the 500 nA instance and prints the result under names of its own: the outputs pass their new final value by up to 12.92% after RANGE rises and 15.53% after it falls (ss_cold), and settle to 1% within 3.36 us (extracted, the same run). Changing RANGE with EN low avoids that, as the project's row above shows.

Outside CI, the crossings of the specification's ranges (ss at -40 C and 3.6 V, ff at 125 C and 2.2 V, ss transistors with bcs passives, ff transistors with wcs passives) are recorded in runs/crossings.md and runs/model-crossings.md, and the start-up under mismatch at ss_cold in runs/startup-mismatch.md. With the core alone drawn, make crossings (commit be30e44) met every row that applies at the crossings, with at most 8.96% overshoot, 4.52 us settling and 4.54 us start-up, and the model bench at the crossings (commit 45e0d3f) stayed within 0.97% of the transistors. RANGE changed while running gave up to 20.66% there (ss with bcs passives). With six blocks drawn, the stability bench at the four crossings (runs/parasitics.md, commit 319fd7f) gave at most 8.47% overshoot on the 500 nA range and 8.49% on the 5 uA range (after EN at ff, 125 C, 2.2 V), and at most 4.59 us settling. Under 30 mismatch samples at ss_cold (make startup-mismatch, commit 92fac16) every start-up ran, with no lock, at most 6.07 us to within 5% and at most 3.16% and 8.54% overshoot after EN. The same sweep at ss, -40 C and 3.6 V was stopped unfinished for lack of time.

## Curves

![Output current against temperature](iout_temperature.png)

Output current of a source against temperature on both ranges at the three process corners, each at its corner's supply. The lines come from the model (a full temperature sweep of the transistors is too long for CI), and the dots are the lowest output of the transistors at the corner's own temperature, from the model bench of the same run.

![Output current against the supply](iout_supply.png)

Output current of a source against the supply, from the line bench's slow ramp from 2.2 to 3.6 V at each corner (extracted).

![Response to EN](en_response.png)

Output current of a source after EN rises, from the stability bench at each corner (extracted).

The curves are drawn by doc/plot_datasheet.py (`make datasheet-plots RUN=...`) from the spec folder of the run named above.

## Area

Six blocks were drawn in that run, and their areas are CELL.area_um2 from `signoff run signoff/bias_core.toml` in it. The start-up was drawn afterwards (4225.8 um2, 61.6 x 68.6 um, commit 435ffd4); the table keeps the run's estimate for it, made from its device area (W times L of every MOS, rppd and cap_cmim) times the ratio of layout to device area of the six drawn blocks together, 2.40 (`make area-estimate`). The blocks are not yet assembled, so the total leaves out the routes and rails between them.

| Block | Device area | Area | Source |
|---|---|---|---|
| bias_core | 3084 um2 | 3790 um2 | drawn, 47.4 x 80.0 um |
| casc_bias | 1488 um2 | 1940 um2 | drawn, 31.8 x 61.0 um |
| control | 9 um2 | 213 um2 | drawn, 16.7 x 12.7 um |
| kick_ref | 1582 um2 | 6863 um2 | drawn, 85.7 x 80.0 um |
| out_snk | 1256 um2 | 4076 um2 | drawn, 74.0 x 55.1 um |
| out_src | 400 um2 | 1878 um2 | drawn, 54.7 x 34.3 um |
| startup | 1497 um2 | about 3590 um2 | estimated |
| all blocks | 9315 um2 | about 22350 um2 | |

![bias_core as drawn](bias_core_layout.png)

The other drawn blocks are rendered the same way in doc/out_src_layout.png, doc/out_snk_layout.png, doc/casc_bias_layout.png, doc/control_layout.png and doc/kick_ref_layout.png (`make layout-plot`).

## Real-number model

model/giebel_bias.sv is a SystemVerilog model of the IP for Icarus and other simulators with real ports. Its inputs are EN, RANGE, the supply and the temperature, and its outputs are the eight output currents and the power-down supply current. It takes its parameters, per process corner, from a file that the model bench writes (model/tt, model/ss_cold and model/ff_hot hold the three corners).

The model solves the loop as the circuit does. The pair's gate voltages differ by η·UT·ln(8·k) across the resistor, so the loop current is

I = η·UT·ln(8·k) / R(T, VDD)

where R is the rppd string with its tap and switch, k is MP1's copy of the diode current in MP2, and η is the pair's departure from weak inversion (1.03 to 1.08 at tt). Each output is I times its mirror ratio. R is a parabola in temperature through -40, 27 and 125 C, and η, k and the mirror ratios are parabolas through the same points, each with a linear supply coefficient.

The model bench (bench/model.py, the `model` bench of signoff/giebel_bias.toml) takes every parameter from simulations of the blocks at the corner, never from the whole circuit's output:
- The resistor string is one copy of bias_core with its NMOS driven on and a current forced into VP, read at VS, at three temperatures and three supplies.
- The pair, the PMOS mirror, casc_bias and the output blocks form the loop opened between two copies of bias_core. A current is forced into MN1 through its cascode and sunk from the MP2 diode. The pair's own current and VS, MP1's copy and every output then give η, k and the mirror ratios over 200 nA to 14 uA, and the bench finds the operating point of each corner, temperature and supply from them.
- The power-down current is the whole IP's supply current with EN low, at three temperatures.
- The start-up time is not characterised from blocks. The model holds the outputs at zero for the startup bench's worst time at the corner (CI run of commit 7d8d925) after the supply reaches 2.2 V with EN high, or after EN rises.

The bench then runs the model in Icarus at the corner and compares it with the whole circuit, both ranges, every output, as the accuracy bench simulates it. A RANGE change takes effect at once in the model, and the model does not give the supply current while running.

model/giebel_bias_tb.sv (`make model-test`, run by `make test`) checks power-down, the start-up delay after EN and after the supply, a restart when EN drops during start-up, a RANGE toggle, and that an unknown EN makes every output unknown (NaN), and it fails on any unknown output elsewhere.
