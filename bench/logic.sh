#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"

fail() { echo "logic bench: $*" >&2; exit 1; }

command -v verilator > /dev/null || fail "verilator is not installed"
command -v iverilog > /dev/null || fail "iverilog is not installed"
command -v vvp > /dev/null || fail "vvp is not installed"
for corner in tt ss; do
  [ -s "tests/cases/model_dline_$corner.txt" ] || fail "tests/cases/model_dline_$corner.txt is missing"
done
[ -s tests/cases/model_pump_tt.txt ] || fail "tests/cases/model_pump_tt.txt is missing"

# verilated controller around the loop model
make -f model/model.mk build/bin/logic_bench > "$dir/build.log" 2>&1 || { tail -n 30 "$dir/build.log" >&2; fail "build failed"; }
build/bin/logic_bench tests/cases > "$dir/logic.log" 2>&1 || { cat "$dir/logic.log" >&2; fail "harness did not run"; }
grep -q '^failures = [0-9]*$' "$dir/logic.log" || { cat "$dir/logic.log" >&2; fail "harness gave no result"; }
cat "$dir/logic.log"

# reset values under Icarus
iverilog -g2012 -o "$dir/reset_test.vvp" rtl/cuatro_sync.sv rtl/cuatro_regs.sv rtl/cuatro_seq.sv rtl/cuatro_lock.sv \
  rtl/cuatro_ctrl.sv tb/reset_test.sv > "$dir/reset_test.log" 2>&1 || { cat "$dir/reset_test.log" >&2; fail "reset test did not compile"; }
vvp -n "$dir/reset_test.vvp" >> "$dir/reset_test.log" 2>&1 || { cat "$dir/reset_test.log" >&2; fail "reset test did not run"; }
grep -E '^x_outputs = [0-9]+$' "$dir/reset_test.log" || { cat "$dir/reset_test.log" >&2; fail "reset test gave no result"; }
