#!/usr/bin/env bash
# Tail margins of the comparator over corners, vcm and ibias
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="${BUILD_DIR:-$root/build/tail_window}"
netlist="${NETLIST:-$root/cells/comparator.spice}"
deck="$root/sim/hand_sizing/op.sp"
workers="${WORKERS:-2}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
for needed in "$netlist" "$deck"; do
    [ -s "$needed" ] || { echo "tail_window: $needed is missing or empty" >&2; exit 1; }
done

# corners as process:vdd:temp, CI corners first, then the crossings
corners="tt:3.3:27 ss:2.7:-40 ff:3.6:125 ff:2.7:125 sf:2.7:-40 sf:2.7:125 sf:3.6:-40 sf:3.6:125 fs:2.7:-40 fs:2.7:125 fs:3.6:-40 fs:3.6:125"

# run one operating point in its own folder
one() {
    local process=$1 vdd=$2 temp=$3 vcm=$4 ibias=$5
    local folder="$build/${process}_${vdd}_${temp}_${vcm}_${ibias}"
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$netlist" "$deck" "$folder/"
    printf '.lib cornerMOShv.lib mos_%s\n.temp %s\n.param vdd=%s vcm=%s ibias=%s cload=1p\n' \
        "$process" "$temp" "$vdd" "$vcm" "$ibias" > "$folder/corner.inc"
    (cd "$folder" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b op.sp > output.log 2>&1) || {
        echo "tail_window: ngspice failed in $folder" >&2
        return 1
    }
    local mt mtc
    mt=$(awk '$1 == "mt_margin_mv" && $2 == "=" { print $3 }' "$folder/output.log")
    mtc=$(awk '$1 == "mtc_margin_mv" && $2 == "=" { print $3 }' "$folder/output.log")
    if [ -z "$mt" ] || [ -z "$mtc" ]; then
        echo "tail_window: no margin in $folder/output.log" >&2
        return 1
    fi
    printf '%s %s %s %s %s %.1f %.1f\n' "$process" "$vdd" "$temp" "$vcm" "$ibias" "$mt" "$mtc"
}
export -f one
export build netlist deck PDK_ROOT

# list the points and run them
echo "tail_window: $netlist, runs in $build, $workers at once"
rm -rf "$build"
mkdir -p "$build"
for corner in $corners; do
    IFS=: read -r process vdd temp <<< "$corner"
    for vcm in 0.9 1.5; do
        for ibias in 150n 200n 250n; do
            echo "$process $vdd $temp $vcm $ibias"
        done
    done
done > "$build/points.txt"
xargs -P "$workers" -L 1 bash -c 'one "$@"' _ < "$build/points.txt" > "$build/margins.txt"
expected=$(wc -l < "$build/points.txt")
found=$(wc -l < "$build/margins.txt")
[ "$found" -eq "$expected" ] || { echo "tail_window: $found of $expected points gave margins" >&2; exit 1; }

# print the table
printf '%-7s %4s %4s %4s %6s %8s %8s\n' process vdd temp vcm ibias mt_mv mtc_mv
sort -k1,1 -k2,2 -k3,3n -k4,4 -k5,5 "$build/margins.txt" | \
    awk '{ printf "%-7s %4s %4s %4s %6s %8.1f %8.1f\n", $1, $2, $3, $4, $5, $6, $7 }'
