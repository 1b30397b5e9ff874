# reference current against cref vref fref over the last eight cycles at each frequency
# -v T=period -v fast=CYCLES -v slow=CYCLES -v cref=FARAD -v stop=END_TIME; input: time i(vcopy) v(vref)
function fail(message) { print "pump_ref: " message > "/dev/stderr"; failed = 1; exit 1 }
BEGIN {
    if (T <= 0 || fast < 8 || slow < 8 || cref <= 0 || stop <= 0) fail("needs T, fast, slow, cref and stop")
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    lo[1] = (fast - 8) * T; hi[1] = fast * T
    lo[2] = (fast + 2 * (slow - 8)) * T; hi[2] = (fast + 2 * slow) * T
}
NR == 1 { if ($1 ~ number) fail("no header line"); next }
{
    if (NF != 3 || $1 !~ number || $2 !~ number || $3 !~ number) fail("line " NR " is not time, current and voltage")
    t = $1 + 0
    if (rows && t < tp) fail("time goes back at line " NR)
    if (rows && t > tp) for (j = 1; j <= 2; j++) {
        a = (tp > lo[j]) ? tp : lo[j]; b = (t < hi[j]) ? t : hi[j]
        if (b > a) {
            # current and voltage at a and b on the segment, then the trapezoid
            ia = ci + ($2 - ci) * (a - tp) / (t - tp); ib = ci + ($2 - ci) * (b - tp) / (t - tp)
            va = cv + ($3 - cv) * (a - tp) / (t - tp); vb = cv + ($3 - cv) * (b - tp) / (t - tp)
            qi[j] += 0.5 * (ia + ib) * (b - a); qv[j] += 0.5 * (va + vb) * (b - a); w[j] += b - a
        }
    }
    rows++; tp = t; ci = $2; cv = $3
}
END {
    if (failed) exit 1
    if (tp < stop - 2e-12) fail(sprintf("waveform ends at %g s, before %g s", tp, stop))
    if (w[1] < 8 * T * 0.999 || w[2] < 16 * T * 0.999) fail("waveform too short")
    for (j = 1; j <= 2; j++) {
        f = (j == 1) ? 1 / T : 0.5 / T
        iref = qi[j] / w[j]; vref = qv[j] / w[j]
        if (iref <= 0 || vref <= 0) fail("no reference current or voltage")
        tag = (j == 1) ? "1200" : "600"
        printf "iref_%s_ua = %.3f\nref_ratio_%s = %.4f\n", tag, 1e6 * iref, tag, iref / (cref * vref * f)
    }
}
