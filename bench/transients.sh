#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# transients.sh  transient throughput of one clock-to-Q job
# ----------------------------------------------------------------------------
# bench/transients.sh [sneakpulse binary], from the project root
set -euo pipefail

binary=${1:-${SNEAKPULSE:-build/cmake/sneakpulse}}
work=build/bench/transients
mkdir -p "$work"

"$binary" flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 -job clock_to_q \
  -run_root "$work/run" -out "$work/clock_to_q.tcl"

# One ngspice process on one thread, so wall time is core time
field() { awk -v key="$1" '$1 == key { print $2 }' "$work/clock_to_q.tcl"; }
transients=$(field transients)
wall=$(field wall_seconds)
analysis=$(field analysis_seconds)
[ -n "$transients" ] && [ -n "$wall" ] && [ -n "$analysis" ] \
  || { echo "transients: $work/clock_to_q.tcl lacks a figure" >&2; exit 1; }

awk -v n="$transients" -v wall="$wall" -v analysis="$analysis" 'BEGIN {
  printf "transients                 %d\n", n
  printf "wall time (s)              %.1f\n", wall
  printf "ngspice analysis time (s)  %.1f\n", analysis
  printf "seconds per transient      %.3f\n", wall / n
  printf "transients per core-minute %.0f\n", n / (wall / 60)
  printf "wall over analysis time    %.2f\n", wall / analysis
}'
