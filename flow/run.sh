#!/bin/bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$project/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/honedslew_sinc3/base
logs=$work/logs/sky130hd/honedslew_sinc3/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "error: $*"
    exit 1
}

# ENVIRONMENT
# Yosys's abc hangs where TMPDIR is long or TERM is unset or dumb.
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then export TERM=xterm; fi
export NUM_CORES=2

# FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# ROUTING
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(sum(int(metrics[key]) for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")))
EOF
) || fail "no violation count in $logs/5_2_route.json"

# TIMING
# Both corners are timed on the extracted final design with the derate of the SDC.
cat > "$work/sta.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    puts "setup \$corner [sta::worst_slack -corner \$corner -max]"
    puts "hold \$corner [sta::worst_slack -corner \$corner -min]"
}
report_checks -path_delay min_max -group_path_count 4 -format full_clock_expanded
EOF
openroad -no_init -no_splash -exit -threads 1 "$work/sta.tcl" > "$work/sta.log" 2>&1 ||
    fail "openroad stopped in the timing check, see $work/sta.log"
for derate in "-early 0.95" "-late 1.05"; do
    grep -q "set_timing_derate $derate" "$results/6_final.sdc" || fail "the final SDC lost its derate"
done

worst() {
    awk -v check="$1" -v period=30517.578 '
        $1 == check && $3 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ {
            count++
            if (count == 1 || $3 < worst) worst = $3
        }
        END {
            if (count != 2 || worst > period) exit 1
            printf "%.4f\n", worst
        }' "$work/sta.log"
}
setup=$(worst setup) || fail "no setup slack for both corners in $work/sta.log"
hold=$(worst hold) || fail "no hold slack for both corners in $work/sta.log"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
