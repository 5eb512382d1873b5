#!/usr/bin/env bash
# The typical modulator run at input 0, as the bench runs it and with time points through every clock edge,
# side by side, with ngspice's own CPU time from each run's log.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/fine_edges

# BOTH RUNS AT ONCE
# signoff sim exits 1 when a row is missed, which does not matter here; a run that left no figure fails below.
# --table prints the table again from the runs already in build/fine_edges.
run_both() {
  rm -rf "$out"
  mkdir -p "$out"
  signoff sim signoff/honedslew.toml modulator --corner tt --samples 0 --at input_fs=0 \
    --out "$out/normal" > "$out/normal.log" 2>&1 &
  local normal=$!
  signoff sim signoff/honedslew.toml modulator_fine_edges --corner tt --samples 0 --at input_fs=0 \
    --out "$out/fine" > "$out/fine.log" 2>&1 &
  local fine=$!
  wait $normal || true
  wait $fine || true
}
[ "${1:-}" = --table ] || run_both

# TABLE
figure() { { grep -E "^$1 *= " "$2" || true; } | tail -1 | sed -E 's/.*= *//'; }
column() {
  local folder
  folder=$(ls -d "$out/$1"/spec/"$2"/*/ 2>/dev/null | head -1)
  [ -n "$folder" ] || { echo "error: $out/$1 holds no run of $2" >&2; exit 1; }
  echo "$folder"
}
normal_folder=$(column normal modulator)
fine_folder=$(column fine modulator_fine_edges)

printf '%-26s %14s %14s\n' figure normal fine_edges
for name in cpu_s accepted rejected edge_step_max_ps bitstream_mean offset_mv x1_min_fs x1_max_fs x2_min_fs x2_max_fs \
            decision_threshold_mv decision_errors decision_margin_mv power_uw current_cmp_na; do
  row=()
  for folder in "$normal_folder" "$fine_folder"; do
    case $name in
      cpu_s) value=$(figure 'Total analysis time \(seconds\)' "$folder/run.log") ;;
      accepted) value=$(figure 'Accepted timepoints' "$folder/run.log") ;;
      rejected) value=$(figure 'Rejected timepoints' "$folder/run.log") ;;
      power_uw|current_cmp_na|edge_step_max_ps) value=$(figure "$name" "$folder/run.log") ;;
      *) value=$(figure "$name" "$folder/post.log") ;;
    esac
    if [ -z "$value" ]; then
      [ "$name" = edge_step_max_ps ] && [ "$folder" = "$normal_folder" ] && value=- || \
        { echo "error: $folder has no $name; the run did not finish"; exit 1; }
    fi
    row+=("$value")
  done
  printf '%-26s %14s %14s\n' "$name" "${row[@]}"
done
