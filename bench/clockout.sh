#!/usr/bin/env bash
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
source "$root/bench/common.sh"

cat > "$dir/clockout.sp" <<DECK
* clock input and output blocks, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/bench/clockout.cir"
DECK
run_spice "$dir/clockout.sp" "$dir/clockout.log"
spice_value "$dir/clockout.log" reached_end > /dev/null

# figures from the measured edges, the period and the start of the window that clockout.cir reads
awk -v vdd="$vdd" '
    $2 == "=" && $3 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ && !($1 in m) { m[$1] = $3 }
    function need(name) {
        if (!(name in m)) { print "clockout: no value of " name > "/dev/stderr"; failed = 1; exit 1 }
        return m[name]
    }
    function abs(x) { return x < 0 ? -x : x }
    function max(a, b) { return a > b ? a : b }
    function show(name, x) { printf "%s = %.4g\n", name, x }
    END {
        if (failed) exit 1
        period = need("period"); window = need("window")

        # reference buffer
        show("refpn_skew_ps", 1e12 * max(abs(need("refp_rise") - need("refn_fall")), abs(need("refp_fall") - need("refn_rise"))))
        show("refd_delay_ps", 1e12 * max(need("refd_rise") - need("ref_rise"), need("refd_fall") - need("ref_fall")))
        show("refp_delay_ps", 1e12 * (need("refp_rise") - need("ref_rise")))

        # x4 edges against the ph0 edge that launches them
        for (j = 1; j <= 4; j++) {
            edge[2 * j - 2] = need("x4_rise" j)
            edge[2 * j - 1] = need("x4_fall" j)
            high += edge[2 * j - 1] - edge[2 * j - 2]
            peak = need("x4_peak" j); valley = need("x4_valley" j)
            if (j == 1 || peak < lowest_peak) lowest_peak = peak
            if (j == 1 || valley > highest_valley) highest_valley = valley
        }
        for (i = 0; i < 8; i++) spacing = max(spacing, abs(edge[i] - edge[0] - i * period / 8))
        show("x4_delay_ps", 1e12 * (edge[0] - need("x4_ph0")))
        show("x4_duty_pct", 100 * high / period)
        show("x4_spacing_err_ps", 1e12 * spacing)
        show("x4_swing_pct", 100 * (lowest_peak - highest_valley) / vdd)

        # tap load skew over the sixteen inputs, each against its own ideal edge
        for (k = 0; k < 16; k++) {
            net = (k < 8 ? "ph" : "phn") (k % 8)
            shift = (k % 8) * period / 8 + (k < 8 ? 0 : period / 2)
            while (shift >= period) shift -= period
            fall_shift = shift + period / 2
            while (fall_shift >= period) fall_shift -= period
            rise = need(net "_rise") - window - shift
            fall = need(net "_fall") - window - fall_shift
            if (k == 0 || rise < rise_lo) rise_lo = rise
            if (k == 0 || rise > rise_hi) rise_hi = rise
            if (k == 0 || fall < fall_lo) fall_lo = fall
            if (k == 0 || fall > fall_hi) fall_hi = fall
        }
        show("tap_skew_ps", 1e12 * max(rise_hi - rise_lo, fall_hi - fall_lo))

        # supply of each block
        show("ref_buf_mw", -1e3 * vdd * need("i_rb"))
        show("edge_comb_mw", -1e3 * vdd * need("i_ec"))
        show("out_buf_mw", -1e3 * vdd * need("i_ob"))
    }' "$dir/clockout.log"
