#!/usr/bin/env bash
# usage: bash bench/timing.sh pfd|retime|div4
set -euo pipefail

block=${1:?block name}
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
period=833.333e-12

# a failure inside a command substitution only ends the subshell, so it also leaves a mark
fail() {
    echo "timing bench $block failed: $*" >&2
    touch "$dir/failed"
    exit 1
}
rm -f "$dir/failed"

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

# kit cells that only the testbench uses come in through the bench's cell list
bench_cells() {
    local cell
    for cell in "$@"; do
        grep -qi "^.subckt $cell " "$SIGNOFF_NETLIST" || fail "kit cell $cell is not in the netlist; list it in the bench's cells"
    done
}

deck_head() {
    cat <<EOF
* $1 testbench
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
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
quit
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
    [[ ! -e $dir/failed && $2 =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no value for $1"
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

# common drive of the retime decks: clocks and controls through kit inverters, outputs loaded
# flops power up in any state, so the supply ramps with uic instead of an operating point
retime_deck() {
    local title=$1
    deck_head "$title"
    echo "Vdd vdd 0 pwl(0 0 100p {vdd})"
    echo "Vss vss 0 0"
    for net in ph0 ph3 ph8 run lvl start; do
        echo "xi$net vss vdd ${net}s $net INVx2_ASAP7_75t_R"
    done
    echo "xdut ph0 ph3 ph8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd vss retime"
    for net in run_r lvl_r; do
        echo "xl$net vss vdd $net l$net INVx2_ASAP7_75t_R"
        echo "Cl$net $net vss {0.5f*cscale}"
    done
    for net in start_r sign win_in win_out harm; do
        echo "xl$net vss vdd $net l$net INVx1_ASAP7_75t_R"
    done
}

at() {
    awk -v p="$period" -v k="$1" 'BEGIN { printf "%.6g", 0.5e-9 + k * p }'
}

# first edge at which a sampled flag changes, interpolated between offsets
flag_edge() {
    awk -v want="$1" '{ if (NR > 1 && prev != $2 && $2 == want) { print (pe + $1) / 2; found = 1; exit } prev = $2; pe = $1 }
        END { if (!found) exit 1 }'
}

retime_bench() {
    local lead=6 offsets=() e log tstop cycles
    bench_cells INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
    for e in $(seq -84 3 84); do offsets+=("$e"); done
    cycles=$(( lead + ${#offsets[@]} + 3 ))
    tstop=$(at $cycles)

    # windows, release and launch
    {
        retime_deck "retime windows, release and launch"
        for k in $(seq 1 $cycles); do echo 0; done | clock_edges 0.5e-9 | inverted_pwl Vph0 ph0s
        {
            for k in $(seq 1 $lead); do echo 0; done
            for e in "${offsets[@]}"; do echo "${e}e-12"; done
            echo 0; echo 0
        } | clock_edges 0.5e-9 | inverted_pwl Vph8 ph8s
        for k in $(seq 1 $cycles); do
            if (( k <= cycles / 2 )); then echo 3; else echo 6; fi
        done | awk -v p="$period" '{ print $1 * p / 8 }' | clock_edges 0.5e-9 | inverted_pwl Vph3 ph3s
        printf '0 0\n%s 1\n' "$(at 2.3)" | inverted_pwl Vstart starts
        printf '0 0\n%s 1\n' "$(at 3.6)" | inverted_pwl Vrun runs
        printf '0 0\n%s 1\n' "$(at 3.4)" | inverted_pwl Vlvl lvls

        echo ".tran 1p $tstop 0 1p uic"
        echo ".meas tran ph0_fall4 when v(ph0)={vdd/2} fall=4"
        echo ".meas tran start_r_rise when v(start_r)={vdd/2} rise=1 from=$(at 1)"
        echo ".meas tran start_r_early max v(start_r) from=$(at 1) to=$(at 3.4)"
        echo ".meas tran ph0_rise5 when v(ph0)={vdd/2} rise=5"
        echo ".meas tran ph0_rise6 when v(ph0)={vdd/2} rise=6"
        echo ".meas tran run_r_rise when v(run_r)={vdd/2} rise=1 from=$(at 4.6)"
        echo ".meas tran lvl_r_rise when v(lvl_r)={vdd/2} rise=1 from=$(at 3.6)"
        echo ".meas tran run_r_early max v(run_r) from=$(at 1) to=$(at 4.9)"
        echo ".meas tran lvl_r_early max v(lvl_r) from=$(at 1) to=$(at 3.9)"
        for i in $(seq 1 ${#offsets[@]}); do
            for net in win_in win_out; do
                echo ".meas tran ${net}_$i find v($net) at=$(at $(( lead + i )).2)"
            done
        done
        echo ".meas tran harm_t find v(harm) at=$(at $(( cycles / 2 )).2)"
        echo ".meas tran harm_2t find v(harm) at=$(at $(( cycles - 1 )).6)"
        deck_tail
    } > "$dir/window.sp"
    simulate window "$tstop"
    log=$dir/window.log

    # window edges from the flags, as offsets of ph8 against ph0
    local table=$dir/window_flags.txt
    : > "$table"
    for i in $(seq 1 ${#offsets[@]}); do
        local vin vout
        vin=$(value "win_in_$i" "$log"); vout=$(value "win_out_$i" "$log")
        awk -v e="${offsets[$((i - 1))]}" -v a="$vin" -v b="$vout" -v v="$vdd" \
            'BEGIN { print e, (a > v / 2 ? 1 : 0), (b > v / 2 ? 1 : 0) }' >> "$table"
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
    local ph0_fall4 launch
    ph0_fall4=$(value ph0_fall4 "$log")
    figure start_r_after_ph0_fall_ps "$(awk -v a="$ph0_fall4" -v b="$(value start_r_rise "$log")" 'BEGIN { print (b - a) * 1e12 }')"
    figure start_r_early_mv "$(awk -v a="$(value start_r_early "$log")" 'BEGIN { print a * 1e3 }')"
    launch=$(awk -v a="$(value ph0_rise5 "$log")" -v b="$(value lvl_r_rise "$log")" 'BEGIN { print b - a }')
    figure lvl_r_after_ph0_ps "$(awk -v a="$launch" 'BEGIN { print a * 1e12 }')"
    figure run_r_after_ph0_ps "$(awk -v a="$(value ph0_rise6 "$log")" -v b="$(value run_r_rise "$log")" 'BEGIN { print (b - a) * 1e12 }')"
    figure harm_at_t "$(awk -v a="$(value harm_t "$log")" -v v="$vdd" 'BEGIN { print (a > v / 2 ? 1 : 0) }')"
    figure harm_at_2t "$(awk -v a="$(value harm_2t "$log")" -v v="$vdd" 'BEGIN { print (a > v / 2 ? 1 : 0) }')"

    # search races, ph8 stepping a delay after each lvl_r edge
    local delays=(0.9 1.2 1.6) r
    cycles=$(( 7 + 6 * ${#delays[@]} ))
    tstop=$(at $cycles)
    {
        retime_deck "retime search sample"
        for k in $(seq 1 $cycles); do echo 0; done | clock_edges 0.5e-9 | inverted_pwl Vph0 ph0s
        printf '0 0\n' | inverted_pwl Vph3 ph3s
        printf '0 0\n' | inverted_pwl Vstart starts
        printf '0 0\n' | inverted_pwl Vrun runs
        for r in "${!delays[@]}"; do
            echo "$(at $(( 6 * r + 6 )).4) 1"
            echo "$(at $(( 6 * r + 9 )).4) 0"
        done | awk 'BEGIN { print 0, 0 } { print }' | inverted_pwl Vlvl lvls
        for r in "${!delays[@]}"; do
            awk -v p="$period" -v d="${delays[$r]}" -v l="$launch" -v k=$(( 6 * r + 7 )) \
                'BEGIN { t = 0.5e-9 + k * p + l + d * p; print t, 1; print t + 3 * p, 0 }'
        done | awk 'BEGIN { print 0, 0 } { print }' | inverted_pwl Vph8 ph8s

        echo ".tran 1p $tstop 0 1p uic"
        for r in "${!delays[@]}"; do
            echo ".meas tran launch_$r when v(lvl_r)={vdd/2} rise=1 from=$(at $(( 6 * r + 6 )).5)"
            echo ".meas tran edge_$r when v(ph0)={vdd/2} rise=$(( 6 * r + 8 ))"
            echo ".meas tran sign_a_$r find v(sign) at=$(at $(( 6 * r + 9 )).2)"
            echo ".meas tran sign_b_$r find v(sign) at=$(at $(( 6 * r + 10 )).6)"
        done
        deck_tail
    } > "$dir/sign.sp"
    simulate sign "$tstop"
    log=$dir/sign.log
    for r in "${!delays[@]}"; do
        local tag a b
        tag=$(echo "${delays[$r]}" | tr . p)
        a=$(awk -v x="$(value "sign_a_$r" "$log")" -v v="$vdd" 'BEGIN { print (x > v / 2 ? 1 : 0) }')
        b=$(awk -v x="$(value "sign_b_$r" "$log")" -v v="$vdd" 'BEGIN { print (x > v / 2 ? 1 : 0) }')
        figure "sign_d${tag}t" "$a"
        figure "sign_d${tag}t_held" "$(( a == b ? 1 : 0 ))"
        figure "launch_error_ps_d${tag}t" "$(awk -v e="$(value "edge_$r" "$log")" -v l="$launch" -v t="$(value "launch_$r" "$log")" \
            'BEGIN { print (t - e - l) * 1e12 }')"
    done
}

div4_bench() {
    local log tstop cycles=24 freq
    bench_cells INVx2_ASAP7_75t_R
    for freq in 1200 600; do
        local p
        p=$(awk -v f="$freq" 'BEGIN { printf "%.6g", 1e-6 / f }')
        tstop=$(awk -v p="$p" -v n="$cycles" 'BEGIN { print 0.5e-9 + (n + 1) * p }')
        {
            deck_head "div4 at $freq MHz"
            echo "Vdd vdd 0 {vdd}"
            echo "Vdut vddd 0 {vdd}"
            echo "Vss vss 0 0"
            echo "xir vss vdd refs refd INVx2_ASAP7_75t_R"
            echo "xirst vss vdd rsts rst_n INVx2_ASAP7_75t_R"
            for k in $(seq 1 $cycles); do echo 0; done | period=$p clock_edges 0.5e-9 | inverted_pwl Vref refs
            printf '0 0\n%s 1\n' "$(awk -v p="$p" 'BEGIN { print 0.5e-9 + 3.75 * p }')" | inverted_pwl Vrst rsts
            echo "xdut refd rst_n clk_div vddd vss div4"
            echo "Cload clk_div vss {4f*cscale}"
            echo ".tran 1p $tstop 0 1p"
            echo ".meas tran held max v(clk_div) from=0 to=$(awk -v p="$p" 'BEGIN { print 0.5e-9 + 3.75 * p }')"
            echo ".meas tran t1 when v(clk_div)={vdd/2} rise=2"
            echo ".meas tran t2 when v(clk_div)={vdd/2} rise=4"
            echo ".meas tran high when v(clk_div)={vdd/2} fall=2"
            local from to
            from=$(awk -v p="$p" -v n="$cycles" 'BEGIN { print 0.5e-9 + (n - 15) * p }')
            to=$(awk -v p="$p" -v n="$cycles" 'BEGIN { print 0.5e-9 + (n - 7) * p }')
            echo ".meas tran isupply avg i(Vdut) from=$from to=$to"
            echo ".meas tran low min v(clk_div) from=$from to=$to"
            echo ".meas tran top max v(clk_div) from=$from to=$to"
            deck_tail
        } > "$dir/div4_$freq.sp"
        simulate "div4_$freq" "$tstop"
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
