#!/usr/bin/env bash
# Run the comparator model testbench in Icarus Verilog
set -euo pipefail

usage="usage: verilog_test.sh MODEL VALUES_CSV, or verilog_test.sh MODEL RISE_NS FALL_NS"
model=${1:?$usage}
testbench="$(dirname "$0")/../tests/verilog/comparator_tb.v"
fail() {
    echo "verilog_test: $*" >&2
    exit 1
}

# check the tools and the files
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -s "$model" ] || fail "$model is missing or empty"
[ -s "$testbench" ] || fail "$testbench is missing or empty"

# take the expected delays
number='^[0-9]+([.][0-9]+)?([eE][-+]?[0-9]+)?$'

# Print the worst value of one row of signoff's values.csv in ns. The value is the third field from the end,
# because only the place may hold quoted commas.
worst_of() {
    awk -F, -v file="$1" -v row="$2" -v pattern="$number" '
        function refuse(what) { print file ": " what; failed = 1; exit 1 }
        { sub(/\r$/, "") }
        /^#/ || /^[[:space:]]*$/ { next }
        !header { if ($0 != "row,where,value,unit,netlist") refuse("line " NR ": expected the header row,where,value,unit,netlist"); header = 1; next }
        $1 != row { next }
        NF < 5 { refuse("line " NR " has too few fields") }
        $(NF - 1) != "us" { refuse("line " NR ": " row " is in " $(NF - 1) ", not us") }
        $(NF - 2) !~ pattern { refuse("line " NR ": " row " " $(NF - 2) " is not a number") }
        { count++; if (count == 1 || $(NF - 2) + 0 > worst) worst = $(NF - 2) + 0 }
        END {
            if (failed) exit 1
            if (!header) refuse("holds no header")
            if (!count) refuse("has no " row " row")
            printf "%.3f\n", worst * 1000
        }
    ' "$1"
}

case $# in
    2)
        values=$2
        [ -s "$values" ] || fail "$values is missing or empty"
        rise=$(worst_of "$values" rise_delay) || fail "$rise"
        fall=$(worst_of "$values" fall_delay) || fail "$fall"
        worst=$(worst_of "$values" delay) || fail "$worst"

        # The worse edge must be the delay row's worst, to avoid testing against stale or swapped rows.
        worse=$(awk -v rise="$rise" -v fall="$fall" 'BEGIN { printf "%.3f\n", (rise + 0 > fall + 0) ? rise : fall }')
        [ "$worse" = "$worst" ] || fail "$values gives the worse edge as $worse ns, but the delay row's worst as $worst ns"
        echo "verilog_test: worst delays of $values are $rise ns rising and $fall ns falling"
        ;;
    3)
        rise=$2
        fall=$3
        ;;
    *)
        fail "$usage"
        ;;
esac
for delay in "$rise" "$fall"; do
    [[ $delay =~ $number ]] || fail "delay '$delay' is not a positive number of ns"
done

# compile and run
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
echo "verilog_test: $model against $testbench, rise $rise ns, fall $fall ns"
iverilog -g2012 -o "$work/comparator_tb" -s comparator_tb \
    -P "comparator_tb.RISE_NS=$rise" -P "comparator_tb.FALL_NS=$fall" "$testbench" "$model" \
    || fail "iverilog could not compile $model"
status=0
vvp -n "$work/comparator_tb" | tee "$work/run.log" || status=$?
[ "$status" -eq 0 ] || fail "the testbench failed on $model (vvp exit $status)"
grep -q '^PASS' "$work/run.log" || fail "the testbench printed no PASS for $model"
echo "verilog_test: $model passed"
