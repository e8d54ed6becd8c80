#!/usr/bin/env bash
# Mismatch behind the comparator's CMRR
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="${BUILD_DIR:-$root/build/cmrr_study}"
netlist="${NETLIST:-$root/cells/comparator.spice}"
extracted="${EXTRACTED:-}"
seeds="${SEEDS:-30}"
group_seeds="${GROUP_SEEDS:-60}"
workers="${WORKERS:-3}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
[ "$workers" -ge 1 ] && [ "$workers" -le 3 ] || { echo "cmrr_study: WORKERS must be 1 to 3, not $workers" >&2; exit 1; }
for needed in "$netlist" "$here/cmrr.sp" "$here/pair_split.sp" ${extracted:+"$extracted"}; do
    [ -s "$needed" ] || { echo "cmrr_study: $needed is missing or empty" >&2; exit 1; }
done

# kit mismatch parameters, as device_parameter
parameters="nmos_delvto nmos_factuo nmos_dw nmos_dl pmos_delvto pmos_factuo pmos_dw pmos_dl"

# Set every other spread to 1e-30 rather than 0, because ngspice skips the draw of a zero
# spread and would shift every later instance's draws.
only() {
    local keep=$1 line=".param" parameter
    for parameter in $parameters; do
        [ "$parameter" = "$keep" ] || line="$line sg13g2_hv_${parameter}_mm=1e-30"
    done
    echo "$line"
}

# run the CMRR deck once: experiment seed section temp vdd netlist extra-cards
one() {
    local experiment=$1 seed=$2 section=$3 temp=$4 vdd=$5 cell=$6 extra=$7
    local folder="$build/$experiment/seed$seed"
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    echo "set num_threads=1" >> "$folder/.spiceinit"
    cp "$here/cmrr.sp" "$folder/"
    cp "$cell" "$folder/comparator.spice"
    printf '.option seed=%s\n.lib cornerMOShv.lib %s\n.temp %s\n.param vdd=%s vcm=1.2 ibias=200n cload=1p\n%s\n' \
        "$seed" "$section" "$temp" "$vdd" "$extra" > "$folder/setup.inc"
    (cd "$folder" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b cmrr.sp > output.log 2>&1) || {
        echo "cmrr_study: ngspice failed in $folder" >&2
        return 1
    }
    local low change step
    low=$(awk '$1 == "offset_low_uv" && $2 == "=" { print $3 }' "$folder/output.log")
    change=$(awk '$1 == "change_uv" && $2 == "=" { print $3 }' "$folder/output.log")
    step=$(awk '$1 == "step_uv" && $2 == "=" { print $3 }' "$folder/output.log")
    if [ -z "$low" ] || [ -z "$change" ] || [ -z "$step" ]; then
        echo "cmrr_study: no offset in $folder/output.log" >&2
        return 1
    fi
    echo "$experiment $seed $low $change $step"
}

# run the split pair once: name process dl_nm body_follows drain_follows
split() {
    local name=$1 process=$2 dl=$3 body=$4 drain=$5
    local folder="$build/pair_split/$name"
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    echo "set num_threads=1" >> "$folder/.spiceinit"
    cp "$here/pair_split.sp" "$folder/"
    printf '.lib cornerMOShv.lib mos_%s\n.temp 27\n.param dl_nm=%s half_tail=0.6863u drain=2.1326 vsb_low=0.3222 body_follows=%s drain_follows=%s\n' \
        "$process" "$dl" "$body" "$drain" > "$folder/setup.inc"
    (cd "$folder" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b pair_split.sp > output.log 2>&1) || {
        echo "cmrr_study: ngspice failed in $folder" >&2
        return 1
    }
    local change moved
    change=$(awk '$1 == "change_uv" && $2 == "=" { print $3 }' "$folder/output.log")
    moved=$(awk '$1 == "source_change" && $2 == "=" { print $3 }' "$folder/output.log")
    if [ -z "$change" ] || [ -z "$moved" ]; then
        echo "cmrr_study: no offset change in $folder/output.log" >&2
        return 1
    fi
    echo "$name $change $moved"
}
export -f one split only
export build here parameters PDK_ROOT

# Switch off every group but the kept ones with the kit's mm_ok instance parameter.
keep_groups() {
    local groups=$1 out=$2 group
    for group in $groups; do
        grep -q "^X${group}_[0-9]" "$netlist" || { echo "cmrr_study: $netlist has no group $group" >&2; exit 1; }
    done
    awk -v keep="$groups" 'BEGIN { count = split(keep, names, " "); for (i = 1; i <= count; i++) kept[names[i]] = 1 }
        /^X/ { group = substr($1, 2); sub(/_[0-9]+$/, "", group); if (!(group in kept)) $0 = $0 " mm_ok=0" }
        { print }' "$netlist" > "$out"
}

# lengthen or shorten M2 by 3 nm
shift_m2() {
    local length=$1 out=$2
    grep -q "^XM2_.* l=0.6u" "$netlist" || { echo "cmrr_study: $netlist has no M2 at L = 0.6 um" >&2; exit 1; }
    sed "/^XM2_/ s/ l=0.6u / l=${length}u /" "$netlist" > "$out"
}

# run a list of points and check that every one gave figures
run_points() {
    local points=$1 results=$2
    xargs -P "$workers" -L 1 bash -c "$3" _ < "$points" > "$results"
    local expected found
    expected=$(wc -l < "$points")
    found=$(wc -l < "$results")
    [ "$found" -eq "$expected" ] || { echo "cmrr_study: $found of $expected runs in $points gave figures" >&2; exit 1; }
}

echo "cmrr_study: $netlist, runs in $build, $workers at once"
rm -rf "$build"
mkdir -p "$build/netlists"
all_off=$(only none)

# list the by-parameter runs at tt, with every spread and with one at a time
cells="schematic:$netlist${extracted:+ extracted:$extracted}"
for entry in $cells; do
    view=${entry%%:*}
    cell=${entry#*:}
    echo "${view}_nominal 1 mos_tt_mismatch 27 3.3 $cell $all_off"
    for seed in $(seq 1 "$seeds"); do
        echo "${view}_all $seed mos_tt_mismatch 27 3.3 $cell"
        for parameter in $parameters; do
            echo "${view}_$parameter $seed mos_tt_mismatch 27 3.3 $cell $(only "$parameter")"
        done
    done
done > "$build/parameter_points.txt"
echo "cmrr_study: $(wc -l < "$build/parameter_points.txt") runs by mismatch parameter"
run_points "$build/parameter_points.txt" "$build/parameter.txt" 'one "$1" "$2" "$3" "$4" "$5" "$6" "${*:7}"'

# list the by-group runs, with only one group's mismatch on
for entry in "pair:M1 M2" "load:M3 M4" "tail:MB MT MTC" "second:M5 M6" "bias:MBN MBC MPB MPC"; do
    name=${entry%%:*}
    keep_groups "${entry#*:}" "$build/netlists/$name.spice"
    for seed in $(seq 1 "$group_seeds"); do
        echo "group_$name $seed mos_tt_mismatch 27 3.3 $build/netlists/$name.spice"
    done
done > "$build/group_points.txt"
echo "cmrr_study: $(wc -l < "$build/group_points.txt") runs by device group"
run_points "$build/group_points.txt" "$build/group.txt" 'one "$1" "$2" "$3" "$4" "$5" "$6" ""'

# list the in-cell length runs at each CI corner, on the typical models of the corner
shift_m2 0.603 "$build/netlists/m2_longer.spice"
shift_m2 0.597 "$build/netlists/m2_shorter.spice"
for corner in tt:27:3.3 ss:-40:2.7 ff:125:3.6; do
    IFS=: read -r process temp vdd <<< "$corner"
    echo "corner_${process}_longer 1 mos_$process $temp $vdd $build/netlists/m2_longer.spice"
    echo "corner_${process}_shorter 1 mos_$process $temp $vdd $build/netlists/m2_shorter.spice"
done > "$build/corner_points.txt"
echo "cmrr_study: $(wc -l < "$build/corner_points.txt") runs with M2 3 nm longer or shorter"
run_points "$build/corner_points.txt" "$build/corner.txt" 'one "$1" "$2" "$3" "$4" "$5" "$6" ""'

# list the split-pair runs: as in the cell, with VSB held, with VDS held, with both held
for mode in cell:0:0 vsb_held:1:0 vds_held:0:1 both_held:1:1; do
    IFS=: read -r name body drain <<< "$mode"
    echo "${name}_longer tt 3 $body $drain"
    echo "${name}_shorter tt -3 $body $drain"
done > "$build/split_points.txt"
run_points "$build/split_points.txt" "$build/split.txt" 'split "$@"'

# print the tables
views="schematic${extracted:+ extracted}"
echo
echo "Offset change over vcm 0.9 V to 1.5 V at tt, 3.3 V, 27 C, seeds 1 to $seeds (uV, about the nominal run)"
printf '%-22s %8s %8s %9s %9s\n' run rms_uv mean_uv range_db step_db
awk -v views="$views" -v parameters="all $parameters" '
    FNR == NR { if ($1 ~ /_nominal$/) nominal[$1] = $4; next }
    $1 ~ /_nominal$/ { next }
    { view = $1; sub(/_.*$/, "", view); part = $4 - nominal[view "_nominal"]
      count[$1]++; square[$1] += part * part; sum[$1] += part
      size = $4 < 0 ? -$4 : $4
      if (size > worst[$1]) worst[$1] = size
      if ($5 > step[$1]) step[$1] = $5 }
    END {
        split(views, viewlist, " "); split(parameters, parameterlist, " ")
        for (v = 1; v in viewlist; v++) {
            name = viewlist[v] "_nominal"; size = nominal[name] < 0 ? -nominal[name] : nominal[name]
            printf "%-22s %8s %8.2f %9.2f %9s\n", name, "-", nominal[name], 20 * log(0.6e6 / size) / log(10), "-"
            for (p = 1; p in parameterlist; p++) {
                name = viewlist[v] "_" parameterlist[p]
                printf "%-22s %8.2f %8.2f %9.2f %9.2f\n", name, sqrt(square[name] / count[name]), sum[name] / count[name],
                    20 * log(0.6e6 / worst[name]) / log(10), 20 * log(0.05e6 / step[name]) / log(10)
            }
        }
    }' "$build/parameter.txt" "$build/parameter.txt"

echo
echo "The five seeds of lowest CMRR: each parameter's part of the change (uV, about the nominal run)"
for view in $views; do
    awk -v view="$view" -v others="nmos_delvto nmos_factuo nmos_dw pmos_delvto pmos_factuo pmos_dw pmos_dl" '
        $1 == view "_nominal" { nominal = $4; next }
        index($1, view "_") == 1 { part = $1; sub(view "_", "", part); change[$2, part] = $4; seeds[$2] = 1 }
        END {
            printf "%-10s %5s %9s %9s %9s %9s %9s\n", view, "seed", "all", "nmos_dl", "rest", "sum", "range_db"
            split(others, otherlist, " ")
            for (seed in seeds) {
                rest = 0
                for (o = 1; o in otherlist; o++) rest += change[seed, otherlist[o]] - nominal
                dl = change[seed, "nmos_dl"] - nominal
                size = change[seed, "all"] < 0 ? -change[seed, "all"] : change[seed, "all"]
                printf "%-10s %5d %9.1f %9.1f %9.1f %9.1f %9.2f\n", view, seed, change[seed, "all"] - nominal, dl, rest, dl + rest,
                    20 * log(0.6e6 / size) / log(10)
            }
        }' "$build/parameter.txt" | { read -r header; echo "$header"; sort -k7,7n | head -5; }
done

echo
echo "Offset change with one group's mismatch on, seeds 1 to $group_seeds, schematic (uV, about the nominal run)"
printf '%-22s %8s %8s\n' run rms_uv mean_uv
nominal=$(awk '$1 == "schematic_nominal" { print $4 }' "$build/parameter.txt")
awk -v nominal="$nominal" -v groups="pair load tail second bias" '
    { part = $4 - nominal; count[$1]++; square[$1] += part * part; sum[$1] += part }
    END {
        split(groups, grouplist, " ")
        for (g = 1; g in grouplist; g++) {
            name = "group_" grouplist[g]
            printf "%-22s %8.2f %8.2f\n", name, sqrt(square[name] / count[name]), sum[name] / count[name]
        }
    }' "$build/group.txt"

echo
echo "M2 3 nm longer and shorter in the cell, typical models of each CI corner (offset change, uV)"
printf '%-8s %10s %10s %10s %14s %14s\n' corner longer shorter uv_per_nm sigma_4_inst sigma_16_inst
awk '
    { name = $1; sub(/^corner_/, "", name); process = name; sub(/_.*$/, "", process); side = name; sub(/^[a-z]+_/, "", side)
      change[process, side] = $4 }
    END {
        split("tt ss ff", processes, " ")
        for (c = 1; c in processes; c++) {
            process = processes[c]
            slope = (change[process, "longer"] - change[process, "shorter"]) / 6
            size = slope < 0 ? -slope : slope
            printf "%-8s %10.1f %10.1f %10.2f %14.1f %14.1f\n", process, change[process, "longer"], change[process, "shorter"], slope,
                size * 3 * sqrt(2 / 4), size * 3 * sqrt(2 / 16)
        }
    }' "$build/corner.txt"

echo
echo "Input pair with side b 3 nm longer or shorter, tt, 27 C (offset change over vcm 0.9 V to 1.5 V, uV)"
printf '%-12s %10s %10s %10s %10s\n' mode longer shorter uv_per_nm source_v
awk '
    { mode = $1; sub(/_(longer|shorter)$/, "", mode); side = $1; sub(/^.*_/, "", side); change[mode, side] = $2; moved[mode] = $3 }
    END {
        split("cell vsb_held vds_held both_held", modes, " ")
        for (m = 1; m in modes; m++) {
            mode = modes[m]
            printf "%-12s %10.1f %10.1f %10.2f %10.3f\n", mode, change[mode, "longer"], change[mode, "shorter"],
                (change[mode, "longer"] - change[mode, "shorter"]) / 6, moved[mode]
        }
    }' "$build/split.txt"
