#!/usr/bin/env bash
# usage: bash tests/model/bench_test.sh MODEL_BENCH CASES_DIR SCRATCH_DIR
set -uo pipefail

bench=${1:?model bench}
cases=${2:?cases folder}
scratch=${3:?scratch folder}
mkdir -p "$scratch"
failed=0

fail() { echo "FAIL $*"; failed=$((failed + 1)); }

# the charge tables and the front go with every run unless CHARGE or FRONT is set to others
run() {
    local name=$1; shift
    local charge=(${CHARGE:---charge $cases/model_charge_even.txt --charge-600 $cases/model_charge_even_600.txt})
    local front=(${FRONT:---front $cases/model_front_even.txt})
    "$bench" "$@" "${charge[@]}" "${front[@]}" > "$scratch/$name.log" 2> "$scratch/$name.err"
}

# figure NAME LOG: the value printed, empty if absent
figure() { awk -v n="$1" '$1 == n && $2 == "=" { print $3 }' "$2"; }

# within NAME LOG EXPECTED TOLERANCE
within() {
    local value
    value=$(figure "$1" "$2")
    awk -v v="$value" -v e="$3" -v t="$4" 'BEGIN { exit !(v != "" && v - e <= t && e - v <= t) }' ||
        fail "$2: $1 = '$value', expected $3 within $4"
}

# known gains: 130, 87 and 190 uA at 1200 MHz on 0.25 pF with ln D falling 0.9/V, so g = r I 0.9 / 300, r the
# charge ratio of model_figures_known.txt for the mode and direction: every band spans vc both sides of vref,
# so up runs from 0.91 (masking) to 0.97 (delayed) and down from 0.89 (masking) to 0.93 (delayed)
for pump in even:130 low_gain:87 high_gain:190; do
    name=${pump%%:*} current=${pump##*:}
    run "$name" --delay "$cases/model_dline_even.txt" --pump "$cases/model_pump_$name.txt" \
        --figures "$cases/model_figures_known.txt" || fail "$name: exit $?"
    log=$scratch/$name.log
    g() { awk -v i="$current" -v r="$1" 'BEGIN { print r * i * 0.9 / 300 }'; }
    within g_min_up "$log" "$(g 0.91)" 0.002
    within g_max_up "$log" "$(g 0.97)" 0.002
    within g_min_down "$log" "$(g 0.89)" 0.002
    within g_max_down "$log" "$(g 0.93)" 0.002
    within g_min "$log" "$(g 0.89)" 0.002
    within g_max "$log" "$(g 0.97)" 0.002
    within failures "$log" 0 0

    # release 8 logic cycles after reset release, the last of them filling the line, and lock from the
    # 3rd to the 5th cycle after that
    within lock_cycles "$log" 48 4
    cycles=$(figure relock_cycles "$log")
    [[ $cycles =~ ^[0-9]+$ ]] && (( cycles <= 12 )) || fail "$name: relock_cycles = '$cycles'"
done

# g per frequency on the even table at the band the search keeps, 1 at 1200 MHz and 3 at 600 MHz, each
# locked in the masking mode: at 1200 MHz r is 0.89 down and 0.91 up, and model_figures_slow.txt's
# 600 MHz ratios of 0.80 up and 1.00 down, with cp_ref 5% over half its 1200 MHz current there, give
# 0.84 and 1.05. The mirror image trades the 600 MHz directions.
run slow --delay "$cases/model_dline_even.txt" --pump "$cases/model_pump_even.txt" \
    --figures "$cases/model_figures_slow.txt" || fail "slow: exit $?"
awk '$1 == "charge_ratio_high_up_600" { $3 = "1.00" } $1 == "charge_ratio_high_dn_600" { $3 = "0.80" } { print }' \
    "$cases/model_figures_slow.txt" > "$scratch/slow_mirror.txt"
run slow_mirror --delay "$cases/model_dline_even.txt" --pump "$cases/model_pump_even.txt" \
    --figures "$scratch/slow_mirror.txt" || fail "slow_mirror: exit $?"
for name in slow slow_mirror; do
    log=$scratch/$name.log
    g() { awk -v r="$1" 'BEGIN { print r * 130 * 0.9 / 300 }'; }
    within g_min_1200 "$log" "$(g 0.89)" 0.002
    within g_max_1200 "$log" "$(g 0.91)" 0.002
    within g_min_600 "$log" "$(g 0.84)" 0.002
    within g_max_600 "$log" "$(g 1.05)" 0.002
done
for pump in even:130 low_gain:87 high_gain:190; do
    name=${pump%%:*} current=${pump##*:}
    within g_min_600 "$scratch/$name.log" "$(awk -v i="$current" 'BEGIN { print 0.89 * i * 0.9 / 300 }')" 0.002
    within g_max_600 "$scratch/$name.log" "$(awk -v i="$current" 'BEGIN { print 0.91 * i * 0.9 / 300 }')" 0.002
done

# The races of model_race_even.txt with model_figures_known.txt's launch error of 1 ps keep band 2 from
# 991.76 ps, where the running line would keep it from 963 ps, so 0.25% under that the search keeps band 1.
# Band 1 holds up to 1001 ps at the bottom of the window. Without the launch error band 2 would be kept
# from 990.76 ps.
run race --delay "$cases/model_dline_even.txt" --pump "$cases/model_pump_even.txt" \
    --figures "$cases/model_figures_known.txt" --race "$cases/model_race_even.txt" || fail "race: exit $?"
grep -q '^band 2: kept from 991\.8 ps' "$scratch/race.log" || fail "race: band 2 not kept from its race boundary"
grep -q '^b2m1_up: T 989\.3 ps, band 1,' "$scratch/race.log" || fail "race: band 1 not kept under band 2's race boundary"
within failures "$scratch/race.log" 0 0
grep -q '^lock_cycles = ' "$scratch/race.log" || fail "race: no lock_cycles"

# A failed check other than a missing lock withholds both acquisition figures: narrow windows of 0.5 ps
# that the loop locks into from cold but loses after the 2% step at 600 MHz
awk '$1 == "narrow_early_ps" { $3 = "-0.5" } $1 == "narrow_late_ps" { $3 = "0.5" } { print }' \
    "$cases/model_figures_known.txt" > "$scratch/narrow.txt"
run narrow --delay "$cases/model_dline_even.txt" --pump "$cases/model_pump_even.txt" --figures "$scratch/narrow.txt" ||
    fail "narrow: exit $?"
grep -q '^f600_down: released 32 and locked ' "$scratch/narrow.log" ||
    fail "narrow: f600_down did not lock from cold"
grep -q '^FAIL f600_down: not locked at the end$' "$scratch/narrow.log" ||
    fail "narrow: f600_down kept lock after the step"
grep -q -E '^(lock_cycles|relock_cycles) ' "$scratch/narrow.log" && fail "narrow: acquisition figures printed"
awk '$1 == "failures" && $3 > 0 { found = 1 } END { exit !found }' "$scratch/narrow.log" || fail "narrow: no failed check"

# Bands 5 times apart keep band 1, 450 ps at vsearch, over the whole range. At 600 MHz the dropped DN's
# 200 mV leave the line at about 730 ps, under half the period, and UP pulses as wide as the line then pin
# vc at the top of the window, so that case never locks. At 900 MHz the same DN takes the line past half
# the period and the loop pulls in, as at 1200 MHz.
run half --delay "$cases/model_dline_half.txt" --pump "$cases/model_pump_even.txt" \
    --figures "$cases/model_figures_known.txt" || fail "half: exit $?"
log=$scratch/half.log
for step in up down; do
    grep -q "^f600_$step: T 1666.7 ps, band 1, vc 0.580 V, D 333.4 ps, ph8 +333.37 ps, lock 0," "$log" ||
        fail "half: f600_$step not held at the top of the window"
    grep -q "^f600_$step: no lock, counted as the 800 reference cycles run after reset release$" "$log" ||
        fail "half: f600_$step not named as a case without lock"
    for mhz in 900 1200; do
        grep -q "^f${mhz}_$step: released 32 and locked 48 reference cycles after reset release$" "$log" ||
            fail "half: f${mhz}_$step did not lock"
    done
done
within lock_cycles "$log" 800 0
grep -q '^relock_cycles ' "$log" && fail "half: relock_cycles printed"
within failures "$log" 4 0

# a pump bench that could not fit its slow tail: the gains stand, the acquisition figures are withheld
grep -v '^slow_' "$cases/model_figures_known.txt" > "$scratch/no_tail.txt"
run no_tail --delay "$cases/model_dline_even.txt" --pump "$cases/model_pump_even.txt" --figures "$scratch/no_tail.txt" ||
    fail "no_tail: exit $?"
within g_min "$scratch/no_tail.log" "$(awk 'BEGIN { print 0.89 * 130 * 0.9 / 300 }')" 0.002
grep -q -E '^(lock_cycles|relock_cycles) ' "$scratch/no_tail.log" && fail "no_tail: acquisition figures printed"
awk '$1 == "failures" && $3 > 0 { found = 1 } END { exit !found }' "$scratch/no_tail.log" || fail "no_tail: no failed check"

# missing or broken inputs end the run with exit 2 and a message
expect_refusal() {
    local name=$1; shift
    run "$name" "$@"
    local status=$?
    (( status == 2 )) || fail "$name: exit $status, expected 2"
    [[ -s $scratch/$name.err ]] || fail "$name: no message"
    grep -q '^lock_cycles' "$scratch/$name.log" && fail "$name: figures printed"
}
good=(--pump "$cases/model_pump_even.txt" --figures "$cases/model_figures_known.txt")
expect_refusal no_delay --delay "$cases/model_dline_absent.txt" "${good[@]}"
expect_refusal cut_delay --delay "$cases/model_dline_cut.txt" "${good[@]}"
expect_refusal cut_pump --delay "$cases/model_dline_even.txt" --pump "$cases/model_pump_cut.txt" \
    --figures "$cases/model_figures_known.txt"
grep -q '^model: .*, detector reset 27\.0 ps$' "$scratch/even.log" || fail "even: the reset time is not DN's 27 ps"
grep -v '^path_reset_dn_ps ' "$cases/model_figures_known.txt" > "$scratch/no_reset.txt"
expect_refusal no_reset --delay "$cases/model_dline_even.txt" --pump "$cases/model_pump_even.txt" \
    --figures "$scratch/no_reset.txt"
for broken in absent cut garbled missing twice no_600; do
    expect_refusal "figures_$broken" --delay "$cases/model_dline_even.txt" --pump "$cases/model_pump_even.txt" \
        --figures "$cases/model_figures_$broken.txt"
done
CHARGE="--charge $cases/model_charge_absent.txt --charge-600 $cases/model_charge_even_600.txt" \
    expect_refusal no_charge --delay "$cases/model_dline_even.txt" "${good[@]}"
CHARGE="--charge $cases/model_charge_even.txt --charge-600 $cases/model_charge_cut.txt" \
    expect_refusal cut_charge --delay "$cases/model_dline_even.txt" "${good[@]}"
CHARGE="--charge $cases/model_charge_even.txt" \
    expect_refusal one_charge --delay "$cases/model_dline_even.txt" "${good[@]}"
expect_refusal no_figures --delay "$cases/model_dline_even.txt" --pump "$cases/model_pump_even.txt"
for broken in absent cut garbled missing_band; do
    FRONT="--front $cases/model_front_$broken.txt" \
        expect_refusal "front_$broken" --delay "$cases/model_dline_even.txt" "${good[@]}"
done
for broken in absent cut garbled missing_band; do
    expect_refusal "race_$broken" --delay "$cases/model_dline_even.txt" "${good[@]}" \
        --race "$cases/model_race_$broken.txt"
done

echo "model bench tests: $failed failed"
(( failed == 0 ))
