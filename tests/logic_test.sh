#!/usr/bin/env bash
# Tests of benches/logic.sh: its reading of the bench output, and bad runs
set -u
cd "$(dirname "$0")/.."
cases=tests/cases
runs=build/logic/tests
. tests/checks.sh

# the script on a pair of fixture benches, in a run folder named after the case
logic() {
    local name=$1 bench=$2 reset=$3 limit=${4:-20}
    SIGNOFF_DIR=$runs/$name bash benches/logic.sh $cases/$bench.sv $cases/$reset.sv iverilog vvp "$limit"
}

# exactly these lines on stdout
prints() {
    local want=$1 out; shift
    out=$("$@") || { echo "$out"; echo "the script failed"; return 1; }
    echo "$out"
    [ "$out" = "$(printf "$want")" ] || { echo "want:"; printf "$want\n"; return 1; }
}

# the benches themselves, whatever their counts
real_benches() {
    local out
    out=$(SIGNOFF_DIR=$runs/real bash benches/logic.sh tb/gribuf_tb.sv tb/gribuf_reset_tb.sv iverilog vvp 120 \
        2> /dev/null) || { echo "the script failed"; return 1; }
    echo "$out"
    [ "$(echo "$out" | wc -l)" -eq 3 ] \
        && [ "$(echo "$out" | grep -cxE '(failures|checks|unknown_outputs) = [0-9]+')" -eq 3 ]
}

# good output
check clean prints 'failures = 0\nchecks = 12\nunknown_outputs = 0' \
    logic clean logic_clean logic_reset_clean
check failed prints 'failures = 2\nchecks = 12\nunknown_outputs = 0' \
    logic failed logic_failed logic_reset_clean
check unknown prints 'failures = 0\nchecks = 12\nunknown_outputs = 2' \
    logic unknown logic_clean logic_reset_unknown
check real_benches real_benches

# missing, doubled or unreadable lines
check no_failures_line fails_with "failures" logic no_failures_line logic_no_failures_line logic_reset_clean
check doubled_failures fails_with "2 lines of failures" logic doubled_failures logic_doubled_failures logic_reset_clean
check no_checks_line fails_with "checks" logic no_checks_line logic_no_checks_line logic_reset_clean
check no_checks fails_with "no checks" logic no_checks logic_no_checks logic_reset_clean
check more_failures fails_with "13 failures in 12" logic more_failures logic_more_failures logic_reset_clean
check garbled fails_with "cannot read" logic garbled logic_garbled logic_reset_clean
check no_unknown_line fails_with "unknown_outputs" logic no_unknown_line logic_clean logic_reset_no_line
check doubled_unknown fails_with "2 lines of unknown_outputs" logic doubled_unknown logic_clean logic_reset_doubled

# runs that break
check crash fails_with "crashed" logic crash logic_fatal logic_reset_clean
check hangs fails_with "did not finish" logic hangs logic_hangs logic_reset_clean 2
check no_finish fails_with "without" logic no_finish logic_no_finish logic_reset_clean
check syntax_error fails_with "does not compile" logic syntax_error logic_syntax_error logic_reset_clean
check missing_bench fails_with "no bench" logic missing_bench logic_no_such_bench logic_reset_clean
check no_icarus fails_with "no-such-iverilog is not installed" \
    bash benches/logic.sh tb/gribuf_tb.sv tb/gribuf_reset_tb.sv no-such-iverilog vvp 120
check no_vvp fails_with "no-such-vvp is not installed" \
    bash benches/logic.sh tb/gribuf_tb.sv tb/gribuf_reset_tb.sv iverilog no-such-vvp 120

# arguments only: the variables that the script once read change nothing
inherited() {
    (export LOGIC_BENCH=$cases/logic_failed.sv LOGIC_RESET_BENCH=$cases/logic_reset_unknown.sv \
        IVERILOG=no-such-iverilog VVP=no-such-vvp LOGIC_TIMEOUT=0; "$@")
}
check inherited_bench prints 'failures = 0\nchecks = 12\nunknown_outputs = 0' \
    inherited logic inherited_bench logic_clean logic_reset_clean
check no_arguments fails_with "usage" bash benches/logic.sh
check four_arguments fails_with "usage" bash benches/logic.sh tb/gribuf_tb.sv tb/gribuf_reset_tb.sv iverilog vvp
check garbled_limit fails_with "not a whole number" logic garbled_limit logic_clean logic_reset_clean 2m

summary "logic"
