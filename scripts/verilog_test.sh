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
case $# in
    2)
        values=$2
        [ -s "$values" ] || fail "$values is missing or empty"
        # The value is the third field from the end, because only the place may hold quoted commas.
        worst=$(awk -F, -v file="$values" -v pattern="$number" '
            function refuse(what) { print file ": " what; failed = 1; exit 1 }
            { sub(/\r$/, "") }
            /^#/ || /^[[:space:]]*$/ { next }
            !header { if ($0 != "row,where,value,unit,netlist") refuse("line " NR ": expected the header row,where,value,unit,netlist"); header = 1; next }
            $1 != "delay" { next }
            NF < 5 { refuse("line " NR " has too few fields") }
            $(NF - 1) != "us" { refuse("line " NR ": delay is in " $(NF - 1) ", not us") }
            $(NF - 2) !~ pattern { refuse("line " NR ": delay " $(NF - 2) " is not a number") }
            { count++; if (count == 1 || $(NF - 2) + 0 > worst) worst = $(NF - 2) + 0 }
            END {
                if (failed) exit 1
                if (!header) refuse("holds no header")
                if (!count) refuse("has no delay row")
                printf "%.3f\n", worst * 1000
            }
        ' "$values") || fail "$worst"
        rise=$worst
        fall=$worst
        echo "verilog_test: worst delay of $values is $worst ns, expected on both edges"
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
