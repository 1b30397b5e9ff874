#!/usr/bin/env bash
# step_bench against synthetic ph0 and ph8 edges of a first-order loop with a known gain, and the
# cosim shim's forced band
set -euo pipefail

bench=${1:?usage: tests/loop_step_test.sh STEP_BENCH CASES WORK}
cases=${2:?}
work=${3:?}
rm -rf "$work" && mkdir -p "$work"
failures=0

# Edges of a loop whose error follows e[n+1] = e[n] - g*e[n] (g scaled with the period, as the
# pump's reference current is): a phase step of 5% of T at edge 20, a 2% frequency step at edge 65.
# The swapped case writes ph8 on the wrong side of ph0, the truncated one cuts its last line short.
synthesize() {
  local name=$1 gain=$2 mode=${3:-none}
  awk -v g="$gain" -v mode="$mode" -v ref="$work/$name.ph0" -v fb="$work/$name.ph8" 'BEGIN {
    T = 833.333; s = 0.05 * T; fast = T / 1.02; f = 1200; edges = 82
    t = 1000; e = 0; d = T
    for (k = 0; k < edges; k++) {
      interval = (k == 20) ? T + s : (k >= 65 ? fast : T)
      period = (k >= 65) ? fast : T
      if (k > 0) {
        e = d - interval
        t += interval
      }
      ph0[k] = t; ph8[k] = (mode == "swapped") ? t - e : t + e
      d -= g * (1e6 / (period * f)) * e
    }
    printf "edges = %d\n", edges > ref
    for (k = 0; k < edges; k++) printf "edge_%d = %.9e\n", k, ph0[k] * 1e-12 > ref
    printf "edges = %d\n", (mode == "missing") ? edges - 1 : edges > fb
    j = 0
    for (k = 0; k < edges; k++) {
      if (mode == "missing" && k == 70) continue
      line = sprintf("edge_%d = %.9e", j++, ph8[k] * 1e-12)
      if (mode == "truncated" && k == edges - 1) { printf "%s", substr(line, 1, 12) > fb; break }
      print line > fb
    }
  }'
}

# the largest difference of the two responses, over 14 cycles from the step, as a share of the
# synthetic loop's first correction, for either step and the worse of the two
expected() {
  awk -v gt="$1" -v gm="$2" -v sign="$3" '
  function response(g, k, phase) {
    if (phase) return (k == 0) ? -s : g * s * (1 - g) ^ (k - 1)
    return d * (1 - g * 1e6 / (fast * f)) ^ k
  }
  BEGIN {
    T = 833.333; s = 0.05 * T; fast = T / 1.02; f = 1200; d = T - fast
    for (phase = 1; phase >= 0; phase--) {
      worst = 0
      for (k = 0; k < 14; k++) {
        x = sign * response(gt, k, phase) - response(gm, k, phase)
        if (x < 0) x = -x
        if (x > worst) worst = x
      }
      c = phase ? sign * response(gt, 1, 1) : sign * (response(gt, 1, 0) - response(gt, 0, 0))
      if (c < 0) c = -c
      pct[phase] = 100 * worst / c
    }
    printf "%.2f %.2f %.2f\n", pct[1], pct[0], (pct[1] > pct[0] ? pct[1] : pct[0])
  }'
}

run_case() {
  local name=$1
  "$bench" --delay "$cases/loop_step_delay.txt" --pump "$cases/loop_step_pump.txt" \
    --figures "$cases/loop_step_figures.txt" --ref "$work/$name.ph0" --fb "$work/$name.ph8" --band 2 \
    --period 833.333 --from 0 --vc-phase 0.35 --vc-frequency 0.35 > "$work/$name.log" 2>&1
}

figure() {
  awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$work/$1.log"
}

pass_case() {
  local name=$1 gain=$2 sign=$3 answer phase frequency worst
  if [ "$sign" = -1 ]; then synthesize "$name" "$gain" swapped; else synthesize "$name" "$gain"; fi
  if ! run_case "$name"; then
    echo "FAIL $name: step_bench failed, see $work/$name.log"; failures=$((failures + 1)); return
  fi
  read -r phase frequency worst < <(expected "$gain" 0.2 "$sign")
  for answer in "phase_step_error_pct $phase" "frequency_step_error_pct $frequency" "model_error_pct $worst"; do
    set -- $answer
    if ! awk -v got="$(figure "$name" "$1")" -v want="$2" 'BEGIN { x = got - want; exit !(got != "" && x * x < (0.02 + 1e-4 * want) ^ 2) }'; then
      echo "FAIL $name: $1 = $(figure "$name" "$1"), expected $2"; failures=$((failures + 1))
    fi
  done
  echo "ok $name: model_error_pct = $(figure "$name" model_error_pct), expected $worst"
}

fail_case() {
  local name=$1 gain=$2 cut=$3
  synthesize "$name" "$gain" "$cut"
  if run_case "$name"; then
    echo "FAIL $name: step_bench passed a $cut edge file"; failures=$((failures + 1))
  else
    echo "ok $name: rejected ($(head -n 1 "$work/$name.log"))"
  fi
}

pass_case loop_step_same 0.2 1
pass_case loop_step_double 0.4 1
pass_case loop_step_swapped 0.2 -1
fail_case loop_step_truncated 0.2 truncated
fail_case loop_step_missing 0.2 missing

# the model's gain must be read: the same loop against a model of half the gain scores as the double case
if [ "$(figure loop_step_same model_error_pct)" = "$(figure loop_step_double model_error_pct)" ]; then
  echo "FAIL: the double-gain case scored as the same-gain case"; failures=$((failures + 1))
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
