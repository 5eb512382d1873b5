#!/usr/bin/env bash
# The modulator testbench at tt for the three inputs, run again by ngspice with reltol 1e-4 in
# place of the default 1e-3, to check the bitstream and decision figures against a tighter tolerance.
set -euo pipefail
cd "$(dirname "$0")/.."

inputs=(-0.5 0.0 0.5)
work=build/converged
rm -rf "$work"
mkdir -p "$work"
# signoff sim exits 1 when a row is missed, which does not matter here
signoff sim signoff/honedslew.toml modulator --corner tt --samples 0 -j 2 --out "$work/signoff" > "$work/signoff.log" 2>&1 || true
base=$work/signoff/spec/modulator
export SPICE_USERINIT_DIR=$PWD/$work/signoff/spice

# TIGHT RUNS, TWO AT A TIME
tran='^tran 20n 8795.0625u '
for input in "${inputs[@]}"; do
  folder=$base/tt_input_fs_$input
  [ -s "$folder/run.sp" ] || { echo "error: no deck in $folder"; exit 1; }
  grep -q "$tran" "$folder/run.sp" || { echo "error: the tran line of $folder/run.sp was not found"; exit 1; }
  mkdir -p "$work/$input"
  cp "$folder/cells.spice" "$work/$input/"
  sed -e "s/$tran/option reltol=1e-4\ntran 20n 8795.0625u /" "$folder/run.sp" > "$work/$input/run.sp"
done
(cd "$work/${inputs[0]}" && ngspice -b run.sp > run.log 2>&1) &
(cd "$work/${inputs[1]}" && ngspice -b run.sp > run.log 2>&1) &
wait
(cd "$work/${inputs[2]}" && ngspice -b run.sp > run.log 2>&1)

# FIGURES SIDE BY SIDE
for input in "${inputs[@]}"; do
  echo "== tt input_fs=$input, reltol 1e-4"
  grep -E '^power_uw |^Total analysis time' "$work/$input/run.log" || { echo "error: the run at input $input did not finish"; exit 1; }
  PYTHONPATH=python python3 -m honedslew.modulator --data "$work/$input/modulator.dat" --input-fs "$input" --vdd 1.8
  echo "-- default tolerance"
  grep -E '^power_uw |^Total analysis time' "$base/tt_input_fs_$input/run.log"
  cat "$base/tt_input_fs_$input/post.log"
done
