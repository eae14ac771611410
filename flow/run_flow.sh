#!/usr/bin/env bash
# adc8 control logic through the stock OpenROAD flow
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
