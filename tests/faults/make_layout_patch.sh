#!/usr/bin/env bash
# Writes tests/faults/pair_drain_on_wrong_track.patch against the present layout/bias_core.tcl.
set -euo pipefail
cd "$(dirname "$0")/../.."
good='set pair_columns {VDD VDD D1P VDD D2P VDD D2P VDD D1P VDD D1P VDD D2P VDD VDD}'
slip='set pair_columns {VDD VDD D1P VDD D2P VDD D1P VDD D1P VDD D1P VDD D2P VDD VDD}'
grep -qxF "$good" layout/bias_core.tcl
planted=$(mktemp)
sed "s/^$good\$/$slip/" layout/bias_core.tcl > "$planted"
{
  echo "Deliberate test bug: one drain column of the PMOS pair is joined to the D1P track"
  echo "instead of D2P, so MP1 is drawn with eight fingers and MP2 with four."
  echo "It must make the layout of bias_core fail LVS."
  echo "Written by tests/faults/make_layout_patch.sh from the present layout/bias_core.tcl."
  echo
  diff -u --label a/layout/bias_core.tcl --label b/layout/bias_core.tcl layout/bias_core.tcl "$planted" || true
} > tests/faults/pair_drain_on_wrong_track.patch
rm -f "$planted"
grep -qF "+$slip" tests/faults/pair_drain_on_wrong_track.patch
