# Design failures

Each note gives what was seen, its cause and the fix. Runs are ngspice transients on the schematic unless a note says otherwise.

## Cascode bias in strong inversion on the 5 uA range
The first loop simulation at tt put the NMOS cascode node D2N at 1.23 V on the 5 uA range, with VCN at 2.1 V and VCP at 0.93 V. The self-cascode diodes in casc_bias had a 1 um by 1 um top device that ran at IC near 10, so the headroom they set grew with the square root of the current. MNC1, whose drain is VN, fell into triode.
Fix: a wider top device (1u/0.5u for NMOS, 4u/0.5u for PMOS) and a long bottom device. The headroom still grows with current, from 0.12 V to 0.43 V on D1N across corners and ranges, because an all-weak-inversion self-cascode with the 150x density ratio that 5 UT needs would be larger than the pair. MNC1 and MPC2 sit on the diode sides of the loop and are allowed to leave saturation hot, which costs nothing because VN and VP are set by MN1 and MP2.

## Start-up kick copied to the outputs
The first start-up pushed VN and VCN and pulled VP at equal strength. VN rose to 0.55 V while VCN was still low, and when VCN came up the low range sources read 8 uA for about 100 ns.
Fix: VCN and VCP are kicked harder than VN and VP, so the cascodes come alive first, and the sense copies were widened to 1/8 (PMOS) and 1/4 (NMOS) so that K falls sooner.

## VNO kick too strong
With a kick on VNO of the same strength as the one on VN the sinks carried 1.5 uA during the kick on the 500 nA range.
Fix: the VNO kick device was lengthened to 150 um.

## Resistor unit left floating
A slip in the first resistor string started unit 3 at R2 instead of at the tap, so R2 floated and the 500 nA range ran at 5 nA.
Fix: the string is now typed out by one loop in draw_blocks.py with the tap as a named node.

## Line sensitivity on the 500 nA range
The line bench at tt gave 2.27 %/V on the 500 nA range. MN2 ran at 75 mV of drain voltage (2.9 UT), and the short cascode MNC2 let D2N rise by 21 mV over the 1.4 V sweep, so MN2 was not saturated and its current followed the supply.
Fix: the bottom of the VCN self-cascode went from 5 um to 15 um (D2N now near 0.21 V at tt) and MNC2 became 32u/1u. The same bench now gives 0.87 %/V.

## 5 uA range 2.8% low
With 19 units and the tap under unit 2 the 5 uA range gave 4.86 uA at tt, because the pair leaves weak inversion there and the current ratio is 9.72 rather than the resistor ratio.
Fix: 29 units of 3.9 kOhm with the tap under unit 3 (ratio 9.67), which gives 4.94 uA.

## Bench load held the source pins at the supply
The first load fixture summed the output current into the servo's integrating capacitor and kept its NMOS bulks at VSS, so the source pins sat near VDD and the 5 uA outputs read 0.69 uA.
Fix: the servo drives the far rail through a voltage buffer, and the mirror bulks follow their sources.

## Settling measured across later events
The first stability figures included samples from the events after the one being judged, so settle_lo read 314 us at tt.
Fix: every figure is taken between its event and the event's end, with a test that feeds a signal that misbehaves after the end.

## Operating point of the benches
At ss_cold the startup bench stopped with 'timestep too small' after the operating point failed, and at the other corners signoff noted that the operating point converged only through the transient fallback. The integrating load servos have no defined DC point with zero output current.
Fix: every bench starts its transient with uic from all nodes at 0 V, which is the physical state before the supply ramp.

## Supply steps coupled through the output cascodes
The 200 mV step from 3.3 V gave 10.5% overshoot on the 500 nA range at tt. The source pins do not follow a 100 ns supply edge (the load servo settles in about 1 us), so the drain junction of the 45 um source cascode to its VDD well carried about 50 nA, and the 45 um PMOS cascode above VNO coupled the step onto the sink reference.
Fix: source cascodes of 20u/0.5u and a sink reference cascode of 10u/0.5u, both with the drain in the middle of two fingers, and MNC2 at 16u/1u. The same steps now give 6.1% (tt), 8.2% (ss_cold) and 4.2% (ff_hot). The smaller cascodes moved the typical currents by 1.5%, so the resistor unit went from 14.8 um to 14.5 um.

## Load servo wind-up hid the start-up
At ss_cold the source outputs stayed near zero for 1.5 us after the start-up kick had ended. While the IP was off, the integrating servo of each load had wound its far rail up to 2.5 V, so the first output current lifted the pin to the supply and the output sat in triode until the servo had slewed back.
Fix: the servo is clamped to a stack voltage of 0.8 to 2.5 V. settle_hi at ss_cold went from 5.65 us to 4.17 us with the circuit unchanged.

## Start-up rework: kicks that stop short of the final current
The first start-up used long devices (L of 30 to 150 um) with their gates on KI and KB as current-limited kicks. The following were met while reworking it, in the order found.
- Kick edges coupled through the large gate area of the long kick devices into VP and VN, which gave 60 to 110% source overshoot at the end of the kick. Fix: a short switch sits at each node and the current limit is set behind it by a mirror whose gate is not on the node.
- VP kept being pulled until the NMOS side caught up, and K fell 0.3 to 1 us late, so the outputs copied the kick (75% at ff_hot). Fix: the VP pull is a follower that stops at a replica of MP2 run below the final current at every corner.
- With its own floor, VN could land before VP moved, K then ended the kick, and the loop sat at a few nA for more than 30 us at tt. Fix: the VN floor is fed from a copy of VP, so VN cannot run ahead of the PMOS side.
- At ss_cold VP was pulled but the PMOS cascodes stayed off until VCP came down into its capacitor. Fix: the VCP kick mirror is sized for 2.2 V.
- A netlist slip named the VN kick node NA, the NAND's inner node, which sent the kick to VSS. Fix: renamed NKA.
- The cascode gates are over-driven during the kick and leave charge on the cascode sources, so the outputs dip by 30 to 40% after release and then recover at loop speed. This is only partly fixed, by the cascode kick sizes.

## EN settling on the 500 nA range at ss_cold (closed by the second start-up)
After the rework, settling to 1% after EN on the 500 nA range took 7.7 us (tt), 11.1 us (ss_cold) and 6.6 us (ff_hot) against 5 us. The kick reference is a long NMOS with its gate at the supply, so at 2.2 V and -40 C it is weak: the kick takes about 2.8 us and lands at 0.6 of the final current, and the loop then closes with a time constant near 1 us at 360 nA. Attempts, each run through the stability and startup benches at all three corners:
1. Length sweep of the original kicks: either 300 to 550% overshoot or more than 20 us to 5% at ss_cold.
2. Replica-clamped VP and VN kicks with fixed floors: no overshoot, but the near-lock described above.
3. The delivered VP floor with VN following VP, and a 76-point random search of its sizes: best 6.6 / 9.9 / 5.9 us.
4. CP 28u, CN 38u and PMOS cascodes of 15 um: overshoot after EN of 12% and 28% after the disabled range change at ss_cold.
5. Loop at twice the output current with 2:1 output copies: 8.8 us at ss_cold, and the 500 nA supply current rose to 2.95 uA against 3 uA.
6. Cascode-gate caps CVCN and CVCP of 20 um: start-up at tt went to 10.3 us.
7. Cascode bias copies at half the loop current instead of a quarter, CVCN 24u, CVCP 28u, cascode kick mirrors halved, CP 34u and CN 44u: 4.31 us (tt), 7.03 us (ss_cold), 3.85 us (ff_hot). This is the present design.
8. On top of 7, CP 28u and CN 38u: 6.3 us at ss_cold with 21% overshoot. A stronger kick reference (MRL 40 um): 6.2 us with 23% overshoot. A stronger reference with the floors scaled back: 8.0 us.
The row stays open at 7.03 us. Landing closer to the final current at ss_cold needs a kick reference that does not follow the supply.
9. On top of 7, kick mirrors on VP and VN 1.5 times stronger: 7.15 us. A VCP kick twice as strong: 7.12 us. Node waveforms at ss_cold show why: the VP floor (GP) is set by the MP2 replica running at the floor current density, so it slews down in about 1.3 us whatever the kick strength, and VCP needs about 2 us to come down.
10. On top of 7, CP 28u and CN 38u with the VP and VN floors lowered by a third, so that a faster loop would start lower and still not overshoot: 8.46 us at ss_cold.
11. On top of 7, both cascode kick mirrors halved (4 um): 5.9 us at ss_cold and 3.5 us at tt, but the cascodes then come up after VP and VN and the loop overshoots by 42% (5 uA range) and 155% (disabled range change) at ss_cold. The VCN kick mirror alone at 5 um: 6.84 us at ss_cold with 9.1% overshoot at tt, too close to the 10% row to keep.

## Start-up landing followed the supply
Run at the crossings, the first start-up overshot by 153% at ss, -40 C, 3.6 V (sinks at 2.1 times final after EN and after the disabled range change) and settled in 5.9 us at ff, 125 C, 2.2 V. Its kick reference was a long NMOS with its gate at the supply, so the kick's strength and landing moved about threefold over the supply range, and VNO was tied to VN although its final value sits 11 mV lower at ss_cold.
Fix: the second start-up below, with a reference that is a copy of the loop.

## Second start-up, design failures met on the way
The runs below were exploration transients on the schematic netlists (EN rise on both ranges and the disabled range change, one IP each), first with an ideal reference current equal to the loop's final current and later with kick_ref.
- Landing each node with a follower at a replica level overshot. A follower keeps conducting at the replica level, so with both sides of the loop alive the kicked equilibrium sat 20 to 40% above final (tt). Fix: the followers became knees aimed at a tenth of the final current, and the exact landing moved to a feed-forward floor on MN1 that injects only the shortfall of a copy of MP1, so it adds nothing once the loop is above its aim.
- Current servos (copy against aim, shortfall through a diode into a high-gain mirror) overshot their aim by 30 to 140% on VP and VNO, because the shortfall diode turns off slowly near zero current while the node is still slewing. Fix: dropped for the knees above.
- Copies of VN and VP without cascodes read 30% to three times high, because the pair unit at l=0.5u has strong drain-induced barrier lowering (2.6 to 12 uA from 0.1 to 3.3 V of drain voltage). Fix: every copy is cascoded with VCP or VCN.
- Aim and threshold currents from narrow (0.5 to 1.2 um) or length-scaled mirror devices were up to 50% off their ratio. Fix: every aim and threshold is one whole reference finger, and the copy is scaled instead.
- Knee followers and level shifts in moderate inversion gave a soft knee, and their residual current at the final operating point held the loop 8 to 19% high while the kick ran. Fix: 20u/1u level shifts and followers in weak inversion, with the knee current at a sixteenth of the final current.
- Knee gates precharged to the rail that turns the follower on, with the replica stack still connected, drew 370 uA from the supply with EN low at ff_hot. Fix: a switch at the foot of each replica stack opens while disabled.
- The same knee gates, with capacitors to the wrong rail, followed a 1 us supply ramp to the off side, and the start from the ramp took 17.9 us at ss_cold. Fix: the cascode knee gate capacitors go to the rail that keeps their follower on.
- At release the sense nodes swing by a volt, and through the cascode devices of the sense copies this moved VCP and VCN by 5 to 7 mV, which gave a 7 to 8% spike and a 3% dip on the outputs at ss, -40 C, 3.6 V. The floor's copy had its cascode on a replica node that moved at release too. Fix: 2u sense cascodes, and the floor's copy cascoded on VCP and VCN themselves.
- kick_ref overshoots its final current by 1.7 to 4.9 times for a few hundred ns after its seeds let go. At ff_hot the floor copied that into an 11.7% overshoot on the sources. One attempt to tame the seeds (about 40 minutes, eleven variants, kept outside the project) made other corners worse or failed to start. Fix: the floor's switch waits for a capacitor charged by one reference finger, so the floor starts after the reference's overshoot at every corner; ff_hot went to 7.2%.
- The 1 ms ramp stopped at ss_cold with a time step too small near 0.85 V of supply, when kick_ref's seed inverter switches. Fix: abstol=1e-14 in the simulator options of both configurations.
- One of the 30 mismatch samples of the enable bench stopped with a time step too small 6 us after EN. The three senses crawled through the logic threshold together, so KB sat near 0.3 V for microseconds and half-powered kick_ref. Fix: a release latch that, once the NAND of the senses starts to fall, drives the senses the rest of the way. A first version keyed on KB latched at the EN edge itself and never kicked (1500% overshoot in that sample), so the latch is keyed on the NAND's output, which can only fall once every sense has tripped.
- Run at the crossings, EN settling on the 500 nA range at ss, -40 C, 3.6 V took 5.01 us against 5 us. The outputs reached 0.97 of final within 3 us and then followed VCN, which the cascode knee had lifted 30 mV above its final value. Raising the floor's aim to 0.97 or 0.99 and a shorter floor delay each moved it by less than 0.03 us in exploration runs. Fix: the cascode knee followers were halved to twice the knee current, which gave 4.74 us there, 4.36 us at ss_cold and 0.1% overshoot at ff_hot in the same exploration runs.
- With the release latch, other mismatch samples of the enable bench (3, 9 and 14 of 30) still stopped with a time step too small at the release, each at a different moment. Capacitors of 3u by 3u on KB and KI cleared sample 14 and are kept. Capacitors on LANDN and LAND cleared sample 3, and the simulator option rshunt=1e12 (1 pA per volt from every node to ground) cleared sample 9, but with them two other samples stopped and the start from a 1 us supply ramp at tt went from 2.9 us to 9.4 us (with LANDN's capacitor to VSS the latch even closed on the ramp and the IP stayed off). Both were taken out again. Sample 3 stays open in signoff/pending; the release still needs a clean edge that the simulator takes in every sample.
- The cause of sample 3 was not the simulator. Its PMOS sense sat almost exactly at its threshold with the loop at its final current, so KP crawled through the NAND's threshold for over a microsecond and the latch regenerated from that slow edge. Each sense threshold, and the floor's aim, was one 2u/2u finger of the reference diode (about 10% sigma in current for the NMOS), against a release margin of 20%. Fix: each threshold and the floor's aim is a stack of four in series of four 2u/2u fingers in parallel, which carries one finger's current at a quarter of its mismatch. With it all 30 samples of the enable bench run at tt (signoff sim enable --corner tt on commit b8325d2, 7.6% and 0.65% worst), and the release latch, CKB and CKI stay as they are.

## Lock check across separate parts
The first run of make startup-mismatch flagged a lock in nearly every sample at ss_cold, on the 1 ms ramp and on EN. None was a lock. The startup bench runs each event on its own instance and compares its settled outputs with the 1 us ramp's instance within 5%, which holds on nominal devices, where the instances are identical. Under mismatch each instance is a separate part, and the settled outputs of two parts differed by 5.2% (sigma) and 16.5% at most.
Fix: measure.py takes a tolerance for that comparison, and every event's own outputs must also sit in the corner window. The sweep runs the startup deck as a bench of its own (startup_parts in sweeps/crossings.toml) with a tolerance of 30%, while CI keeps 5% on nominal devices.

## Extracted core and the supply steps
With bias_core drawn and extracted, the overshoot after the 200 mV supply steps on the 500 nA range rose from 6.8% to 9.3% at ss_cold, and from 5.0% to 6.9% at tt (signoff sim stability on the first drawn core). The extraction gives VP 8.6 fF to the substrate and VN 5.9 fF to VDD, where the schematic's estimates had 2 fF and none, and a step moves each gate against its own rail by that share of CP or CN. The same caps added to the schematic gave 8.1% at ss_cold, so about half of the rise comes from the routing, and the rest from couplings inside the arrays (VN to VS and D2N, D2P to VP) and the drawn junctions.
Fix: the PMOS well runs on under the VP tracks to the VP spine, which moved 1.5 fF of VP's coupling from the substrate to VDD and brought ss_cold to 9.0% (signoff sim stability on the layout of commit e74c0dd), and 8.9% at the crossing with bcs passives. The row stays met with less margin than on the schematic.

## Release senses that trip at the final current
In the first make startup-mismatch run, 2 of the 30 enable samples at ss_cold stopped with a time step too small about 3 us after EN, again at the release, and runs of the nominal corners showed why. Each sense is a current comparison at its node (KP, KN, KO), and near the trip point the loop rises slowly, so the difference current is a few tens of nA and the node takes microseconds to cross. With copies at 1/0.8 of a unit, the senses crossed mid-rail only when the outputs stood at 0.97 to 0.99 of final, at tt as at ss_cold, and in the two failing samples they did not cross before the loop had settled. The latch then regenerated from a crawling input.
Fix: the sense copies are at 1/0.6 of a unit (MSP 75u, MSN 83.33u, MSO 66.67u), so the difference current at the final approach is about a third of the final current. In exploration runs at ss_cold, the nominal senses crossed at 0.84 to 0.94 of final, settling after EN improved from 4.39 us to 4.22 us, and both failing samples ran through (crossing at up to 0.99 of final in sample 22, whose PMOS and sink senses read about a third later than nominal). With the drawn core, signoff sim enable with 30 samples on commit d62aa9b ran every sample at ss_cold (EN overshoot at most 1.7% and 8.5% on the two ranges, settling at most 4.8 us) and at tt (0.11% and 0.46%). make startup-mismatch was not run again on this circuit.

## Model bench, leakage of the halves it does not measure
The model bench opens the loop into two copies of bias_core, one that measures the pair against the string and one that measures the PMOS mirror and the outputs. In the first version each copy left the half it does not measure with its gates at working voltages and only one device off. At 125 C the off cascodes and the off 800 um wide MN2 array leak a few nA into VP and VN, so the mirror ratios read 1 to 3% high, and the model ran 3.1% above the transistors on the 500 nA range at ff, 125 C, 2.2 V (make model-crossings on commit 7739102, against 3%).
Fix: the resistor copy has its PMOS side on a grounded supply pin, the pair copy has its PMOS gates and cascodes at VDD, and the mirror copy has its NMOS cascodes at VSS. The same crossing then gave 0.85%.

## Model bench, both cascode biases off
VCP and VCN of casc_bias bias each other, so a DC sweep of the split loop can also settle with both cascodes off. With the halves held off as above, the sweep at ss, 27 C, 2.2 V on the 500 nA range and at 3.6 V on the 5 uA range did, and the bench stopped on its own check (no conducting loop in the first row). Guesses for VP, VCP and VCN alone did not hold at every temperature.
100 MOhm from VDD to VCN and from VCP to VSS removed that state, but their tens of nA moved the model by 0.3% on the 500 nA range at tt.
Fix: behavioural kicks in the bench that push VCN up and VCP down only while each sits within 0.45 V of its own rail, beyond any working point, together with the guesses. At tt the model then gave the same currents as with the guesses alone.

## Supply step with the outputs, the cascode bias, control and kick_ref drawn
With each block drawn and extracted in turn, the overshoot after the 200 mV supply steps on the 500 nA range at ss_cold grew from 8.96% (core only) to 9.87% with out_src, 10.01% with out_snk, 10.04% with casc_bias and 10.08% with control, past the specification's 10% (signoff sim stability --corner ss_cold --at vdd=2.2 on commit a8fbf42, one configuration per step that adds one block's layout). Most of the rise was not in the drawn outputs: the schematics of out_src and out_snk had carried a 20 fF wire load from every pin to VSS, which the drawn blocks lose, and that load had taken about 1.3 points of displacement current off the measured sources. A one-instance copy of the stability deck (EN at 3.3 V, then the step up; kept outside the project) gave 10.28% with the core drawn and the outputs on their schematics without the loads, and 10.08% with all six blocks drawn.
In the same deck, ideal capacitors added to the extraction moved the worst output by -1.32 points for -7 fF from VP to VSS, -1.12 points for -6 fF from VP to VN, -0.44 points for +200 fF from VP to VDD, and by less than 0.07 points for 4 to 6 fF on VCP or VN, or +200 fF from VCP to VDD. VP's cross-rail capacitance is therefore worth about 0.19 points a fF, twice the design review's estimate (L4), and the drawn core held most of it: VP 7.07 fF to VSS and 5.32 fF to VN besides Cc.
- Attempt 1, a Metal4 plane on VDD under CP and the VP tab: VP to VSS went from 7.07 to 6.95 fF (signoff extract), not worth a simulation. Runs on copies of the core showed the cause. Magic's extraction rules for this kit give a cap_cmim top plate 40 aF per um of perimeter to the substrate (the kit's model already holds the same coefficient between the plates), which for CP is about 4 fF on VP whatever lies under it, and they couple the top plate to wires under the bottom plate: with CP removed from a copy, VP to VSS fell by 3.7 fF, and with CP moved up off the NMOS array, VP to VN fell by 1.7 fF.
- Attempt 2, MPC1 and MPC2 exchanged so that MPC1, whose drain is VN, stands beside the VN spine: VN's track in the PMOS row no longer runs over the pair's gates and under CP. VP to VN fell from 5.32 to 4.20 fF and VN to VDD from 6.07 to 3.36 fF, and the one-instance deck gave 9.70%.
- Attempt 3, CP lifted wholly onto the PMOS well, carried on above the row: VP to VN 2.44 fF, but VP to VSS 7.87 fF and 9.66%, so 0.04 points for about 360 um2 of height. Not kept.
- Fix: attempt 2 with Cc cut from 2.8u (12.2 fF) to 2.0u (6.3 fF), so that Cc and the drawn core's 4.05 fF of VP-VN wiring together stay under the 12 fF with which the loop was sized on the schematic. The one-instance deck gave 8.47%, and signoff sim stability with all six blocks extracted (commit 319fd7f) gave 8.47% at ss_cold, 8.47% at ss, -40 C, 3.6 V, 6.18% at tt and 4.17% at ff_hot, with EN settling at 4.32 us at ss_cold (4.21 us on the core alone, where the outputs still had their wire loads).

## EN overshoot on the 5 uA range with kick_ref drawn
At ff, 125 C, 2.2 V, the crossing with bcs passives, the overshoot after EN on the 5 uA range rose from 7.03% to 8.49% once the blocks were drawn (signoff sim sweeps/crossings.toml stability on commit 319fd7f, against runs/crossings.md on the core alone). The enable bench at that crossing with one block drawn at a time put the whole rise on kick_ref (8.25% with the core and kick_ref drawn), and ideal capacitors cancelling the couplings inside kick_ref's pair array brought it back to 7.49%: drawn, D2N had 42 fF to VS and 22 fF to VN, and VN 21 fF to VS, which change how the copy comes out of its seeds.
- Attempt 1: the VS and D2N tracks of the array's outer rows narrowed from 4.3 to 1.7 um, over less of each other's columns. The couplings fell to 37.3, 17.5 and 17.9 fF, and the enable bench with all six blocks drawn gave 8.20% (8.45% before). Kept.
- Attempt 2: the floor's delay capacitor in the start-up at 7u and 8u instead of 6u gave 8.21% and 8.23%, so the floor does not start inside the copy's release transient. Not kept.
The rest of the coupling lies between the source and drain columns of the devices, and the figure stays 1.8 points inside the specification's 10% (runs/parasitics.md).

## Start-up drawn, first LVS
The first drawing of the start-up (layout/startup.tcl) failed LVS with ENB and net23 on one net. In the PMOS logic rows MSPL2 (gate ENB, lower row) and MFP (gate net23, upper row) stood with their gate contacts 0.15 um apart in x, and each gate drops on Metal1 into the channel between the rows, MSPL2's up to the ENB track and MFP's down to the net23 track, which lay below it. The two drops overlapped on Metal1. The channel's track heights had also been given before net23's riser was added, so its track reached under ENB's span.
Fix: MSPL2's gate contact moved 0.75 um along its gate, net23's riser entered in the channel's spans, and the channel heights written out in the script. LVS then matched (signoff run signoff/bias_core.toml --only drc,lvs,pex on commit e4347e5 of the block).

## Floor started inside kick_ref's ringing
At ff, -40 C, 2.2 V with bcs passives, every source overshot by 13.4% after EN on the 5 uA range, and by 20.8% when EN rose again 200 ns after it had dropped during the kick. At ss with bcs passives the same restart gave 14.5% on the 500 nA range and 15.7% on the 5 uA range (exploration runs of the enable deck with its restart event on commit 4a8df07, start-up from its schematic; runs/enable-restart.md). The floor on MN1 waits for CFEN, which one reference finger charges. On the 500 nA range that takes about 1 us at ss_cold, about as long as the copy in kick_ref rings after its seeds let go. On the 5 uA range the finger carries ten times the current, so CFEN was full within about 50 ns, while the copy rang for 0.3 to 0.5 us with a first peak of 1.7 to 3.4 times its final current, and the floor aimed at 0.94 of that. kick_ref's PMOS supply VDDK came through the header MHD and floated while the copy was off. Its PMOS gates, clamped to VDDK, were left anywhere between -0.5 and 0.2 V by the last edges, so a restart began with the copy half on, and the copy alone peaked at up to 9.95 times its final current after a restart against 2.18 times from power-up (ss with bcs passives, 500 nA range).
- Attempt 1, damping the copy (kick_ref alone into a copy of the RP diode, eight corners, a deck kept outside the project): a capacitor from the copy's VP to VN of 5u to 12u raised the 500 nA peaks to between 2 and 30 times final. One from VP to its supply of 10u held the 5 uA peak to 1.3 times after a first start (2.6 after a restart) but stretched the 500 nA copy's settling to 3.3 us at ss_cold and left it unstarted after 4 us at ss, -40 C, 3.6 V; at 20u several corners did not start. Not kept.
- Attempt 2, a sense in kick_ref that holds the floor off while the copy runs above 1.25 times its final current (an MN1 replica at VSS against an MN2 replica at VS through a 1:4 PMOS mirror): its replica loaded VS by 9%, the copy rang harder (5 uA peaks 2.0 to 3.7 times), and the sense's mirror lagged the 30 ns peak at tt so that its output never rose past 0.25 V. Not kept.
- Attempt 3, CFEN charged by an eighth of a finger on the 5 uA range and cleared while EN is low, kick_ref unchanged: 3.2% and 2.0% at ff, -40 C, 2.2 V, but 8.5% on the 500 nA restart at ss with bcs passives, where the copy's tenfold peak after the restart filled CFEN early.
Fix: attempt 3, and kick_ref without its header, so the copy's PMOS gates sit clamped at VDD whenever it is off and every kick starts from one state (the copy alone then peaked at 1.11 times after that restart). With kick_ref and the start-up on their schematics the enable bench stayed below 6.7% at all eight corners and crossings, restart included, with 500 nA settling at most 4.58 us (ss, -40 C, 3.6 V). On the 5 uA range the senses now release the kick before CFEN is full (node waveforms at ss_cold and at ss with bcs passives), and the loop lands from the knees; its own overshoot there is 6.7% at ss with bcs passives, where the old start-up gave 6.8% too.
