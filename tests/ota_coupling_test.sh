#!/usr/bin/env bash
# Tests of benches/ota_coupling.py on small netlists with known capacitors
set -u
cd "$(dirname "$0")/.."
script=benches/ota_coupling.py
cases=tests/cases
passed=0
failed=0

check() {
    local name=$1; shift
    local why
    if why=$("$@" 2>&1); then
        passed=$((passed + 1)); echo "ok   $name"
    else
        failed=$((failed + 1)); echo "FAIL $name: $(tail -1 <<< "$why")"
    fi
}

# a figure that the script prints for a netlist, within 1e-9 fF of the known answer
figure_is() {
    local netlist=$1 name=$2 want=$3 out got
    out=$(python3 $script "$netlist") || { echo "the script failed on $netlist"; return 1; }
    got=$(sed -n "s/^$name = //p" <<< "$out")
    [ -n "$got" ] || { echo "no $name printed"; return 1; }
    python3 -c 'import sys; sys.exit(abs(float(sys.argv[1]) - float(sys.argv[2])) > 1e-9)' "$got" "$want" \
        || { echo "$name = $got, want $want"; return 1; }
}

fails() { ! "$@"; }

check parallel_pair_both_orders figure_is $cases/ota_coupling_known.spice c_inn_out_ff 0.08
check rfsh_into_inn figure_is $cases/ota_coupling_known.spice c_rfsh_inn_ff 0.3
check rfsh_b_into_inn figure_is $cases/ota_coupling_known.spice c_rfsh_b_inn_ff 0.7
check all_on_inn figure_is $cases/ota_coupling_known.spice c_inn_total_ff 21.08
check no_parasitics fails python3 $script $cases/ota_coupling_no_parasitics.spice
check missing_net fails python3 $script $cases/ota_coupling_no_rfsh_b.spice
check garbled_value fails python3 $script $cases/ota_coupling_garbled.spice
check cut_line fails python3 $script $cases/ota_coupling_no_value.spice
check no_netlist fails python3 $script $cases/no_such_netlist.spice
check no_ota_cell fails python3 $script $cases/tian_two_pole.sp
check no_path fails env -u SIGNOFF_NETLIST python3 $script

echo "ota_coupling tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
