#!/usr/bin/env bash
# Synthesis check of the control logic
set -euo pipefail
cd "$(dirname "$0")/.."

# abc hangs in a long TMPDIR
export TMPDIR=/tmp
top=okegyratorsynth_ctrl
mkdir -p build

# Lint with Verilator; unused bits of the APB write data and of the settings word are expected
echo "linting rtl/ with Verilator"
verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module "$top" rtl/*.sv

# Synthesise with Yosys, and fail on any problem that check finds or on any latch
echo "synthesising rtl/ with Yosys"
yosys -q -l build/synth_check.log -p "
  read_slang rtl/*.sv --top $top
  synth -top $top
  check -assert
  select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*
  tee -o build/synth_check.stat stat
"
echo "synthesis check passed: no error, no latch ($(grep -m1 -o '[0-9]* cells' build/synth_check.stat))"
