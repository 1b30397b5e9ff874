#!/usr/bin/env bash
# usage: bash bench/timing.sh pfd|retime|div4
set -euo pipefail

block=${1:?block name}
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
period=833.333e-12

fail() {
    echo "timing bench $block failed: $*" >&2
    exit 1
}

# edge list to source
# reads "time level" lines for the inverter output, writes the source ahead of it with 15 ps ramps
inverted_pwl() {
    awk -v name="$1" -v node="$2" -v vdd="$vdd" '
        NR == 1 { level = $2; printf "%s %s 0 pwl(0 %.4f", name, node, vdd * (1 - level); next }
        $2 != level {
            printf "\n+ %.4fp %.4f %.4fp %.4f", $1 * 1e12 - 7.5, vdd * (1 - level), $1 * 1e12 + 7.5, vdd * (1 - $2)
            level = $2
        }
        END { print ")" }'
}

# periodic clock with per-cycle offsets
# reads one offset in seconds a line, cycle k rising at start + k*period + offset
clock_edges() {
    awk -v start="$1" -v period="$period" '
        BEGIN { print 0, 0 }
        { t = start + (NR - 1) * period + $1; print t, 1; print t + period / 2, 0 }'
}

# kit cells that only the testbench uses, with their parasitic subcircuits
# the kit writes its fins as M lines, which the OSDI models only take as N lines without W
bench_cells() {
    local kit=${PDK_ROOT:?}/asap7/netlist/asap7sc7p5t_28_R.sp
    [[ -r $kit ]] || fail "kit netlist missing"
    awk -v wanted="$*" '
        FNR == NR { if (tolower($1) == ".subckt") have[$2] = 1; next }
        FNR == 1 { n = split(wanted, w, " "); for (i = 1; i <= n; i++) if (!(w[i] in have)) keep[w[i]] = 1 }
        tolower($1) == ".subckt" { name = $2; sub(/^PM_/, "", name); sub(/%.*/, "", name); copy = name in keep }
        copy && /^M/ { sub(/^M/, "N"); sub(/ W=[^ ]*/, "") }
        copy { print }
        tolower($1) == ".ends" { copy = 0 }' "$SIGNOFF_NETLIST" "$kit" > "$dir/bench_cells.sp"
    for cell in "$@"; do
        grep -qi "^.subckt $cell " "$SIGNOFF_NETLIST" "$dir/bench_cells.sp" || fail "kit cell $cell not found"
    done
}

deck_head() {
    cat <<EOF
* $1 testbench
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$dir/bench_cells.sp"
.options method=trap
EOF
}

deck_tail() {
    cat <<EOF
.control
set wr_singlescale
set wr_vecnames
run
let tlast = time[length(time)-1]
echo "tlast = \$&tlast"
.endc
.end
EOF
}

# run one deck, check that it finished
simulate() {
    local name=$1 tstop=$2
    (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || fail "ngspice exited non-zero on $name"
    if grep -qi "error\|fatal\|aborted\|timestep too small" "$dir/$name.log"; then
        fail "$name.log reports an error"
    fi
    awk -v stop="$tstop" '$1 == "tlast" && $2 == "=" { found = 1; if ($3 < stop * 0.9999) short = 1 }
        END { exit !(found && !short) }' "$dir/$name.log" || fail "$name did not reach $tstop s"
}

# one measured value, missing or non-numeric fails
value() {
    local name=$1 log=$2 result
    result=$(awk -v name="$name" 'tolower($1) == tolower(name) && $2 == "=" { v = $3 } END { print v }' "$log")
    [[ $result =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "measure $name missing in $(basename "$log")"
    echo "$result"
}

figure() {
    awk -v name="$1" -v x="$2" 'BEGIN { printf "%s = %.4g\n", name, x }'
}

pfd_bench() {
    local offsets=(0 -20 -5 0 5 20)
    local start_at tstop log n
    start_at=$(awk -v p="$period" 'BEGIN { print 0.5e-9 + 1.75 * p }')
    n=$(( 2 + 3 * ${#offsets[@]} ))
    tstop=$(awk -v p="$period" -v n="$n" 'BEGIN { print 0.5e-9 + (n + 0.5) * p }')

    bench_cells INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
    {
        deck_head "pfd reset delay and gain"
        echo "Vdd vdd 0 {vdd}"
        echo "Vdut vddp 0 {vdd}"

        # drivers
        echo "xir vss vdd refs ref INVx2_ASAP7_75t_R"
        echo "xif vss vdd fbs fb INVx2_ASAP7_75t_R"
        echo "xis vss vdd starts start INVx2_ASAP7_75t_R"
        for k in $(seq 1 $n); do echo 0; done | clock_edges 0.5e-9 | inverted_pwl Vref refs
        {
            echo 0
            echo 0
            for e in "${offsets[@]}"; do for k in 1 2 3; do echo "${e}e-12"; done; done
        } | clock_edges 0.5e-9 | inverted_pwl Vfb fbs
        printf '0 0\n%s 1\n' "$start_at" | inverted_pwl Vstart starts

        echo "xdut ref fb start up upb dn dnb vddp vss pfd"

        # switch loads
        for net in up upb dn dnb; do
            echo "xl$net vss vdd $net l$net INVx1_ASAP7_75t_R"
            echo "Cl$net $net vss {0.5f*cscale}"
        done
        echo "Vss vss 0 0"

        echo ".tran 1p $tstop 0 1p"
        echo ".meas tran held_up max v(up) from=0 to=$start_at"
        echo ".meas tran held_dn max v(dn) from=0 to=$start_at"
        for i in $(seq 1 ${#offsets[@]}); do
            local c=$(( 3 * i ))
            echo ".meas tran upr$i when v(up)={vdd/2} rise=$c"
            echo ".meas tran upf$i when v(up)={vdd/2} fall=$c"
            echo ".meas tran dnr$i when v(dn)={vdd/2} rise=$c"
            echo ".meas tran dnf$i when v(dn)={vdd/2} fall=$c"
            echo ".meas tran ubf$i when v(upb)={vdd/2} fall=$c"
            echo ".meas tran dbf$i when v(dnb)={vdd/2} fall=$c"
            echo ".meas tran ubr$i when v(upb)={vdd/2} rise=$c"
            echo ".meas tran dbr$i when v(dnb)={vdd/2} rise=$c"
        done
        echo ".meas tran ilock avg i(Vdut) from=$(awk -v p="$period" 'BEGIN { print 0.5e-9 + 10 * p }') to=$(awk -v p="$period" 'BEGIN { print 0.5e-9 + 11 * p }')"
        deck_tail
    } > "$dir/pfd.sp"

    simulate pfd "$tstop"
    log=$dir/pfd.log

    # reset delay in lock, from the first block at zero offset
    local upr upf dnr dnf
    upr=$(value upr1 "$log"); upf=$(value upf1 "$log")
    dnr=$(value dnr1 "$log"); dnf=$(value dnf1 "$log")
    figure t_rst_ps "$(awk -v a="$upr" -v b="$upf" -v c="$dnr" -v d="$dnf" \
        'BEGIN { hi = a > c ? a : c; lo = b < d ? b : d; print (lo - hi) * 1e12 }')"

    # widths against offset
    local diffs=()
    for i in $(seq 1 ${#offsets[@]}); do
        local e=${offsets[$((i - 1))]} tag upw dnw
        tag=$(echo "$e" | sed 's/^-/m/')
        upw=$(awk -v a="$(value upr$i "$log")" -v b="$(value upf$i "$log")" 'BEGIN { print (b - a) * 1e12 }')
        dnw=$(awk -v a="$(value dnr$i "$log")" -v b="$(value dnf$i "$log")" 'BEGIN { print (b - a) * 1e12 }')
        if (( i > 1 )); then
            figure "up_width_ps_e$tag" "$upw"
            figure "dn_width_ps_e$tag" "$dnw"
            figure "up_minus_dn_ps_e$tag" "$(awk -v a="$upw" -v b="$dnw" 'BEGIN { print a - b }')"
            diffs+=("$e $(awk -v a="$upw" -v b="$dnw" 'BEGIN { print a - b }')")
        fi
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

    # complement skew and supply
    local a b
    for a in up dn; do
        b=${a:0:1}b
        figure "${a}b_fall_skew_ps" "$(awk -v x="$(value ${a}r4 "$log")" -v y="$(value ${b}f4 "$log")" 'BEGIN { print (y - x) * 1e12 }')"
        figure "${a}b_rise_skew_ps" "$(awk -v x="$(value ${a}f4 "$log")" -v y="$(value ${b}r4 "$log")" 'BEGIN { print (y - x) * 1e12 }')"
    done
    figure held_up_mv "$(awk -v a="$(value held_up "$log")" 'BEGIN { print a * 1e3 }')"
    figure held_dn_mv "$(awk -v a="$(value held_dn "$log")" 'BEGIN { print a * 1e3 }')"
    figure pfd_power_uw "$(awk -v a="$(value ilock "$log")" -v v="$vdd" 'BEGIN { print -a * v * 1e6 }')"
}

# window edges: first-stage samples read one cycle later from the second stage
# sign: races through an empty line, timed from the launch that the window deck measures
retime_bench() {
    local lead=6 offsets=() e log tstop
    bench_cells INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
    for e in $(seq -80 4 80); do offsets+=("$e"); done
    local cycles=$(( lead + ${#offsets[@]} + 3 ))
    tstop=$(awk -v p="$period" -v n="$cycles" 'BEGIN { print 0.5e-9 + n * p }')
    local at
    at() { awk -v p="$period" -v k="$1" 'BEGIN { printf "%.6g", 0.5e-9 + k * p }'; }

    {
        deck_head "retime windows, release and launch"
        echo "Vdd vdd 0 {vdd}"
        echo "Vss vss 0 0"
        for net in ph0 ph3 ph8 run lvl start; do
            echo "xi$net vss vdd ${net}s $net INVx2_ASAP7_75t_R"
        done
        for k in $(seq 1 $cycles); do echo 0; done | clock_edges 0.5e-9 | inverted_pwl Vph0 ph0s
        {
            for k in $(seq 1 $lead); do echo 0; done
            for e in "${offsets[@]}"; do echo "${e}e-12"; done
            for k in 1 2 3; do echo 0; done
        } | clock_edges 0.5e-9 | inverted_pwl Vph8 ph8s
        for k in $(seq 1 $cycles); do echo "$period"; done |
            awk -v p="$period" -v half=$(( cycles / 2 )) '{ print (NR <= half ? 3 : 6) * p / 8 }' |
            clock_edges 0.5e-9 | inverted_pwl Vph3 ph3s
        printf '0 0\n%s 1\n' "$(at 2.3)" | inverted_pwl Vstart starts
        printf '0 0\n%s 1\n' "$(at 3.6)" | inverted_pwl Vrun runs
        printf '0 0\n%s 1\n' "$(at 3.4)" | inverted_pwl Vlvl lvls

        echo "xdut ph0 ph3 ph8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd vss retime"

        # next-stage loads
        for net in run_r lvl_r; do
            echo "xl$net vss vdd $net l$net INVx2_ASAP7_75t_R"
            echo "Cl$net $net vss {0.5f*cscale}"
        done
        for net in start_r sign win_in win_out harm; do
            echo "xl$net vss vdd $net l$net INVx1_ASAP7_75t_R"
        done

        echo ".tran 1p $tstop 0 1p"
        echo ".meas tran ph0_fall3 when v(ph0)={vdd/2} fall=3"
        echo ".meas tran start_r_rise when v(start_r)={vdd/2} rise=1"
        echo ".meas tran ph0_rise5 when v(ph0)={vdd/2} rise=5"
        echo ".meas tran run_r_rise when v(run_r)={vdd/2} rise=1"
        echo ".meas tran lvl_r_rise when v(lvl_r)={vdd/2} rise=1"
        echo ".meas tran start_r_early max v(start_r) from=0 to=$(at 2.9)"
        for i in $(seq 1 ${#offsets[@]}); do
            local t
            t=$(at $(( lead + i )).5)
            for net in early late wide_early wide_late; do
                echo ".meas tran ${net}_$i find v(xdut.$net) at=$t"
            done
        done
        echo ".meas tran harm_t find v(harm) at=$(at $(( cycles / 2 - 1 )).5)"
        echo ".meas tran harm_2t find v(harm) at=$(at $(( cycles - 1 )).5)"
        deck_tail
    } > "$dir/window.sp"

    simulate window "$tstop"
    log=$dir/window.log
}

case $block in
    pfd) pfd_bench ;;
    retime) retime_bench ;;
    div4) div4_bench ;;
    *) fail "unknown block" ;;
esac
