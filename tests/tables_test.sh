#!/usr/bin/env bash
# Tests of the corners record's table writer
set -u
cd "$(dirname "$0")/.."
runs=build/runs/tables
. tests/checks.sh

# one figure read from a case log, against its known value
figure_is() {
    python3 - "$@" <<'PY'
import sys
sys.path.insert(0, "doc/tables")
from crossings import figures
log, bench, corner, name, want = sys.argv[1:]
got = figures(__import__("pathlib").Path(log), bench, corner)[name]
print(f"{name} = {got}")
sys.exit(got != float(want))
PY
}

check known_settling figure_is tests/cases/crossings_known.log settle slow_hot_low t_settle_ns 317.2
check known_negative figure_is tests/cases/crossings_known.log settle slow_hot_low i_peak_down_ma -2.95
check known_range_least figure_is tests/cases/crossings_known.log settle slow_hot_low ugf_hz 6.5121e+06
check other_corner fails figure_is tests/cases/crossings_known.log settle fast_hot_low t_settle_ns 317.2
check garbled fails figure_is tests/cases/crossings_garbled.log settle slow_hot_low t_return_ns 233.1
check printed_twice fails figure_is tests/cases/crossings_twice.log settle slow_hot_low t_settle_ns 317.2
check missing_log fails figure_is tests/cases/no_such.log settle slow_hot_low t_settle_ns 317.2
check missing_folder fails python3 doc/tables/crossings.py tests/cases/no_such_folder

summary tables
