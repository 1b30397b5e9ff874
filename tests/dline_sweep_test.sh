#!/usr/bin/env bash
# usage: bash tests/dline_sweep_test.sh MEASURE_TOOL SCRATCH_DIR
set -uo pipefail

tool=${1:?cuatro_measure}
scratch=${2:?scratch folder}
mkdir -p "$scratch"
failed=0

fail() { echo "FAIL $*"; failed=$((failed + 1)); }

# sweep NAME BAND SLOWEST [VBOTTOM]: the .param lines with vsearch at 0.42 V and vhigh at 0.58 V, ramp to 0.04 V unless given
sweep() {
    local name=$1 band=$2 slowest=$3
    "$tool" sweep-plan --band "$band" --slowest "$slowest" --vsearch 0.42 --vhigh 0.58 --vbottom "${4-0.04}" \
        > "$scratch/$name.txt" 2> "$scratch/$name.err"
}

# expect NAME PARAM VALUE: within a part in a million, as the times are printed to seven digits
expect() {
    local name=$1 param=$2 value=$3 found
    found=$(awk -v p="$param" '$1 == ".param" { for (i = 2; i <= NF; i++) { split($i, f, "="); if (f[1] == p) print f[2] } }' \
        "$scratch/$name.txt")
    awk -v v="$found" -v e="$value" 'BEGIN { d = v - e; if (d < 0) d = -d; m = e < 0 ? -e : e
        exit !(v ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ && d <= 1e-6 * m) }' ||
        fail "$name: $param = '$found', expected $value"
}

# The last launch of the sweep must leave a whole slowest flight, stretched by 10% and 100 ps,
# before the run ends.
expect_room() {
    local name=$1 slowest=$2
    awk -v s="$slowest" '$1 == ".param" { for (i = 2; i <= NF; i++) { split($i, f, "="); p[f[1]] = f[2] } }
        END { last = p["sweep_start"] + (p["sweep_pulses"] - 1) * p["period"]
              exit !(last < p["ramp_end"] && last + p["period"] >= p["ramp_end"] && p["stop"] - last >= 1.1 * s + 100e-12) }' \
        "$scratch/$name.txt" || fail "$name: the last launch has no room for its flight"
}

# band 0: a 2 ns flight sets a 1.5 ns sweep period, and the line fills at 1200 MHz
sweep band0 0 2e-9 || fail "band0: exit $?, $(cat "$scratch/band0.err")"
expect band0 vsearch 0.42
expect band0 vtop 0.66
expect band0 vbottom 0.04
expect band0 start 3e-10
expect band0 fill_period 833.333e-12
expect band0 fill_pulses 8
expect band0 sweep_start 6.966664e-9
expect band0 period 1.5e-9
expect band0 sweep_pulses 14
expect band0 search_from 2.6e-9
expect band0 hold_end 6.566666e-9
expect band0 top_time 8.066666e-9
expect band0 ramp_end 27.566666e-9
expect band0 stop 29.866666e-9
expect band0 current_from 4.9e-9
expect band0 current_to 6.566666e-9
expect_room band0 2e-9

# band 3: a 1.2 ns flight keeps the nominal 1.0985 ns period, for the fill as well
sweep band3 3 1.2e-9 || fail "band3: exit $?, $(cat "$scratch/band3.err")"
expect band3 fill_period 1.0985e-9
expect band3 fill_pulses 5
expect band3 sweep_start 5.7925e-9
expect band3 period 1.0985e-9
expect band3 sweep_pulses 14
expect band3 search_from 1.72e-9
expect band3 hold_end 5.337e-9
expect band3 top_time 6.4355e-9
expect band3 ramp_end 20.716e-9
expect band3 stop 22.136e-9
expect band3 current_from 3.14e-9
expect_room band3 1.2e-9

# ngspice's own form of a flight, with a capital exponent
sweep ngspice 1 2.74697E-09 || fail "ngspice: exit $?, $(cat "$scratch/ngspice.err")"
expect ngspice period 2.0602275e-9
expect_room ngspice 2.74697e-9

# a ramp that ends at 0.28 V, as the bench sets it 0.14 V under vsearch
sweep raised 2 1.5e-9 0.28 || fail "raised: exit $?, $(cat "$scratch/raised.err")"
expect raised vbottom 0.28
expect raised vtop 0.66

# no flight, a flight past the 30 ns of the slowest-flight deck, no band, or a ramp that ends above vsearch
refuse() {
    local name=$1
    shift
    sweep "$name" "$@" && fail "$name: accepted"
    [[ -s $scratch/$name.err ]] || fail "$name: no message"
    grep -q '^\.param' "$scratch/$name.txt" && fail "$name: printed .param lines"
}
refuse zero 0 0
refuse negative 0 -1e-9
refuse past_end 0 30e-9
refuse empty 0 ""
refuse garbled 0 2.1e-9x
refuse band_four 4 2e-9
refuse band_blank "" 2e-9
refuse bottom_above 0 2e-9 0.43
refuse bottom_blank 0 2e-9 ""

echo "dline sweep tests: $failed failed"
(( failed == 0 ))
