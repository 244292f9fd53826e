# Redrawn schematics against the typed-out ones

Each leaf schematic was redrawn with wires, written directly in xschem's format rather than typed out by a script, and netlisted with the Makefile's command. Its netlist was compared with the netlist of the schematic that xschem/draw_blocks.py had typed out at commit 769211c, with `netgen -batch lvs "old.spice CELL" "new.spice CELL" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl out` (the kit's setup compares connections, not sizes). The sizes were compared separately: every device line's model and its w, l, ng, m and C, counted as a multiset, by a throw-away script that is not part of the project. Run on 2026-12-26 against the schematics of commit 465a78d.

| Block | netgen | Devices, old and new | Sizes |
|---|---|---|---|
| bias_core | Circuits match uniquely. | 48 and 48 | sizes equal |
| casc_bias | Circuits match uniquely. | 10 and 10 | sizes equal |
| startup | Circuits match uniquely. | 106 and 106 | sizes equal |
| kick_ref | Circuits match uniquely. | 121 and 121 | sizes equal |
| control | Circuits match uniquely. | 12 and 12 | sizes equal |
| out_src | Circuits match uniquely. | 12 and 12 | sizes equal |
| out_snk | Circuits match uniquely. | 18 and 18 | sizes equal |
