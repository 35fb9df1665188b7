#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_FOLDER" >&2
    exit 2
fi
mkdir -p "$1"
work=$(cd "$1" && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
case "${TERM:-dumb}" in
    dumb) export TERM=xterm ;;
esac

for tool in yosys openroad make python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# a stale report must never be read as this run's
rm -rf "$work/synth" "$work/logs" "$work/objects" "$work/reports" "$work/results"
log=$work/flow.log
: > "$log"

fail() {
    echo "flow: $1, see $log" >&2
    tail -n 30 "$log" >&2
    exit 1
}

# synthesis
bash "$root/scripts/synth_ctrl.sh" "$work/synth" >> "$log" 2>&1 || fail "synthesis failed"

# place and route
# The flow's own output holds lines of the form "name = number", so it is kept off stdout,
# where every such line would be read as a figure.
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish >> "$log" 2>&1 \
    || fail "OpenROAD flow failed"

# figures
cd "$root"
python3 -m ashkip_meas.flow "$work/reports/sky130hd/ashkip_ctrl/base" \
    "$work/logs/sky130hd/ashkip_ctrl/base"
