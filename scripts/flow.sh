#!/bin/sh
# usage: sh scripts/flow.sh (from the project root)
set -u
root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd)
work=$out/work
cores=${FLOW_CORES:-2}

for tool in make openroad yosys; do
  command -v $tool >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
env time -f %e true >/dev/null 2>&1 || { echo "flow: GNU time not found" >&2; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no stock flow at FLOW_HOME=${FLOW_HOME:-}" >&2; exit 1; }

# the flow runs in its own folder, because some steps write into the working directory
rm -rf "$work"
mkdir -p "$work"
( cd "$work" && env time -f '%e %U %S' -o "$out/time.txt" \
    make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=$cores \
    "$work/logs/ihp-sg13g2/denbi_ctrl/base/6_report.log" ) > "$out/flow.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow: the stock flow stopped (exit $status), see $out/flow.log" >&2
  exit 1
fi
read wall user system < "$out/time.txt"
echo "flow: stock flow took $wall s wall and $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }') s cpu on $cores cores"

results=$work/results/ihp-sg13g2/denbi_ctrl/base
reports=$work/reports/ihp-sg13g2/denbi_ctrl/base
logs=$work/logs/ihp-sg13g2/denbi_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
            "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
  [ -f "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# routing figures from the flow's reports
drc_logged=$(grep 'Number of violations = ' "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p')
drc=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt")
antenna=$(grep 'ANT-0002.*Found [0-9]* net violations' "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*Found \([0-9][0-9]*\) net violations.*/\1/p')
if [ -z "$drc_logged" ] || [ "$drc_logged" != "$drc" ]; then
  echo "flow: detailed route logged '$drc_logged' violations, its report holds $drc" >&2
  exit 1
fi
if [ -z "$antenna" ]; then
  echo "flow: no antenna count in $logs/5_2_route.log" >&2
  exit 1
fi

# one corner loaded at a time
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
worst=
unrouted=
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
  name=${corner%%:*}
  log=$out/timing_$name.log
  if ! TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
       TIMING_SDC=$root/flow/denbi_ctrl.sdc TIMING_LIBERTY=$kit/${corner#*:}.lib \
       timeout 300 openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$log" 2>&1; then
    echo "flow: timing at the $name corner failed, see $log" >&2
    exit 1
  fi
  if grep -q '^\[ERROR' "$log"; then
    echo "flow: timing at the $name corner reported an error, see $log" >&2
    exit 1
  fi
  worst=$(awk -v worst="$worst" -v corner="$name" '
    /^setup_slack_ns / { setup = $2; found++ }
    /^hold_slack_ns / { hold = $2; found++ }
    /^endpoints / { endpoints = $2 }
    END {
      if (found != 2 || endpoints < 1 || setup !~ /^-?[0-9.]+(e-?[0-9]+)?$/ || hold !~ /^-?[0-9.]+(e-?[0-9]+)?$/ \
          || setup + 0 > 1e6 || hold + 0 > 1e6) exit 1
      printf "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns\n", corner, setup, hold > "/dev/stderr"
      if (worst == "" || setup + 0 < worst + 0) worst = setup
      if (hold + 0 < worst + 0) worst = hold
      print worst
    }' "$log") || { echo "flow: no setup and hold slack in $log" >&2; exit 1; }
  unrouted=$(sed -n 's/^unrouted_nets \([0-9][0-9]*\)$/\1/p' "$log")
  [ -n "$unrouted" ] || { echo "flow: no unrouted net count in $log" >&2; exit 1; }
done

echo "flow: $drc route violations, $antenna antenna violations, $unrouted unrouted nets"
printf 'worst_slack_ns = %.3f\n' "$worst"
echo "violations = $((drc + antenna + unrouted))"
