#!/usr/bin/env bash
# Build the wake-up control's d_cosim image: rtl/wake_ctrl.sv under Icarus Verilog, with the behavioural
# model of the kit's clock-gating cell (benches/cosim/sg13g2_lgcp_1.v). Output: build/cosim/wake_ctrl.vvp,
# loaded by benches/fixture_cosim.inc through ngspice's d_cosim (simulation="ivlng").
# Run from the project's root: scripts/build_cosim.sh
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/cosim
iverilog -g2012 -Wall -Wno-timescale -s wake_ctrl -o build/cosim/wake_ctrl.vvp.tmp \
  benches/cosim/timescale.v rtl/wake_ctrl.sv benches/cosim/sg13g2_lgcp_1.v
mv build/cosim/wake_ctrl.vvp.tmp build/cosim/wake_ctrl.vvp
echo "build/cosim/wake_ctrl.vvp"
