#!/usr/bin/env bash
# Per-instance mismatch of the hv devices
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="${BUILD_DIR:-$root/build/instance_mismatch}"
netlist="${NETLIST:-$root/cells/comparator.spice}"
extracted="${EXTRACTED:-}"
bench="$root/benches/offset.sp"
decks="${DECKS:-20}"
pairs="${PAIRS:-10}"
cell_seeds="${CELL_SEEDS:-200}"
all_seeds="${ALL_SEEDS:-1000}"
workers="${WORKERS:-3}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
[ "$workers" -ge 1 ] && [ "$workers" -le 3 ] || { echo "instance_mismatch: WORKERS must be 1 to 3, not $workers" >&2; exit 1; }
[ "$decks" -ge 2 ] && [ "$pairs" -ge 1 ] && [ "$cell_seeds" -ge 2 ] && [ "$all_seeds" -ge 2 ] ||
    { echo "instance_mismatch: DECKS, CELL_SEEDS and ALL_SEEDS must be 2 or more, PAIRS 1 or more" >&2; exit 1; }
for needed in "$netlist" "$bench" ${extracted:+"$extracted"}; do
    [ -s "$needed" ] || { echo "instance_mismatch: $needed is missing or empty" >&2; exit 1; }
done
command -v ngspice > /dev/null || { echo "instance_mismatch: ngspice is not on the path" >&2; exit 1; }

# The configurations and the bias below are those of the design with the pair unit at
# 20/0.6 um and ng = 4 and the load unit at 0.5/6 um, so refuse a netlist of another design.
for unit in "XM2_[0-9]* .* sg13_hv_nmos w=20u l=0.6u ng=4" "XM4_[0-9]* .* sg13_hv_pmos w=0.5u l=6u ng=1"; do
    [ "$(grep -c "^$unit$" "$netlist")" -gt 0 ] ||
        { echo "instance_mismatch: $netlist has no unit like \"$unit\", so its design is not the one this study measures" >&2; exit 1; }
done

# Bias of the pair and the load at tt, 27 C, vcm 0.9 V, from `jolly-pair size --explain`: tail 0.3223 V,
# d1 2.1326 V and ISS 1.3727 uA, so each side carries 0.6863 uA.
export source_v=0.3223 drain_v=2.1326 supply_v=3.3 side_current=0.6863e-6

# kit mismatch parameters, as device_parameter
export parameters="nmos_delvto nmos_factuo nmos_dw nmos_dl pmos_delvto pmos_factuo pmos_dw pmos_dl"

# Set every spread outside the kept set to 1e-30 rather than 0, because ngspice skips the
# draw of a zero spread and would shift every later instance's draws. Write a comment rather
# than a bare .param card when every spread is kept, because ngspice then fails now and then
# with "failed to parse .func" before it reads the deck.
spreads() {
    local keep=" $1 " line="" parameter
    for parameter in $parameters; do
        case "$keep" in
            *" $parameter "*) ;;
            *) line="$line sg13g2_hv_${parameter}_mm=1e-30" ;;
        esac
    done
    if [ -n "$line" ]; then echo ".param$line"; else echo "* every mismatch spread of the kit"; fi
}

# name the kept sets
kept() {
    case $1 in
        all) echo "$parameters" ;;
        none) echo "" ;;
        l) echo "nmos_dl pmos_dl" ;;
        w) echo "nmos_dw pmos_dw" ;;
        area) echo "nmos_delvto nmos_factuo pmos_delvto pmos_factuo" ;;
        *) echo "$1" ;;
    esac
}

# make a run folder with the kit's .spiceinit and one thread
folder() {
    rm -rf "$1"
    mkdir -p "$1"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$1/"
    echo "set num_threads=1" >> "$1/.spiceinit"
}

# run ngspice in a folder
simulate() {
    (cd "$1" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b run.sp > output.log 2>&1) || {
        echo "instance_mismatch: ngspice failed in $1" >&2
        return 1
    }
}

# Write the gate-sweep cards of one side: device instances width fingers length prefix drain
side_cards() {
    local device=$1 instances=$2 width=$3 fingers=$4 length=$5 prefix=$6 drain=$7 index body source
    if [ "$device" = nmos ]; then source=s body=0; else source=top body=top; fi
    for index in $(seq 1 "$instances"); do
        echo "x${prefix}_$index $drain g $source $body sg13_hv_$device w=${width}u l=${length}u ng=$fingers"
    done
}

# write the supplies of a device
supplies() {
    if [ "$1" = nmos ]; then
        printf 'vs s 0 dc %s\nvg g 0 dc %s\n' "$source_v" "$(awk -v s="$source_v" 'BEGIN { print s + 0.45 }')"
    else
        printf 'vtop top 0 dc %s\nvg g 0 dc %s\n' "$supply_v" "$(awk -v s="$supply_v" 'BEGIN { print s - 0.9 }')"
    fi
}

# write the gate sweep of a device
sweep() {
    if [ "$1" = nmos ]; then
        awk -v s="$source_v" 'BEGIN { printf "dc vg %.4f %.4f 0.001\n", s + 0.45, s + 0.85 }'
    else
        awk -v s="$supply_v" 'BEGIN { printf "dc vg %.4f %.4f -0.001\n", s - 0.9, s - 1.6 }'
    fi
}

# Run one Monte Carlo deck of device pairs: configuration device instances width fingers length
# current set seed. Each pair prints the difference of the gate-source voltages of its sides at
# the current, in mV, side a less side b.
pair_run() {
    local name=$1 device=$2 instances=$3 width=$4 fingers=$5 length=$6 current=$7 set=$8 seed=$9
    local place="$build/pairs/$name/$set/seed$seed" pair side sign level
    folder "$place"
    if [ "$device" = nmos ]; then sign="-"; else sign=""; fi
    level=$(awk -v i="$current" 'BEGIN { printf "%.6f", log(i) }')
    {
        echo "$name pairs, $set mismatch, seed $seed"
        printf '.option seed=%s\n.lib cornerMOShv.lib mos_tt_mismatch\n.temp 27\n%s\n\n' "$seed" "$(spreads "$(kept "$set")")"
        supplies "$device"
        for pair in $(seq 1 "$pairs"); do
            for side in a b; do
                echo "vd$side$pair d$side$pair 0 dc $drain_v"
                side_cards "$device" "$instances" "$width" "$fingers" "$length" "$side$pair" "d$side$pair"
            done
        done
        echo ".control"
        sweep "$device"
        for pair in $(seq 1 "$pairs"); do
            for side in a b; do
                echo "let log_$side$pair = ln(${sign}i(vd$side$pair))"
                echo "meas dc gate_$side$pair when log_$side$pair=$level"
            done
            if [ "$device" = nmos ]; then
                echo "let offset_$pair = (gate_a$pair - gate_b$pair) * 1e3"
            else
                echo "let offset_$pair = (gate_b$pair - gate_a$pair) * 1e3"
            fi
            echo "echo \"offset_$pair = \$&offset_$pair\""
        done
        printf '.endc\n.end\n'
    } > "$place/run.sp"
    simulate "$place"
    local found
    found=$(awk '$1 ~ /^offset_[0-9]+$/ && $2 == "=" && $3 ~ /^[-+0-9.eE]+$/ { count++ } END { print count + 0 }' "$place/output.log")
    if [ "$found" -ne "$pairs" ]; then
        echo "instance_mismatch: $found of $pairs offsets in $place/output.log" >&2
        return 1
    fi
    awk -v name="$name" -v set="$set" -v seed="$seed" '$1 ~ /^offset_[0-9]+$/ && $2 == "=" { print name, set, seed, $3 }' "$place/output.log"
}

# Run the typical models with side b as drawn, 3 nm longer, shorter, wider and narrower on every
# instance, and print each side's gate voltage and the gm/ID of the drawn side.
sensitivity_run() {
    local name=$1 device=$2 instances=$3 width=$4 fingers=$5 length=$6 current=$7
    local place="$build/sensitivity/$name" sign level variant
    folder "$place"
    if [ "$device" = nmos ]; then sign="-"; else sign=""; fi
    level=$(awk -v i="$current" 'BEGIN { printf "%.6f", log(i) }')
    {
        echo "$name sides 3 nm longer, shorter, wider and narrower"
        printf '.lib cornerMOShv.lib mos_tt\n.temp 27\n\n'
        supplies "$device"
        for variant in drawn:0:0 longer:0.003:0 shorter:-0.003:0 wider:0:0.003 narrower:0:-0.003; do
            IFS=: read -r label dl dw <<< "$variant"
            echo "vd$label d$label 0 dc $drain_v"
            side_cards "$device" "$instances" "$(awk -v w="$width" -v d="$dw" 'BEGIN { print w + d }')" "$fingers" \
                "$(awk -v l="$length" -v d="$dl" 'BEGIN { print l + d }')" "$label" "d$label"
        done
        echo ".control"
        sweep "$device"
        for label in drawn longer shorter wider narrower; do
            echo "let log_$label = ln(${sign}i(vd$label))"
            echo "meas dc gate_$label when log_$label=$level"
        done
        echo "let slope = abs(deriv(log_drawn))"
        echo "meas dc gm_id find slope when log_drawn=$level"
        echo "print gate_drawn gate_longer gate_shorter gate_wider gate_narrower gm_id"
        printf '.endc\n.end\n'
    } > "$place/run.sp"
    simulate "$place"
    awk -v name="$name" -v device="$device" '
        $2 == "=" && $1 ~ /^(gate_|gm_id)/ { value[$1] = $3 }
        END {
            split("gate_drawn gate_longer gate_shorter gate_wider gate_narrower gm_id", names, " ")
            for (n = 1; n in names; n++) if (!(names[n] in value)) { print "missing " names[n] > "/dev/stderr"; exit 1 }
            sign = device == "nmos" ? 1 : -1
            reference = device == "nmos" ? ENVIRON["source_v"] : ENVIRON["supply_v"]
            printf "%s %.6f %.5f %.5f %.3f\n", name, sign * (value["gate_drawn"] - reference),
                sign * (value["gate_longer"] - value["gate_shorter"]) / 6 * 1e3,
                sign * (value["gate_wider"] - value["gate_narrower"]) / 6 * 1e3, value["gm_id"]
        }' "$place/output.log" || { echo "instance_mismatch: no gate voltages in $place/output.log" >&2; return 1; }
}

# Run the offset bench on a cell at tt, 27 C, vcm 0.9 V: view netlist models set seed.
# The header follows signoff's run deck, with the kit sections of the typical or the mismatch models.
cell_run() {
    local view=$1 cell=$2 models=$3 set=$4 seed=$5
    local place="$build/cells/$view/$models/$set/seed$seed" suffix="" value
    folder "$place"
    [ "$models" = mismatch ] && suffix="_mismatch"
    cp "$cell" "$place/cells.spice"
    {
        echo "* offset bench on $view, $set mismatch, seed $seed"
        local library="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
        echo ".lib $library/cornerMOSlv.lib mos_tt$suffix"
        echo ".lib $library/cornerMOShv.lib mos_tt$suffix"
        echo ".lib $library/cornerRES.lib res_typ$suffix"
        echo ".lib $library/cornerCAP.lib cap_typ$suffix"
        echo ".lib $library/cornerHBT.lib hbt_typ$suffix"
        echo ".lib $library/cornerDIO.lib dio_tt"
        echo ".include $library/sg13g2_bondpad.lib"
        printf '.option seed=%s\n.temp 27\n.param vdd=3.3\n.param vcm=0.9\n.param ibias=2e-07\n.param cload=1e-12\n' "$seed"
        [ "$models" = mismatch ] && spreads "$(kept "$set")"
        echo ".include cells.spice"
        tail -n +2 "$bench"
    } > "$place/run.sp"
    simulate "$place"
    value=$(awk '$1 == "offset_mv" && $2 == "=" { print $3 }' "$place/output.log")
    [ -n "$value" ] || { echo "instance_mismatch: no offset in $place/output.log" >&2; return 1; }
    echo "$view $models $set $seed $value"
}

# Run the offset bench on the extracted netlist at tt and print the mean voltage of each group of
# pair and load terminals at the servo's last point, so that the wiring drop of each side shows.
wiring_run() {
    local cell=$1 place="$build/wiring" library="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    folder "$place"
    cp "$cell" "$place/cells.spice"
    awk '
        function net(node) { sub(/__.*/, "", node); return node }
        function add(group, node) { pins[group] = pins[group] " " node; count[group]++ }
        /^X/ {
            gate = net($3); drain = net($2); source = net($4)
            if ($6 == "sg13_hv_nmos" && (gate == "inn" || gate == "inp")) {
                side = gate == "inn" ? "m1" : "m2"
                if (drain == "tail") { add(side "_source", $2); add(side "_drain", $4) } else { add(side "_source", $4); add(side "_drain", $2) }
            }
            if ($6 == "sg13_hv_nmos" && gate == "vcasc" && drain == "tail") add("mtc_drain", $2)
            if ($6 == "sg13_hv_nmos" && gate == "vcasc" && source == "tail") add("mtc_drain", $4)
            if ($6 == "sg13_hv_pmos" && gate == "d1") {
                side = (drain == "d1" || source == "d1") ? "m3" : "m4"
                if (drain == "vdd") { add(side "_source", $2); add(side "_drain", $4) } else { add(side "_source", $4); add(side "_drain", $2) }
            }
        }
        END {
            split("m1_source m2_source mtc_drain m1_drain m2_drain m3_drain m4_drain m3_source m4_source", groups, " ")
            for (g = 1; g in groups; g++) {
                name = groups[g]
                if (count[name] == 0) { print "no " name " pins" > "/dev/stderr"; exit 1 }
                split(pins[name], nodes, " "); sum = ""
                for (n = 1; n in nodes; n++) sum = sum (n > 1 ? " + " : "") "v(xdut." nodes[n] ")[last]"
                print "let " name " = (" sum ") / " count[name]
            }
            print "let tail_m1_uv = (m1_source - mtc_drain) * 1e6"
            print "let tail_m2_uv = (m2_source - mtc_drain) * 1e6"
            print "let d1_uv = (m3_drain - m1_drain) * 1e6"
            print "let o1_uv = (m4_drain - m2_drain) * 1e6"
            print "let vdd_m3_m4_uv = (m3_source - m4_source) * 1e6"
            print "let source_m1_m2_uv = (m1_source - m2_source) * 1e6"
            split("tail_m1_uv tail_m2_uv d1_uv o1_uv vdd_m3_m4_uv source_m1_m2_uv", drops, " ")
            for (d = 1; d in drops; d++) print "echo \"" drops[d] " = $&" drops[d] "\""
        }' "$cell" > "$place/probes.txt" || { echo "instance_mismatch: cannot find the pair and load terminals in $cell" >&2; return 1; }
    {
        echo "* offset bench on the extracted netlist with the terminal voltages of the pair and the load"
        echo ".lib $library/cornerMOSlv.lib mos_tt"
        echo ".lib $library/cornerMOShv.lib mos_tt"
        echo ".lib $library/cornerRES.lib res_typ"
        echo ".lib $library/cornerCAP.lib cap_typ"
        echo ".lib $library/cornerHBT.lib hbt_typ"
        echo ".lib $library/cornerDIO.lib dio_tt"
        echo ".include $library/sg13g2_bondpad.lib"
        printf '.temp 27\n.param vdd=3.3\n.param vcm=0.9\n.param ibias=2e-07\n.param cload=1e-12\n'
        echo ".include cells.spice"
        tail -n +2 "$bench" | awk -v probes="$place/probes.txt" '/^\.endc/ { while ((getline line < probes) > 0) print line } { print }'
    } > "$place/run.sp"
    simulate "$place"
    awk '$2 == "=" && $1 ~ /_uv$/ { print $1, $3 }' "$place/output.log"
}
export -f spreads kept folder simulate side_cards supplies sweep pair_run sensitivity_run cell_run wiring_run
export build pairs bench PDK_ROOT

# run a list of points and check that every one gave figures
run_points() {
    local points=$1 results=$2 expected=$4 found
    xargs -P "$workers" -L 1 bash -c "$3" _ < "$points" > "$results"
    found=$(wc -l < "$results")
    [ "$found" -eq "$expected" ] || { echo "instance_mismatch: $found of $expected figures from $points" >&2; exit 1; }
}

# Print the tables again from an earlier run's folder when REPORT_ONLY is 1.
if [ "${REPORT_ONLY:-0}" = 1 ]; then
    for needed in configurations.txt sensitivity.txt pairs.txt cells.txt typical.txt ${extracted:+wiring.txt}; do
        [ -s "$build/$needed" ] ||
            { echo "instance_mismatch: $build/$needed is missing, so the tables cannot be printed" >&2; exit 1; }
    done
else

echo "instance_mismatch: runs in $build, $workers at once"
rm -rf "$build"
mkdir -p "$build/netlists"

# Configurations: name device instances width fingers length current. A unit pair holds one
# pair unit (or its four fingers as instances) at a quarter of the side current, and a side pair
# holds a whole side of the cell as the schematic or the extracted netlist draws it.
unit_current=$(awk -v i="$side_current" 'BEGIN { print i / 4 }')
load_current=$(awk -v i="$side_current" 'BEGIN { print i / 2 }')
cat > "$build/configurations.txt" << EOF
n_unit_ng4_l0.6 nmos 1 20 4 0.6 $unit_current
n_unit_ng1_l0.6 nmos 4 5 1 0.6 $unit_current
n_unit_ng4_l2 nmos 1 20 4 2 $unit_current
n_unit_ng1_l2 nmos 4 5 1 2 $unit_current
n_side_schematic nmos 4 20 4 0.6 $side_current
n_side_extracted nmos 16 5 1 0.6 $side_current
p_unit_load pmos 1 0.5 1 6 $load_current
p_side_load pmos 2 0.5 1 6 $side_current
EOF
configurations=$(wc -l < "$build/configurations.txt")

# measure the sensitivities on the typical models
echo "instance_mismatch: $configurations sensitivity runs"
run_points "$build/configurations.txt" "$build/sensitivity.txt" 'sensitivity_run "$@"' "$configurations"

# list the device-pair Monte Carlo runs
while read -r name device instances width fingers length current; do
    echo "$name $device $instances $width $fingers $length $current none 1"
    for set in all l w area; do
        for seed in $(seq 1 "$decks"); do
            echo "$name $device $instances $width $fingers $length $current $set $seed"
        done
    done
done < "$build/configurations.txt" > "$build/pair_points.txt"
echo "instance_mismatch: $(wc -l < "$build/pair_points.txt") device-pair decks of $pairs pairs"
run_points "$build/pair_points.txt" "$build/pairs.txt" 'pair_run "$@"' \
    $(( configurations * pairs * (4 * decks + 1) ))

# list the cell Monte Carlo runs on each netlist
views="schematic${extracted:+ extracted}"
for view in $views; do
    if [ "$view" = schematic ]; then cell=$netlist; else cell=$extracted; fi
    echo "$view $cell mismatch none 1"
    for seed in $(seq 1 "$all_seeds"); do
        echo "$view $cell mismatch all $seed"
    done
    for set in area nmos_dl pmos_dw; do
        for seed in $(seq 1 "$cell_seeds"); do
            echo "$view $cell mismatch $set $seed"
        done
    done
done > "$build/cell_points.txt"
echo "instance_mismatch: $(wc -l < "$build/cell_points.txt") cell Monte Carlo runs"
run_points "$build/cell_points.txt" "$build/cells.txt" 'cell_run "$@"' "$(wc -l < "$build/cell_points.txt")"

# Write the extracted netlist with groups of parasitics removed: resistors set to 1 mOhm
# (ngspice refuses a zero resistor) or capacitors dropped.
parasitics() {
    local nets=$1 what=$2 out=$3
    awk -v nets="$nets" -v what="$what" '
        function matches(node) { return nets == "all" || node ~ ("^(" nets ")__") || node ~ ("^(" nets ")$") }
        what == "r" && /^R/ && (matches($2) || matches($3)) { $4 = "1e-3"; print; changed++; next }
        what == "c" && /^C/ && (matches($2) || matches($3)) { changed++; next }
        { print }
        END { if (changed == 0) { print "no " what " on " nets > "/dev/stderr"; exit 1 } }' "$extracted" > "$out"
}

# Write a netlist with every instance of M2 longer or shorter, or of M4 wider or narrower, by 3 nm.
shifted() {
    local cell=$1 what=$2 value=$3 out=$4
    awk -v what="$what" -v value="$value" '
        function net(node) { sub(/__.*/, "", node); return node }
        /^X/ && what == "l" && $0 ~ / sg13_hv_nmos / && net($3) == "inp" { changed += sub(/ l=0\.6u/, " l=" value) }
        /^X/ && what == "w" && $0 ~ / sg13_hv_pmos / && net($3) == "d1" && (net($2) == "o1" || net($4) == "o1") { changed += sub(/ w=0\.5u/, " w=" value) }
        { print }
        END { if (changed == 0) { print "no instance to change in " FILENAME > "/dev/stderr"; exit 1 } }' "$cell" > "$out"
}

# list the typical runs for the systematic offset and the in-cell sensitivities
{
    echo "schematic $netlist typical none 1"
    echo "schematic $netlist mismatch none 1"
    for view in $views; do
        if [ "$view" = schematic ]; then cell=$netlist; else cell=$extracted; fi
        for variant in m2_longer:l:0.603u m2_shorter:l:0.597u m4_wider:w:0.503u m4_narrower:w:0.497u; do
            IFS=: read -r label what value <<< "$variant"
            shifted "$cell" "$what" "$value" "$build/netlists/${view}_$label.spice"
            echo "${view}_$label $build/netlists/${view}_$label.spice typical none 1"
        done
    done
    if [ -n "$extracted" ]; then
        echo "extracted $extracted typical none 1"
        echo "extracted $extracted mismatch none 1"
        for variant in r:all c:all r:tail r:d1\|o1 r:inp\|inn r:vdd\|vss r:ibias\|tm\|vcasc\|pb\|out; do
            what=${variant%%:*}
            nets=${variant#*:}
            label="${what}_$(echo "$nets" | tr '|' '_')"
            parasitics "$nets" "$what" "$build/netlists/$label.spice"
            echo "$label $build/netlists/$label.spice typical none 1"
        done
        parasitics all r "$build/netlists/no_r.spice"
        awk '!/^C/' "$build/netlists/no_r.spice" > "$build/netlists/no_rc.spice"
        echo "r_all_c_all $build/netlists/no_rc.spice typical none 1"
    fi
} > "$build/typical_points.txt"
echo "instance_mismatch: $(wc -l < "$build/typical_points.txt") runs without mismatch"
run_points "$build/typical_points.txt" "$build/typical.txt" 'cell_run "$@"' "$(wc -l < "$build/typical_points.txt")"

# measure the wiring drops of the pair and the load
if [ -n "$extracted" ]; then
    echo "instance_mismatch: terminal voltages of the pair and the load on the extracted netlist"
    wiring_run "$extracted" > "$build/wiring.txt"
    [ "$(wc -l < "$build/wiring.txt")" -eq 6 ] || { echo "instance_mismatch: $build/wiring/output.log lacks terminal voltages" >&2; exit 1; }
fi

fi

# print the tables
echo
# Print count, sigma and mean of one column for each pair of key columns, in the order first seen,
# and the standard error of the mean when asked.
spread() {
    local file=$1 first=$2 second=$3 column=$4 format=$5 with_error=$6
    awk -v first="$first" -v second="$second" -v column="$column" -v format="$format" -v with_error="$with_error" '
    { key = $first " " $second; count[key]++; sum[key] += $column; square[key] += $column * $column; if (!(key in seen)) { seen[key] = 1; order[++keys] = key } }
    END {
        for (k = 1; k <= keys; k++) {
            key = order[k]; n = count[key]; mean = sum[key] / n
            variance = n > 1 ? (square[key] - n * mean * mean) / (n - 1) : 0
            sigma = sqrt(variance > 0 ? variance : 0)
            split(key, part, " ")
            if (with_error) printf format " %9.4f\n", part[1], part[2], n, sigma, mean, sigma / sqrt(n)
            else printf format "\n", part[1], part[2], n, sigma, mean
        }
    }' "$file"
}

echo "Sensitivities on the typical models at tt, 27 C (side a as drawn, side b changed on every instance)"
printf '%-18s %9s %12s %12s %8s\n' configuration vgs_v dvgs_dl_mv_nm dvgs_dw_mv_nm gm_id
awk '{ printf "%-18s %9.4f %12.5f %12.5f %8.2f\n", $1, $2, $3, $4, $5 }' "$build/sensitivity.txt"

echo
echo "Device pairs, gate-source difference at equal current, $decks seeds of $pairs pairs (mV)"
printf '%-18s %-5s %5s %9s %9s\n' configuration set count sigma_mv mean_mv
spread "$build/pairs.txt" 1 2 4 "%-18s %-5s %5d %9.4f %9.4f" 0

# Predict each part from the kit's spreads and the sensitivities. The threshold and current-factor
# spreads scale with the root of each instance's area, so they see only the side's area, while the
# length and width deviations are drawn once an instance and fall with the root of the count.
kit="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
[ -s "$kit" ] || { echo "instance_mismatch: $kit is missing" >&2; exit 1; }
predict() {
    awk -v target="$1" '
        FILENAME ~ /mismatch\.lib$/ && $1 == ".param" && $3 == "=" { spread[$2] = $4; next }
        FILENAME ~ /configurations\.txt$/ { device[$1] = $2; count[$1] = $3; width[$1] = $4; length_um[$1] = $6; next }
        FILENAME ~ /sensitivity\.txt$/ { slope_l[$1] = $3 < 0 ? -$3 : $3; slope_w[$1] = $4 < 0 ? -$4 : $4; gm_id[$1] = $5; next }
        function part(name, kind,    prefix, area) {
            prefix = "sg13g2_hv_" device[name] "_"
            area = count[name] * width[name] * length_um[name]
            if (kind == "vt") return sqrt(2) * spread[prefix "delvto_mm"] * 1e3 / sqrt(area)
            if (kind == "beta") return sqrt(2) * spread[prefix "factuo_mm"] / sqrt(area) / gm_id[name] * 1e3
            if (kind == "l") return sqrt(2) * slope_l[name] * spread[prefix "dl_mm"] * 1e9 / sqrt(count[name])
            if (kind == "w") return sqrt(2) * slope_w[name] * spread[prefix "dw_mm"] * 1e9 / sqrt(count[name])
        }
        END {
            for (name in device) {
                if (!(name in gm_id)) { print "no sensitivity for " name > "/dev/stderr"; exit 1 }
                vt = part(name, "vt"); beta = part(name, "beta"); l = part(name, "l"); w = part(name, "w")
                if (target == "pairs") {
                    print name, "area", sqrt(vt * vt + beta * beta)
                    print name, "l", l
                    print name, "w", w
                    print name, "all", sqrt(vt * vt + beta * beta + l * l + w * w)
                }
                parts[name, "area"] = vt * vt + beta * beta; parts[name, "l"] = l * l; parts[name, "w"] = w * w
            }
            if (target == "cells") {
                ratio = gm_id["p_side_load"] / gm_id["n_side_schematic"]
                split("schematic extracted", views, " ")
                for (v = 1; v in views; v++) {
                    pair = "n_side_" views[v]; load = "p_side_load"
                    area = parts[pair, "area"] + parts[load, "area"] * ratio * ratio
                    instance = parts[pair, "l"] + parts[pair, "w"] + (parts[load, "l"] + parts[load, "w"]) * ratio * ratio
                    print views[v], "area", sqrt(area)
                    print views[v], "nmos_dl", sqrt(parts[pair, "l"])
                    print views[v], "pmos_dw", sqrt(parts[load, "w"]) * ratio
                    print views[v], "all", sqrt(area + instance)
                }
            }
        }' "$kit" "$build/configurations.txt" "$build/sensitivity.txt"
}

# measure the spread of each configuration or view and set: file key-fields value-field
spread_of() {
    awk -v value="$3" -v fields="$2" '
        { key = fields == 2 ? $1 " " $2 : $1 " " $3; count[key]++; sum[key] += $value; square[key] += $value * $value }
        END {
            for (key in count) {
                n = count[key]; mean = sum[key] / n
                variance = n > 1 ? (square[key] - n * mean * mean) / (n - 1) : 0
                print key, sqrt(variance > 0 ? variance : 0), n
            }
        }' "$1"
}

# put each prediction beside its measurement
compare() {
    awk 'FNR == NR { measured[$1 " " $2] = $3; count[$1 " " $2] = $4; next }
        ($1 " " $2) in measured {
            difference = ($3 / measured[$1 " " $2] - 1) * 100
            printf "%-18s %-8s %12.4f %12.4f %6d %+9.1f\n", $1, $2, $3, measured[$1 " " $2], count[$1 " " $2], difference
        }' <(spread_of "$1" "$2" "$3") <(predict "$4" | sort)
}

echo
echo "Device pairs, predicted against measured sigma (mV; difference of the prediction in percent)"
printf '%-18s %-8s %12s %12s %6s %9s\n' configuration set predicted_mv measured_mv count diff_pct
compare "$build/pairs.txt" 2 4 pairs

echo
echo "Offset bench, predicted against measured sigma, load parts referred to the input by the gm/ID ratio (mV)"
printf '%-18s %-8s %12s %12s %6s %9s\n' view set predicted_mv measured_mv count diff_pct
compare "$build/cells.txt" 3 5 cells

echo
echo "Offset bench at tt, 27 C, vcm 0.9 V, seeds 1 to $all_seeds with all mismatch, 1 to $cell_seeds with one part (mV)"
printf '%-10s %-8s %5s %9s %9s %9s\n' view set count sigma_mv mean_mv mean_err
spread "$build/cells.txt" 1 3 5 "%-10s %-8s %5d %9.4f %9.4f" 1

echo
echo "Offset bench with all mismatch, seeds in blocks of $cell_seeds (mV)"
printf '%-10s %-12s %9s %9s %5s\n' view seeds sigma_mv mean_mv count
awk -v block="$cell_seeds" '
    $3 == "all" {
        key = $1 " " int(($4 - 1) / block); count[key]++; sum[key] += $5; square[key] += $5 * $5
        if (!(key in seen)) { seen[key] = 1; order[++keys] = key; first[key] = $4 }
        last[key] = $4
    }
    END {
        for (k = 1; k <= keys; k++) {
            key = order[k]; n = count[key]; mean = sum[key] / n
            variance = n > 1 ? (square[key] - n * mean * mean) / (n - 1) : 0
            sigma = sqrt(variance > 0 ? variance : 0)
            split(key, part, " ")
            printf "%-10s %-12s %9.4f %9.4f %5d\n", part[1], first[key] "-" last[key], sigma, mean, n
        }
    }' <(sort -k1,1 -k4,4n "$build/cells.txt")

echo
echo "Offset without mismatch at tt, 27 C, vcm 0.9 V (mV)"
printf '%-28s %-8s %12s\n' netlist models offset_mv
sort "$build/typical.txt" | awk '$1 !~ /_m[24]_/ { printf "%-28s %-8s %12.6f\n", $1, $2, $5 }'

echo
echo "In-cell sensitivities on the typical models: every M2 instance 3 nm longer and shorter, every M4 instance 3 nm wider and narrower (mV/nm)"
printf '%-10s %14s %14s %14s %14s\n' view m2_dl_mv_nm pair_dl_mv_nm m4_dw_mv_nm load_dw_mv_nm
awk 'FNR == NR { slope_l[$1] = $3; slope_w[$1] = $4; gm_id[$1] = $5; next }
    { offset[$1] = $5 }
    END {
        ratio = gm_id["p_side_load"] / gm_id["n_side_schematic"]
        split("schematic extracted", views, " ")
        for (v = 1; v in views; v++) {
            view = views[v]
            if (!((view "_m2_longer") in offset)) continue
            printf "%-10s %14.5f %14.5f %14.5f %14.5f\n", view, (offset[view "_m2_longer"] - offset[view "_m2_shorter"]) / 6,
                slope_l["n_side_" view], (offset[view "_m4_wider"] - offset[view "_m4_narrower"]) / 6, -slope_w["p_side_load"] * ratio
        }
    }' "$build/sensitivity.txt" "$build/typical.txt"

if [ -n "$extracted" ]; then
    echo
    echo "Wiring drops of the pair and the load on the extracted netlist, typical models, at ${side_current} A a side"
    printf '%-34s %10s %10s\n' wiring drop_uv ohm
    awk -v current="$side_current" '
        { drop[$1] = $2 }
        function row(label, name, ohms) {
            printf "%-34s %10.3f %10s\n", label, drop[name], ohms ? sprintf("%.1f", drop[name] * 1e-6 / current) : "-"
        }
        END {
            row("M1 sources to MTC drains (tail)", "tail_m1_uv", 1)
            row("M2 sources to MTC drains (tail)", "tail_m2_uv", 1)
            row("M3 drains to M1 drains (d1)", "d1_uv", 1)
            row("M4 drains to M2 drains (o1)", "o1_uv", 1)
            row("M3 sources less M4 sources (vdd)", "vdd_m3_m4_uv", 0)
            row("M1 sources less M2 sources", "source_m1_m2_uv", 0)
        }' "$build/wiring.txt"
fi
