#!/usr/bin/env bash
# Hand-sizing runs of the comparator
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
build="${BUILD_DIR:-$(cd "$here/../.." && pwd)/build/hand_sizing/runs}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# The decks simulate the hand-sized design, which make hand writes beside the sized one.
netlist="$here/../../build/hand/comparator.spice"
if [ ! -s "$netlist" ]; then
    echo "no $netlist: run make hand first" >&2
    exit 1
fi

# corners as process vdd temp
ci_corners="tt:3.3:27 ss:2.7:-40 ff:3.6:125"
samples="${SAMPLES:-30}"
crossings="sf:3.6:125 fs:3.6:125 sf:2.7:-40 fs:2.7:-40"

# run one deck in its own folder
run_deck() {
    local deck=$1 name=$2 process=$3 vdd=$4 temp=$5 vcm=$6 ibias=$7 seed=${8:-}
    local folder="$build/$name"
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$netlist" "$here/$deck.sp" "$folder/"
    cat > "$folder/corner.inc" <<END
.lib cornerMOShv.lib mos_$process
.temp $temp
.param vdd=$vdd vcm=$vcm ibias=$ibias cload=1p
END
    if [ -n "$seed" ]; then
        echo ".option seed=$seed" >> "$folder/corner.inc"
    fi
    if ! (cd "$folder" && ngspice -b "$deck.sp" > output.log 2>&1); then
        echo "ngspice failed in $folder" >&2
        exit 1
    fi
}

# Wrap the sign-off supply bench with the models and the cell, because signoff supplies both and the bench names neither
run_supply() {
    local name=$1 process=$2
    local folder="$build/$name"
    local bench="$here/../../benches/supply.sp"
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$netlist" "$folder/"
    {
        head -n 1 "$bench"
        echo ".lib cornerMOShv.lib mos_$process"
        echo ".temp 125"
        echo ".param vdd=3.6 vcm=1.2 ibias=250n cload=1p"
        echo ".include comparator.spice"
        tail -n +2 "$bench"
    } > "$folder/supply.sp"
    if ! (cd "$folder" && ngspice -b supply.sp > output.log 2>&1); then
        echo "ngspice failed in $folder" >&2
        exit 1
    fi
}

# read one printed value
value() {
    local folder="$build/$1" key=$2
    local found
    found=$(awk -v key="$key" '$1 == key && $2 == "=" { print $3 }' "$folder/output.log" | tail -n 1)
    if [ -z "$found" ]; then
        echo "no $key in $folder/output.log" >&2
        exit 1
    fi
    printf '%s' "$found"
}

echo "Runs go to $build"
echo

echo "Supply current at 3.6 V, 125 C, ibias 250 nA, out high"
printf '%-8s %10s\n' process supply_ua
for process in tt ss ff sf fs; do
    run_supply "supply_$process" "$process"
    supply=$(value "supply_$process" supply_ua)
    printf '%-8s %10.3f\n' "$process" "$supply"
done
echo

echo "Tail window at ibias 200 nA (PSP vdss as the saturation voltage)"
printf '%-14s %5s %8s %8s %8s %8s %8s %8s %8s %8s\n' corner vcm tail_v tm_v mt_mv mtc_mv sum_mv mt_gmid pair_gmid load_gmid
for corner in $ci_corners $crossings; do
    IFS=: read -r process vdd temp <<< "$corner"
    for vcm in 0.9 1.5; do
        name="op_${process}_${vdd}_${temp}_$vcm"
        run_deck op "$name" "$process" "$vdd" "$temp" "$vcm" 200n
        tail=$(value "$name" tail_v)
        tm=$(value "$name" tm_v)
        tail_gmid=$(value "$name" tail_gm_id)
        mt=$(value "$name" mt_margin_mv)
        mtc=$(value "$name" mtc_margin_mv)
        window=$(value "$name" window_mv)
        pair=$(value "$name" pair_gm_id)
        load=$(value "$name" load_gm_id)
        printf '%-14s %5s %8.4f %8.4f %8.1f %8.1f %8.1f %8.2f %8.2f %8.2f\n' "$process $vdd $temp" "$vcm" \
            "$tail" "$tm" "$mt" "$mtc" "$window" "$tail_gmid" "$pair" "$load"
    done
done
echo

echo "Tail window at the ends of the ibias range, vcm 0.9 V"
printf '%-14s %6s %8s %8s %8s\n' corner ibias mt_mv mtc_mv sum_mv
for corner in $ci_corners $crossings; do
    IFS=: read -r process vdd temp <<< "$corner"
    for ibias in 150n 250n; do
        name="ibias_${process}_${vdd}_${temp}_$ibias"
        run_deck op "$name" "$process" "$vdd" "$temp" 0.9 "$ibias"
        mt=$(value "$name" mt_margin_mv)
        mtc=$(value "$name" mtc_margin_mv)
        window=$(value "$name" window_mv)
        printf '%-14s %6s %8.1f %8.1f %8.1f\n' "$process $vdd $temp" "$ibias" "$mt" "$mtc" "$window"
    done
done
echo

echo "Gain at ibias 200 nA and delay at ibias 150 nA into 1 pF"
printf '%-14s %5s %9s %9s %9s %9s %9s\n' corner vcm gain_db first_db offset_mv rise_us fall_us
for corner in $ci_corners $crossings; do
    IFS=: read -r process vdd temp <<< "$corner"
    for vcm in 0.9 1.5; do
        gain_name="gain_${process}_${vdd}_${temp}_$vcm"
        delay_name="delay_${process}_${vdd}_${temp}_$vcm"
        run_deck gain "$gain_name" "$process" "$vdd" "$temp" "$vcm" 200n
        run_deck delay "$delay_name" "$process" "$vdd" "$temp" "$vcm" 150n
        gain=$(value "$gain_name" gain_db)
        first=$(value "$gain_name" first_db)
        offset=$(value "$gain_name" offset_mv)
        rise=$(value "$delay_name" rise_us)
        fall=$(value "$delay_name" fall_us)
        printf '%-14s %5s %9.1f %9.1f %9.3f %9.2f %9.2f\n' "$process $vdd $temp" "$vcm" \
            "$gain" "$first" "$offset" "$rise" "$fall"
    done
done
echo

echo "Offset and CMRR over $samples mismatch samples at ibias 200 nA (trip point of a DC sweep)"
printf '%-14s %10s %10s %10s %10s %12s\n' corner mean_mv sigma_mv worst_3s_mv vcm_worst cmrr_min_db
for corner in $ci_corners; do
    IFS=: read -r process vdd temp <<< "$corner"
    results="$build/offset_${process}.txt"
    : > "$results"
    for seed in $(seq 1 "$samples"); do
        name="offset_${process}_$seed"
        run_deck offset "$name" "${process}_mismatch" "$vdd" "$temp" 1.2 200n "$seed"
        low=$(value "$name" offset_low_mv)
        high=$(value "$name" offset_high_mv)
        echo "$low $high" >> "$results"
        printf '\r%s sample %d of %d' "$process" "$seed" "$samples" >&2
    done
    printf '\r' >&2

    # mean plus three sigma at each end, and CMRR as 600 mV over the offset change
    awk -v corner="$process $vdd $temp" '
        { low[NR] = $1; high[NR] = $2; sum_low += $1; sum_high += $2
          change = $2 - $1; if (change < 0) change = -change
          cmrr = (change > 0) ? 20 * log(600 / change) / log(10) : 999
          if (NR == 1 || cmrr < cmrr_min) cmrr_min = cmrr }
        END {
          mean_low = sum_low / NR; mean_high = sum_high / NR
          for (i = 1; i <= NR; i++) { var_low += (low[i] - mean_low)^2; var_high += (high[i] - mean_high)^2 }
          sigma_low = sqrt(var_low / (NR - 1)); sigma_high = sqrt(var_high / (NR - 1))
          worst_low = (mean_low < 0 ? -mean_low : mean_low) + 3 * sigma_low
          worst_high = (mean_high < 0 ? -mean_high : mean_high) + 3 * sigma_high
          if (worst_low >= worst_high) { mean = mean_low; sigma = sigma_low; worst = worst_low; vcm = 0.9 }
          else { mean = mean_high; sigma = sigma_high; worst = worst_high; vcm = 1.5 }
          printf "%-14s %10.3f %10.3f %10.3f %10.1f %12.1f\n", corner, mean, sigma, worst, vcm, cmrr_min
        }' "$results"
done
