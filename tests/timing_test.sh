#!/usr/bin/env bash
# The decks' pixel timing held to the sequencer's localparams and the flow's clock
set -u
cd "$(dirname "$0")/.."
cases=tests/cases
runs=build/runs/timing
. tests/checks.sh

# Each clock number of a timing include against the RTL's localparam it stands for, and its clock
# against the constraint file's period in ns. Prints 'error: ...' for each that differs.
agree() {
    python3 - "$@" <<'PYTHON'
import re, sys
from pathlib import Path

timing_path, rtl_path, sdc_path = sys.argv[1:4]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# timing.inc's parameter, the localparam and what is added to it
PAIRS = (("pixel_clocks", "LAST_PHASE", 1), ("refresh_clock", "REFRESH", 0),
         ("transfer_clock", "RESET_END", 1), ("compare_clock", "COMPARE", 0),
         ("hold_clock", "HOLD_START", 0), ("return_clock", "DECIDE", 0),
         ("power_up_periods", "NORMAL", 0))

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        sys.exit(f"error: cannot read {path}: {error.strerror}")

def once(pattern, text, what, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"error: {path}: {len(found)} values of {what}, want one")
    return found[0]

timing, rtl, sdc = read(timing_path), read(rtl_path), read(sdc_path)
params = {}
for name in [pair[0] for pair in PAIRS] + ["clock"]:
    number, suffix = once(rf"^\.param\s+{name}\s*=\s*([0-9.]+)([fpnum]?)\s*$", timing, name, timing_path)
    params[name] = float(number) * SUFFIX[suffix]
errors = []
for name, localparam, offset in PAIRS:
    value = int(once(rf"^\s*localparam\b[^;=]*\b{localparam}\s*=\s*(?:\d*'[dD])?(\d+)\s*;", rtl, localparam, rtl_path))
    if params[name] != value + offset:
        errors.append(f"{name} = {params[name]:g} in {timing_path}, but {localparam} = {value} in {rtl_path}")
period = float(once(r"^\s*create_clock\b.*-period\s+([0-9.]+)", sdc, "the clock period", sdc_path))
if abs(params["clock"] * 1e9 - period) > 1e-9:
    errors.append(f"clock = {params['clock'] * 1e9:g} ns in {timing_path}, but the period is {period:g} ns in {sdc_path}")
for error in errors:
    print(f"error: {error}")
if errors:
    sys.exit(1)
print(f"{timing_path} agrees with {rtl_path} and {sdc_path}")
PYTHON
}

timing=benches/timing.inc
rtl=rtl/gribuf_ctrl.sv
sdc=flow/constraint.sdc

check project agree $timing $rtl $sdc
check localparams_alone agree $timing $cases/timing_ctrl_known.sv $sdc
check decide_late fails_with "DECIDE = 39" agree $timing $cases/timing_ctrl_decide_39.sv $sdc
check no_normal fails_with "NORMAL" agree $timing $cases/timing_ctrl_no_normal.sv $sdc
check clock_40ns fails_with "period is 40 ns" agree $timing $rtl $cases/timing_sdc_40ns.sdc
check no_clock fails_with "clock period" agree $timing $rtl $cases/timing_sdc_no_clock.sdc
check hold_early fails_with "hold_clock = 36" agree $cases/timing_hold_36.inc $rtl $sdc
check missing_rtl fails_with "no_such_file" agree $timing $cases/no_such_file.sv $sdc

summary "timing"
