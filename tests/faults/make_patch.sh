#!/usr/bin/env bash
# Writes the planted faults as patches against the present sources.
set -euo pipefail
cd "$(dirname "$0")/../.."

# PATCH FILE, FROM A SOURCE AND ITS PLANTED COPY
write_patch() {
  local source=$1 planted=$2 patch=$3 description=$4
  {
    printf '%s\n' "$description"
    echo "Written by tests/faults/make_patch.sh from the present $source."
    echo
    diff -u --label "a/$source" --label "b/$source" "$source" "$planted" || true
  } > "$patch"
}

planted=$(mktemp)
trap 'rm -f "$planted"' EXIT

# RANGE TAP ONE UNIT LOW
sed 's/^RESISTOR_TAP = 3$/RESISTOR_TAP = 4/' xschem/draw_blocks.py > "$planted"
write_patch xschem/draw_blocks.py "$planted" tests/faults/range_tap_one_unit_low.patch \
"Deliberate test bug: the RANGE tap is placed one resistor unit too low, so the
5 uA range sees four units instead of three and delivers about 3.7 uA.
It must turn the typical 5 uA row into a failing one."
grep -q '^+RESISTOR_TAP = 4$' tests/faults/range_tap_one_unit_low.patch

# PMOS PAIR DRAIN ON THE WRONG TRACK
good='set pair_columns {VDD VDD D1P VDD D2P VDD D2P VDD D1P VDD D1P VDD D2P VDD VDD}'
slip='set pair_columns {VDD VDD D1P VDD D2P VDD D1P VDD D1P VDD D1P VDD D2P VDD VDD}'
grep -qxF "$good" layout/bias_core.tcl
sed "s/^$good\$/$slip/" layout/bias_core.tcl > "$planted"
write_patch layout/bias_core.tcl "$planted" tests/faults/pair_drain_on_wrong_track.patch \
"Deliberate test bug: one drain column of the PMOS pair is joined to the D1P track
instead of D2P, so MP1 is drawn with eight fingers and MP2 with four.
It must make the layout of bias_core fail LVS."
grep -qF "+$slip" tests/faults/pair_drain_on_wrong_track.patch
