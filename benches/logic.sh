#!/usr/bin/env bash
# Logic bench: the sequencer around the model, and the reset test, under Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
    echo "error: $*" >&2
    exit 1
}

[ $# -eq 5 ] || fail "usage: logic.sh BENCH RESET_BENCH IVERILOG VVP TIME_LIMIT_SECONDS"
bench=$1
reset_bench=$2
iverilog=$3
vvp=$4
limit=$5
[[ $limit =~ ^[1-9][0-9]*$ ]] || fail "time limit '$limit' is not a whole number of seconds"
run=${SIGNOFF_DIR:-build/logic/run}
design=(rtl/gribuf_ctrl.sv model/gribuf_model.sv)

# compile and run one bench into $run/NAME.log
simulate() {
    local name=$1 top=$2 source=$3 status=0
    [ -f "$source" ] || fail "no bench $source"
    "$iverilog" -g2012 -I model -s "$top" -o "$run/$name.vvp" "$source" "${design[@]}" > "$run/$name.compile.log" 2>&1 \
        || { cat "$run/$name.compile.log" >&2; fail "$source does not compile"; }
    timeout --kill-after=5 "$limit" "$vvp" -n "$run/$name.vvp" > "$run/$name.log" 2>&1 || status=$?
    if [ "$status" -eq 124 ] || [ "$status" -eq 137 ]; then
        fail "$name did not finish within $limit s"
    fi
    [ "$status" -eq 0 ] || { tail -5 "$run/$name.log" >&2; fail "$name crashed (vvp exited with $status)"; }
    grep -qE '\$finish(\([0-9]\))? called' "$run/$name.log" || fail "$name stopped without \$finish"
}

# the one line 'NAME = integer' of a log
figure() {
    local name=$1 log=$2 lines count
    lines=$(grep -E "^$name[[:space:]]*=" "$log" || true)
    count=$(printf '%s' "$lines" | grep -c '' || true)
    [ "$count" -eq 1 ] || fail "$log holds $count lines of $name, not one"
    [[ $lines =~ ^$name\ =\ ([0-9]+)$ ]] || fail "cannot read '$lines' in $log"
    echo "${BASH_REMATCH[1]}"
}

for tool in "$iverilog" "$vvp" timeout; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for source in "${design[@]}"; do
    [ -f "$source" ] || fail "no design source $source"
done
mkdir -p "$run"

simulate logic gribuf_tb "$bench"
simulate reset gribuf_reset_tb "$reset_bench"

failures=$(figure failures "$run/logic.log")
checks=$(figure checks "$run/logic.log")
unknown=$(figure unknown_outputs "$run/reset.log")
[ "$checks" -gt 0 ] || fail "the logic bench made no checks"
[ "$failures" -le "$checks" ] || fail "the logic bench counts $failures failures in $checks checks"

# each failure's message, for the log
grep -E '^FAIL' "$run/logic.log" >&2 || true
grep -E ' unknown after reset' "$run/reset.log" >&2 || true

echo "failures = $failures"
echo "checks = $checks"
echo "unknown_outputs = $unknown"
