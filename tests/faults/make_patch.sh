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

# ONE LINE OF A SOURCE REPLACED
# the good line must stand exactly once as a whole line, and the slip must reach the patch
plant_line() {
  local source=$1 good=$2 slip=$3 patch=$4 description=$5
  [ "$(grep -cxF "$good" "$source")" = 1 ]
  awk -v good="$good" -v slip="$slip" '$0 == good { print slip; next } { print }' "$source" > "$planted"
  write_patch "$source" "$planted" "$patch" "$description"
  grep -qxF "+$slip" "$patch"
}

planted=$(mktemp)
trap 'rm -f "$planted"' EXIT

# RANGE TAP ONE UNIT LOW
# the string's two vector instances move their split from after unit 3 to after unit 4
sed -e 's/name=R\[1:3\]/name=R[1:4]/' -e 's/VS,R\[1:2\]/VS,R[1:3]/g' -e 's/R\[1:2\],TAP/R[1:3],TAP/g' \
    -e 's/name=R\[4:29\]/name=R[5:29]/' -e 's/TAP,R\[4:28\]/TAP,R[5:28]/g' -e 's/R\[4:28\],VSS/R[5:28],VSS/g' \
    xschem/bias_core.sch > "$planted"
write_patch xschem/bias_core.sch "$planted" tests/faults/range_tap_one_unit_low.patch \
"Deliberate test bug: the RANGE tap is drawn one resistor unit too low in the
schematic of bias_core, so the 5 uA range would see four units instead of three.
The drawn layout keeps the tap after three units, so LVS must fail."
[ "$(grep -c '^+.*R\[1:3\],TAP' tests/faults/range_tap_one_unit_low.patch)" = 2 ]
grep -q '^+.*name=R\[5:29\]' tests/faults/range_tap_one_unit_low.patch

# RANGE SELECT FROM THE FIRST INVERTER
# the RSEL pin's wire starts at the RB node, so the tap switch closes with RANGE low
plant_line xschem/control.sch 'N 2060 -250 2180 -250 {lab=RSEL}' 'N 2020 -250 2180 -250 {lab=RSEL}' \
  tests/faults/range_select_from_first_inverter.patch \
"Deliberate test bug: the RSEL output of control is wired to the first inverter
of the RANGE buffer instead of the second, so the range is inverted and the
500 nA setting delivers about 5 uA. The model bench, which drives the tap
switch of its block simulations directly, must then miss the model rows."

# PMOS PAIR DRAIN ON THE WRONG TRACK
plant_line layout/bias_core.tcl \
  'set pair_columns {VDD VDD D1P VDD D2P VDD D2P VDD D1P VDD D1P VDD D2P VDD VDD}' \
  'set pair_columns {VDD VDD D1P VDD D2P VDD D1P VDD D1P VDD D1P VDD D2P VDD VDD}' \
  tests/faults/pair_drain_on_wrong_track.patch \
"Deliberate test bug: one drain column of the PMOS pair is joined to the D1P track
instead of D2P, so MP1 is drawn with eight fingers and MP2 with four.
It must make the layout of bias_core fail LVS."
