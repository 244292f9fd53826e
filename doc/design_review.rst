Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who worked concrete failing cases through it by hand. A second review of the plan added three cases, marked R2 below. The table keeps each case, what changed, and the bench that shows it. Bench figures are from one whole signoff run of signoff/giebel_bias.toml on the schematic.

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
     - The start-up moves VN, VCN, VP, VCP and VNO together, and its sense node K sits on a fully cascoded copy of the loop (PMOS copy on VP and VCP against a larger NMOS copy on VN and VCN), so K cannot fall while a cascode gate is dead. The VN floor is fed from a copy of VP, so VN cannot land first and end the kick early.
     - startup bench, 1 us ramp, 1 ms ramp and EN, every corner, both ranges. An event whose outputs end away from the 1 us ramp's settled current, or whose reference lies outside 0.5 to 2 times typical, prints 1000 us and fails.
   * - 2
     - Sinks copied from MN1 on VN carry the start-up kick, about 5 uA on the 500 nA range.
     - serious
     - The sinks have their own reference diode MNR fed from VP, so no output hangs on VN. The VP kick is a follower that stops at a replica of MP2 run below the final current, so the loop finishes from below. Length-limited kicks, tried first, gave 75% at ff_hot.
     - stability bench, overshoot after EN, every corner, both ranges: at most 0.2% on the 500 nA range and 5.2% on the 5 uA range.
   * - 3
     - EN to 1% on the 500 nA range at ss_cold takes 6.8 to 8.6 us with a kick on VN only and 8 to 10 pF on VN.
     - serious
     - The kick pulls VP directly, the pair unit is 50 um\ :sup:`2`, CP is 1.7 pF and CN 2.9 pF, and the cascode bias runs at half the loop current so that VCN and VCP settle with the loop. The plan's fallback, a loop at twice the output current, gave 8.8 us with 2.95 uA of supply current against 3 uA and was not kept.
     - stability bench, settle_lo: 4.31 us at tt and 3.85 us at ff_hot, open at 7.03 us at ss_cold (listed in signoff/pending, attempts in doc/failures.md).
   * - 4
     - Cc of 30 to 50 fF, with a rail-to-cross-rail rule met by growing CP and CN, pushes 1% settling after a step to 7 to 8 us.
     - serious
     - Cross-rail capacitance is cut instead: VDD on the bottom plate of CP, VSS on CN, VN on Cc, small drains on VP (MNC2) and on the pins and VNO (output and reference cascodes), VP and VN wire loads to their own rails. Cc is 2.8u by 2.8u (12 fF). At the start-up rework's sizes the loop had real poles with or without Cc (broken-loop run at MP1's gate); Cc stays as the specification asks. CP, CN, CVCN and CVCP were later cut for EN settling, so the gate nodes are now below the plan's 150:1 rail-to-cross-rail budget; the ratio was not measured again, and the supply-step rows are met with the smaller caps.
     - stability bench, steps from 3.3 V, every corner, both ranges: overshoot at most 6.2% and settling within 1.2 us.
   * - 5
     - The pair leaves weak inversion on the 5 uA range, so one resistor ratio cannot centre both ranges.
     - minor
     - 29 units with the tap under unit 3, found by simulation (current ratio 9.89 for a resistor ratio of 9.67).
     - accuracy bench, tt: 499.5 nA and 4.94 uA.
   * - 6
     - A +200 mV step at ss_cold couples 20 mV onto VCN, which had no rail capacitance.
     - minor
     - VCN and VCP carry 0.9 pF and 1.2 pF to their own rails and are driven by half-size copies of the loop.
     - stability bench at ss_cold: 6.2% after the step from 3.3 V.
   * - 7
     - The Metal5 bottom plate of a cap_cmim couples VP to VSS wiring under it.
     - minor
     - Plate assignment as in case 4, and the schematics carry the plate parasitics as cparasitic elements.
     - stability bench, extracted core (not drawn yet, listed as pending).
   * - 8
     - The specified step from 3.3 V was never judged at ss_cold or ff_hot.
     - minor
     - The stability bench moves every corner to 3.3 V before the binding steps. Steps from 2.2 V and 3.6 V and RANGE toggles print under names of their own.
     - stability bench, every corner.
   * - 9
     - A sense that scales with the range cannot be held to 100 nA on the 5 uA range.
     - minor
     - The sense draws I/8 after release (the PMOS side of K) and its threshold is set by the ratio of its two copies, not by a fixed current.
     - supply bench: 2.08 uA and 20.64 uA at tt.
   * - R2-1
     - 5 uA range running, EN low, RANGE low, EN high: VNO is not clamped, keeps its 5 uA level and the sinks overshoot.
     - serious
     - out_snk clamps VNO to VSS from ENB.
     - stability bench, event disabled_range_change on every output: judged with the binding EN rows and by the project's own row disabled_range_change (overshoot below 10%), every corner.
   * - R2-2
     - The start-up does not kick VNO, so the sinks settle late while a source output can pass.
     - serious
     - The start-up kicks VNO too, and the startup and stability figures are the worst of all eight outputs.
     - startup and stability benches.
   * - R2-3
     - A loop locked at zero current passes a time-to-5% figure taken against its own leakage.
     - serious
     - The startup bench compares each event's settled outputs with the 1 us ramp's, and that reference with 0.5 to 2 times typical. A miss prints 1000 us.
     - startup bench; tests/test_measure.py feeds a locked record and checks that it fails.
