#!/usr/bin/env bash
# Build the calibration logic for co-simulation
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/sar"
mkdir -p "$out"

# Compile for the d_cosim Icarus loader
echo "build_sar: compiling rtl/sar_cal.sv"
iverilog -g2012 -Wall -s sar_cal -o "$out/sar_cal.vvp" "$root/rtl/sar_cal.sv"
echo "build_sar: wrote build/sar/sar_cal.vvp"
