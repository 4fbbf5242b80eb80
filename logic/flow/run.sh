#!/usr/bin/env bash
# band_cal through the kit's stock OpenROAD-flow-scripts flow on ihp-sg13g2, then
# sign-off timing of the routed design, one corner loaded at a time.
#   logic/flow/run.sh        from anywhere; the flow's output goes to build/flow/
# Prints "name = number": setup_slack_ns and hold_slack_ns (worst over both corners and
# both clocks), violations (DRC markers, unrouted nets, antenna faults and timing
# violations, summed), and per-corner figures. Exits non-zero if a step fails or a
# figure is missing.
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME unset}" "${PDK_ROOT:?PDK_ROOT unset}"
export TMPDIR=/tmp   # yosys-abc hangs under a long TMPDIR

rm -rf "$out"        # a fresh run: make would otherwise keep results older than config.mk
mkdir -p "$out"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" NUM_CORES=2 \
     > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "run.sh: the flow failed, see build/flow/flow.log" >&2
  exit 1
fi
flow_s=$(( $(date +%s) - start ))

results=$out/results/ihp-sg13g2/band_cal/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A liberty=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
for corner in slow fast; do
  if ! CORNER=$corner LIB=$lib/${liberty[$corner]} SDC=$here/band_cal.sdc \
       ODB=$results/6_final.odb RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
       OUT=$out/signoff_$corner.txt \
       openroad -no_init -exit -threads 2 "$here/report.tcl" > "$out/signoff_$corner.log" 2>&1; then
    tail -n 20 "$out/signoff_$corner.log" >&2
    echo "run.sh: sign-off timing at $corner failed, see build/flow/signoff_$corner.log" >&2
    exit 1
  fi
done

# Worst slack, summed violations; every figure must be there and be a number.
awk -v flow_s="$flow_s" -v total_s="$(( $(date +%s) - start ))" '
  function need(n) { if (!(n in f)) { print "run.sh: no figure " n > "/dev/stderr"; bad = 1 } return f[n] }
  function lo(a, b) { return a < b ? a : b }
  $2 == "=" && $3 ~ /^-?[0-9.]+$/ && NF == 3 { f[$1] = $3 + 0; raw[$1] = $3; name[++nf] = $1; next }
  { print "run.sh: unread line: " $0 > "/dev/stderr"; bad = 1 }
  END {
    setup = lo(need("setup_slack_slow_ns"), need("setup_slack_fast_ns"))
    hold  = lo(need("hold_slack_slow_ns"),  need("hold_slack_fast_ns"))
    v = need("drc_router") + need("drc_final") + need("unrouted_nets") + need("antenna_violations")
    split("unannotated_drivers constraint_warnings setup_violations hold_violations slew_violations cap_violations fanout_violations", k, " ")
    for (c = 1; c <= 2; c++) for (i in k) v += need(k[i] "_" (c == 1 ? "slow" : "fast"))
    if (bad) exit 1
    printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\nviolations = %d\n", setup, hold, v
    for (i = 1; i <= nf; i++) print name[i] " = " raw[name[i]]
    print "flow_s = " flow_s
    print "run_s = " total_s
  }' "$out/signoff_slow.txt" "$out/signoff_fast.txt"
