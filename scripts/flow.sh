#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/cal/base
logs=$work/logs/ihp-sg13g2/cal/base
reports=$work/reports/ihp-sg13g2/cal/base
libs=$flow_home/platforms/ihp-sg13g2/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -f "$flow_home/Makefile" ] || fail "no ORFS Makefile under $flow_home"
for tool in openroad yosys klayout make; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# ORFS runs its helpers with the first python3 on PATH, which must have yaml,
# and a project venv ahead on PATH has none
python=""
for candidate in ${PYTHON_EXE:-} $(type -ap python3); do
    if "$candidate" -c 'import yaml' 2>/dev/null; then
        python=$candidate
        break
    fi
done
[ -n "$python" ] || fail "no python3 with the yaml module"
mkdir -p "$work/bin"
printf '#!/bin/sh\nexec "%s" "$@"\n' "$python" > "$work/bin/python3"
chmod +x "$work/bin/python3"
export PATH="$work/bin:$PATH" PYTHON_EXE="$python"

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$(date +%s)
if ! (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 \
        OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)") \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the ORFS run failed, see build/flow/flow.log"
fi
elapsed=$(( $(date +%s) - start ))

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the run left no $file"
done

# one library corner a session
declare -A slack
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$work/slack_$corner.log
    CAL_LIB=$lib CAL_ODB=$results/6_final.odb CAL_SPEF=$results/6_final.spef \
    CAL_SDC=$root/flow/constraint.sdc CAL_CORNER=$corner \
        openroad -exit -no_init -threads 2 "$root/flow/slack.tcl" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "timing at $corner failed, see $log"; }
    grep -q '^Warning: There' "$log" && fail "check_setup is not clean at $corner, see $log"
    for check in setup hold; do
        value=$(awk -v key="$check $corner" '$1 == "slack" && $2 " " $3 == key { print $4 }' "$log")
        [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack at $corner in $log"
        slack[$check,$corner]=$value
    done
done

# router violations, from the metrics and from the report, which must agree
metrics=$logs/5_2_route.json
[ -s "$metrics" ] || fail "no $metrics"
violations=$("$python" -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$metrics") \
    || fail "no drc_errors in $metrics"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable drc_errors in $metrics"
[ -f "$reports/5_route_drc.rpt" ] || fail "no 5_route_drc.rpt"
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$listed" = "$violations" ] || fail "5_route_drc.rpt lists $listed violations against $violations in the metrics"

cells=$("$python" -c 'import json, sys; print(json.load(open(sys.argv[1]))["finish__design__instance__count"])' "$logs/6_report.json") \
    || fail "no instance count in 6_report.json"

echo "flow: ${elapsed} s, $cells cells without fill, build/flow/flow.log" >&2
echo "setup_slow_ns = ${slack[setup,slow]}"
echo "hold_slow_ns = ${slack[hold,slow]}"
echo "setup_fast_ns = ${slack[setup,fast]}"
echo "hold_fast_ns = ${slack[hold,fast]}"
echo "violations = $violations"
