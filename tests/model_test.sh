#!/usr/bin/env bash
# Tests of the model bench's measurements, its fit and the model itself, on known answers
set -u
cd "$(dirname "$0")/.."
bench="python3 benches/model.py"
cases=tests/cases
runs=build/model/tests
. tests/checks.sh

# one Python expression on the bench's functions, which must hold
holds() {
    python3 - "$1" <<'PYTHON'
import math, sys
from pathlib import Path
sys.path.insert(0, "benches")
from model import *
assert eval(sys.argv[1]), sys.argv[1]
PYTHON
}

# the last held output of a linearity table, and its INL, against known answers
table_near() {
    local table=$1 held=$2 inl=$3 tolerance=$4 out
    out=$($bench inl "$table") || { echo "$out"; return 1; }
    echo "$out"
    python3 - "$table" "$held" "$inl" "$tolerance" "$out" <<'PYTHON'
import sys
table, held, inl, tolerance, out = sys.argv[1:]
rows = [line.split() for line in open(table) if not line.startswith("#")]
got_held = float(rows[-1][1])
got_inl = float(out.split("=")[1])
print(f"held {got_held:.9f} (want {held}), inl {got_inl:.6f} % (want {inl})")
sys.exit(abs(got_held - float(held)) > 2e-6 or abs(got_inl - float(inl)) > float(tolerance))
PYTHON
}

model() { $bench linearity "$cases/$1.params" "$runs/$1.txt" --levels 21 --dir "$runs/$1"; }

# INL of a bow of known height, 0.05 % of 2 V at mid-scale, in both orders
bow="[x + 1e-3 * x * (2 - x) for x in [0.1 * i for i in range(21)]]"
check inl_bow holds "abs(inl_percent([0.1 * i for i in range(21)], $bow) - 0.05) < 1e-9"
check inl_bow_reversed holds "abs(inl_percent([0.1 * i for i in range(21)][::-1], $bow[::-1]) - 0.05) < 1e-9"
check inl_straight holds "inl_percent([0.1 * i for i in range(21)], [0.5 + 0.999 * 0.1 * i for i in range(21)]) < 1e-9"
check inl_too_few fails holds "inl_percent([0.1 * i for i in range(20)], [0.1 * i for i in range(20)]) >= 0"
check inl_not_a_number fails holds "inl_percent([0.1 * i for i in range(21)], [math.nan] + [0.1 * i for i in range(1, 21)]) >= 0"
check inl_short_span fails holds "inl_percent([0.05 * i for i in range(21)], [0.05 * i for i in range(21)]) >= 0"

# agreement: the worst pixel first and last, and a missing one
check agree_worst_first holds "abs(largest_difference({'a': 1.0, 'b': 2.0}, {'a': 1.003, 'b': 2.001}, ['a', 'b']) - 3.0) < 1e-9"
check agree_worst_last holds "abs(largest_difference({'a': 1.0, 'b': 2.0}, {'a': 1.001, 'b': 1.997}, ['a', 'b']) - 3.0) < 1e-9"
check agree_missing fails holds "largest_difference({'a': 1.0}, {'a': 1.0, 'b': 2.0}, ['a', 'b']) >= 0"
check samples_doubled fails holds "printed(open('$cases/model_held_doubled.log').read(), ['held_full'], 'log')"

# settling time of a known trace, its last exit from the band, and a short trace
check settle_known holds "settling_ns([0, 1, 2, 3, 4, 5], [0.0, 1.0, 1.5, 2.002, 1.9995, 2.0]) == 3"
check settle_exit_last holds "settling_ns([0, 1, 2, 3, 4], [2.0, 2.0, 1.9, 2.0, 2.0]) == 2"
check settle_already holds "settling_ns([0, 1, 2], [2.0, 2.0005, 2.0]) == 0"
check settle_short fails holds "settling_ns([0], [2.0]) >= 0"

# fit of an ideal integrator with a known gain, Ci/Cf and feedback factor
ideal_steps="dict(vref_node=0.5, reset_dark=0.5004, settled_dark=0.5009, held_dark=0.5010, settled_stair=2.49, held_stair=2.4901, slew_up=25.0, slew_down=45.0, **{k: v for i in range(11) for k, v in ((f'stair_{i}', 0.5 + 0.2 * i), (f'sum_stair_{i}', 0.5 - 0.2 * i / SLOPE), (f'drive_stair_{i}', -0.2 * i * (1 + 2.2 / SLOPE) * 0.995 / 1.002))})"
fit_of() { holds "(lambda SLOPE: (lambda p, g: $1)(*fit($ideal_steps, {'beta_v': 1 / 2.2, 'ugf_hz': 4e6}, {'ugf_hz': 8e6}, 3.3)))($2)"; }
check fit_gain fit_of "all(abs(a - 2000) < 1e-6 for _, a in g)" 2000
check fit_ratio fit_of "abs(p['ratio'] - 1.002 / 0.995) < 1e-9 and abs(p['node_ratio'] - (1.2 - 1.002 / 0.995)) < 1e-9" 2000
check fit_offset fit_of "abs(p['offset_mv'] - 0.4) < 1e-9 and abs(p['pedestal_rst'] - 0.0005) < 1e-9" 2000
check fit_tau fit_of "abs(p['tau_ns'] - 39.7887) < 1e-3 and abs(p['tau_reset_ns'] - 19.8944) < 1e-3" 2000
check fit_supply fit_of "p['vdd'] == 3.3" 2000
check fit_sum_rising fails fit_of "True" -2000

# the model against its own equations
check model_ideal model model_ideal
check model_ideal_figures table_near "$runs/model_ideal.txt" 2.5 0 1e-6
check model_gain_1000 model model_gain_1000
check model_gain_1000_figures table_near "$runs/model_gain_1000.txt" 2.496007984 0 1e-5
check model_gain_falls model model_gain_falls
check model_gain_falls_figures table_near "$runs/model_gain_falls.txt" 2.498438613 0.072284 1e-4
# The ideal model slews at 25 V/us until 1 V is left, then settles with 40 ns: 40 ns plus
# 40 ln(1000) ns is 316 ns, and the 20 ns bus edge adds a few.
check model_settling holds "316 <= model_settling(compile_model(Path('$runs')), Path('$cases/model_ideal.params'), Path('$runs')) <= 326"
check model_garbled fails model model_garbled
check model_one_gain_point fails model model_one_gain_point
check model_missing_params fails model model_no_such
check replay_backwards fails sh -c "iverilog -g2012 -I model -o $runs/replay.vvp model/gribuf_model.sv benches/model_replay.sv && vvp -n $runs/replay.vvp +stimulus=$cases/model_replay_backwards.stimulus"

# pixel timing from the decks' include, a known one at half the clock, and bad ones
check timing_wired holds "(CLOCK, PERIOD, REFRESH, RELEASE, EDGE, HOLD, RETURN, RAMP) == tuple(pixel_timing(TIMING)[k] for k in ('clock', 'period', 'refresh', 'release', 'edge', 'hold', 'return', 'ramp'))"
check timing_known holds "pixel_timing('$cases/model_timing_25ns.inc') == {'clock': 25, 'period': 500, 'refresh': (75, 100), 'release': 100, 'edge': 105, 'hold': 425, 'return': 450, 'ramp': 15}"
check timing_no_hold fails holds "pixel_timing('$cases/model_timing_no_hold.inc')"
check timing_garbled fails holds "pixel_timing('$cases/model_timing_garbled.inc')"
check timing_expression fails holds "pixel_timing('$cases/model_timing_expression.inc')"
check timing_hold_first fails holds "pixel_timing('$cases/model_timing_hold_first.inc')"
check timing_broken_line fails holds "pixel_timing('$cases/model_timing_broken_line.inc')"
check timing_missing_file fails holds "pixel_timing('$cases/model_timing_no_such.inc')"

# the bench itself stops with the include's message
broken_tree() {
    mkdir -p "$runs/broken_tree/benches"
    cp benches/model.py benches/local_loops.py "$runs/broken_tree/benches/"
    cp "$cases/model_timing_no_hold.inc" "$runs/broken_tree/benches/timing.inc"
    python3 "$runs/broken_tree/benches/model.py" inl "$runs/model_ideal.txt"
}
check timing_stops_the_bench fails_with "has no hold_clock" broken_tree

# DAC step and decision gain of an ideal trim: 0.432 mV a code and a gain of 34.7 about a
# 0.2 mV offset, with out rising (sign 1) or falling (sign -1) with the code
trim_steps="(lambda lsb, gain: {**{f'reset_code{c}': 0.5 + lsb * (0.2 + (c - 32) * 0.432) * 1e-3 for c in LSB_CODES}, **{f'trim_code{c}': 0.5 + gain * (0.2 + lsb * (c - 32.5) * 0.432) * 1e-3 for c in TRIM_CODES}})"
check trim_known holds "(lambda l, g: abs(l - 0.432) < 1e-9 and abs(g - 34.7) < 1e-9)(*fit_trim($trim_steps(1, 34.7)))"
check trim_lsb_falls fails holds "fit_trim($trim_steps(-1, -34.7))"
check trim_gain_negative fails holds "fit_trim($trim_steps(1, -34.7))"
check trim_missing fails holds "fit_trim({k: v for k, v in $trim_steps(1, 34.7).items() if k != 'trim_code33'})"
check trim_not_a_number fails holds "fit_trim({**$trim_steps(1, 34.7), 'reset_code42': math.nan})"

# comparator offset by the bench's bisection on ideal cells, in mV, within half its step
comparator() {
    holds "abs(comparator_offset(run_deck(comparator_deck(Path('$cases/model_comparator_header.spice').resolve(), Path('$cases/model_comparator_$1.spice').resolve(), $2), Path('$runs/comparator_$1_$2'))[0], 'log') - ($3)) < 0.02"
}
check comparator_positive comparator offset_3mv7 0.5 3.7
check comparator_other_vref comparator offset_3mv7 0.62 3.7
check comparator_negative comparator offset_minus_2mv1 0.5 -2.1
check comparator_sign_swapped fails comparator offset_3mv7 0.5 -3.7
check comparator_beyond_search fails comparator offset_25mv 0.5 25
check comparator_inverted fails comparator inverted 0.5 0.5
check comparator_garbled fails holds "comparator_offset('cmp_offset_mv = about 1', 'log')"
check comparator_missing fails holds "comparator_offset('', 'log')"

# defaults written from a fitted parameter file, which the model takes when it is given no file:
# reset at code 34, a trim step at code 34 with the half step on, and reset at code 30
defaults_model() {
    mkdir -p "$runs/defaults" &&
    $bench defaults "$cases/$1.params" "$runs/defaults/gribuf_model_defaults.svh" --corner tt &&
    iverilog -g2012 -I "$runs/defaults" -o "$runs/defaults/replay.vvp" model/gribuf_model.sv benches/model_replay.sv &&
    vvp -n "$runs/defaults/replay.vvp" +stimulus=$cases/model_defaults_trim.stimulus
}
defaults_near() {
    local out
    out=$(defaults_model model_defaults_known) || { echo "$out"; return 1; }
    echo "$out"
    python3 - "$out" <<'PYTHON'
import re, sys
held = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", sys.argv[1], re.MULTILINE))
want = {"reset_code34": 0.6011, "trim_code34": 0.627, "reset_code30_half": 0.5993}
print(held, want)
sys.exit(held.keys() != want.keys() or any(abs(held[name] - want[name]) > 1e-6 for name in want))
PYTHON
}
check defaults_taken defaults_near
check defaults_first_line holds "open('$runs/defaults/gribuf_model_defaults.svh').readline().startswith('// Generated by make model-defaults')"
check defaults_committed_first_line holds "DEFAULTS.read_text().startswith('// Generated by make model-defaults ') and ' at tt.' in DEFAULTS.read_text().splitlines()[0]"
check defaults_no_trim_gain fails_with "no trim_gain" $bench defaults $cases/model_defaults_no_trim_gain.params $runs/no_trim_gain.svh --corner tt
check defaults_garbled fails_with "cannot read 'lsb_mv 0.4 mV'" $bench defaults $cases/model_defaults_garbled.params $runs/garbled.svh --corner tt
check defaults_not_a_number fails_with "cannot read 'cmp_offset_mv nan'" $bench defaults $cases/model_defaults_nan.params $runs/nan.svh --corner tt
check defaults_doubled fails_with "cannot read 'offset_mv 0.4'" $bench defaults $cases/model_defaults_doubled.params $runs/doubled.svh --corner tt
check defaults_gain_levels_fall fails_with "must rise" $bench defaults $cases/model_defaults_gain_levels_fall.params $runs/falls.svh --corner tt
check defaults_missing_file fails_with "cannot read" $bench defaults $cases/model_no_such.params $runs/missing.svh --corner tt

summary "model"
