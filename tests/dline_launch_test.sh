#!/usr/bin/env bash
# usage: bash tests/dline_launch_test.sh CUATRO_MEASURE CASES_DIR SCRATCH_DIR
set -uo pipefail

measure=${1:?cuatro_measure}
cases=${2:?cases folder}
scratch=${3:?scratch folder}
mkdir -p "$scratch"
failed=0

fail() { echo "FAIL $*"; failed=$((failed + 1)); }

# launches NAME RECORD FROM ARRIVALS: the check on one record at 0.35 V, ending at 10 ns
launches() {
    local name=$1 record=$2 from=$3 arrivals=$4
    bash bench/dline_launches.sh "$measure" "$cases/$record" 0.35 "$from" 10e-9 "$arrivals" \
        > "$scratch/$name.log" 2> "$scratch/$name.err"
}

expect_count() {
    local name=$1 count=$2
    shift 2
    launches "$name" "$@" "$count" || fail "$name: exit $?, see $scratch/$name.err"
    grep -qx "launches = $count" "$scratch/$name.log" || fail "$name: '$(cat "$scratch/$name.log")', expected $count launches"
}

expect_refusal() {
    local name=$1
    shift
    launches "$name" "$@" && fail "$name: accepted"
    [[ -s $scratch/$name.err ]] || fail "$name: no message"
    [[ -s $scratch/$name.log ]] && fail "$name: printed a count"
}

# ph0 rises through 0.35 V at 0.55 ns and every 1 ns after, the last at 9.55 ns, with as many
# arrivals as launches
expect_count six 6 dline_launch_six.txt 4.2e-9
expect_count six_from_edge 6 dline_launch_six.txt 4.55e-9
expect_count five 5 dline_launch_six.txt 4.56e-9
expect_count all 10 dline_launch_six.txt 0

# twice the launches or half of them against the arrivals
expect_refusal double dline_launch_double.txt 4.2e-9 6
expect_refusal half dline_launch_six.txt 4.2e-9 12
expect_refusal one_short dline_launch_six.txt 4.2e-9 5

# a record that is absent, ends early or is cut mid-row
expect_refusal absent dline_launch_absent.txt 4.2e-9 6
expect_refusal cut dline_launch_cut.txt 4.2e-9 6
expect_refusal cut_mid_row dline_launch_cut_mid_row.txt 4.2e-9 6
expect_refusal no_count dline_launch_six.txt 4.2e-9 six

echo "dline launch tests: $failed failed"
(( failed == 0 ))
