# switch gate pulses per reference cycle from a wrdata file
# -v T=period -v th=threshold -v up=COLUMN -v dn=COLUMN -v stop=END_TIME
# up is the source switch gate (on while low), dn the sink switch gate (on while high)
# prints: cycle up_width dn_width overlap up_pulses dn_pulses (seconds)

function fail(message) { print "pump_pulses: " message > "/dev/stderr"; failed = 1; exit 1 }

# fraction of a segment from x1 to x2 on which the gate is on, as an interval lo..hi
function on_range(x1, x2, low) {
    if (low) { x1 = -x1; x2 = -x2; level = -th } else level = th
    if (x1 > level && x2 > level) { lo = 0; hi = 1; return }
    if (x1 <= level && x2 <= level) { lo = 1; hi = 0; return }
    f = (level - x1) / (x2 - x1)
    if (x1 > level) { lo = 0; hi = f } else { lo = f; hi = 1 }
}

function segment(t1, u1, d1, t2, u2, d2,   span, ulo, uhi, dlo, dhi, a, b) {
    span = t2 - t1
    if (span <= 0) return
    on_range(u1, u2, 1); ulo = lo; uhi = hi
    on_range(d1, d2, 0); dlo = lo; dhi = hi
    if (uhi > ulo) uw[cycle] += (uhi - ulo) * span
    if (dhi > dlo) dw[cycle] += (dhi - dlo) * span
    a = (ulo > dlo) ? ulo : dlo; b = (uhi < dhi) ? uhi : dhi
    if (b > a) ov[cycle] += (b - a) * span
}

function state(u, d) { return (u < th ? 1 : 0) + (d > th ? 2 : 0) }

BEGIN {
    if (T <= 0 || th == "" || up < 2 || dn < 2 || stop <= 0) fail("needs T, th, up, dn and stop")
    cycle = 0
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
}
NR == 1 { if ($1 ~ number) fail("no header line"); width = NF; next }
{
    if (NF != width) fail("line " NR " has " NF " fields against " width)
    for (c = 1; c <= NF; c++) if ($c !~ number) fail("line " NR " field " c " is not a number")
    t = $1 + 0; u = $up + 0; d = $dn + 0
    if (rows && t < tp) fail("time goes back at line " NR)
    if (rows) {
        # split the segment at each cycle boundary it crosses
        while (t >= (cycle + 1) * T) {
            tb = (cycle + 1) * T; f = (tb - tp) / (t - tp)
            ub = up_p + f * (u - up_p); db = dn_p + f * (d - dn_p)
            segment(tp, up_p, dn_p, tb, ub, db)
            cycle++; tp = tb; up_p = ub; dn_p = db
        }
        segment(tp, up_p, dn_p, t, u, d)
        if (u < th && up_p >= th) up_count[cycle]++
        if (d > th && dn_p <= th) dn_count[cycle]++
    }
    rows++; tp = t; up_p = u; dn_p = d
}
END {
    if (failed) exit 1
    if (rows < 2) fail("no waveform")
    if (tp < stop - 2e-12) fail(sprintf("waveform ends at %g s, before %g s", tp, stop))
    for (k = 0; (k + 1) * T <= tp + 2e-12; k++)
        printf "%d %.6e %.6e %.6e %d %d\n", k, uw[k], dw[k], ov[k], up_count[k], dn_count[k]
}
