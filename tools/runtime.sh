#!/usr/bin/env bash
# CPU time of every 288-cycle modulator run: three corners and both mismatch draws, at the three inputs,
# taken from ngspice's own figure in each run's log.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/runtime
rm -rf "$out"
mkdir -p "$out"

# RUNS, TWO AT A TIME
# signoff sim exits 1 when a row is missed, which does not matter here; a run that left no figure fails below.
# The tt call runs the nominal rows and both mismatch draws.
signoff sim signoff/honedslew.toml modulator --corner tt --samples 2 -j 2 --out "$out/tt" > "$out/tt.log" 2>&1 || true
for corner in ss_cold ff_hot; do
  signoff sim signoff/honedslew.toml modulator --corner "$corner" --samples 0 -j 2 --out "$out/$corner" > "$out/$corner.log" 2>&1 || true
done

# TABLE
figure() { grep -E "^$1 *= " "$2" | tail -1 | sed -E 's/.*= *//'; }
printf '%-40s %8s %9s %9s %10s %10s %9s %9s %9s\n' run cpu_s accepted rejected iterations power_uw cmp_na errors margin_mv
total=0
count=0
for folder in "$out"/*/spec/modulator/*/; do
  run=$(basename "$folder")
  log="$folder/run.log"
  post="$folder/post.log"
  cpu=$(grep -E '^Total analysis time \(seconds\) = ' "$log" 2>/dev/null | tail -1 | sed -E 's/.*= *//') || true
  [ -n "$cpu" ] || { echo "error: $folder has no CPU time in run.log; the run did not finish"; exit 1; }
  accepted=$(grep -E '^Accepted timepoints = ' "$log" | tail -1 | sed -E 's/.*= *//')
  rejected=$(grep -E '^Rejected timepoints = ' "$log" | tail -1 | sed -E 's/.*= *//')
  iterations=$(grep -E '^Transient iterations = ' "$log" | tail -1 | sed -E 's/.*= *//')
  power=$(figure power_uw "$log")
  current=$(figure current_cmp_na "$log")
  errors=$(figure decision_errors "$post")
  margin=$(figure decision_margin_mv "$post")
  [ -n "$power" ] && [ -n "$errors" ] && [ -n "$margin" ] || { echo "error: $folder lacks a figure of its run or post"; exit 1; }
  printf '%-40s %8.1f %9s %9s %10s %10.4f %9.3f %9s %9.3f\n' "$run" "$cpu" "$accepted" "$rejected" "$iterations" "$power" "$current" "$errors" "$margin"
  total=$(python3 -c "print(round($total + $cpu, 1))")
  count=$((count + 1))
done
[ "$count" -eq 15 ] || { echo "error: $count modulator runs found, 15 expected (9 at the corners, 6 in the draws)"; exit 1; }
echo "runs = $count"
echo "cpu_total_s = $total"

# ROWS AS SIGNOFF JUDGED THEM
for log in "$out"/tt.log "$out"/ss_cold.log "$out"/ff_hot.log; do
  grep -E '^row ' "$log" || true
done
