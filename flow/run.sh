#!/bin/bash
# ---------------------------------------------------------------------------------------------------------------
# run.sh: chop_clock through ORFS's stock sky130hd flow, with figures
# ---------------------------------------------------------------------------------------------------------------
# signoff's command bench "flow" (signoff/inc/logic.toml). Synthesis to route, the final report and KLayout's DRC
# of the final GDS, with CORNERS = slow fast (flow/chop_clock/config.mk) and the SDC's 5 % derate, in
# $SIGNOFF_DIR/orfs, else build/flow. Prints drc_violations (detailed routing, antenna and KLayout),
# setup_slack_ns and hold_slack_ns (worst over both corners, from the final report's metrics). Fails on a missing
# figure or report.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}
work=${work:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# abc hangs with a long TMPDIR and a dumb terminal
export TMPDIR=/tmp
[[ ${TERM:-dumb} == dumb ]] && export TERM=vt100
for t in make yosys openroad klayout python3; do
  command -v "$t" > /dev/null || { echo "run.sh: $t not found" >&2; exit 1; }
done
[[ -f $flow_home/Makefile ]] || { echo "run.sh: no ORFS at $flow_home" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/chop_clock/config.mk" WORK_HOME="$work" NUM_CORES=2 finish drc \
  > "$work/flow.log" 2>&1 \
  || { tail -40 "$work/flow.log" >&2; echo "run.sh: the flow failed ($work/flow.log)" >&2; exit 1; }

logs=$work/logs/sky130hd/chop_clock/base
reports=$work/reports/sky130hd/chop_clock/base
results=$work/results/sky130hd/chop_clock/base
python3 - "$logs" "$reports" "$results" <<'PY'
import json, re, sys
logs, reports, results = sys.argv[1:]

def fail(why):
    sys.exit("run.sh: " + why)

def metric(stage, key):
    try:
        value = json.load(open(f"{logs}/{stage}.json"))[key]
    except (OSError, ValueError, KeyError):
        fail(f"no {key} in {logs}/{stage}.json")
    if not isinstance(value, (int, float)):
        fail(f"{key} is {value!r}")
    return value

sdc = open(f"{results}/6_final.sdc").read()
if not (re.search(r"set_timing_derate -early 0\.95", sdc) and re.search(r"set_timing_derate -late 1\.05", sdc)):
    fail("the final SDC lost the 5 % derate")
rpt = open(f"{reports}/6_finish.rpt").read()
if "Corner: slow" not in rpt or "Corner: fast" not in rpt:
    fail("the final report does not show both corners")
try:
    klayout = int(open(f"{reports}/6_drc_count.rpt").read().strip())
except (OSError, ValueError):
    fail("no KLayout DRC count in 6_drc_count.rpt")
route = metric("5_2_route", "detailedroute__route__drc_errors")
antenna = metric("5_2_route", "detailedroute__antenna__violating__nets")
setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
print(f"drc: {route} after detailed routing, {antenna} nets breaking the antenna rule, {klayout} from KLayout's "
      "deck on the final GDS")
print(f"drc_violations = {route + antenna + klayout}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
PY
