#!/usr/bin/env bash
# Tests of the local loop bench: netlist surgery, the probe on ideal loops, the margin and bad input
set -u
cd "$(dirname "$0")/.."
bench="python3 benches/local_loops.py"
cases=tests/cases
runs=build/loops/tests
. tests/checks.sh

# a figure that the command prints, within a tolerance of the known answer
near() {
    local name=$1 want=$2 tolerance=$3; shift 3
    local out got
    out=$("$@") || { echo "$out"; echo "the command failed"; return 1; }
    echo "$out"
    got=$(echo "$out" | awk -v n="$name" '$1 == n && $2 == "=" { print $3 }' | tail -1)
    [ -n "$got" ] || { echo "no $name printed"; return 1; }
    python3 -c "import sys; sys.exit(abs(float(sys.argv[1]) - $want) > $tolerance)" "$got" \
        || { echo "$name = $got, want $want"; return 1; }
}

ideal() { $bench probe $cases/local_loops_ideal.spice "$@" --device transconductor; }
two_pole() { ideal two_pole w v "$@" --dir "$runs/two_pole"; }

# probe on ideal loops of known margin
check two_pole_pm near pm_deg 65.593 0.3 two_pole $cases/local_loop_two_pole_2mhz.cir
check two_pole_ugf near ugf_hz 910180 9000 two_pole $cases/local_loop_two_pole_2mhz.cir
check far_pole_pm near pm_deg 82.986 0.3 two_pole $cases/local_loop_two_pole_8mhz.cir
check far_pole_ugf near ugf_hz 992390 9000 two_pole $cases/local_loop_two_pole_8mhz.cir
check one_turn_pm near pm_deg 63.544 0.3 ideal three_integrators w a \
    $cases/local_loop_three_integrators.cir --dir "$runs/three_integrators"
check one_turn_ugf near ugf_hz 85083 850 ideal three_integrators w a \
    $cases/local_loop_three_integrators.cir --dir "$runs/three_integrators"

# the least margin over operating points, in both orders
check worst_point_first near ugf_hz 910180 9000 two_pole \
    $cases/local_loop_two_pole_2mhz.cir $cases/local_loop_two_pole_8mhz.cir
check worst_point_last near ugf_hz 910180 9000 two_pole \
    $cases/local_loop_two_pole_8mhz.cir $cases/local_loop_two_pole_2mhz.cir

# the least margin over unity crossings, in both orders, and a negative one
check worst_crossing_first near ugf_hz 56234 100 $bench margin $cases/loop_gain_worse_first.txt
check worst_crossing_first_pm near pm_deg 20 0.01 $bench margin $cases/loop_gain_worse_first.txt
check worst_crossing_last near ugf_hz 56234130 100000 $bench margin $cases/loop_gain_worse_last.txt
check worst_crossing_last_pm near pm_deg 20 0.01 $bench margin $cases/loop_gain_worse_last.txt
check negative_margin near pm_deg -20 0.01 $bench margin $cases/loop_gain_unstable.txt

# surgery on an extracted cell: both fingers move, nothing else does
check fingers diff <($bench break $cases/local_loop_extracted.spice ota w_n v_n 2>/dev/null) \
    $cases/local_loop_extracted_broken.spice

# the core with its main loop broken at the OTA's inverting input
check probe_core diff <($bench core $cases/probe_core.spice 2>/dev/null) $cases/probe_core_broken.spice
check probe_core_swapped_inputs fails_with "0 lines 'xota vdd vss vref sum" \
    $bench core $cases/probe_core_swapped_inputs.spice
check probe_core_no_core fails_with "definitions of gribuf_core" $bench core $cases/probe_core_no_core.spice
check probe_core_missing fails_with "no_such_core" $bench core $cases/no_such_core.spice

# bad input
check missing_node fails_with "node w_q" $bench break $cases/local_loop_extracted.spice ota w_q v_n
check missing_device fails_with "no device" $bench break $cases/local_loop_extracted.spice ota w_n x_n
check missing_cell fails_with "no subcircuit nocell" \
    $bench break $cases/local_loop_extracted.spice nocell w_n v_n
check missing_netlist fails_with "no_such_netlist" $bench break $cases/no_such_netlist.spice ota w_n v_n
check lost_pins fails_with "XMNGAIN" $bench break $cases/local_loop_lost_pins.spice ota w_n v_n
check cut_parameter fails_with "XMNREF" $bench break $cases/local_loop_cut_parameter.spice ota w_n v_n
check no_crossing fails_with "measure" two_pole $cases/local_loop_two_pole_weak.cir
check beyond_sweep fails_with "measure" two_pole $cases/local_loop_two_pole_fast.cir
check ngspice_error fails_with "ngspice" two_pole $cases/local_loop_two_pole_unknown_cell.cir
check table_above_top fails_with "still 1 or more" $bench margin $cases/loop_gain_above_top.txt
check table_garbled fails_with "cannot read" $bench margin $cases/loop_gain_garbled.txt
check table_missing fails_with "no loop gain" $bench margin $cases/loop_gain_missing.txt
check outside_signoff fails_with "SIGNOFF_HEADER" env -u SIGNOFF_HEADER $bench

summary "local loop"
