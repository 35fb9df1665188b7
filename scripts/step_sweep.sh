#!/usr/bin/env bash
# An 800 LSB step placed in each cycle of a full frame, co-simulated control. Each corner and
# direction is one signoff sim sweep of twelve runs; JOBS runs that many at once. Then full-scale
# steps in both directions into a windowed frame at the ends of the operating range.
set -euo pipefail
cd "$(dirname "$0")/.."

config=views/ashkip_views.toml
out=build/views/step
corners=${CORNERS:-tt ff_hot}
targets=${TARGETS:-900 100}
jobs=${JOBS:-1}
cycles=0,1,2,3,4,5,6,7,8,9,10,11

mkdir -p "$out"
status=0
for corner in $corners; do
    for target in $targets; do
        folder=$out/${corner}_to_$target
        /usr/bin/time -f "cpu_s %U %S" -o "$folder.time" \
            signoff sim "$config" step --corner "$corner" --at "step_cycle=$cycles" --at "step_to=$target" \
            -j "$jobs" --out "$folder" || status=1
        awk '$1 == "cpu_s" {print "CPU: " $2 + $3 " s for twelve runs"}' "$folder.time" || true
    done
done

python3 -m ashkip_meas.views sweep "$out/*/spec/step/*" || status=1

window_out=build/views/step_window
window_corners=${WINDOW_CORNERS:-ss_cold ff_hot}
mkdir -p "$window_out"
for corner in $window_corners; do
    for pair in "1000 20" "20 1000"; do
        set -- $pair
        signoff sim "$config" step_window --corner "$corner" --at "step_from=$1" --at "step_to=$2" \
            --out "$window_out/${corner}_$1_to_$2" || status=1
    done
done

python3 -m ashkip_meas.step_window table "$window_out/*/spec/step_window/*" || status=1
exit $status
