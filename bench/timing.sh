#!/usr/bin/env bash
# usage: bash bench/timing.sh pfd|retime|div4
set -euo pipefail

block=${1:?block name}
root=$PWD
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
source "$root/bench/common.sh"

# a failure inside a command substitution only ends the subshell, so it also leaves a mark
fail() {
    echo "timing bench $block failed: $*" >&2
    touch "$dir/failed"
    exit 1
}
rm -f "$dir/failed"

# kit cells that only the testbench uses come in through the bench's cell list
bench_cells() {
    local cell
    for cell in "$@"; do
        grep -qi "^.subckt $cell " "$SIGNOFF_NETLIST" || fail "kit cell $cell is not in the netlist; list it in the bench's cells"
    done
}

# wrapper around one of the bench's decks, with any .param lines that change per run
simulate() {
    local name=$1 deck=$2 line
    shift 2
    {
        echo "* $name testbench, $SIGNOFF_CORNER"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        for line in "$@"; do echo "$line"; done
        echo ".include \"$root/bench/$deck\""
    } > "$dir/$name.sp"
    run_spice "$dir/$name.sp" "$dir/$name.log" || fail "$name did not run to its end, see $name.log"
    value reached_end "$dir/$name.log" > /dev/null
}

# one measured value, missing or non-numeric fails
value() {
    local name=$1 log=$2 result
    result=$(awk -v name="$name" 'tolower($1) == tolower(name) && $2 == "=" { v = $3 } END { print v }' "$log")
    [[ $result =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "measure $name missing in $(basename "$log")"
    echo "$result"
}

figure() {
    [[ ! -e $dir/failed && $2 =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no value for $1"
    awk -v name="$1" -v x="$2" 'BEGIN { printf "%s = %.4g\n", name, x }'
}

pfd_bench() {
    local offsets=(0 -20 -5 0 5 20) log
    bench_cells INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
    simulate pfd pfd.cir
    log=$dir/pfd.log

    # reset delay in lock, from the first block at zero offset
    local upr upf dnr dnf
    upr=$(value upr0 "$log"); upf=$(value upf0 "$log")
    dnr=$(value dnr0 "$log"); dnf=$(value dnf0 "$log")
    figure t_rst_ps "$(awk -v a="$upr" -v b="$upf" -v c="$dnr" -v d="$dnf" \
        'BEGIN { hi = a > c ? a : c; lo = b < d ? b : d; print (lo - hi) * 1e12 }')"

    # widths against offset
    local diffs=() i
    for i in 1 2 3 4 5; do
        local e=${offsets[$i]} tag upw dnw
        tag=$(echo "$e" | sed 's/^-/m/')
        upw=$(awk -v a="$(value upr$i "$log")" -v b="$(value upf$i "$log")" 'BEGIN { print (b - a) * 1e12 }')
        dnw=$(awk -v a="$(value dnr$i "$log")" -v b="$(value dnf$i "$log")" 'BEGIN { print (b - a) * 1e12 }')
        figure "up_width_ps_e$tag" "$upw"
        figure "dn_width_ps_e$tag" "$dnw"
        figure "up_minus_dn_ps_e$tag" "$(awk -v a="$upw" -v b="$dnw" 'BEGIN { print a - b }')"
        diffs+=("$e $(awk -v a="$upw" -v b="$dnw" 'BEGIN { print a - b }')")
    done

    # slope, worst deviation from a line through the zero crossing, asymmetry
    printf '%s\n' "${diffs[@]}" | awk '
        { e[NR] = $1; d[NR] = $2; if ($1 == -5) dm = $2; if ($1 == 5) dp = $2; if ($1 == -20) dlo = $2; if ($1 == 20) dhi = $2 }
        END {
            slope = (dhi - dlo) / 40
            zero = -5 - 10 * dm / (dp - dm)
            for (i = 1; i <= NR; i++) { x = d[i] - slope * (e[i] - zero); if (x < 0) x = -x; if (x > worst) worst = x }
            printf "pfd_gain = %.4g\n", slope
            printf "pfd_linearity_error_ps = %.4g\n", worst
            printf "pfd_asymmetry_ps = %.4g\n", zero
        }'

    # complement skew at zero offset, and supply
    local a b
    for a in up dn; do
        b=${a:0:1}b
        figure "${a}b_fall_skew_ps" "$(awk -v x="$(value ${a}r3 "$log")" -v y="$(value ${b}f3 "$log")" 'BEGIN { print (y - x) * 1e12 }')"
        figure "${a}b_rise_skew_ps" "$(awk -v x="$(value ${a}f3 "$log")" -v y="$(value ${b}r3 "$log")" 'BEGIN { print (y - x) * 1e12 }')"
    done
    figure held_up_mv "$(awk -v a="$(value held_up "$log")" 'BEGIN { print a * 1e3 }')"
    figure held_dn_mv "$(awk -v a="$(value held_dn "$log")" 'BEGIN { print a * 1e3 }')"
    figure pfd_power_uw "$(awk -v a="$(value ilock "$log")" -v v="$vdd" 'BEGIN { print -a * v * 1e6 }')"
}

# first offset at which a sampled flag changes, interpolated between offsets
flag_edge() {
    awk -v want="$1" '{ if (NR > 1 && prev != $2 && $2 == want) { print (pe + $1) / 2; found = 1; exit } prev = $2; pe = $1 }
        END { if (!found) exit 1 }'
}

retime_bench() {
    local log table=$dir/window_flags.txt point
    bench_cells INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
    simulate window retime.cir
    log=$dir/window.log

    # window edges from the flags, as offsets of ph8 against ph0 in ps
    local points offset step
    points=$(value points "$log"); offset=$(value offset "$log"); step=$(value step "$log")
    : > "$table"
    for point in $(seq 1 "$(printf '%.0f' "$points")"); do
        awk -v o="$offset" -v s="$step" -v k="$point" -v a="$(value "win_in_$point" "$log")" -v b="$(value "win_out_$point" "$log")" -v v="$vdd" \
            'BEGIN { printf "%.6g %d %d\n", (o + (k - 1) * s) * 1e12, (a > v / 2 ? 1 : 0), (b > v / 2 ? 1 : 0) }' >> "$table"
    done
    local edge
    edge=$(awk '{ print $1, $2 }' "$table" | flag_edge 1) || fail "win_in never asserted"
    figure narrow_early_ps "$edge"
    edge=$(awk '$1 > 0 { print $1, $2 }' "$table" | flag_edge 0) || fail "win_in never dropped"
    figure narrow_late_ps "$edge"
    edge=$(awk '{ print $1, $3 }' "$table" | flag_edge 0) || fail "win_out never dropped"
    figure wide_early_ps "$edge"
    edge=$(awk '$1 > 0 { print $1, $3 }' "$table" | flag_edge 1) || fail "win_out never asserted"
    figure wide_late_ps "$edge"

    # release and alignment
    local launch
    figure start_r_after_ph0_fall_ps "$(awk -v a="$(value ph0_fall4 "$log")" -v b="$(value start_r_rise "$log")" 'BEGIN { print (b - a) * 1e12 }')"
    figure start_r_early_mv "$(awk -v a="$(value start_r_early "$log")" 'BEGIN { print a * 1e3 }')"
    launch=$(awk -v a="$(value ph0_rise5 "$log")" -v b="$(value lvl_r_rise "$log")" 'BEGIN { print b - a }')
    figure lvl_r_after_ph0_ps "$(awk -v a="$launch" 'BEGIN { print a * 1e12 }')"
    figure run_r_after_ph0_ps "$(awk -v a="$(value ph0_rise6 "$log")" -v b="$(value run_r_rise "$log")" 'BEGIN { print (b - a) * 1e12 }')"
    figure harm_at_t "$(awk -v a="$(value harm_t "$log")" -v v="$vdd" 'BEGIN { print (a > v / 2 ? 1 : 0) }')"
    figure harm_at_2t "$(awk -v a="$(value harm_2t "$log")" -v v="$vdd" 'BEGIN { print (a > v / 2 ? 1 : 0) }')"

    # search races, ph8 a delay after each lvl_r edge
    local delays=(0.9 1.2 1.6) r
    simulate sign retime_sign.cir ".param launch=$launch"
    log=$dir/sign.log
    for r in 0 1 2; do
        local tag a b
        tag=$(echo "${delays[$r]}" | tr . p)
        a=$(awk -v x="$(value "sign_a$r" "$log")" -v v="$vdd" 'BEGIN { print (x > v / 2 ? 1 : 0) }')
        b=$(awk -v x="$(value "sign_b$r" "$log")" -v v="$vdd" 'BEGIN { print (x > v / 2 ? 1 : 0) }')
        figure "sign_d${tag}t" "$a"
        figure "sign_d${tag}t_held" "$(( a == b ? 1 : 0 ))"
        figure "launch_error_ps_d${tag}t" "$(awk -v e="$(value "edge$r" "$log")" -v l="$launch" -v t="$(value "launch$r" "$log")" \
            'BEGIN { print (t - e - l) * 1e12 }')"
    done
}

div4_bench() {
    local log freq period
    bench_cells INVx2_ASAP7_75t_R
    for freq in 1200 600; do
        period=$(awk -v f="$freq" 'BEGIN { printf "%.6g", 1e-6 / f }')
        simulate "div4_$freq" div4.cir ".param period=$period"
        log=$dir/div4_$freq.log
        local t1 t2 high
        t1=$(value t1 "$log"); t2=$(value t2 "$log"); high=$(value high "$log")
        figure "div4_fout_mhz_at_$freq" "$(awk -v a="$t1" -v b="$t2" 'BEGIN { print 2e-6 / (b - a) }')"
        figure "div4_duty_pct_at_$freq" "$(awk -v a="$t1" -v b="$t2" -v h="$high" 'BEGIN { print 100 * (h - a) / ((b - a) / 2) }')"
        figure "div4_swing_pct_at_$freq" "$(awk -v lo="$(value low "$log")" -v hi="$(value top "$log")" -v v="$vdd" 'BEGIN { print 100 * (hi - lo) / v }')"
        figure "div4_power_uw_at_$freq" "$(awk -v i="$(value isupply "$log")" -v v="$vdd" 'BEGIN { print -i * v * 1e6 }')"
        figure "div4_reset_high_mv_at_$freq" "$(awk -v a="$(value held "$log")" 'BEGIN { print a * 1e3 }')"
    done
}

case $block in
    pfd) pfd_bench ;;
    retime) retime_bench ;;
    div4) div4_bench ;;
    *) fail "unknown block" ;;
esac
[[ ! -e $dir/failed ]] || exit 1
