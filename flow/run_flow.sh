#!/usr/bin/env bash
# adc8: the kit's stock OpenROAD flow on the control logic, RTL to detailed route and the final timing
#
#   flow/run_flow.sh [OUT]     OUT: the work folder (default $SIGNOFF_DIR, else build/flow)
#
# Prints route_violations, setup_slack_ns and hold_slack_ns read from the flow's own reports,
# and exits non-zero when the flow fails or a report can't be read.
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/flow}}"
mkdir -p "$out"
out="$(cd "$out" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
for tool in openroad yosys klayout make python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

# Every folder of the run lies in OUT; the flow starts there, so tools' side files stay out of FLOW_HOME.
# The flow tracks its sources but not its settings: each run starts afresh.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/src" "$out/flow.log"
export WORK_HOME="$out"
# Yosys's abc hangs on a long TMPDIR without a terminal
export TMPDIR=/tmp
# The mapped clock gate names its instance 'cell', a keyword to slang: read it as Verilog-2001 without configs
mkdir -p "$out/src"
gate="$out/src/adc_clock_gate.v"
{ echo '`begin_keywords "1364-2001-noconfig"'; cat "$root/rtl/sg13g2/adc_clock_gate.v"; echo '`end_keywords'; } >"$gate"
export ADC8_CLOCK_GATE="$gate"

log="$out/flow.log"
start=$(date +%s)
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" \
        OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" finish) >"$log" 2>&1; then
  tail -40 "$log" >&2
  echo "flow: the flow failed; see $log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s in $out" >&2

exec python3 "$here/flow_report.py" "$out" --design adc_ctrl --platform ihp-sg13g2 \
  --corners slow fast --require-cell sg13g2_lgcp_1
