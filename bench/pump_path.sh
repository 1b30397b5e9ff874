#!/usr/bin/env bash
# usage: bash bench/pump_path.sh DIR BAND VC CPREF_STATE
# The detector and the pump driven by the line's own taps in BAND at VC, with vc held at VC and
# cp_ref preset from CPREF_STATE (the last row of the pump bench's 1200 MHz cp_ref run). Prints
# the phase step between the taps (path_lead_ps), the centroid of the extra charge from the later tap's edge for a dn lead
# and an up lead of that size, the widths of UP and DN at zero error, and cpu_s.
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
dir=${1:?work folder}
band=${2:?band}
vc=${3:?vc}
state=${4:?cp_ref state}
source bench/common.sh
source bench/line_common.sh

fail() { echo "pump path: $*" >&2; exit 1; }

[[ $band =~ ^[0-3]$ ]] || fail "the band must be 0 to 3, not '$band'"
[[ $vc =~ ^0?\.[0-9]+$ ]] || fail "vc must be a level in volts under 1, not '$vc'"
[ -s "$state" ] || fail "no cp_ref state in $state"
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
measure_tool=$PWD/build/bin/cuatro_measure
[ -x "$measure_tool" ] || fail "$measure_tool is missing, run make measure"

# Cycles 0 and 1 settle, cycle 2 takes a dn lead (ph8 early), cycle 3 none, cycle 4 an up lead.
period=833.333e-12
lead_ps=40
presets=$(awk 'NR == 1 { for (i = 2; i <= NF; i++) name[i] = $i; next }
  { for (i = 2; i <= NF; i++) value[i] = $i }
  END {
    if (NR < 2) exit 1
    for (i in name) { node = name[i]; sub(/^v\(/, "", node); sub(/\)$/, "", node); printf ".ic v(xcp.%s)=%s\n", node, value[i] }
  }' "$state") || fail "cannot read $state"
{
  echo "* pump path, $SIGNOFF_CORNER, band $band"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  band_code "$band"
  echo ".param vc_level=$vc period=$period t0=200p s0=0 s1=0 s2=-${lead_ps}p s3=0 s4=${lead_ps}p s5=0"
  echo ".subckt line_front ref vc ph0 refd vdd vline vbench"
  cat "$PWD/bench/line_chain.cir"
  echo ".ends"
  echo ".include \"$PWD/spice/charge_pump.sp\""
  echo "$presets"
  echo ".include \"$PWD/bench/pump_path.cir\""
} > "$dir/pump_path.sp"
run_spice "$dir/pump_path.sp" "$dir/pump_path.log" || fail "the run failed"

threshold=$(calc "$SIGNOFF_VDD / 2")
for lead in "dn 2 1" "up 4 3"; do
  set -- $lead
  "$measure_tool" pump-path "$dir/wave.txt" --period "$period" --current 'i(vvc)' --cycle "$2" --reference "$3" \
    --threshold "$threshold" --reference-tap pha --feedback-tap phb --suffix "_$1" || fail "no centroid of the $1 lead"
done

# UP and DN at zero error, each as wide as the detector's reset lets it be
for flag in up dn; do
  "$measure_tool" pulse-width "$dir/wave.txt" --signal "$flag" --threshold "$threshold" \
    --from "$(calc "3 * $period")" --to "$(calc "4 * $period")" --name "path_reset_${flag}_ps" ||
    fail "no width of $flag in the zero-error cycle"
done
echo "path_lead_ps = $lead_ps"
echo "cpu_s = $(cat "$dir/pump_path.log.cpu")"
