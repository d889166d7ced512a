#!/usr/bin/env bash
# ==============================================================================
# run.sh: the stock OpenROAD flow on the sequencer, then its sign-off figures
# ==============================================================================
# flow/run.sh [RUN_DIR]   (default: $SIGNOFF_DIR under signoff, else build/flow)
#
# Runs ORFS ($FLOW_HOME, platform ihp-sg13g2) on rtl/seq.sv with flow/config.mk
# and flow/seq.sdc, RTL to GDS and the flow's KLayout DRC, all inside RUN_DIR;
# the tree is not written. Then prints, as "name = number":
#   setup_slack_ns  worst setup-type slack (setup, recovery, max delay), one
#                   OpenSTA session with the slow Liberty alone, 5 % derate on
#   hold_slack_ns   worst hold-type slack (hold, removal), one session with
#                   the fast Liberty alone, 5 % derate on
#   violations      detailed-routing DRC errors + antenna-violating nets +
#                   max slew, max capacitance and max fanout violations of the
#                   final report + KLayout DRC (sg13g2_minimal) markers of the
#                   local rules. The global density and 800 x 800 um coverage
#                   rules are chip-level, met by the chip's fill, and printed
#                   as a note but not counted.
#   gate_enable_async  clock gates whose enable is not a flop of their own
#                   clock (flow/gate_check.py on the routed netlist)
# Exits non-zero if the flow fails, a report is missing or a figure is unread.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$run"
run=$(cd "$run" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts/flow}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# A fresh run each time: ORFS follows file dates, not its variables.
rm -rf "$run"/logs "$run"/objects "$run"/reports "$run"/results "$run"/figures.txt
# Called from make or signoff: the outer make's flags and job server are not ours.
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2)
start=$SECONDS
if ! "${orfs[@]}" finish drc >"$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    echo "flow: ORFS failed; log in $run/flow.log" >&2
    exit 1
fi
flow_s=$((SECONDS - start))

res=$run/results/ihp-sg13g2/seq/base
rep=$run/reports/ihp-sg13g2/seq/base
log=$run/logs/ihp-sg13g2/seq/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- sign-off timing: one corner a session ------------------------------------
sta() {  # sta CORNER_LIB max|min
    STA_ODB=$res/6_final.odb STA_SPEF=$res/6_final.spef STA_SDC=$root/flow/seq.sdc \
    STA_LIB=$lib/sg13g2_stdcell_$1.lib STA_CHECK=$2 \
        openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" >"$run/sta_$2.log" 2>&1 || {
        tail -n 20 "$run/sta_$2.log" >&2
        echo "flow: STA at $1 failed; log in $run/sta_$2.log" >&2
        exit 1
    }
}
sta slow_1p08V_125C max
sta fast_1p32V_m40C min

# ---- figures ------------------------------------------------------------------------
python3 - "$run" "$rep" "$log" "$flow_s" <<'EOF'
import json, re, sys
import xml.etree.ElementTree as ET
run, rep, log, flow_s = sys.argv[1:]

def slack(path):
    found = re.findall(r"^worst_slack = (\S+)$", open(path).read(), re.M)
    if len(found) != 1:
        sys.exit(f"flow: no worst_slack line in {path}")
    return float(found[0])

def metric(path, key):
    data = json.load(open(path))
    if key not in data:
        sys.exit(f"flow: {key} missing from {path}")
    return int(data[key])

route = metric(f"{log}/5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric(f"{log}/5_2_route.json", "detailedroute__antenna__violating__nets")
drv = sum(metric(f"{log}/6_report.json", f"finish__timing__drv__{k}")
          for k in ("max_slew", "max_cap", "max_fanout"))

# KLayout DRC: every marker, by rule; density rules are the chip's.
root = ET.parse(f"{rep}/6_drc.lyrdb").getroot()
about = {c.findtext("name"): c.findtext("description") or ""
         for c in root.iter("category")}
local, chip = 0, []
for item in root.find("items"):
    rule = item.findtext("category").strip("'")
    text = about.get(rule, "")
    if "density" in text or "coverage ratio" in text:
        chip.append(rule)
    else:
        local += 1
count = open(f"{rep}/6_drc_count.rpt").read().split()
if len(count) != 1 or int(count[0]) != local + len(chip):
    sys.exit("flow: 6_drc_count.rpt disagrees with 6_drc.lyrdb")

setup, hold = slack(f"{run}/sta_max.log"), slack(f"{run}/sta_min.log")
lines = [
    f"# flow: {flow_s} s; route DRC {route}, antenna nets {antenna}, "
    f"slew/cap/fanout {drv}, KLayout local rules {local}",
    f"# chip-level density rules not counted: {len(chip)} ({' '.join(sorted(chip))})",
    f"setup_slack_ns = {setup:.4f}",
    f"hold_slack_ns = {hold:.4f}",
    f"violations = {route + antenna + drv + local}",
]
open(f"{run}/figures.txt", "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
EOF

# ---- clock gate's enable: a flop of the gate's own clock ----------------------------
python3 "$root/flow/gate_check.py" "$res/6_final.v" "$lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
    | tee -a "$run/figures.txt"
[ "${PIPESTATUS[0]}" -eq 0 ] || { echo "flow: the clock-gate check failed" >&2; exit 1; }
