#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
cells=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
out=${1:-$root/build/ctrl}

# abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
case "${TERM:-dumb}" in
    dumb) export TERM=xterm ;;
esac

mkdir -p "$out"
rm -f "$out/ashkip_ctrl.json" "$out/ashkip_ctrl.spice"

# lpflow cells need extra supplies and probe cells carry metal on every layer
dont_use="-dont_use *lpflow* -dont_use *probe*"

yosys -q -l "$out/yosys.log" -p "
read_liberty -lib $liberty
read_slang $root/rtl/ashkip_ctrl.sv --top ashkip_ctrl
hierarchy -check -top ashkip_ctrl
synth -top ashkip_ctrl -flatten
dfflibmap -liberty $liberty $dont_use
abc -liberty $liberty $dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
stat -liberty $liberty
write_json $out/ashkip_ctrl.json
write_verilog -noattr $out/ashkip_ctrl.v
"

python3 "$root/scripts/json_to_spice.py" "$out/ashkip_ctrl.json" "$cells/spice/sky130_fd_sc_hd.spice" \
    "$out/ashkip_ctrl.spice"
test -s "$out/ashkip_ctrl.spice"
