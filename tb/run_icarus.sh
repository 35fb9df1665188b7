#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
cells=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog
if [ -n "${ICARUS_WORK:-}" ]; then
    work=$ICARUS_WORK
    mkdir -p "$work"
else
    work=$(mktemp -d /tmp/ashkip_icarus.XXXXXX)
    trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s tb_ashkip_ctrl -o "$work/tb_ashkip_ctrl.vvp" \
    "$root/tb/tb_ashkip_ctrl.sv" "$root/rtl/ashkip_ctrl.sv" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

status=0
vvp -n "$work/tb_ashkip_ctrl.vvp" | tee "$work/tb_ashkip_ctrl.log" || status=$?

# a run that stops before its closing line has failed too
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/tb_ashkip_ctrl.log" | tail -1 || true)
if [ -z "$summary" ]; then
    echo "run_icarus: no closing line" >&2
    exit 1
fi
failed=$(echo "$summary" | sed -E 's/.* ([0-9]+) failed/\1/')
if [ "$status" -ne 0 ] || [ "$failed" -ne 0 ]; then
    exit 1
fi
