#!/usr/bin/env bash
# usage: bash bench/dline_launches.sh MEASURE WAVE THRESHOLD FROM END ARRIVALS
# Counts the rising ph0 edges of a dline record at or after FROM, and fails unless every one of
# them has its arrival, since the flight reader lets the last launch go without one.
set -euo pipefail

measure=${1:?cuatro_measure} wave=${2:?record} threshold=${3:?threshold} from=${4:?start of the sweep}
end=${5:?end time} arrivals=${6:?arrivals}

fail() { echo "dline launches: $*" >&2; exit 1; }

[[ $arrivals =~ ^[0-9]+$ ]] || fail "arrivals '$arrivals' is not a count"
edges=$("$measure" edges "$wave" --signal ph0 --threshold "$threshold" --end "$end") || fail "cannot read $wave"

# every line is the count or one edge, and the edges add up to the count
launches=$(awk -v from="$from" '
  $1 == "edges" && $2 == "=" && $3 ~ /^[0-9]+$/ && NF == 3 { total = $3; next }
  $1 ~ /^edge_[0-9]+$/ && $2 == "=" && NF == 3 { listed++; if ($3 + 0 >= from + 0) count++; next }
  { bad = 1 }
  END { if (bad || total == "" || listed != total) exit 1; print count + 0 }' <<< "$edges") ||
  fail "unreadable edge list from $wave"

[ "$launches" -eq "$arrivals" ] || fail "$launches launches in the sweep of $wave against $arrivals arrivals"
echo "launches = $launches"
