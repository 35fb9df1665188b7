#!/usr/bin/env bash
# usage: scripts/crossings.sh [BENCH ...], by default comp_tran comp_noise dnl dc and every drawn
# leaf's own bench; a leaf's bench is named LEAF:BENCH
set -uo pipefail
cd "$(dirname "$0")/.."

corners=ss_cold_vdd_high,ff_hot_vdd_low,ss_cold_rc_low,ff_hot_rc_high
jobs=${JOBS:-3}
if [ $# -eq 0 ]; then
  set -- comp_tran comp_noise dnl dc comparator:decision dac_switch:ron tgate:track top_reset:leak
fi

mkdir -p build/crossings
failed=()
for entry in "$@"; do
  case $entry in
    *:*) config=crossings/${entry%%:*}.toml; bench=${entry#*:}; out=${entry%%:*}_$bench ;;
    *) config=crossings/ashkip_crossings.toml; bench=$entry; out=$bench ;;
  esac
  # --samples 0 leaves the mismatch rows out, so dnl runs its nominal sample only
  if ! signoff sim "$config" "$bench" --corner "$corners" --samples 0 -j "$jobs" \
      --out "build/crossings/$out" 2>&1 | tee "build/crossings/$out.log"; then
    failed+=("$entry")
  fi
done

# signoff sim exits non-zero on a missed row and on a run that gave no figure
if [ ${#failed[@]} -gt 0 ]; then
  echo "crossings: failed or not measured: ${failed[*]}" >&2
  exit 1
fi
echo "crossings: every row met at $corners for: $*"
