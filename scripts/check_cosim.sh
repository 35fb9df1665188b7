#!/usr/bin/env bash
# Stops the ngspice run that called it when the Icarus image of the control is missing or older
# than the gate netlist, because the run would then simulate another control than the one built.
root=$(cd "$(dirname "$0")/.." && pwd)
image=$root/build/ctrl/ashkip_ctrl_cosim
gates=$root/build/ctrl/ashkip_ctrl.v

if [ -f "$image" ] && [ "$image" -nt "$gates" ]; then
    exit 0
fi
if [ -f "$image" ]; then
    echo "error: the Icarus image $image is older than the gate netlist $gates; run make ctrl"
else
    echo "error: no Icarus image $image; run make ctrl"
fi

# ngspice runs this through a shell, so stop the nearest ngspice above it
process=$PPID
while [ "${process:-1}" -gt 1 ]; do
    if [ "$(ps -o comm= -p "$process")" = ngspice ]; then
        kill "$process"
        break
    fi
    process=$(ps -o ppid= -p "$process" | tr -d ' ')
done
exit 1
