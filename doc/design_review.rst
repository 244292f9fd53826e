Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who worked concrete failing cases through it by hand. A second review of the plan added three cases, marked R2 below. The start-up was then redesigned after runs at the crossings, and a review of that change added four cases, marked S, and the crossing cases themselves, marked C. The table keeps each case, what changed, and the bench that shows it. Bench figures are from one whole signoff run of signoff/giebel_bias.toml unless a row names another run; runs before the core was drawn were on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - EN rise or supply ramp with the clamps leaving VCN at 0 V. A kick on VN alone cannot start the loop through dead NMOS cascodes, so the loop locks at zero current.
     - serious
     - The start-up moves VP, VN, VNO, VCP and VCN together, and it ends only when cascoded copies of VP (through VCP), VN and VNO (through VCN) have each passed 0.6 of the final current, so it cannot let go while a cascode gate is dead.
     - startup bench, 1 us ramp, 1 ms ramp and EN, every corner, both ranges. An event whose outputs end away from the 1 us ramp's settled current, or whose reference lies outside 0.5 to 2 times typical, prints 1000 us and fails.
   * - 2
     - Sinks copied from MN1 on VN carry the start-up kick, about 5 uA on the 500 nA range.
     - serious
     - The sinks have their own reference diode MNR fed from VP, so no output hangs on VN. The kicks stop at a tenth of the final current, and the landing is a floor on MN1 at 0.94 of it, so the loop finishes from below.
     - stability bench, overshoot after EN, every corner, both ranges.
   * - 3
     - EN to 1% on the 500 nA range at ss_cold takes 6.8 to 8.6 us with a kick on VN only and 8 to 10 pF on VN.
     - serious
     - The kick pulls VP directly, the pair unit is 50 um\ :sup:`2`, CP is 1.7 pF and CN 2.9 pF, and the cascode bias runs at half the loop current so that VCN and VCP settle with the loop. The plan's fallback, a loop at twice the output current, gave 8.8 us with 2.95 uA of supply current against 3 uA and was not kept.
     - stability bench, settle_lo at every corner. It stayed open at 7.03 us at ss_cold with the first start-up (eleven attempts in doc/failures.md) and is met with the second start-up and CP 28u, CN 34u.
   * - 4
     - Cc of 30 to 50 fF, with a rail-to-cross-rail rule met by growing CP and CN, pushes 1% settling after a step to 7 to 8 us.
     - serious
     - Cross-rail capacitance is cut instead: VDD on the bottom plate of CP, VSS on CN, VN on Cc, small drains on VP (MNC2) and on the pins and VNO (output and reference cascodes), VP and VN wire loads to their own rails. Cc was 2.8u by 2.8u (12 fF), and is 2.0u by 2.0u (6.3 fF) since the drawn core added 4 fF of VP-VN wiring (L1 below). At the start-up rework's sizes the loop had real poles with or without Cc (broken-loop run at MP1's gate); Cc stays as the specification asks. CP, CN, CVCN and CVCP were later cut for EN settling, so the gate nodes are now below the plan's 150:1 rail-to-cross-rail budget; the ratio was not measured again, and the supply-step rows are met with the smaller caps.
     - stability bench, steps from 3.3 V, every corner, both ranges: overshoot at most 9.0% on the 500 nA range and 7.8% on the 5 uA range at ss_cold (EN included) on the extracted core, in the CI run of commit 7d8d925.
   * - 5
     - The pair leaves weak inversion on the 5 uA range, so one resistor ratio cannot centre both ranges.
     - minor
     - 29 units with the tap under unit 3, found by simulation (current ratio 9.89 for a resistor ratio of 9.67).
     - accuracy bench, tt: 497.9 to 502.2 nA and 4.986 to 4.999 uA (CI run of commit bbf1437).
   * - 6
     - A +200 mV step at ss_cold couples 20 mV onto VCN, which had no rail capacitance.
     - minor
     - VCN and VCP carry 0.9 pF and 1.2 pF to their own rails and are driven by half-size copies of the loop.
     - stability bench at ss_cold: at most 9.0% on the extracted core (CI run of commit 7d8d925).
   * - 7
     - The Metal5 bottom plate of a cap_cmim couples VP to VSS wiring under it.
     - minor
     - Plate assignment as in case 4. bias_core is drawn (layout/bias_core.tcl) with VDD on CP's bottom plate and VSS on CN's, and every bench runs on its extraction. The extraction still gives VP 7 fF to the substrate and VN 6 fF to VDD, from the routing, and the PMOS well was carried on under the VP tracks to keep the first of these down.
     - stability bench on the extracted core, steps from 3.3 V at every corner (figures in the README).
   * - 8
     - The specified step from 3.3 V was never judged at ss_cold or ff_hot.
     - minor
     - The stability bench moves every corner to 3.3 V before the binding steps. Steps from 2.2 V and 3.6 V and RANGE toggles print under names of their own.
     - stability bench, every corner.
   * - 9
     - A sense that scales with the range cannot be held to 100 nA on the 5 uA range.
     - minor
     - The sense thresholds come from the kick reference, which is off after release, so the sense copies have nothing to work against and the start-up draws no current after release.
     - supply bench, idd_lo and idd_hi at tt.
   * - R2-1
     - 5 uA range running, EN low, RANGE low, EN high: VNO is not clamped, keeps its 5 uA level and the sinks overshoot.
     - serious
     - out_snk clamps VNO to VSS from ENB.
     - stability bench, event disabled_range_change on every output: judged with the binding EN rows and by the project's own row disabled_range_change (overshoot below 10%), every corner.
   * - R2-2
     - The start-up does not kick VNO, so the sinks settle late while a source output can pass.
     - serious
     - The start-up kicks VNO with its own knee on a replica of MNR and waits for a copy of VNO before it ends, and the startup and stability figures are the worst of all eight outputs.
     - startup and stability benches.
   * - R2-3
     - A loop locked at zero current passes a time-to-5% figure taken against its own leakage.
     - serious
     - The startup bench compares each event's settled outputs with the 1 us ramp's, and that reference with 0.5 to 2 times typical. A miss prints 1000 us.
     - startup bench; tests/test_measure.py feeds a locked record and checks that it fails.
   * - S1
     - tt, 30 mismatch samples, aim at 0.9 of final. Followers and replicas of 0.5 to 9 um\ :sup:`2` spread the landing of VN by 11 mV (34% in current), so about 8 of 30 samples overshoot by more than 10%.
     - serious
     - The knees aim at a tenth of the final current, so their spread stays far below final. The landing is the floor on MN1, whose chain is a 48 um\ :sup:`2` PMOS copy of MP1 against one finger's current of the reference diode, drawn as four in series of four 2u/2u fingers in parallel so that its mismatch is a quarter of one finger's. The three release thresholds are drawn the same way, because with single fingers one enable sample in 30 sat at its threshold at the final current and released on a slow edge. Because MN1 is the diode side of the pair, an error of the floor moves the outputs by only about a third of it.
     - project row enable_overshoot_lo_mismatch and _hi (30 fixed-seed samples at tt, every sample must hold); make startup-mismatch at ss_cold and ss, -40 C, 3.6 V (runs/startup-mismatch.md).
   * - S2
     - EN at ss_cold with VNO tied to VN while kicking. VNO's final value sits 11 mV below VN, so the sinks land at 1.37 of final.
     - serious
     - VNO has its own knee on a replica of MNR at MNR's length, is no longer tied to VN, and finishes as MNR's diode fed by MR. A copy of VNO is one of the three senses that end the kick.
     - stability bench, EN overshoot of the sinks at every corner, and the project rows at ss, -40 C, 3.6 V.
   * - S3
     - 5 uA range at tt. A copy small in area runs its pair at eight times the core's inversion level and reads 10% high; a copy small in current settles as slowly as the core.
     - serious
     - kick_ref's pair is half the core's unit at half the current, cascoded like the core, with 59 rppd units and its own tap under unit 6. In the block runs made while designing it (not among the project's benches) both ranges tracked within -1.3 to +0.7% of tt over the corners, the crossings and tt at 2.2 V and 3.6 V. The kick mirrors hang on the start-up's own diode RP.
     - stability bench, overshoot_hi and settle_hi and the event disabled_range_change, every corner.
   * - S4
     - Every EN and the 1 ms ramp. The copy starts from zero each time, so it needs a seed that stops near a quarter of its final current and fires again if the copy falls back.
     - serious
     - kick_ref's seeds push its VN, VCN, VP and VCP until a replica of its MN1 sees MN2 above about a quarter, and are gated by that sense, so they fire again if the copy falls back (not exercised by a run of its own). The copy rings about its final current for a few hundred ns after the seeds stop, so the floor on MN1 waits for a capacitor charged from the reference (C5).
     - startup bench, 1 us and 1 ms ramps and EN, every corner, with lock detection; crossings at 2.2 V and 3.6 V (runs/crossings.md).
   * - C1
     - ss, -40 C, 3.6 V, 500 nA range, first start-up: the sinks overshoot by 153% after EN and after the disabled range change.
     - serious
     - Second start-up (S1 to S4).
     - project rows overshoot_lo_ss_cold_3v6, overshoot_hi_ss_cold_3v6 and disabled_range_change_ss_cold_3v6 (stability bench at ss_cold with the supply at 3.6 V).
   * - C2
     - ff, 125 C, 2.2 V and ss, -40 C, 2.2 V with bcs passives, first start-up: EN settling 5.9 us on the 500 nA range.
     - serious
     - Second start-up.
     - make crossings (runs/crossings.md).
   * - C3
     - ff, 125 C, 3.6 V, wcs passives, first start-up: EN settling 4.87 us with 6.6% overshoot, 3% of margin.
     - minor
     - Second start-up.
     - make crossings (runs/crossings.md).
   * - C4
     - tt, 16 fixed-seed mismatch samples, first start-up: one sample above 10% after EN and three after the disabled range change.
     - serious
     - Second start-up (S1).
     - project rows enable_overshoot_lo_mismatch and enable_overshoot_hi_mismatch.
   * - C5
     - 5 uA at ff, -40 C, 2.2 V, and EN raised again mid-kick: the floor starts while kick_ref rings, 13 to 21%.
     - serious
     - 5 uA floor delay eight times longer, cleared with EN low; kick_ref without header.
     - rows enable_overshoot_hi_ff_cold_2v2, restart_*.

Review of the whole-IP layout and the RANGE mode
------------------------------------------------

The plan was then extended to draw every block, assemble one macro, and add RANGE changes while running through a slew-limited switch driver. A review of that change found three serious and two minor faults, marked L. The last column gives what the drawn blocks showed; the macro is not assembled yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - L1
     - +200 mV step from 3.3 V at ss_cold, 500 nA range, sources drawn. A common-centroid row that splits each 20u/0.5u source cascode into end fingers turns its shared middle drain into two end drains (AD 3.8 to 6.8 um\ :sup:`2`, 6.5 to 9.3 fF to the well). One output's spike grows from 3.5% to 5.1%, which on the measured 8.96% gives about 10.5%. The margin is 1.04 points, about 1.9 fF.
     - serious
     - Only the main devices go in the centroid; each cascode stays unsplit with its drain in the middle. ISRC routes run over substrate. Budgets in fF: at most 1 fF more from each ISRC to VDD, at most 3 fF of route cross-rail capacitance on VP, VCP, VN and VCN.
     - Stability bench at ss_cold with the outputs extracted. Each ISRC keeps the schematic's drain junction (3.8 um\ :sup:`2`, 20.76 um) and has 0.27 to 0.29 fF of wiring to VDD. The route budget is missed (about 25 fF in all, 9 fF of it the extraction's MIM perimeter; runs/parasitics.md), and the step grew to 10.08% with all six blocks drawn. MPC1 moved beside the VN spine and Cc cut to 2.0u brought it to 8.47% (doc/failures.md).
   * - L2
     - RANGE changed while running, every corner. The switch's conductance moves from 10% to 90% over 0.65 to 0.80 V of gate at ss_cold and 0.36 to 0.62 V at ff_hot, so a rail-to-rail slew of 1 us crosses it in about 70 ns, a tenth of the loop's time constant. The loop still sees a step (13 to 16% past the new current). A linear slew slow enough to help takes 5.6 to 12 us to reach the window.
     - serious
     - The slew-limited driver is dropped. RANGE changed while running stays an unspecified use whose figures the datasheet gives, with EN low recommended for a change. A smooth change needs a replica-referenced ramp and is left for a later release.
     - Datasheet figures from the stability bench's running toggles: 12.89% after RANGE rises and 15.52% after it falls at ss_cold with the six blocks drawn (signoff sim stability on commit 319fd7f).
   * - L3
     - Each drawn block's own analog row on a deck with ideal sources in place of its neighbours. The specification allows no ideal source in or between the IP's blocks, and such a deck cannot see L1 (3.5% with ideal VP and VCP against 8.96% in the IP).
     - serious
     - No block deck with ideal neighbours. One analog configuration lists every drawn block with its layout for DRC, LVS and extraction, and its row is judged once every block in its deck is drawn, pending until then with that reason.
     - signoff/bias_core.toml lists the seven drawn blocks and runs DRC, LVS and extraction on each, and judges its line row on them (1.442 %/V at ff_hot, SIGNOFF PASS on commit 435ffd4).
   * - L4
     - Routes on VP and VN. The drawn core is already near 60 to 100x on VP, not 150x, so a route rule stated as 150x cannot be met or checked.
     - minor
     - fF budgets from the measured margin: about 0.5 point a fF from an ISRC to VDD, about 0.1 point a fF of VP or VN cross-rail, all within 1.04 points at ss_cold.
     - Measured with ideal capacitors added to the extraction: about 0.19 points a fF on VP, under 0.02 a fF on VCP and VN (doc/failures.md), so the budgets in fF were set with half the figure for VP.
   * - L5
     - CPU time. The plan's one-minute longest run predates the extracted core: a startup run at ss_cold now takes about 16 CPU-minutes and 30 enable samples about 13 minutes on 8 cores, before the macro's extraction is added.
     - minor
     - The row uses measured times, one run on the assembled extraction is timed before it replaces the core's, and long sweeps stay make targets.
     - The startup bench at ss_cold with six blocks extracted is timed in runs/parasitics.md, and the CI time of the clean-clone run is in the README.

Checked and not a fault: kick_ref's RANGE switch crosses at the same gate voltages as the core's to within 1 mV, so the two stay in step on a shared RSEL.

Node capacitances of the drawn core
-----------------------------------

The stability condition of the Bias Current Generator report (section 3) asks for C_VN of at least 1.4 times C_S, and the plan keeps at least 5 times. make node-capacitance measures both on the drawn core at its operating point on the 500 nA range, with the other drawn blocks extracted too:

.. list-table::
   :header-rows: 1

   * - Corner
     - C_VN
     - C_S
     - C_VN / C_S
   * - tt
     - 2.609 pF
     - 0.443 pF
     - 5.89
   * - ss_cold
     - 2.745 pF
     - 0.446 pF
     - 6.16
   * - ff_hot
     - 2.524 pF
     - 0.441 pF
     - 5.72

The ratio stays above the plan's 5 and about four times the report's bound at every corner (make node-capacitance on commit 319fd7f). The bench copies the settled IP's gate voltages onto the ports of a second, extracted core and reads C_VN at its VN port and C_S at VS, with every other port held at AC ground.
