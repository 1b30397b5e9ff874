#!/usr/bin/env bash
# step_bench against synthetic ph0 and ph8 edges of a first-order loop with a known gain, and the
# cosim shim's forced band
set -euo pipefail

bench=${1:?usage: tests/loop_step_test.sh STEP_BENCH CASES WORK}
cases=${2:?}
work=${3:?}
rm -rf "$work" && mkdir -p "$work"
failures=0

# Edges of a loop whose error follows e[n+1] = e[n] - g*e[n]: a phase step of 5% of T at edge 20,
# or a 2% frequency step there. The swapped case writes ph8 on the wrong side of ph0, the truncated
# one cuts its last line short, the missing one drops a ph8 edge.
synthesize() {
  local name=$1 gain=$2 step=$3 mode=${4:-none}
  awk -v g="$gain" -v step="$step" -v mode="$mode" -v ref="$work/$name.ph0" -v fb="$work/$name.ph8" 'BEGIN {
    T = 833.333; s = 0.05 * T; fast = T / 1.02; edges = 40
    t = 1000; e = 0; d = T
    for (k = 0; k < edges; k++) {
      if (step == "phase") interval = (k == 20) ? T + s : T
      else interval = (k >= 20) ? fast : T
      if (k > 0) {
        e = d - interval
        t += interval
      }
      ph0[k] = t; ph8[k] = (mode == "swapped") ? t - e : t + e
      d -= g * e
    }
    printf "edges = %d\n", edges > ref
    for (k = 0; k < edges; k++) printf "edge_%d = %.9e\n", k, ph0[k] * 1e-12 > ref
    printf "edges = %d\n", (mode == "missing") ? edges - 1 : edges > fb
    j = 0
    for (k = 0; k < edges; k++) {
      if (mode == "missing" && k == 25) continue
      line = sprintf("edge_%d = %.9e", j++, ph8[k] * 1e-12)
      if (mode == "truncated" && k == edges - 1) { printf "%s", substr(line, 1, 12) > fb; break }
      print line > fb
    }
  }'
}

# the largest difference of the two responses over 14 cycles from the step, as a share of the
# synthetic loop's first correction
expected() {
  awk -v gt="$1" -v gm="$2" -v sign="$3" -v step="$4" '
  function response(g, k) {
    if (step == "phase") return (k == 0) ? -s : g * s * (1 - g) ^ (k - 1)
    return d * (1 - g) ^ k
  }
  BEGIN {
    T = 833.333; s = 0.05 * T; fast = T / 1.02; d = T - fast
    worst = 0
    for (k = 0; k < 14; k++) {
      x = sign * response(gt, k) - response(gm, k)
      if (x < 0) x = -x
      if (x > worst) worst = x
    }
    c = (step == "phase") ? sign * response(gt, 1) : sign * (response(gt, 1) - response(gt, 0))
    if (c < 0) c = -c
    printf "%.2f\n", 100 * worst / c
  }'
}

run_case() {
  local name=$1 step=$2
  "$bench" --delay "$cases/loop_step_delay.txt" --front "$cases/loop_step_front.txt" \
    --charge "$cases/loop_step_charge.txt" \
    --figures "$cases/loop_step_figures.txt" --ref "$work/$name.ph0" --fb "$work/$name.ph8" --band 2 \
    --period 833.333 --step "$step" --cycles 14 > "$work/$name.log" 2>&1
}

figure() {
  awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$work/$1.log"
}

# The model's exponential line takes 0.5% more than g for the 8 mV of the phase step, and drifts
# by 1% of g over the 16 mV that the frequency step moves vc, against a linear synthetic loop.
pass_case() {
  local name=$1 gain=$2 sign=$3 step=$4 want got
  if [ "$sign" = -1 ]; then synthesize "$name" "$gain" "$step" swapped; else synthesize "$name" "$gain" "$step"; fi
  if ! run_case "$name" "$step"; then
    echo "FAIL $name: step_bench failed, see $work/$name.log"; failures=$((failures + 1)); return
  fi
  want=$(expected "$gain" 0.2 "$sign" "$step")
  got=$(figure "$name" "${step}_step_error_pct")
  if ! awk -v got="$got" -v want="$want" -v step="$step" 'BEGIN { x = got - want; exit !(got != "" && x * x < ((step == "phase" ? 1.5 : 2.5) + 0.02 * want) ^ 2) }'; then
    echo "FAIL $name: ${step}_step_error_pct = $got, expected $want"; failures=$((failures + 1))
  else
    echo "ok $name: ${step}_step_error_pct = $got, expected $want"
  fi
}

fail_case() {
  local name=$1 gain=$2 cut=$3
  synthesize "$name" "$gain" phase "$cut"
  if run_case "$name" phase; then
    echo "FAIL $name: step_bench passed a $cut edge file"; failures=$((failures + 1))
  else
    echo "ok $name: rejected ($(head -n 1 "$work/$name.log"))"
  fi
}

pass_case loop_step_same 0.2 1 phase
pass_case loop_step_double 0.4 1 phase
pass_case loop_step_half 0.1 1 phase
pass_case loop_step_swapped 0.2 -1 phase
pass_case loop_step_frequency 0.2 1 frequency
pass_case loop_step_frequency_double 0.4 1 frequency
fail_case loop_step_truncated 0.2 truncated
fail_case loop_step_missing 0.2 missing

# a frequency step is not a phase step
synthesize loop_step_kind 0.2 frequency
if run_case loop_step_kind phase; then
  echo "FAIL loop_step_kind: a frequency step read as a phase step"; failures=$((failures + 1))
else
  echo "ok loop_step_kind: rejected ($(head -n 1 "$work/loop_step_kind.log"))"
fi
if [ "$(figure loop_step_same model_error_pct)" != "$(figure loop_step_same phase_step_error_pct)" ]; then
  echo "FAIL: model_error_pct is not the phase step's figure"; failures=$((failures + 1))
fi

# cuatro_ctrl holds the band that the shim writes after reset
root=$PWD
mkdir -p "$work/cosim"
if ! (cd "$work/cosim" && ngspice vlnggen -- --top-module cuatro_cosim "$root/tb/cuatro_cosim.v" \
    "$root"/rtl/cuatro_sync.sv "$root"/rtl/cuatro_regs.sv "$root"/rtl/cuatro_seq.sv "$root"/rtl/cuatro_lock.sv \
    "$root"/rtl/cuatro_ctrl.sv > vlnggen.log 2>&1 && [ -s cuatro_cosim.so ]); then
  echo "FAIL cosim: vlnggen failed, see $work/cosim/vlnggen.log"; failures=$((failures + 1))
elif ! (cd "$work/cosim" && ngspice -b "$root/$cases/loop_step_cosim_forced.cir" > forced.log 2>&1) ||
    ! grep -q -E '^cosim_failures = 0$' "$work/cosim/forced.log"; then
  echo "FAIL cosim: forced band, see $work/cosim/forced.log"; failures=$((failures + 1))
else
  echo "ok cosim: forced band 1 held, released at $(awk '$1 == "release_s" { print $3 }' "$work/cosim/forced.log") s"
fi

echo "loop_step_failures = $failures"
[ "$failures" -eq 0 ]
