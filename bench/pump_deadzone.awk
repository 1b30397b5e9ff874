# half-charge error and supply power from the cycle means of a sweep deck
# -v errors="E1 E2 ..." (ps, one cycle each from cycle first) -v first= -v T= -v vdd= -v label=high|low
# input: cycle i(vvc) i(vddp) mode ..., up charge positive
function fail(message) { print "pump_deadzone: " message > "/dev/stderr"; failed = 1; exit 1 }
{ q[$1] = $2 * T; supply[$1] = $3; mode[$1] = $4; seen[$1] = 1 }
END {
    if (failed) exit 1
    ne = split(errors, ev, " ")
    if (ne < 2 || first == "") fail("needs errors and first")
    for (j = 1; j <= ne; j++) {
        c = first + j - 1
        if (!seen[c]) fail("no cycle " c " for error " ev[j] " ps")
        e[j] = ev[j] + 0; qq[j] = q[c]
        if (e[j] == 0) { q0 = q[c]; power = supply[c]; level = mode[c]; zero = 1 }
        # the two largest errors of each sign, for a slope taken clear of any dead zone
        if (e[j] > 0) { if (e[j] > p1) { p2 = p1; p1 = e[j] } else if (e[j] > p2) p2 = e[j] }
        if (e[j] < 0) { if (e[j] < n1) { n2 = n1; n1 = e[j] } else if (e[j] < n2) n2 = e[j] }
        at[e[j]] = q[c]
    }
    if (!zero || p2 <= 0 || n2 >= 0) fail("errors must hold 0 and two of each sign")
    if ((label == "high" && level < 0.8 * vdd) || (label == "low" && level > 0.2 * vdd)) fail("steering mode is not " label)
    iup = (at[p1] - at[p2]) / ((p1 - p2) * 1e-12); idn = (at[n2] - at[n1]) / ((n2 - n1) * 1e-12)
    if (iup <= 0 || idn <= 0) fail("no charge slope in mode " label)
    # Walk out from zero on each side while the charge stays under half of the slope times e. A shortfall
    # beyond the first error that delivers (the switches' overlap at large DN leads in the delayed mode)
    # is not a dead zone, and overlap_ps reports it.
    for (side = -1; side <= 1; side += 2) {
        count = 0
        for (j = 1; j <= ne; j++) if (e[j] * side > 0) list[++count] = j
        for (a = 1; a <= count; a++) for (b = a + 1; b <= count; b++)
            if (e[list[b]] * side < e[list[a]] * side) { t = list[a]; list[a] = list[b]; list[b] = t }
        for (a = 1; a <= count; a++) {
            j = list[a]; slope = (side > 0) ? iup : idn
            if ((qq[j] - q0) / (slope * e[j] * 1e-12) >= 0.5) break
            if (e[j] * side > worst) worst = e[j] * side
        }
    }
    printf "halfcharge_%s_ps = %.1f\n", label, worst
    printf "power_%s_mw = %.4f\n", label, -power * 1e3 * vdd
}
