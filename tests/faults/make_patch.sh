#!/usr/bin/env bash
# Writes tests/faults/range_tap_one_unit_low.patch against the present draw_blocks.py.
set -euo pipefail
cd "$(dirname "$0")/../.."
planted=$(mktemp)
sed 's/^RESISTOR_TAP = 3$/RESISTOR_TAP = 4/' xschem/draw_blocks.py > "$planted"
{
  echo "Deliberate test bug: the RANGE tap is placed one resistor unit too low, so the"
  echo "5 uA range sees four units instead of three and delivers about 3.7 uA."
  echo "It must turn the typical 5 uA row into a failing one."
  echo "Written by tests/faults/make_patch.sh from the present draw_blocks.py."
  echo
  diff -u --label a/xschem/draw_blocks.py --label b/xschem/draw_blocks.py xschem/draw_blocks.py "$planted" || true
} > tests/faults/range_tap_one_unit_low.patch
rm -f "$planted"
grep -q '^+RESISTOR_TAP = 4$' tests/faults/range_tap_one_unit_low.patch
