#!/usr/bin/env bash
# Run a calibration logic testbench in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bench=${1:?usage: scripts/sar_sim.sh tb|reset}
case "$bench" in
    tb)    top=sar_tb;    wanted="failures checks" ;;
    reset) top=sar_reset; wanted="unknown_outputs" ;;
    *)     echo "sar_sim: unknown bench $bench" >&2; exit 2 ;;
esac

out="$root/build/sar"
mkdir -p "$out"

# Compile the design with its testbench
echo "sar_sim: compiling $top"
iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$root/rtl/sar_cal.sv" "$root/benches/$top.sv"

# Simulate and keep the log
echo "sar_sim: running $top"
vvp -n "$out/$top.vvp" | tee "$out/$top.log"

# Fail when a figure is missing
for name in $wanted; do
    if ! grep -Eq "^$name = [0-9]+$" "$out/$top.log"; then
        echo "sar_sim: $top printed no $name" >&2
        exit 1
    fi
done
