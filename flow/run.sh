#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh    Wake sequencer through the stock ORFS flow
# ----------------------------------------------------------------------------
set -eu

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-build/flow}/orfs
case $work in /*) ;; *) work=$root/$work ;; esac
python=${PYTHON:-/usr/bin/python3}

for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null 2>&1 || { echo "flow: missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "flow: no ORFS under $flow_home" >&2; exit 1; }

# synthesis to the final report
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$work" -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
        DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 finish > "$work/make.log" 2>&1; then
    tail -n 30 "$work/make.log" >&2
    echo "flow: ORFS failed, log in $work/make.log" >&2
    exit 1
fi
echo "run_s = $(( $(date +%s) - start ))"

# kit's DRC on the routed GDS, one thread
"$python" "$root/scripts/flow_drc.py" "$work/results/ihp-sg13g2/copquad_seq/base/6_final.gds" \
    --top copquad_seq --out "$work/drc"

# figures from the flow's reports
exec "$python" "$root/scripts/flow_report.py" "$work" --design copquad_seq --platform ihp-sg13g2
