# mean of every column over each reference cycle of a wrdata file, trapezoidal
# -v T=period -v stop=END_TIME; prints: cycle mean_of_column_2 ...
function fail(message) { print "pump_cycles: " message > "/dev/stderr"; failed = 1; exit 1 }
BEGIN {
    if (T <= 0 || stop <= 0) fail("needs T and stop")
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    k = 0
}
NR == 1 { if ($1 ~ number) fail("no header line"); width = NF; next }
{
    if (NF != width) fail("line " NR " has " NF " fields against " width)
    for (c = 1; c <= NF; c++) if ($c !~ number) fail("line " NR " field " c " is not a number")
    t = $1 + 0
    if (rows && t < tp) fail("time goes back at line " NR)
    if (rows) {
        while (t >= (k + 1) * T) {
            tb = (k + 1) * T; f = (tb - tp) / (t - tp)
            for (c = 2; c <= NF; c++) {
                xb = prev[c] + f * ($c - prev[c])
                acc[c] += 0.5 * (prev[c] + xb) * (tb - tp)
                prev[c] = xb
            }
            printf "%d", k; for (c = 2; c <= NF; c++) { printf " %.6e", acc[c] / T; acc[c] = 0 }; printf "\n"
            k++; tp = tb
        }
        for (c = 2; c <= NF; c++) acc[c] += 0.5 * (prev[c] + $c) * (t - tp)
    }
    rows++; tp = t; for (c = 2; c <= NF; c++) prev[c] = $c
}
END {
    if (failed) exit 1
    if (rows < 2) fail("no waveform")
    if (tp < stop - 2e-12) fail(sprintf("waveform ends at %g s, before %g s", tp, stop))
    # a last cycle that ends within 2 ps of the waveform's end, as rounding leaves it
    if (tp >= (k + 1) * T - 2e-12) { printf "%d", k; for (c = 2; c <= width; c++) printf " %.6e", acc[c] / T; printf "\n" }
}
