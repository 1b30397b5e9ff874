# switch figures from the pulse tables of the high and the low sweep, in that order
# -v errors="E1 E2 ..." (ps, one cycle each) -v first_high= -v first_low=
# input rows: cycle up_width dn_width overlap up_pulses dn_pulses (seconds)
# A switch may stay off in a cycle (the masking mode at small errors), and then counts as width 0.
function fail(message) { print "pump_switch: " message > "/dev/stderr"; failed = 1; exit 1 }
FNR == 1 { file++ }
{
    if (NF != 6) fail("file " file " line " FNR " has " NF " fields")
    uw[file, $1] = $2; dw[file, $1] = $3; ov[file, $1] = $4; un[file, $1] = $5; dn[file, $1] = $6; seen[file, $1] = 1
}
END {
    if (failed) exit 1
    if (file != 2) fail("needs the high and the low table")
    ne = split(errors, ev, " ")
    if (ne < 1 || first_high == "" || first_low == "") fail("needs errors, first_high and first_low")
    narrow = 1
    for (f = 1; f <= 2; f++) {
        ups = 0; dns = 0
        for (j = 1; j <= ne; j++) {
            c = ((f == 1) ? first_high : first_low) + j - 1
            if (!seen[f, c]) fail("no cycle " c " in table " f)
            if (un[f, c] > 1 || dn[f, c] > 1) fail(sprintf("cycle %d of table %d holds %d up and %d dn pulses", c, f, un[f, c], dn[f, c]))
            ups += un[f, c]; dns += dn[f, c]
            if (ov[f, c] > worst) worst = ov[f, c]
            if (un[f, c] && uw[f, c] < narrow) narrow = uw[f, c]
            if (dn[f, c] && dw[f, c] < narrow) narrow = dw[f, c]
            if (ev[j] + 0 == 0) { width[f] = (uw[f, c] + dw[f, c]) / 2; zero[f] = 1 }
        }
        if (!ups || !dns) fail(sprintf("table %d holds no up or no dn pulse over the sweep", f))
        if (!zero[f]) fail("errors must hold 0")
    }
    printf "overlap_ps = %.2f\n", 1e12 * worst
    printf "switch_width_high_ps = %.2f\nswitch_width_low_ps = %.2f\n", 1e12 * width[1], 1e12 * width[2]
    printf "switch_min_width_ps = %.2f\n", 1e12 * narrow

    # dead zone: walking out from zero on each side, the largest error whose leading switch gets no pulse
    for (f = 1; f <= 2; f++) {
        zone = 0
        for (side = -1; side <= 1; side += 2) {
            count = 0
            for (j = 1; j <= ne; j++) if (ev[j] * side > 0) list[++count] = j
            for (a = 1; a <= count; a++) for (b = a + 1; b <= count; b++)
                if (ev[list[b]] * side < ev[list[a]] * side) { t = list[a]; list[a] = list[b]; list[b] = t }
            for (a = 1; a <= count; a++) {
                j = list[a]; c = ((f == 1) ? first_high : first_low) + j - 1
                if (((side > 0) ? un[f, c] : dn[f, c]) > 0) break
                if (ev[j] * side > zone) zone = ev[j] * side
            }
        }
        printf "deadzone_%s_ps = %.1f\n", (f == 1) ? "high" : "low", zone
    }
}
