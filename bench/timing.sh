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

# the numbers after "name =" in a log, exactly as many as asked, each numeric
numbers() {
    local name=$1 count=$2 log=$3 result
    result=$(awk -v name="$name" -v count="$count" '
        tolower($1) == tolower(name) && $2 == "=" {
            found = 1; line = ""
            if (NF != count + 2) { found = 0; next }
            for (i = 3; i <= NF; i++) {
                if ($i !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { found = 0; next }
                line = line (i > 3 ? " " : "") $i
            }
        }
        END { if (found) print line; else exit 1 }' "$log") || fail "measure $name missing or short in $(basename "$log")"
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

# largest setup and hold of the kit's DFFHQNx1_ASAP7_75t_R, D against the rising edge of CLK, in ps,
# over every data and clock slew of its tables in the slow and the fast Liberty of the asap7 platform
dff_constraints() {
    local lib libs=() corner
    for corner in SS FF; do
        lib=${FLOW_HOME:-}/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_${corner}_nldm_220123.lib
        [ -r "$lib" ] || fail "the kit's flop Liberty $lib is not there (FLOW_HOME)"
        libs+=("$lib")
    done
    awk '
        /^[ \t]*cell \(/ { cell = ($0 ~ /cell \(DFFHQNx1_ASAP7_75t_R\)/); pin = ""; type = "" }
        cell && /^[ \t]*pin \(/ { pin = $0; sub(/.*pin \(/, "", pin); sub(/\).*/, "", pin); type = "" }
        cell && /internal_power|timing \(\)/ { type = "" }
        cell && pin == "D" && /timing_type/ { type = $3; sub(/;.*/, "", type) }
        cell && pin == "D" && /values \(/ { table = 1 }
        table {
            line = $0
            while (match(line, /-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?/)) {
                x = substr(line, RSTART, RLENGTH) + 0
                if (type == "setup_rising") { setup = (n_s++ == 0 || x > setup) ? x : setup }
                if (type == "hold_rising") { hold = (n_h++ == 0 || x > hold) ? x : hold }
                line = substr(line, RSTART + RLENGTH)
            }
            if ($0 ~ /\);/) table = 0
        }
        END { if (n_s < 2 || n_h < 2) exit 1; print setup, hold }' "${libs[@]}" || fail "no DFFHQNx1 setup and hold tables in ${libs[*]}"
}

# the changes of the retime run as "sample edge first last" in ps, from the ph0 edge that sampled them
retime_changes() {
    awk '$1 ~ /^change_/ && $2 == "=" { name = $1; sub(/^change_/, "", name); k = name; sub(/.*_/, "", k); sub(/_[0-9]+$/, "", name)
        printf "%s %s %.6g %.6g\n", name, k, $3 * 1e12, $4 * 1e12 }' "$1"
}

retime_bench() {
    local log period=833.333e-12 measure=$root/build/bin/cuatro_measure
    [ -x "$measure" ] || fail "$measure is missing, run make measure"

    # The timing deck drives div4 through ref_buf. Until the bench lists them among its cells, they
    # come from their schematics.
    local cell clock_cells=()
    for cell in ref_buf div4; do
        if ! grep -qi "^.subckt $cell " "$SIGNOFF_NETLIST"; then
            clock_cells+=(".include \"$root/spice/$cell.sp\"")
            echo "retime bench: $cell from spice/$cell.sp, as it is not in the bench's netlist" >&2
        fi
    done

    # kit-size inverters as bare devices: the drivers of every input, dl_gate's inputs on run_r
    # and lvl_r, the logic's flops on the rest
    local node stand_ins=()
    for node in ph0 ph3 ph8 run lvl start; do
        stand_ins+=("$(bench_inverter_driver "$node" "${node}s" "$node" INVx2)")
    done
    for node in run_r lvl_r; do stand_ins+=("$(bench_inverter_load "$node" "$node" INVx2)"); done
    for node in start_r sign win_in win_out harm; do stand_ins+=("$(bench_inverter_load "$node" "$node" INVx1)"); done

    # The searches start from each window edge at tt and its release delay, scaled by a power of
    # this corner's release delay, which is how they moved with it at tt, ss and ff in this bench's
    # own runs. The flip point's first race after each sign lies just past its flip point, 2 ps
    # after T after a 1 and 0.1 ps (tt) to 1.1 ps (ss) before T after a 0, so the signs found
    # alternate and the search closes in four races with no race spent turning the sign over.
    simulate retime retime.cir ".param period=$period" \
        ".param hint_ne=-29.1e-12 hint_nl=22.43e-12 hint_we=-60.4e-12 hint_wl=70.9e-12 hint_release=51.34e-12" \
        ".param hint_after_0=-0.55e-12 hint_after_1=1.55e-12 power_after_0=3.1 power_after_1=0" \
        ".param power_ne=1.08 power_nl=1.08 power_we=1.13 power_wl=1.18" "${clock_cells[@]}" "${stand_ins[@]}"
    log=$dir/retime.log
    grep -q '^slots_used = ' "$log" || fail "the search did not finish, see retime.log"
    grep '^retime deck:' "$log" >&2 && fail "see retime.log"

    # release and alignment, at 1200 MHz
    figure start_r_after_ph0_rise_ps "$(awk -v a="$(value start_r_after_ph0_rise "$log")" 'BEGIN { print a * 1e12 }')"
    figure start_r_early_mv "$(awk -v a="$(value start_r_early "$log")" 'BEGIN { print a * 1e3 }')"
    figure start_r_fall_after_start_ps "$(awk -v a="$(value start_r_fall_after_start "$log")" 'BEGIN { print a * 1e12 }')"
    figure lvl_r_after_ph0_fall_ps "$(awk -v a="$(value lvl_r_after_ph0_fall "$log")" 'BEGIN { print a * 1e12 }')"
    figure run_r_after_ph0_fall_ps "$(awk -v a="$(value run_r_after_ph0_fall "$log")" 'BEGIN { print a * 1e12 }')"
    figure harm_at_t "$(awk -v a="$(value harm_t "$log")" -v v="$vdd" 'BEGIN { print (a > v / 2 ? 1 : 0) }')"
    figure harm_at_2t "$(awk -v a="$(value harm_2t "$log")" -v v="$vdd" 'BEGIN { print (a > v / 2 ? 1 : 0) }')"

    # sign sampler's flip points, clock rises and launch errors
    # A launch error is the period less ph8's delay at the flip point that follows the race's own
    # earlier sign. It is positive when the sampler reads a race as longer than it is, since the
    # loop model adds it to each flight.
    local flips=$dir/sign_flip.txt
    "$measure" retime-sign "$log" --period "$period" --vdd "$vdd" --races 3:d1p6t,6:d0p9t,8:d1p2t > "$flips" \
        || fail "no flip point or clock count of the sign sampler from retime.log"
    local name
    for name in sign_flip_after_0_ps sign_flip_after_1_ps sign_flip_bracket_ps sign_tests; do
        figure "$name" "$(value "$name" "$flips")"
    done

    # search races, ph8 a delay D after the ph0 edge that launches each, and sign from the edge a
    # period later until the next race's sample
    local race edge delay tag level low high sign
    for race in "3 1.6" "6 0.9" "8 1.2" "10 0.4"; do
        read -r edge delay <<< "$race"
        tag=$(echo "$delay" | tr . p)
        read -r _ _ _ level <<< "$(numbers "sign_test_$edge" 4 "$log")"
        read -r low high <<< "$(numbers "race_$edge" 2 "$log")"
        sign=$(awk -v x="$level" -v v="$vdd" 'BEGIN { print (x > v / 2 ? 1 : 0) }')
        figure "sign_d${tag}t" "$sign"
        figure "sign_d${tag}t_held" "$(awk -v s="$sign" -v lo="$low" -v hi="$high" -v v="$vdd" \
            'BEGIN { print (((s == 1 && lo > v / 2) || (s == 0 && hi < v / 2)) ? 1 : 0) }')"
        [ "$delay" = 0.4 ] || figure "launch_error_ps_d${tag}t" "$(value "launch_error_ps_d${tag}t" "$flips")"
    done
    figure sign_clock_races "$(value sign_clock_races "$flips")"
    figure sign_clock_stray_rises "$(value sign_clock_stray_rises "$flips")"

    # window edges from the search's tests
    local table=$dir/window_tests.txt
    { echo "slot planned offset win_in win_out"
      awk '$1 ~ /^window_test_[0-9]+$/ && $2 == "=" { slot = $1; sub(/^window_test_/, "", slot); print slot, $3, $4, $5, $6 }' "$log"
    } > "$table"
    "$measure" retime-window "$table" --vdd "$vdd" > "$dir/window_edges.txt" || fail "no window edges from $table"
    cat "$dir/window_edges.txt"
    figure window_tests "$(($(wc -l < "$table") - 1))"

    # Each sample changes a flop delay after ph0 falls, and clk_div rises a fixed delay after refp,
    # each the same at any period. pb0 lags refp by the line's front stage, T/8 at lock like every
    # stage, and the tap buffer. Setup is the time from a sample's last crossing to clk_div's rise,
    # hold the time from that rise to the next first crossing, each less the kit flop's figure.
    # The 600 MHz margins take the 1200 MHz run's changes half a period of each frequency after the
    # ph0 edge, and the same clk_div and tap buffer delays.
    local su ho freq changes clk tap
    read -r su ho <<< "$(dff_constraints)"
    figure dff_setup_ps "$su"
    figure dff_hold_ps "$ho"
    changes=$(retime_changes "$log")
    local sample
    for sample in sign win_in win_out harm; do
        awk -v s="$sample" '$1 == s { n++ } END { exit !(n >= 2) }' <<< "$changes" || fail "fewer than two changes of $sample in retime.log"
    done
    clk=$(awk -v a="$(value clk_div_after_refp "$log")" 'BEGIN { print a * 1e12 }')
    tap=$(awk -v a="$(value tap_buffer "$log")" 'BEGIN { print a * 1e12 }')
    for freq in 1200 600; do
        figure "clk_div_after_refp_ps_at_$freq" "$clk"
        figure "tap_buffer_ps_at_$freq" "$tap"
        awk -v f="$freq" -v T="$(awk -v f="$freq" 'BEGIN { print 1e6 / f }')" -v clk="$clk" -v tap="$tap" -v su="$su" -v ho="$ho" '
            function wrap(x) { x = x % T; return x < 0 ? x + T : x }
            {
                s = $1; shift = (T - 1e6 / 1200) / 2; early = $3 + shift; late = $4 + shift
                if (!(s in lo) || early < lo[s]) lo[s] = early
                if (!(s in hi) || late > hi[s]) hi[s] = late
                setup = wrap(clk - (T / 8 + tap + late)) - su
                hold = wrap(T / 8 + tap + early - clk) - ho
                if (!(s in ms) || setup < ms[s]) ms[s] = setup
                if (!(s in mh) || hold < mh[s]) mh[s] = hold
            }
            END {
                n = split("sign win_in win_out harm", names, " ")
                for (i = 1; i <= n; i++) {
                    s = names[i]
                    printf "%s_change_early_ps_at_%s = %.4g\n", s, f, lo[s]
                    printf "%s_change_late_ps_at_%s = %.4g\n", s, f, hi[s]
                    printf "%s_setup_ps_at_%s = %.4g\n", s, f, ms[s]
                    printf "%s_hold_ps_at_%s = %.4g\n", s, f, mh[s]
                }
            }' <<< "$changes"
    done

    local cpu
    cpu=$(cat "$dir/retime.log.cpu")
    figure retime_cpu_s "$cpu"
    figure cpu_s "$cpu"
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
