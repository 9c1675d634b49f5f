#!/usr/bin/env bash
# Reading of the flow bench's reports, on reports with known figures
set -u
cd "$(dirname "$0")/.."
cases=tests/cases
failed=0

# figures of the known reports; arguments such as slow=FILE replace one of them
figures() {
    local slow=$cases/flow_timing_known.rpt fast=$cases/flow_timing_fast_known.rpt
    local route=$cases/flow_route_known.json final=$cases/flow_final_known.json
    local drc=$cases/flow_drc_known.lyrdb
    [ $# -eq 0 ] || local "$@"
    python3 flow/figures.py --slow "$slow" --fast "$fast" --route "$route" --final "$final" --drc "$drc"
}

fail() {
    failed=$((failed + 1))
    echo "FAIL $1: $2"
}

# every line given must be printed
holds() {
    local name=$1 change=$2 output line
    shift 2
    if ! output=$(figures $change); then
        fail "$name" "exited with an error"
        return
    fi
    for line in "$@"; do
        grep -qxF -- "$line" <<< "$output" || { fail "$name" "no '$line' in: $output"; return; }
    done
    echo "ok   $name"
}

# a command that must exit with an error and a message, and print no figure
refused_by() {
    local name=$1 output message
    shift
    if output=$("$@" 2> /dev/null); then
        fail "$name" "exited 0"
    elif [ -n "$output" ]; then
        fail "$name" "printed figures: $output"
    elif message=$("$@" 2>&1 > /dev/null); [ -z "$message" ]; then
        fail "$name" "gave no message"
    else
        echo "ok   $name ($message)"
    fi
}

# the known reports with one replaced, refused
refused() {
    refused_by "$1" figures $2
}

# known reports, exactly
expected="violations = 6
setup_slow_ns = 9.4938
hold_slow_ns = 0.3008
setup_fast_ns = 9.7895
hold_fast_ns = 0.1267
area_um2 = 7065.27
cells = 173"
if output=$(figures) && [ "$output" = "$expected" ]; then
    echo "ok   known"
else
    fail known "printed: ${output:-nothing}"
fi

# worst of several paths, in both orders, and negative slack
holds worst_first slow=$cases/flow_timing_worst_first.rpt "setup_slow_ns = 2.12" "hold_slow_ns = 0.05"
holds worst_last slow=$cases/flow_timing_worst_last.rpt "setup_slow_ns = 2.12" "hold_slow_ns = 0.05"
holds worst_fast fast=$cases/flow_timing_worst_first.rpt "setup_fast_ns = 2.12" "hold_fast_ns = 0.05" \
    "setup_slow_ns = 9.4938"
holds negative fast=$cases/flow_timing_negative.rpt "setup_fast_ns = -1.25" "hold_fast_ns = -0.0312"

# missing and broken reports
refused missing_timing slow=$cases/no_such_report.rpt
refused missing_route route=$cases/no_such_report.json
refused missing_final final=$cases/no_such_report.json
refused missing_drc drc=$cases/no_such_report.lyrdb
refused garbled_slack slow=$cases/flow_timing_garbled.rpt
refused no_hold_path fast=$cases/flow_timing_no_hold.rpt
refused disagreeing_metric route=$cases/flow_route_disagreeing.json
refused truncated_metrics route=$cases/flow_route_truncated.json
refused text_metric final=$cases/flow_final_text_area.json
refused metric_elsewhere final=$cases/flow_route_known.json
refused unfinished_drc drc=$cases/flow_drc_unfinished.lyrdb
refused drc_not_xml drc=$cases/flow_route_known.json

# the size alone, as the build's run of the flow prints it
size_only() {
    python3 flow/figures.py --size-only "$@"
}
if output=$(size_only --final $cases/flow_final_known.json) && [ "$output" = "area_um2 = 7065.27
cells = 173" ]; then
    echo "ok   size_only"
else
    fail size_only "printed: ${output:-nothing}"
fi
refused_by size_only_text_area size_only --final $cases/flow_final_text_area.json
refused_by size_only_missing size_only --final $cases/no_such_report.json
refused_by size_only_with_timing size_only --final $cases/flow_final_known.json --slow $cases/flow_timing_known.rpt
refused_by no_timing_reports python3 flow/figures.py --final $cases/flow_final_known.json

[ "$failed" -eq 0 ]
