#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
cells=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:?logic: SIGNOFF_DIR is not set}

fail() {
    echo "logic: $*" >&2
    exit 1
}

comparator=model
case "${1:-}" in
    "") ;;
    --behavioural) comparator=behavioural ;;
    *) fail "unknown option $1" ;;
esac

mkdir -p "$work"
cd "$work"

# comparator of the bench
defines=(-DFUNCTIONAL "-DUNIT_DELAY=#0")
sources=("$root/tb/tb_ashkip_ctrl.sv" "$root/rtl/ashkip_ctrl.sv" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
plusargs=()
if [ "$comparator" = model ]; then
    model=$root/model/ashkip_model.sv
    params=$root/tests/cases/model_ideal.params
    [ -f "$model" ] || fail "no model at $model"
    [ -f "$params" ] || fail "no model parameters at $params"
    sources+=("$model")
    plusargs=("+params=$params" "+seed=1")
else
    defines+=(-DBEHAVIOURAL_COMPARATOR)
fi

# gate netlist for the reset test, kept out of build/ctrl
bash "$root/scripts/synth_ctrl.sh" "$work/ctrl" > synth.log 2>&1 || {
    tail -20 synth.log >&2
    fail "synthesis failed"
}

# logic bench on the RTL
iverilog -g2012 "${defines[@]}" -s tb_ashkip_ctrl -o logic.vvp "${sources[@]}" > logic_compile.log 2>&1 || {
    cat logic_compile.log >&2
    fail "logic bench does not compile"
}
vvp -n logic.vvp "${plusargs[@]}" > logic.log 2>&1 || {
    tail -20 logic.log >&2
    fail "logic bench stopped"
}
grep -E '^fail at' logic.log | head -20 >&2 || true
grep -qE '^[0-9]+ passed, [0-9]+ failed$' logic.log || fail "logic bench has no closing line"

# reset test on the gate netlist
iverilog -g2012 -DFUNCTIONAL "-DUNIT_DELAY=#0" -s tb_ashkip_reset -o reset.vvp \
    "$root/tb/tb_ashkip_reset.sv" "$work/ctrl/ashkip_ctrl.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    > reset_compile.log 2>&1 || {
    cat reset_compile.log >&2
    fail "reset test does not compile"
}
vvp -n reset.vvp > reset.log 2>&1 || {
    tail -20 reset.log >&2
    fail "reset test stopped"
}
grep -E 'unknown after reset$' reset.log >&2 || true
grep -qx 'reset test finished' reset.log || fail "reset test has no closing line"
grep -qE '^narrow results after reset [1-9][0-9]*$' reset.log || fail "reset test saw no narrow conversion"

# each figure exactly once
figure() {
    local lines
    lines=$(grep -E "^$2 = [0-9]+$" "$1" || true)
    [ -n "$lines" ] && [ "$(echo "$lines" | wc -l)" -eq 1 ] || fail "$2 missing or repeated in $1"
    echo "$lines"
}

failures=$(figure logic.log failures)
compared=$(figure logic.log compared)
unknown=$(figure reset.log unknown_outputs)
echo "logic: comparator $comparator, logs in $work" >&2
echo "$failures"
echo "$compared"
echo "$unknown"
