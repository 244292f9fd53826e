#!/usr/bin/env bash
# Writes the planted faults as patches against the present sources.
set -euo pipefail
cd "$(dirname "$0")/../.."

# PATCH FILE: A DESCRIPTION, THEN ONE DIFF PER SOURCE
# each source is diffed against its planted copy, written beside it as SOURCE.planted
write_patch() {
  local patch=$1 description=$2
  shift 2
  {
    printf '%s\n' "$description"
    echo "Written by tests/faults/make_patch.sh from the present $*."
    echo
    for source in "$@"; do
      diff -u --label "a/$source" --label "b/$source" "$source" "$work/$source.planted" || true
    done
  } > "$patch"
}

# ONE LINE OF A SOURCE REPLACED
# the good line must stand exactly once as a whole line
plant_line() {
  local source=$1 good=$2 slip=$3
  [ "$(grep -cxF "$good" "$source")" = 1 ]
  mkdir -p "$work/$(dirname "$source")"
  awk -v good="$good" -v slip="$slip" '$0 == good { print slip; next } { print }' "$source" > "$work/$source.planted"
}

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# RANGE TAP ONE UNIT LOW
# the string's two vector instances move their split from after unit 3 to after unit 4
mkdir -p "$work/xschem"
sed -e 's/name=R\[1:3\]/name=R[1:4]/' -e 's/VS,R\[1:2\]/VS,R[1:3]/g' -e 's/R\[1:2\],TAP/R[1:3],TAP/g' \
    -e 's/name=R\[4:29\]/name=R[5:29]/' -e 's/TAP,R\[4:28\]/TAP,R[5:28]/g' -e 's/R\[4:28\],VSS/R[5:28],VSS/g' \
    xschem/bias_core.sch > "$work/xschem/bias_core.sch.planted"
write_patch tests/faults/range_tap_one_unit_low.patch \
"Deliberate test bug: the RANGE tap is drawn one resistor unit too low in the
schematic of bias_core, so the 5 uA range would see four units instead of three.
The drawn layout keeps the tap after three units, so LVS must fail." \
  xschem/bias_core.sch
[ "$(grep -c '^+.*R\[1:3\],TAP' tests/faults/range_tap_one_unit_low.patch)" = 2 ]
grep -q '^+.*name=R\[5:29\]' tests/faults/range_tap_one_unit_low.patch

# RANGE SELECT FROM THE FIRST INVERTER
# the RSEL wire starts at the first inverter's output in the schematic, and the RSEL
# track of the drawn control starts at the I3 drain
plant_line xschem/control.sch 'N 2060 -250 2180 -250 {lab=RSEL}' 'N 2020 -250 2180 -250 {lab=RSEL}'
plant_line layout/control.tcl 'output RSEL I4' 'output RSEL I3'
write_patch tests/faults/range_select_from_first_inverter.patch \
"Deliberate test bug: the RSEL output of control is wired to the first inverter
of the RANGE buffer instead of the second, in the schematic and in the drawn
block alike, so the range is inverted and the 500 nA setting delivers about
5 uA. The model bench, which drives the tap switch of its block simulations
directly, must then miss the model rows." \
  xschem/control.sch layout/control.tcl
grep -qxF '+N 2020 -250 2180 -250 {lab=RSEL}' tests/faults/range_select_from_first_inverter.patch
grep -qxF '+output RSEL I3' tests/faults/range_select_from_first_inverter.patch

# PMOS PAIR DRAIN ON THE WRONG TRACK
plant_line layout/bias_core.tcl \
  'set pair_columns {VDD VDD D1P VDD D2P VDD D2P VDD D1P VDD D1P VDD D2P VDD VDD}' \
  'set pair_columns {VDD VDD D1P VDD D2P VDD D1P VDD D1P VDD D1P VDD D2P VDD VDD}'
write_patch tests/faults/pair_drain_on_wrong_track.patch \
"Deliberate test bug: one drain column of the PMOS pair is joined to the D1P track
instead of D2P, so MP1 is drawn with eight fingers and MP2 with four.
It must make the layout of bias_core fail LVS." \
  layout/bias_core.tcl
grep -qxF '+set pair_columns {VDD VDD D1P VDD D2P VDD D1P VDD D1P VDD D1P VDD D2P VDD VDD}' tests/faults/pair_drain_on_wrong_track.patch
