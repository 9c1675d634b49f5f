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
log, name, want = sys.argv[1:]
got = figures(__import__("pathlib").Path(log))[name]
print(f"{name} = {got}")
sys.exit(got != float(want))
PY
}

check known_settling figure_is tests/cases/crossings_known.log t_settle_ns 317.2
check known_negative figure_is tests/cases/crossings_known.log i_peak_down_ma -2.95
check known_last_of_two figure_is tests/cases/crossings_known.log t_return_ns 233.1
check known_first_of_two fails figure_is tests/cases/crossings_known.log t_return_ns 200
check known_measure figure_is tests/cases/crossings_known.log t_last 4.8172e-06
check garbled fails figure_is tests/cases/crossings_garbled.log t_settle_ns 300
check missing_log fails figure_is tests/cases/no_such.log t_settle_ns 317.2
check missing_folder fails python3 doc/tables/crossings.py tests/cases/no_such_folder

summary tables
