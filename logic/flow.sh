#!/usr/bin/env bash
set -euo pipefail

root=$(realpath "$(dirname "$0")/..")
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow.sh: $tool is not on PATH" >&2; exit 1; }
done
case $work in
    "$root"/build/*) ;;
    *) echo "flow.sh: the work folder must lie under $root/build" >&2; exit 1 ;;
esac

export ALMPI_ROOT=$root
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/logic/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)
results=$work/results/ihp-sg13g2/trim_latch/base
reports=$work/reports/ihp-sg13g2/trim_latch/base
logs=$work/logs/ihp-sg13g2/trim_latch/base

rm -rf "$work"
mkdir -p "$work"

# ROUTED LAYOUT AND THE PLATFORM'S DRC
if ! "${orfs[@]}" finish drc >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
eval "$("${orfs[@]}" print-SLOW_LIB_FILES print-FAST_LIB_FILES print-KLAYOUT_DRC_FILE |
        sed -nE 's/^(SLOW_LIB_FILES|FAST_LIB_FILES|KLAYOUT_DRC_FILE): (.*)$/export \1="\2"/p')"
: "${SLOW_LIB_FILES:?no SLOW_LIB_FILES}" "${FAST_LIB_FILES:?no FAST_LIB_FILES}" "${KLAYOUT_DRC_FILE:?no KLAYOUT_DRC_FILE}"

# BLOCK DRC
# The deck's density rules hold over the whole chip (global density, 800 um windows) and are met
# by the chip's fill, so the 120 um block is checked again without them.
klayout -zz -r "$KLAYOUT_DRC_FILE" -rd in_gds="$results/6_final.gds" \
    -rd report_file="$work/block_drc.lyrdb" -rd densityRules=false >"$work/block_drc.log" 2>&1 || {
    tail -n 30 "$work/block_drc.log" >&2
    echo "flow.sh: KLayout DRC failed, see $work/block_drc.log" >&2
    exit 1
}

# SLACK AT SLOW AND FAST
export RESULTS=$results WORK=$work TRIM_LATCH_SDC=$root/logic/trim_latch.sdc
if ! openroad -no_init -no_splash -exit -threads 2 "$root/logic/flow/report.tcl" >"$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    echo "flow.sh: timing report failed, see $work/report.log" >&2
    exit 1
fi

# SUMMARY
grep -vE '^(OpenROAD|Features|This program|Components|\[INFO)' "$work/report.log" | grep .
python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
print("route_violations", metrics["detailedroute__route__drc_errors"])
print("antenna_nets", metrics["detailedroute__antenna__violating__nets"])
PYTHON
echo "drc_violations $(grep -c '<item>' "$work/block_drc.lyrdb" || true)"
echo "chip_density_violations $(( $(grep -c '<item>' "$reports/6_drc.lyrdb" || true) - $(grep -c '<item>' "$work/block_drc.lyrdb" || true) ))"
