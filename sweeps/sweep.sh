#!/usr/bin/env bash
# Runs benches at corners of sweeps/crossings.toml in parallel and writes every figure that
# signoff sim prints into one markdown record, misses included.
#   sweeps/sweep.sh OUT.md TITLE SAMPLES "BENCH ..." "CORNER ..."
set -uo pipefail
cd "$(dirname "$0")/.."
record=$1 title=$2 samples=$3 benches=$4 corners=$5
work=build/sweeps/$(basename "$record" .md)
rm -rf "$work" && mkdir -p "$work" "$(dirname "$record")"

# RUNS
# signoff sim already runs mismatch samples side by side, so sampled runs go one after another;
# run side by side they overload the cores and a 1 ms ramp passes ngspice's 30 minute limit
for corner in $corners; do
  for bench in $benches; do
    signoff sim sweeps/crossings.toml "$bench" --corner "$corner" --samples "$samples" \
      --out "$work/$corner-$bench" > "$work/$corner-$bench.log" 2>&1 &
    [ "$samples" = 0 ] || wait
  done
done
wait

# RECORD
{
  echo "# $title"
  echo
  echo "Written by sweeps/sweep.sh (make $(basename "$record" .md)) from \`signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples $samples\` with bias_core extracted and the other blocks on their schematics, commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- xschem spice bench signoff || echo ' with uncommitted changes'), $(date -u +%Y-%m-%d)."
  echo "Each block is the command's own output for one bench at one corner, misses and failed runs included."
  echo "signoff sim judges every row at the corner it is given, so the rows that the specification sets at typical alone (iout_lo_typical, iout_hi_typical, idd_lo, idd_hi) print as missed at other corners; they are no limit there."
  for corner in $corners; do
    for bench in $benches; do
      echo
      echo "## $bench at $corner"
      echo
      echo '```'
      cat "$work/$corner-$bench.log"
      echo '```'
    done
  done
} > "$record"
echo "wrote $record"
