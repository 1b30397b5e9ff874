#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"

fail() { echo "logic bench: $*" >&2; exit 1; }

command -v verilator > /dev/null || fail "verilator is not installed"
command -v iverilog > /dev/null || fail "iverilog is not installed"
command -v vvp > /dev/null || fail "vvp is not installed"
for table in model_{dline,front,pump,charge,charge_600,figures}_{tt,ss} model_{dline,pump,charge}_even model_charge_even_600; do
  [ -s "tests/cases/$table.txt" ] || fail "tests/cases/$table.txt is missing"
done

# verilated controller around the loop model
make -f model/model.mk build/bin/logic_bench > "$dir/build.log" 2>&1 || { tail -n 30 "$dir/build.log" >&2; fail "build failed"; }
build/bin/logic_bench tests/cases > "$dir/logic.log" 2>&1 || { cat "$dir/logic.log" >&2; fail "harness did not run"; }
grep -q '^failures = [0-9]*$' "$dir/logic.log" || { cat "$dir/logic.log" >&2; fail "harness gave no result"; }
grep -q '^listed_misses = [0-9]*$' "$dir/logic.log" ||
  { cat "$dir/logic.log" >&2; fail "harness gave no count of listed misses"; }
grep -v '^failures = ' "$dir/logic.log"

# sequences and register port under Icarus, against a stand-in for the line
rtl="rtl/cuatro_sync.sv rtl/cuatro_regs.sv rtl/cuatro_seq.sv rtl/cuatro_lock.sv rtl/cuatro_ctrl.sv"
iverilog -g2012 -o "$dir/ctrl_test.vvp" $rtl tb/ctrl_test.sv > "$dir/ctrl_test.log" 2>&1 ||
  { cat "$dir/ctrl_test.log" >&2; fail "control test did not compile"; }
vvp -n "$dir/ctrl_test.vvp" >> "$dir/ctrl_test.log" 2>&1 || { cat "$dir/ctrl_test.log" >&2; fail "control test did not run"; }
grep -q '^failures = [0-9]*$' "$dir/ctrl_test.log" || { cat "$dir/ctrl_test.log" >&2; fail "control test gave no result"; }
grep '^FAIL' "$dir/ctrl_test.log" | sed 's/^/ctrl_test: /' || true
awk '$1 == "failures" && $2 == "=" { sum += $3 } END { printf "failures = %d\n", sum }' "$dir/logic.log" "$dir/ctrl_test.log"

# reset values under Icarus
iverilog -g2012 -o "$dir/reset_test.vvp" $rtl tb/reset_test.sv > "$dir/reset_test.log" 2>&1 ||
  { cat "$dir/reset_test.log" >&2; fail "reset test did not compile"; }
vvp -n "$dir/reset_test.vvp" >> "$dir/reset_test.log" 2>&1 || { cat "$dir/reset_test.log" >&2; fail "reset test did not run"; }
grep -E '^x_outputs = [0-9]+$' "$dir/reset_test.log" || { cat "$dir/reset_test.log" >&2; fail "reset test gave no result"; }

# CPU of the builds and runs above, from the shell's child times (a builtin with a redirection runs
# in this shell, where a pipe would start a subshell with no children)
times > "$dir/times.txt"
awk 'NR == 2 { total = 0
  for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "cpu_s = %.1f\n", total } END { if (NR != 2) exit 1 }' "$dir/times.txt" || fail "no CPU times"
