#!/usr/bin/env bash
# Tests of the trim drift deck's measurement control file, its held logic and its table
set -u
cd "$(dirname "$0")/.."
cases=tests/cases
runs=build/runs/drift
. tests/checks.sh

# Run logs of seeds as signoff sim leaves them, each given as its code, offsets at 27, 0 and
# 85 C and drift. A value of 'none' leaves that figure out.
drift_logs() {
    local folder=$runs/folders/$1 seed=0 log line name value
    local names=(code offset_27_mv offset_0_mv offset_85_mv drift_mv)
    shift
    rm -rf "$folder"
    for line in "$@"; do
        seed=$((seed + 1))
        log=$folder/spec/trim_drift/tt_sample_$seed/run.log
        mkdir -p "$(dirname "$log")"
        echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" > "$log"
        set -- $line
        for name in "${names[@]}"; do
            value=$1
            shift
            [ "$value" = none ] || echo "$name = $value" >> "$log"
        done
    done
}

# the table's worst seed and drift
worst_is() {
    local folder=$runs/folders/$1 samples=$2 seed=$3 drift=$4 out
    out=$(python3 benches/drift_table.py "$folder" --samples "$samples" 2>&1) || { echo "$out"; return 1; }
    echo "$out"
    echo "$out" | grep -qx "worst_seed = $seed" && echo "$out" | grep -qx "drift_worst_mv = $drift"
}

# offsets at the code found and the larger change from 27 C, in both orders
check drift_search figure_near $cases/measure_drift_hot.sp offset_search_mv 0.3 0.001
check drift_offset_27 figure_near $cases/measure_drift_hot.sp offset_27_mv 0.3 0.001
check drift_offset_0 figure_near $cases/measure_drift_hot.sp offset_0_mv -0.24 0.001
check drift_offset_85 figure_near $cases/measure_drift_hot.sp offset_85_mv 1.46 0.001
check drift_hot_larger figure_near $cases/measure_drift_hot.sp drift_mv 1.16 0.001
check drift_cold_larger figure_near $cases/measure_drift_cold.sp drift_mv 0.7587 0.001
check drift_wrong_code voided $cases/measure_drift_wrong_code.sp drift_mv
check drift_no_out voided $cases/measure_drift_no_out.sp drift_mv

# the held logic's models
check held_logic_no_code fails python3 -c 'import sys; sys.path.insert(0, "benches"); import held_logic; held_logic.table(64)'

# the table: the worst seed first, last and between, a missing seed, a missing figure and a garbled one
drift_logs worst_first "31 0.1 0.0 0.4 0.9" "33 0.2 0.1 0.3 0.1" "29 -0.1 -0.2 0.0 0.8"
drift_logs worst_last "31 0.1 0.0 0.4 0.3" "33 0.2 0.1 0.3 0.1" "29 -0.1 -0.2 0.0 0.8"
drift_logs worst_between "31 0.1 0.0 0.4 0.3" "33 0.2 1.5 0.3 1.3" "29 -0.1 -0.2 0.0 0.8"
drift_logs no_drift "31 0.1 0.0 0.4 0.3" "33 0.2 0.1 0.3 none" "29 -0.1 -0.2 0.0 0.8"
drift_logs garbled "31 0.1 0.0 0.4 0.3" "33 0.2 0.1 0.3 nan" "29 -0.1 -0.2 0.0 0.8"
check table_worst_first worst_is worst_first 3 1 0.9000
check table_worst_last worst_is worst_last 3 3 0.8000
check table_worst_between worst_is worst_between 3 2 1.3000
check table_missing_seed fails python3 benches/drift_table.py "$runs/folders/worst_first" --samples 4
check table_missing_drift fails python3 benches/drift_table.py "$runs/folders/no_drift" --samples 3
check table_garbled fails python3 benches/drift_table.py "$runs/folders/garbled" --samples 3

summary "drift"
