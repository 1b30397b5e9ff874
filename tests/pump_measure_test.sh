#!/usr/bin/env bash
# usage: bash tests/pump_measure_test.sh SCRATCH_DIR
set -uo pipefail

scratch=${1:?scratch folder}
cases=tests/cases
mkdir -p "$scratch"
failed=0

fail() { echo "FAIL $*"; failed=$((failed + 1)); }

# same OUTPUT EXPECTED: the output file equals the expected text
same() {
    diff <(printf '%s\n' "$2") "$scratch/$1" > /dev/null || fail "$1: got '$(cat "$scratch/$1")', expected '$2'"
}

# rejects NAME: the last command failed with a message and wrote nothing to stdout
rejects() {
    local name=$1 status=$2
    [ "$status" -ne 0 ] || fail "$name: accepted"
    [ -s "$scratch/$name.err" ] || fail "$name: no message"
}

# switch gate pulses: widths, overlap and counts per cycle
pulses() { awk -v T="$1" -v th=0.35 -v up="$2" -v dn="$3" -v stop="$4" -f bench/pump_pulses.awk "$5"; }
pulses 1e-9 3 4 2e-9 $cases/pump_pulses_good.txt > "$scratch/pulses_good" || fail "pulses_good: exit $?"
same pulses_good "0 3.000000e-11 6.000000e-11 0.000000e+00 1 1
1 5.000000e-11 4.000000e-11 1.000000e-11 1 1"
awk 'NR == 1 { print; next } { $1 = 2 * $1; print }' $cases/pump_pulses_good.txt > "$scratch/pulses_twice.txt"
pulses 2e-9 3 4 4e-9 "$scratch/pulses_twice.txt" > "$scratch/pulses_twice" || fail "pulses_twice: exit $?"
same pulses_twice "0 6.000000e-11 1.200000e-10 0.000000e+00 1 1
1 1.000000e-10 8.000000e-11 2.000000e-11 1 1"
pulses 1e-9 4 3 2e-9 $cases/pump_pulses_good.txt > "$scratch/pulses_swapped" || fail "pulses_swapped: exit $?"
same pulses_swapped "0 9.400000e-10 9.700000e-10 9.100000e-10 1 1
1 9.600000e-10 9.500000e-10 9.200000e-10 1 1"
pulses 1e-9 3 4 2e-9 $cases/pump_pulses_cut.txt > "$scratch/pulses_cut" 2> "$scratch/pulses_cut.err"
rejects pulses_cut $?
pulses 1e-9 3 4 2e-9 $cases/pump_pulses_cut_row.txt > "$scratch/pulses_cut_row" 2> "$scratch/pulses_cut_row.err"
rejects pulses_cut_row $?

# switch figures from a high and a low table, errors 0 and 10 ps from cycles 1 and 0
printf '0 1e-11 1e-11 0 1 1\n1 2.9e-11 3.1e-11 0 1 1\n2 4e-11 3e-11 0 1 1\n' > "$scratch/switch_high.txt"
printf '0 3.2e-11 2.8e-11 0 1 1\n1 4.1e-11 3e-11 2e-12 1 1\n' > "$scratch/switch_low.txt"
awk -v errors="0 10" -v first_high=1 -v first_low=0 -f bench/pump_switch.awk "$scratch/switch_high.txt" \
    "$scratch/switch_low.txt" > "$scratch/switch_good" || fail "switch_good: exit $?"
same switch_good "overlap_ps = 2.00
switch_width_high_ps = 30.00
switch_width_low_ps = 30.00
switch_min_width_ps = 28.00
deadzone_high_ps = 0.0
deadzone_low_ps = 0.0"
awk -v errors="0 10" -v first_high=0 -v first_low=0 -f bench/pump_switch.awk "$scratch/switch_low.txt" \
    "$scratch/switch_high.txt" > "$scratch/switch_swapped" || fail "switch_swapped: exit $?"
same switch_swapped "overlap_ps = 2.00
switch_width_high_ps = 30.00
switch_width_low_ps = 10.00
switch_min_width_ps = 10.00
deadzone_high_ps = 0.0
deadzone_low_ps = 0.0"

# masking: no pulse at zero error, one switch at 10 ps
printf '0 0 0 0 0 0\n1 1e-11 0 0 1 0\n2 0 1.2e-11 0 0 1\n' > "$scratch/switch_mask.txt"
awk -v errors="0 10 -10" -v first_high=0 -v first_low=0 -f bench/pump_switch.awk "$scratch/switch_mask.txt" \
    "$scratch/switch_high.txt" > "$scratch/switch_mask" || fail "switch_mask: exit $?"
same switch_mask "overlap_ps = 0.00
switch_width_high_ps = 0.00
switch_width_low_ps = 10.00
switch_min_width_ps = 10.00
deadzone_high_ps = 0.0
deadzone_low_ps = 0.0"

# swallowed pulses: none at 4 ps either way, then the leading switch at 10 ps; 20 ps swallowed again past it
printf '0 0 0 0 0 0\n1 0 0 0 0 0\n2 1e-11 0 0 1 0\n3 0 0 0 0 0\n4 0 1e-11 0 0 1\n5 0 0 0 0 0\n' > "$scratch/switch_zone.txt"
awk -v errors="0 4 10 -4 -10 20" -v first_high=0 -v first_low=0 -f bench/pump_switch.awk "$scratch/switch_zone.txt" \
    "$scratch/switch_zone.txt" > "$scratch/switch_zone" || fail "switch_zone: exit $?"
same switch_zone "overlap_ps = 0.00
switch_width_high_ps = 0.00
switch_width_low_ps = 0.00
switch_min_width_ps = 10.00
deadzone_high_ps = 4.0
deadzone_low_ps = 4.0"

# unequal sides: dn swallowed to 10 ps and up to 4 ps (a), up to 10 ps and dn to none (c), up to 4 ps and dn to none (b)
printf '0 0 0 0 0 0\n1 0 0 0 0 0\n2 1.2e-11 0 0 1 0\n3 0 0 0 0 0\n4 0 0 0 0 0\n5 0 2e-11 0 0 1\n' > "$scratch/switch_a.txt"
printf '0 0 0 0 0 0\n1 0 0 0 0 0\n2 1.2e-11 0 0 1 0\n3 0 8e-12 0 0 1\n4 0 1e-11 0 0 1\n5 0 2e-11 0 0 1\n' > "$scratch/switch_b.txt"
printf '0 0 0 0 0 0\n1 0 0 0 0 0\n2 0 0 0 0 0\n3 2e-11 0 0 1 0\n4 0 8e-12 0 0 1\n5 0 1e-11 0 0 1\n' > "$scratch/switch_c.txt"
zone_of() {
    awk -v errors="$1" -v first_high=0 -v first_low=0 -f bench/pump_switch.awk "$scratch/$2.txt" "$scratch/$3.txt" \
        2> "$scratch/$4.err" | grep -E '^deadzone' > "$scratch/$4" || fail "$4: no dead zone"
}
zone_of "0 4 6 -4 -10 -20" switch_a switch_b zone_ab
same zone_ab "deadzone_high_ps = 10.0
deadzone_low_ps = 4.0"
zone_of "0 4 6 -4 -10 -20" switch_b switch_a zone_ba
same zone_ba "deadzone_high_ps = 4.0
deadzone_low_ps = 10.0"
zone_of "0 4 10 20 -4 -6" switch_c switch_c zone_c
same zone_c "deadzone_high_ps = 10.0
deadzone_low_ps = 10.0"
printf '0 0 0 0 0 0\n1 1e-11 0 0 1 0\n2 1e-11 0 0 1 0\n' > "$scratch/switch_no_dn.txt"
awk -v errors="0 10 -10" -v first_high=0 -v first_low=0 -f bench/pump_switch.awk "$scratch/switch_no_dn.txt" \
    "$scratch/switch_high.txt" > "$scratch/switch_no_dn" 2> "$scratch/switch_no_dn.err"
rejects switch_no_dn $?
printf '0 3.2e-11 2.8e-11 0 1 1\n1 4.1e-11 3e-11 0 2 1\n' > "$scratch/switch_two.txt"
awk -v errors="0 10" -v first_high=1 -v first_low=0 -f bench/pump_switch.awk "$scratch/switch_high.txt" \
    "$scratch/switch_two.txt" > "$scratch/switch_two" 2> "$scratch/switch_two.err"
rejects switch_two $?
awk -v errors="0 10" -v first_high=1 -v first_low=0 -f bench/pump_switch.awk "$scratch/switch_high.txt" \
    > "$scratch/switch_one" 2> "$scratch/switch_one.err"
rejects switch_one $?
printf '0 3.2e-11 2.8e-11 0 1 1\n' > "$scratch/switch_short.txt"
awk -v errors="0 10" -v first_high=1 -v first_low=0 -f bench/pump_switch.awk "$scratch/switch_high.txt" \
    "$scratch/switch_short.txt" > "$scratch/switch_short" 2> "$scratch/switch_short.err"
rejects switch_short $?

# cycle means, the last cycle ending on the waveform's end
awk -v T=1e-9 -v stop=3e-9 -f bench/pump_cycles.awk $cases/pump_cycles_good.txt > "$scratch/cycles_good" || fail "cycles_good: exit $?"
same cycles_good "0 1.000000e+00 1.000000e+00
1 2.000000e+00 3.000000e+00
2 2.500000e+00 3.000000e+00"
awk -v T=2e-9 -v stop=3e-9 -f bench/pump_cycles.awk $cases/pump_cycles_good.txt > "$scratch/cycles_twice" || fail "cycles_twice: exit $?"
same cycles_twice "0 1.500000e+00 2.000000e+00"
awk -v T=1e-9 -v stop=3e-9 -f bench/pump_cycles.awk $cases/pump_cycles_cut.txt > "$scratch/cycles_cut" 2> "$scratch/cycles_cut.err"
rejects cycles_cut $?

# half-charge error: a pump with 6 ps of dead zone falls under half its gain up to 10 ps
zone_errors="0 -20 -12 -10 -8 -6 -4 -2 2 4 6 8 10 12 20"
zone() { awk -v errors="$zone_errors" -v first=5 -v T=1e-9 -v vdd=0.7 -v label=high -f bench/pump_deadzone.awk "$1"; }
zone $cases/pump_deadzone_six.txt > "$scratch/zone_six" || fail "zone_six: exit $?"
same zone_six "halfcharge_high_ps = 10.0
power_high_mw = 0.0700"
awk '{ $2 = 2 * $2; $3 = 2 * $3; print }' $cases/pump_deadzone_six.txt > "$scratch/zone_twice.txt"
zone "$scratch/zone_twice.txt" > "$scratch/zone_twice" || fail "zone_twice: exit $?"
same zone_twice "halfcharge_high_ps = 10.0
power_high_mw = 0.1400"
awk '{ $2 = -$2; print }' $cases/pump_deadzone_six.txt > "$scratch/zone_sign.txt"
zone "$scratch/zone_sign.txt" > "$scratch/zone_sign" 2> "$scratch/zone_sign.err"
rejects zone_sign $?
head -n 15 $cases/pump_deadzone_six.txt > "$scratch/zone_cut.txt"
zone "$scratch/zone_cut.txt" > "$scratch/zone_cut" 2> "$scratch/zone_cut.err"
rejects zone_cut $?

# a masking pump: no pulse below 15 ps, the whole charge above, so the slope must come from the outer errors
step_errors="0 -192 -42 -20 -12 -10 -2 2 10 12 20 42 192"
awk -v errors="$step_errors" -v first=5 -v T=1e-9 -v vdd=0.7 -v label=high -f bench/pump_deadzone.awk \
    $cases/pump_deadzone_step.txt > "$scratch/zone_step" || fail "zone_step: exit $?"
same zone_step "halfcharge_high_ps = 12.0
power_high_mw = 0.0700"
# a shortfall past the first error that delivers (switch overlap at a large DN lead) is not a dead zone
awk -v errors="0 -192 -100 -42 -20 -10 10 20 42 100 192" -v first=5 -v T=1e-9 -v vdd=0.7 -v label=high \
    -f bench/pump_deadzone.awk $cases/pump_deadzone_overlap.txt > "$scratch/zone_overlap" || fail "zone_overlap: exit $?"
same zone_overlap "halfcharge_high_ps = 10.0
power_high_mw = 0.0700"
awk -v errors="0 20" -v first=5 -v T=1e-9 -v vdd=0.7 -v label=high -f bench/pump_deadzone.awk \
    $cases/pump_deadzone_step.txt > "$scratch/zone_single" 2> "$scratch/zone_single.err"
rejects zone_single $?

# reference current against cref vref fref, 10 uA at 0.35 V with cref set for a ratio of 1 at 1 GHz
ref() { awk -v T=1e-9 -v fast=8 -v slow=8 -v cref=2.857142857e-14 -v stop=24e-9 -f bench/pump_ref.awk "$1"; }
ref $cases/pump_ref_good.txt > "$scratch/ref_good" || fail "ref_good: exit $?"
same ref_good "iref_1200_ua = 10.000
ref_ratio_1200 = 1.0000
iref_600_ua = 10.000
ref_ratio_600 = 2.0000"
awk 'NR == 1 { print; next } { $2 = 2 * $2; print }' $cases/pump_ref_good.txt > "$scratch/ref_twice.txt"
ref "$scratch/ref_twice.txt" > "$scratch/ref_twice" || fail "ref_twice: exit $?"
same ref_twice "iref_1200_ua = 20.000
ref_ratio_1200 = 2.0000
iref_600_ua = 20.000
ref_ratio_600 = 4.0000"
awk 'NR == 1 { print; next } { $2 = -$2; print }' $cases/pump_ref_good.txt > "$scratch/ref_sign.txt"
ref "$scratch/ref_sign.txt" > "$scratch/ref_sign" 2> "$scratch/ref_sign.err"
rejects ref_sign $?
ref $cases/pump_ref_cut.txt > "$scratch/ref_cut" 2> "$scratch/ref_cut.err"
rejects ref_cut $?

# currents against vc: up 21 to 25 uA and dn 20 to 24 uA over five levels
levels() { awk -v levels="0.1 0.2 0.3 0.4 0.5" -v settle=2 -v p=2 -v iref=10 -v table="$scratch/$2.table" -v corner=test \
    -f bench/pump_levels.awk "$1"; }
levels $cases/pump_levels_good.txt levels_good > "$scratch/levels_good" || fail "levels_good: exit $?"
grep -q '^icp_ua = 22.500$' "$scratch/levels_good" || fail "levels_good: icp_ua"
grep -q '^mismatch_pct = 4.444$' "$scratch/levels_good" || fail "levels_good: mismatch_pct"
grep -q '^iup_0p100_ua = 21.000$' "$scratch/levels_good" || fail "levels_good: iup at 0.1 V"
grep -q '^idn_0p500_ua = 24.000$' "$scratch/levels_good" || fail "levels_good: idn at 0.5 V"
[ "$(sed -n 3p "$scratch/levels_good.table")" = "0.1000 21.000 20.000" ] || fail "levels_good: table row"
awk '{ $2 = 2 * $2; print }' $cases/pump_levels_good.txt > "$scratch/levels_twice.txt"
levels "$scratch/levels_twice.txt" levels_twice > "$scratch/levels_twice" || fail "levels_twice: exit $?"
grep -q '^icp_ua = 45.000$' "$scratch/levels_twice" || fail "levels_twice: icp_ua"
grep -q '^mismatch_pct = 4.444$' "$scratch/levels_twice" || fail "levels_twice: mismatch_pct"
awk '{ $2 = -$2; print }' $cases/pump_levels_good.txt > "$scratch/levels_swapped.txt"
levels "$scratch/levels_swapped.txt" levels_swapped > "$scratch/levels_swapped" 2> "$scratch/levels_swapped.err"
rejects levels_swapped $?
head -n 20 $cases/pump_levels_good.txt > "$scratch/levels_cut.txt"
levels "$scratch/levels_cut.txt" levels_cut > "$scratch/levels_cut" 2> "$scratch/levels_cut.err"
rejects levels_cut $?

if [ "$failed" -ne 0 ]; then
    echo "pump measurement tests: $failed failed"
    exit 1
fi
echo "pump measurement tests: all passed"
