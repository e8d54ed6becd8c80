#!/usr/bin/env bash
# Replay the pulse bench's input on the Verilog model
set -euo pipefail

usage="usage: pulse_model.sh MODEL, run by signoff after the pulse bench with SIGNOFF_DIR set"
model=${1:?$usage}
folder=${SIGNOFF_DIR:?$usage}
testbench="$(dirname "$0")/pulse_model_tb.v"
input="$folder/pulse_input.txt"
fail() {
    echo "pulse_model: $*" >&2
    exit 1
}

# check the tools and the files
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
for file in "$model" "$testbench" "$input"; do
    [ -s "$file" ] || fail "$file is missing or empty"
done

# compile and replay
iverilog -g2012 -o "$folder/pulse_model.vvp" -s pulse_model_tb "$testbench" "$model" \
    || fail "iverilog could not compile $model"
status=0
vvp -n "$folder/pulse_model.vvp" "+input=$input" >"$folder/pulse_model.log" || status=$?
cat "$folder/pulse_model.log"
[ "$status" -eq 0 ] || fail "the replay failed on $model (vvp exit $status)"
grep -q '^model_edges = [0-9][0-9]*$' "$folder/pulse_model.log" || fail "the replay printed no edge count"
