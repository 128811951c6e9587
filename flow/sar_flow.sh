#!/usr/bin/env bash
# Place and route the calibration logic
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?sar_flow: FLOW_HOME is not set}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/sar_cal/base"
reports="$work/reports/ihp-sg13g2/sar_cal/base"
logs="$work/logs/ihp-sg13g2/sar_cal/base"
cores=$(nproc)
(( cores > 4 )) && cores=4
start=$SECONDS

# Keep Yosys's abc away from a long TMPDIR
# abc was seen to hang where TMPDIR is long and TERM is unset or dumb.
export TMPDIR=/tmp

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work"

# Put the routing tracks on the cells' grid
# The platform's tracks miss the 0.48 um sites and the 3.78 um rows. On its grid, with its 0.05
# layer adjustment, the flow took 124 s here against 88 s with these two files.
cat >"$work/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat >"$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# Run the flow from synthesis to the final database
echo "sar_flow: running the flow on $cores cores (log build/flow/make.log)"
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores" \
        MAKE_TRACKS="$work/make_tracks.tcl" FASTROUTE_TCL="$work/fastroute.tcl" \
        >"$work/make.log" 2>&1; then
    tail -n 30 "$work/make.log" >&2
    echo "sar_flow: the flow failed" >&2
    exit 1
fi
echo "sar_flow: flow finished after $((SECONDS - start)) s"
for file in "$results/6_final.odb" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    if [[ ! -f $file ]]; then
        echo "sar_flow: missing ${file#"$root"/}" >&2
        exit 1
    fi
done

# Write the slack report for one corner
# An unconstrained design reports a slack of about 1e39, so anything that large is an error.
cat >"$work/corner_slack.tcl" <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

puts "derate_pct = $::derate_pct"
foreach {name limit} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [worst_slack $limit]
    if { abs($slack) > 1e6 } {
        error "no constrained path for $name"
    }
    puts [format "%s = %.4f" $name $slack]
}
TCL

# Read one figure from a log
figure() {
    local name=$1 log=$2 value
    value=$(sed -nE "s/^$name = (-?[0-9]+(\.[0-9]+)?)$/\1/p" "$log" | tail -n 1)
    if [[ -z $value ]]; then
        echo "sar_flow: no $name in ${log#"$root"/}" >&2
        exit 1
    fi
    echo "$value"
}

# Time each corner on its own Liberty
declare -A setup hold derate
for corner in slow fast; do
    case $corner in
        slow) lib="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    log="$work/slack_$corner.log"
    echo "sar_flow: timing the final database at the $corner corner"
    if ! CORNER_LIB="$lib" FINAL_ODB="$results/6_final.odb" SDC_FILE="$root/flow/constraint.sdc" \
            RCX_RULES="$platform/rcx_patterns.rules" \
            openroad -no_init -exit -threads 1 "$work/corner_slack.tcl" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "sar_flow: timing failed at the $corner corner" >&2
        exit 1
    fi
    setup[$corner]=$(figure setup_slack_ns "$log")
    hold[$corner]=$(figure hold_slack_ns "$log")
    derate[$corner]=$(figure derate_pct "$log")
done
if [[ ${derate[slow]} != "${derate[fast]}" ]]; then
    echo "sar_flow: the corners were timed with different derates" >&2
    exit 1
fi

# Count the violations left by the detailed router
# The report is empty when the route is clean, so the router's last count must agree with it.
echo "sar_flow: counting detailed-route violations"
violations=$(grep -c "^violation type:" "$reports/5_route_drc.rpt" || true)
router_count=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
if [[ -z $router_count ]]; then
    echo "sar_flow: no violation count in ${logs#"$root"/}/5_2_route.log" >&2
    exit 1
fi
if [[ $violations != "$router_count" ]]; then
    echo "sar_flow: the route report lists $violations violations, the router counted $router_count" >&2
    exit 1
fi

echo "sar_flow: done after $((SECONDS - start)) s"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "drc_violations = $violations"
echo "derate_pct = ${derate[slow]}"
