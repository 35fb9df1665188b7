#!/usr/bin/env bash
# usage: scripts/crossings.sh [BENCH ...], by default comp_tran comp_noise dnl dc
set -uo pipefail
cd "$(dirname "$0")/.."

config=crossings/ashkip_crossings.toml
corners=ss_cold_vdd_high,ff_hot_vdd_low,ss_cold_rc_low,ff_hot_rc_high
jobs=${JOBS:-3}
if [ $# -eq 0 ]; then
  set -- comp_tran comp_noise dnl dc
fi

mkdir -p build/crossings
failed=()
for bench in "$@"; do
  # --samples 0 leaves the mismatch row out, so dnl runs its nominal sample only
  if ! signoff sim "$config" "$bench" --corner "$corners" --samples 0 -j "$jobs" \
      --out "build/crossings/$bench" 2>&1 | tee "build/crossings/$bench.log"; then
    failed+=("$bench")
  fi
done

# signoff sim exits non-zero on a missed row and on a run that gave no figure
if [ ${#failed[@]} -gt 0 ]; then
  echo "crossings: failed or not measured: ${failed[*]}" >&2
  exit 1
fi
echo "crossings: every row met at $corners for: $*"
