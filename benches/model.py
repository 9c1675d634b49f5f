#!/usr/bin/env python3
"""Fits the real-number model of gribuf to block simulations at one corner, and holds its
linearity and its pixels against the transistors."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from local_loops import NUMBER, BenchError, dispatch, printed, run_deck  # noqa: E402

MODEL = ROOT / "model" / "gribuf_model.sv"
REPLAY = ROOT / "benches" / "model_replay.sv"
CORE = ROOT / "spice" / "gribuf_core.spice"
FIXTURE = ROOT / "benches" / "model_core.inc"
TIMING = ROOT / "benches" / "timing.inc"
DEFAULTS = ROOT / "model" / "gribuf_model_defaults.svh"


# pixel timing

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
PARAMETER = re.compile(r"\s*(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
TIMING_NAMES = ("clock", "pixel_clocks", "refresh_clock", "transfer_clock", "hold_clock", "return_clock",
                "edge_delay", "edge_time")


def spice_number(text):
    """A plain SPICE number with an optional scale (50n, 40, 1.5meg); expressions are not read."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkgt])?[a-z]*", text, re.IGNORECASE)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def param_lines(path):
    """Each .param of a SPICE include as text, by lower-case name, with its line number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"\.param(\s|$)", line, re.IGNORECASE):
            continue
        rest, position = line[len(".param"):].rstrip(), 0
        if not rest.strip():
            raise BenchError(f"{path}:{number}: a .param with no value")
        while position < len(rest):
            match = PARAMETER.match(rest, position)
            if not match:
                raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
            values[match.group(1).lower()] = (match.group(2), number)
            position = match.end()
    return values


def pixel_timing(path):
    """The sequencer's pixel timing in ns, from the include that the decks share."""
    lines = param_lines(path)
    missing = [name for name in TIMING_NAMES if name not in lines]
    if missing:
        raise BenchError(f"{path} has no {' '.join(missing)}")
    values = {}
    for name in TIMING_NAMES:
        text, number = lines[name]
        try:
            values[name] = spice_number(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read {name} = {text}")

    # in ns, rounded to the femtosecond, so that sums of times stay whole numbers
    clock = round(1e9 * values["clock"], 6)
    if not 1.0 <= clock <= 1000.0:
        raise BenchError(f"{path}: a clock of {clock:g} ns is out of reason")
    counts = [values[name] for name in TIMING_NAMES[1:6]]
    if any(count != round(count) for count in counts):
        raise BenchError(f"{path}: a clock count is not a whole number")
    pixel, refresh, transfer, hold, back = (round(count * clock, 6) for count in counts)
    if not 0 < refresh < transfer < hold < back < pixel:
        raise BenchError(f"{path}: the clocks of refresh, transfer, hold and return are not in order")
    edge, ramp = round(1e9 * values["edge_delay"], 6), round(1e9 * values["edge_time"], 6)
    if not (edge > 0 and ramp > 0 and transfer + edge + ramp < hold):
        raise BenchError(f"{path}: the bus edge does not fit in the transfer phase")
    return {"clock": clock, "period": pixel, "refresh": (refresh, refresh + clock), "release": transfer,
            "hold": hold, "edge": transfer + edge, "return": back, "ramp": ramp}


try:
    _timing = pixel_timing(TIMING)
except BenchError as error:
    sys.exit(f"error: {error}")

# pixel timing in ns, as the sequencer runs it
CLOCK = _timing["clock"]
PERIOD = _timing["period"]
REFRESH = _timing["refresh"]
RELEASE = _timing["release"]
HOLD = _timing["hold"]
EDGE = _timing["edge"]
RETURN = _timing["return"]
RAMP = _timing["ramp"]
# S_trim closes a clock after S_rst and S_sel open, and the comparator is clocked as the hold starts
TRIM = RELEASE + CLOCK
COMPARE = HOLD

STEP = 10.0
POWER_UP = 2000.0
LOGIC = ("rst", "sel", "rfsh", "trim", "cmp_clk", "half")
CODE_BITS = 6
MID_CODE = 32

# the staircase of the static transfer
STAIR_STEPS = 10
STAIR_STEP = -0.2
STAIR_DWELL = 250.0

# pixels held against the transistors
AGREEMENT = (("full", -2.0), ("half", -1.0), ("small", -0.02), ("dark", 0.0))
SPAN = 2.0
INL_LEVELS = 21

# every parameter of the model, as the parameter file names them
MODEL_PARAMETERS = ("vref", "vdd", "ratio", "node_ratio", "offset_mv", "pedestal_rst", "pedestal_sel_dark",
                    "pedestal_sel_full", "slew_up", "slew_down", "tau_ns", "tau_reset_ns", "lsb_mv",
                    "trim_gain", "cmp_offset_mv")

# trim: DAC codes read at reset, codes of the two trim steps, and the comparator's bisection
LSB_CODES = (22, 32, 42)
TRIM_CODES = (31, 33)
CMP_SPAN_MV = 20.0
CMP_STEPS = 10


# stimulus, shared by the transistor decks and the model

class Schedule:
    """Logic levels and the far plate's voltage over time, with the times at which out is read."""

    def __init__(self):
        self.changes = {name: [] for name in LOGIC + ("code",)}
        self.drive = [(0.0, 0.0)]
        self.samples = []
        self.end = 0.0

    def set(self, time, **levels):
        for name, level in levels.items():
            self.changes[name].append((time, level))

    def ramp(self, time, volts):
        self.drive += [(time, self.drive[-1][1]), (time + RAMP, volts)]

    def sample(self, time, name):
        self.samples.append((time, name))

    def power_up(self):
        self.set(200.0, rst=1, sel=1, rfsh=1, code=MID_CODE)
        self.end = POWER_UP

    def reset_codes(self, codes):
        """Unity feedback with the half step off, each code held for as long as a reset."""
        for code in codes:
            start = self.end
            self.set(start, rst=1, sel=1, rfsh=0, half=0, code=code)
            self.sample(start + RELEASE - 5.0, f"reset_code{code}")
            self.end = start + RELEASE

    def trim_step(self, code):
        """One trim period as the sequencer runs it, read just before the comparator's clock."""
        start = self.end
        self.set(start, rst=1, sel=1, rfsh=0, half=1, code=code)
        self.set(start + REFRESH[0], rfsh=1)
        self.set(start + REFRESH[1], rfsh=0)
        self.set(start + RELEASE, rst=0, sel=0)
        self.set(start + TRIM, trim=1)
        self.set(start + COMPARE, trim=0, cmp_clk=1)
        self.set(start + COMPARE + CLOCK, cmp_clk=0)
        self.sample(start + COMPARE - 5.0, f"trim_code{code}")
        self.end = start + PERIOD

    def pixel(self, step, name, stair=()):
        """One pixel period of the given far-plate step; stair lists extra steps, each held for
        STAIR_DWELL, that stretch the transfer phase before the hold."""
        start = self.end
        self.set(start, rst=1, sel=1, rfsh=0)
        self.set(start + REFRESH[0], rfsh=1)
        self.set(start + REFRESH[1], rfsh=0)
        self.set(start + RELEASE, rst=0)
        self.sample(start + RELEASE - 5.0, f"reset_{name}")

        # A staircase waits one dwell after the release, then steps once a dwell.
        stretch = (len(stair) + 1) * STAIR_DWELL if stair else 0.0
        if stair:
            self.sample(start + EDGE + STAIR_DWELL - 10.0, f"{name}_0")
            for index, level in enumerate(stair, 1):
                time = start + EDGE + index * STAIR_DWELL
                self.ramp(time, level)
                self.sample(time + STAIR_DWELL - 10.0, f"{name}_{index}")
        elif step != 0.0:
            self.ramp(start + EDGE, step)

        self.sample(start + stretch + HOLD - 5.0, f"settled_{name}")
        self.set(start + stretch + HOLD, sel=0)
        if self.drive[-1][1] != 0.0:
            self.ramp(start + stretch + RETURN, 0.0)
        self.sample(start + stretch + PERIOD - 5.0, f"held_{name}")
        self.end = start + stretch + PERIOD

    def drive_at(self, time):
        points = self.drive
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    def level_at(self, name, time):
        level = 0
        for when, value in self.changes[name]:
            if when <= time:
                level = value
        return level

    def sources(self):
        """Voltage sources for the core's logic inputs (1 ns edges) and the far plate."""
        lines = []
        bits = {f"code{bit}": [(time, value >> bit & 1) for time, value in self.changes["code"]]
                for bit in range(CODE_BITS)}
        for name, changes in [(name, self.changes[name]) for name in LOGIC] + sorted(bits.items(), reverse=True):
            points = ["0 0"]
            level = 0
            for time, value in sorted(changes):
                if value != level:
                    high = "{vddd}"
                    points += [f"{time:g}n {high if level else 0}", f"{time + 1:g}n {high if value else 0}"]
                    level = value
            lines.append(f"v{name} {name} 0 pwl({' '.join(points)})" if len(points) > 1 else f"v{name} {name} 0 0")
        pwl = " ".join(f"{time:g}n {volts:g}" for time, volts in self.drive)
        lines.append(f"vpix pix 0 pwl({pwl})")
        return "\n".join(lines) + "\n"

    def stimulus(self):
        """The model's replay file: an 'at' line at every logic change and along every ramp."""
        times = {0.0}
        for changes in self.changes.values():
            times.update(time for time, _ in changes)
        for (t0, v0), (t1, v1) in zip(self.drive, self.drive[1:]):
            if t1 > t0 and v1 != v0:
                times.update(t0 + (t1 - t0) * part / 10 for part in range(11))
        events = []
        for time in sorted(times):
            levels = " ".join(str(self.level_at(name, time)) for name in ("rst", "sel", "trim", "half", "code"))
            events.append((time, 0, f"at {time:.3f} {levels} {self.drive_at(time):.6f}"))
        events += [(time, 1, f"sample {time:.3f} {name}") for time, name in self.samples]
        return "\n".join(line for _, _, line in sorted(events)) + "\n"


def fitting_schedule():
    schedule = Schedule()
    schedule.power_up()
    schedule.pixel(0.0, "dark")
    schedule.pixel(-SPAN, "full")
    schedule.pixel(0.0, "stair", stair=[STAIR_STEP * index for index in range(1, STAIR_STEPS + 1)])
    for code in TRIM_CODES:
        schedule.trim_step(code)
    schedule.reset_codes(LSB_CODES)
    return schedule


def agreement_schedule():
    schedule = Schedule()
    schedule.power_up()
    for name, step in AGREEMENT:
        schedule.pixel(step, name)
    return schedule


def linearity_steps(levels):
    """Far-plate steps from dark to full scale, evenly spaced."""
    return [-SPAN * index / (levels - 1) for index in range(levels)]


def linearity_schedule(levels):
    schedule = Schedule()
    schedule.power_up()
    for index, step in enumerate(linearity_steps(levels)):
        schedule.pixel(step, f"level{index}")
    return schedule


# measurements

def inl_percent(steps, outputs, span=SPAN):
    """Largest deviation of the outputs from the straight line through the end points, in % of
    span. The steps are the far plate's steps, in any order; at least INL_LEVELS of them."""
    if len(steps) != len(outputs):
        raise BenchError("as many outputs as steps are needed")
    points = sorted(zip(steps, outputs))
    if len(points) < INL_LEVELS:
        raise BenchError(f"{len(points)} levels, at least {INL_LEVELS} are needed")
    if not all(math.isfinite(value) for point in points for value in point):
        raise BenchError("a level is not a number")
    (x0, y0), (x1, y1) = points[0], points[-1]
    if x1 - x0 < 0.99 * span:
        raise BenchError(f"the levels span {x1 - x0:g} V, not {span:g} V")
    if len({x for x, _ in points}) != len(points):
        raise BenchError("a level is repeated")
    slope = (y1 - y0) / (x1 - x0)
    return 100.0 * max(abs(y - y0 - slope * (x - x0)) for x, y in points) / span


def largest_difference(model, transistors, names):
    """Largest |model - transistors| over the named values, in mV."""
    missing = [name for name in names if name not in model or name not in transistors]
    if missing:
        raise BenchError(f"no value for {' '.join(missing)}")
    differences = [abs(model[name] - transistors[name]) for name in names]
    if not all(math.isfinite(value) for value in differences):
        raise BenchError("a held output is not a number")
    return 1e3 * max(differences)


# transistor decks

def kit_free(path):
    """A deck of the project as signoff would run it: its own kit lines, leaf cells and supply
    parameters dropped, since the header and netlist of the command bench give them."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".lib") or "spice/leaf_cells.spice" in line:
            continue
        if line.lower().startswith(".param"):
            line = re.sub(r"\s+vddd?\s*=\s*\S+", "", line)
            if line.strip().lower() == ".param":
                continue
        lines.append(line)
    return lines


def with_control(lines, extra):
    """Inserts control lines just before .endc."""
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise BenchError("the deck must have exactly one .endc")
    return lines[:ends[0]] + extra + lines[ends[0]:]


def includes(header, netlist, *more):
    return "".join(f".include {path}\n" for path in (header, netlist, *more))


def transient_deck(title, header, netlist, schedule, measures):
    control = ["save out v(vref) v(drive) xdut.sum", f"tran {STEP:g}n {schedule.end:g}n uic"]
    for time, name in schedule.samples:
        control.append(f"meas tran {name} find v(out) at={time:g}n")
        control.append(f"meas tran sum_{name} find v(xdut.sum) at={time:g}n")
        control.append(f"meas tran drive_{name} find v(drive) at={time:g}n")
        control.append(f"print {name} sum_{name} drive_{name}")
    control += measures
    return (f"gribuf model: {title}\n" + includes(header, netlist, CORE, FIXTURE)
            + schedule.sources() + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def sample_names(schedule):
    names = []
    for _, name in schedule.samples:
        names += [name, f"sum_{name}", f"drive_{name}"]
    return names


def slew_measures(schedule):
    """Slope of out between 10% and 60% of the full-scale step each way, in V/us."""
    rise = next(time for time, name in schedule.samples if name == "reset_full") + 5.0
    fall = next(time for time, name in schedule.samples if name == "held_full") + 5.0
    return [
        f"meas tran base find v(out) at={rise - 5:g}n",
        f"meas tran top find v(out) at={fall - 5:g}n",
        "let up_low = base + 0.1*(top - base)",
        "let up_high = base + 0.6*(top - base)",
        "let down_low = top - 0.1*(top - base)",
        "let down_high = top - 0.6*(top - base)",
        f"meas tran t_up_low when v(out)=$&up_low rise=1 from={rise:g}n",
        f"meas tran t_up_high when v(out)=$&up_high rise=1 from={rise:g}n",
        f"meas tran t_down_low when v(out)=$&down_low fall=1 from={fall:g}n",
        f"meas tran t_down_high when v(out)=$&down_high fall=1 from={fall:g}n",
        "let slew_up = 0.5*(top - base)/(t_up_high - t_up_low)*1e-6",
        "let slew_down = 0.5*(top - base)/(t_down_high - t_down_low)*1e-6",
        "print slew_up slew_down",
    ]


def loop_deck(deck, header, netlist, extra):
    lines = kit_free(ROOT / "benches" / deck)
    lines = with_control(lines, extra)
    return lines[0] + "\n" + includes(header, netlist) + "\n".join(lines[1:]) + "\n"


# fitting

def fit(steps, integrate, reset, vdd):
    """Model parameters from the staircase deck and the two loop probes, at supply vdd."""
    vref = steps["vref_node"]
    node = lambda name: steps[f"sum_{name}"]
    base, base_sum = steps["stair_0"], node("stair_0")
    top, top_sum = steps[f"stair_{STAIR_STEPS}"], node(f"stair_{STAIR_STEPS}")
    plate = steps[f"drive_stair_{STAIR_STEPS}"] - steps["drive_stair_0"]
    feedback = integrate["beta_v"]
    if not 0.1 < feedback < 1.0:
        raise BenchError(f"feedback factor {feedback:g} is out of reason")
    total = 1.0 / feedback
    ratio = (total * (top_sum - base_sum) - (top - base)) / plate
    params = {
        "vref": vref,
        "vdd": vdd,
        "ratio": ratio,
        "node_ratio": total - 1.0 - ratio,
        "offset_mv": 1e3 * (steps["reset_dark"] - vref),
        "pedestal_rst": steps["settled_dark"] - steps["reset_dark"],
        "pedestal_sel_dark": steps["held_dark"] - steps["settled_dark"],
        "pedestal_sel_full": steps["held_stair"] - steps["settled_stair"],
        "slew_up": steps["slew_up"],
        "slew_down": steps["slew_down"],
        "tau_ns": 1e9 / (2 * math.pi * integrate["ugf_hz"]),
        "tau_reset_ns": 1e9 / (2 * math.pi * reset["ugf_hz"]),
    }
    gains = []
    for index in range(1, STAIR_STEPS + 1):
        level, error = steps[f"stair_{index}"], node(f"stair_{index}") - base_sum
        if error >= 0.0:
            raise BenchError(f"summing node did not fall at level {index} ({1e6 * error:.2f} uV)")
        gains.append((level, -(level - base) / error))
    return params, gains


def fit_trim(steps):
    """Input-referred DAC step (mV) from the reset levels at LSB_CODES, and the decision gain, the
    change of out at the comparator's clock over the change of the residual between TRIM_CODES."""
    names = [f"reset_code{code}" for code in LSB_CODES] + [f"trim_code{code}" for code in TRIM_CODES]
    missing = [name for name in names if name not in steps]
    if missing:
        raise BenchError(f"no value for {' '.join(missing)}")
    if not all(math.isfinite(steps[name]) for name in names):
        raise BenchError("a trim level is not a number")

    # least-squares slope of the reset level over the code
    levels = [steps[f"reset_code{code}"] for code in LSB_CODES]
    mean_code = sum(LSB_CODES) / len(LSB_CODES)
    mean_level = sum(levels) / len(levels)
    slope = (sum((code - mean_code) * (level - mean_level) for code, level in zip(LSB_CODES, levels))
             / sum((code - mean_code) ** 2 for code in LSB_CODES))
    if slope <= 0.0:
        raise BenchError(f"out moved by {1e3 * slope:.4f} mV a code at reset; the search needs it to rise")

    low, high = TRIM_CODES
    gain = (steps[f"trim_code{high}"] - steps[f"trim_code{low}"]) / ((high - low) * slope)
    if gain <= 0.0:
        raise BenchError(f"decision gain of {gain:.3g}; out must rise with the code at the decision")
    return 1e3 * slope, gain


def comparator_deck(header, netlist, vref):
    """The StrongARM alone, with its clock and output shifters, bisecting its trip point."""
    return f"""gribuf model: comparator offset by bisection
{includes(header, netlist)}\
* the shunt keeps a step that lands on the trip point from stalling the timestep
.options rshunt=1e12

vvdd vdd 0 {{vdd}}
vvddd vddd 0 {{vddd}}

* comparator clock from the logic through its own shifter, rising at 50 ns and 250 ns
vclk clk_in 0 pulse(0 {{vddd}} 50n 1n 1n 49n 200n)
xclk vddd vdd 0 clk_in clk clk_b lsup

* Both inputs are stiff in the buffer (out has 47 pF and vref is decoupled), so sources drive them.
vref inn 0 {vref:.9g}
vin inp 0 {vref:.9g}

xdut vdd 0 clk inp inn outp outn strongarm
xdown vdd vddd 0 outp cmp lsdn
xdummy vdd vddd 0 outn cmp_n lsdn

* hold the latch in one state for the operating point, which otherwise can settle balanced
.ic v(outp)=0 v(outn)={{vdd}}
.save v(cmp) v(vddd)

.control
* inp - inn in mV, two decisions a step so that the first clears the power-up state
set low = -{CMP_SPAN_MV:g}
set high = {CMP_SPAN_MV:g}
let step = 0
while step < {CMP_STEPS}
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let level = {vref:.9g} + middle/1000
  alter vin dc = $&level
  tran 0.2n 290n
  let last = length(time) - 1
  if v(cmp)[last] > v(vddd)[last]/2
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy all
  let step = step + 1
end
let cmp_offset_mv = ($low + $high)/2
print cmp_offset_mv
.endc
.end
"""


def comparator_offset(text, source):
    """The bisection's trip point in mV, which must lie inside the searched range."""
    offset = printed(text, ["cmp_offset_mv"], source)["cmp_offset_mv"]
    if not math.isfinite(offset):
        raise BenchError(f"the comparator's offset is not a number in {source}")
    if abs(offset) > CMP_SPAN_MV * (1 - 2 ** (1 - CMP_STEPS)):
        raise BenchError(f"the comparator's trip point ran to {offset:g} mV, the end of the search "
                         f"(a larger offset, or a comparator that decides the wrong way), see {source}")
    return offset


def write_params(path, params, gains):
    lines = [f"{name} {value:.9g}" for name, value in params.items()]
    lines += [f"gain {level:.6f} {gain:.6g}" for level, gain in gains]
    path.write_text("\n".join(lines) + "\n")


def read_model_params(path):
    """A fitted parameter file with every parameter of the model once and a rising gain table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")

    def finite(text):
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(text)
        return value

    values, gains = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "gain" and len(fields) == 3:
                gains.append((finite(fields[1]), finite(fields[2])))
            elif fields[0] in MODEL_PARAMETERS and fields[0] not in values and len(fields) == 2:
                values[fields[0]] = finite(fields[1])
            else:
                raise ValueError(line)
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
    missing = [name for name in MODEL_PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"{path} has no {' '.join(missing)}")
    if len(gains) < 2:
        raise BenchError(f"{path} has {len(gains)} gain points, at least two are needed")
    if any(gain <= 0.0 for _, gain in gains) or any(b[0] <= a[0] for a, b in zip(gains, gains[1:])):
        raise BenchError(f"{path}: the gains must be positive and their levels must rise")
    return values, gains


def defaults_text(values, gains, corner):
    """The model's defaults as SystemVerilog assignments, for its initial block."""
    lines = [f"// Generated by make model-defaults (benches/model.py defaults) from the model bench at {corner}. "
             "Do not edit."]
    width = max(len(name) for name in MODEL_PARAMETERS)
    lines += [f"{name:<{width}} = {values[name]:.9g};" for name in MODEL_PARAMETERS]
    lines.append(f"points = {len(gains)};")
    lines += [f"gain_level[{index}] = {level:.9g}; gain[{index}] = {gain:.9g};"
              for index, (level, gain) in enumerate(gains)]
    return "\n".join(lines) + "\n"


# the model

def compile_model(folder):
    vvp = folder / "model_replay.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(DEFAULTS.parent), "-o", str(vvp), str(MODEL),
                             str(REPLAY)], capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return vvp


def replay(vvp, params, schedule, folder, name):
    stimulus = folder / f"{name}.stimulus"
    stimulus.write_text(schedule.stimulus())
    result = subprocess.run(["vvp", "-n", str(vvp), f"+gribuf_params={params}", f"+stimulus={stimulus}"],
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR|error", result.stdout + result.stderr):
        raise BenchError(f"the model's replay failed, see {folder / name}.log")
    return printed(result.stdout, [name for _, name in schedule.samples], folder / f"{name}.log")


def settling_ns(times, values, band=1e-3):
    """Time from the first sample until the values stay within band of the last one."""
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("a settling trace needs two samples or more")
    final = values[-1]
    outside = [time for time, value in zip(times, values) if abs(value - final) > band]
    return (outside[-1] - times[0]) if outside else 0.0


def model_settling(vvp, params, folder):
    """The model's settling time of the full-scale step to 0.05 % of 2 V, in ns."""
    schedule = Schedule()
    schedule.power_up()
    start = schedule.end
    schedule.pixel(-SPAN, "step")
    times = [start + EDGE + index for index in range(int(HOLD - EDGE))]
    for index, time in enumerate(times):
        schedule.sample(time, f"trace{index}")
    held = replay(vvp, params, schedule, folder, "settling_model")
    return settling_ns(times, [held[f"trace{index}"] for index in range(len(times))])


def model_inl(vvp, params, folder, levels):
    schedule = linearity_schedule(levels)
    held = replay(vvp, params, schedule, folder, f"linearity_{levels}")
    steps = linearity_steps(levels)
    outputs = [held[f"held_level{index}"] for index in range(levels)]
    return inl_percent([-step for step in steps], outputs), steps, outputs


# sub-commands

def command_signoff(_):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(variable):
            raise BenchError(f"{variable} is not set; run this bench through signoff")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    os.environ.setdefault("ROOT", str(ROOT))
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    # block simulations for the parameters
    schedule = fitting_schedule()
    deck = transient_deck("static transfer, pedestals, slew and trim", header, netlist, schedule,
                          slew_measures(schedule)
                          + ["meas tran vref_node find v(vref) at=1900n", "print vref_node"])
    text, _ = run_deck(deck, folder / "fit_steps")
    steps = printed(text, sample_names(schedule) + ["slew_up", "slew_down", "vref_node"],
                    folder / "fit_steps" / "run.log")

    beta = ["print ugf_hz", "alterparam probe_v=1", "alterparam probe_i=0", "reset",
            "ac lin 1 300k 300k", "let beta_v = mag(v(sum))/mag(v(out))", "print beta_v"]
    text, _ = run_deck(loop_deck("pm_integrate.sp", header, netlist, beta), folder / "fit_integrate")
    integrate = printed(text, ["ugf_hz", "beta_v"], folder / "fit_integrate" / "run.log")
    text, _ = run_deck(loop_deck("pm_reset.sp", header, netlist, ["print ugf_hz"]), folder / "fit_reset")
    reset = printed(text, ["ugf_hz"], folder / "fit_reset" / "run.log")

    params, gains = fit(steps, integrate, reset, float(os.environ["SIGNOFF_VDD"]))
    params["lsb_mv"], params["trim_gain"] = fit_trim(steps)
    text, _ = run_deck(comparator_deck(header, netlist, steps["vref_node"]), folder / "fit_comparator")
    params["cmp_offset_mv"] = comparator_offset(text, folder / "fit_comparator" / "run.log")
    params_file = folder / "gribuf_model.params"
    write_params(params_file, params, gains)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")

    # transistors and model over the same pixels
    schedule = agreement_schedule()
    deck = transient_deck("pixels on transistors", header, netlist, schedule, [])
    text, _ = run_deck(deck, folder / "pixels")
    held_names = [f"held_{name}" for name, _ in AGREEMENT]
    transistors = printed(text, held_names, folder / "pixels" / "run.log")
    vvp = compile_model(folder)
    model = replay(vvp, params_file, schedule, folder, "pixels_model")
    for name in held_names:
        print(f"{name}_mv = {1e3 * (transistors[name] - params['vref']):.4f}")
        print(f"{name}_model_mv = {1e3 * (model[name] - params['vref']):.4f}")
    print(f"agree_mv = {largest_difference(model, transistors, held_names):.4f}")

    print(f"settle_ns = {model_settling(vvp, params_file, folder):.1f}")

    inl, _, _ = model_inl(vvp, params_file, folder, INL_LEVELS)
    print(f"inl_pct = {inl:.5f}")


def command_linearity(arguments):
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = compile_model(folder)
    inl, steps, outputs = model_inl(vvp, Path(arguments.params), folder, arguments.levels)
    with open(arguments.table, "w") as table:
        table.write("# step_v held_v\n")
        for step, output in zip(steps, outputs):
            table.write(f"{step:.6f} {output:.9f}\n")
    print(f"inl_pct = {inl:.5f}")


def command_defaults(arguments):
    values, gains = read_model_params(arguments.params)
    Path(arguments.output).write_text(defaults_text(values, gains, arguments.corner))


def read_table(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            step, output = (float(value) for value in line.split())
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
        rows.append((step, output))
    return rows


def command_inl(arguments):
    rows = read_table(arguments.table)
    print(f"inl_pct = {inl_percent([-s for s, _ in rows], [o for _, o in rows]):.5f}")


def command_report(arguments):
    lines = [
        "..",
        "   Generated by make linearity (benches/model.py report) from the model's held output",
        "   over 201 levels, fitted at each corner by the model bench. Do not edit.",
        "",
        "Linearity from the model",
        "========================",
        "",
        "Each corner's model was fitted by one run of the model bench (signoff sim, extracted OTA),",
        "then read over 201 pixels from a dark one to a -2 V step. INL is the largest deviation from",
        "the straight line through the end points, in % of 2 V. The specification's limit is 0.05 %.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - INL (% of 2 V)",
        "     - At output step (V)",
        "     - Gain, dark to full scale (V/V)",
    ]
    for item in arguments.tables:
        corner, path = item.split("=", 1)
        rows = read_table(path)
        steps, outputs = [-s for s, _ in rows], [o for _, o in rows]
        inl = inl_percent(steps, outputs)
        slope = (outputs[-1] - outputs[0]) / (steps[-1] - steps[0])
        worst = max(zip(steps, outputs), key=lambda row: abs(row[1] - outputs[0] - slope * (row[0] - steps[0])))
        lines += [f"   * - {corner}", f"     - {inl:.4f}", f"     - {worst[0]:.2f}", f"     - {slope:.5f}"]
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    linearity = commands.add_parser("linearity", help="the model's held output over many levels")
    linearity.add_argument("params", help="fitted parameter file from a run of this bench")
    linearity.add_argument("table", help="output table of step and held output")
    linearity.add_argument("--levels", type=int, default=201)
    linearity.add_argument("--dir", default="build/model/linearity", help="run folder")
    inl = commands.add_parser("inl", help="INL of a table of step and held output")
    inl.add_argument("table")
    report = commands.add_parser("report", help="the linearity record, in reStructuredText")
    report.add_argument("tables", nargs="+", metavar="CORNER=TABLE")
    defaults = commands.add_parser("defaults", help="the model's defaults from a fitted parameter file")
    defaults.add_argument("params", help="fitted parameter file from a run of this bench")
    defaults.add_argument("output", help="SystemVerilog include to write")
    defaults.add_argument("--corner", required=True, help="corner of the fit, for the file's first line")
    dispatch(parser.parse_args(), {"linearity": command_linearity, "inl": command_inl,
                                   "report": command_report, "defaults": command_defaults,
                                   None: command_signoff})


if __name__ == "__main__":
    main()
