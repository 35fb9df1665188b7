#!/usr/bin/env bash
# The transistor view runs with setting C (a 1 ns step ceiling), because the 10 ns ceiling once
# let a counter flip-flop lose its state between two time points. It costs about 13 minutes of
# CPU a frame, so the four runs take hours.
# JOBS runs that many of them at once.
set -euo pipefail
cd "$(dirname "$0")/.."

config=views/ashkip_views.toml
out=build/views/gates
corners=${CORNERS:-tt ss_cold}
jobs=${JOBS:-1}

mkdir -p "$out"
python3 -m ashkip_meas.views stimulus gates > build/views/gates.spice

# one run per view and corner
run() {
    local view=$1 corner=$2
    local folder=$out/${view}_$corner
    rm -f "$folder.failed"
    /usr/bin/time -f "cpu_s %U %S" -o "$folder.time" \
        signoff sim "$config" "gates_$view" --corner "$corner" -j 1 --out "$folder" > "$folder.log" 2>&1 \
        || touch "$folder.failed"
}

for corner in $corners; do
    for view in c cosim; do
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
            wait -n
        done
        run "$view" "$corner" &
    done
done
wait

status=0

# readings of both views, cycle by cycle
for corner in $corners; do
    vdd=$(python3 -c 'import sys, tomllib
limits = tomllib.load(open("signoff/ashkip.limits.toml", "rb"))
print(next(c["vdd"] for c in limits["corner"] if c["name"] == sys.argv[1]))' "$corner")
    echo "== $corner"
    for view in c cosim; do
        folder=$out/${view}_$corner
        cat "$folder.log"
        if [ -e "$folder.failed" ]; then
            echo "$view at $corner failed"
            status=1
        fi
        cpu=$(awk '$1 == "cpu_s" {print $2 + $3}' "$folder.time" 2>/dev/null || true)
        steps=$(grep -h "Transient timepoints" "$folder"/spec/gates_$view/*/run.log 2>/dev/null || echo "no run.log")
        echo "$view: ${cpu:-unknown} s of CPU in all, $steps"
    done
    python3 -m ashkip_meas.views compare \
        "$out/c_$corner/spec/gates_c/$corner/gates.txt" \
        "$out/cosim_$corner/spec/gates_cosim/$corner/gates.txt" --vdd "$vdd" || status=1
done
exit $status
