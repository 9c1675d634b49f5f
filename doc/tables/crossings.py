#!/usr/bin/env python3
"""Writes the corners record's crossing table from the run logs of make crossings."""

import re
import sys
from pathlib import Path

CORNERS = ("slow_hot_low", "fast_hot_low", "fast_cold_high", "ss_passives_bcs", "ff_passives_wcs")
VIEWS = ("schematic", "extracted")

# title, bench, figures, digits
ROWS = (
    ("pm_reset, deg (55 at least)", "pm_reset", ("pm_deg",), 1),
    ("pm_integrate, deg (55 at least)", "pm_integrate", ("pm_deg",), 1),
    ("local loops, N cell, P cell, N fold, P fold, deg (45 at least)", "local_loops",
     ("pm_ncell_deg", "pm_pcell_deg", "pm_nfold_deg", "pm_pfold_deg"), 1),
    ("settle, settling time, ns (1500 at most)", "settle", ("t_settle_ns",), 0),
    ("settle, reset return to 0.5 mV, ns (refresh at 250)", "settle", ("t_return_ns",), 0),
    ("settle, peak current up, mA (1 at least)", "settle", ("i_peak_up_ma",), 2),
    ("settle, peak current down, mA (1 at least)", "settle", ("i_peak_down_ma",), 2),
    ("tgate_charge, leakage at the bus-edge dip, fC", "tgate_charge", ("q_leak_fc",), 2),
    ("dac6_linearity, half step in code steps (0.45 to 0.55)", "dac6_linearity", ("dac_half_ratio",), 2),
    ("dac6_startup, settling after power-up, us", "dac6_startup", ("dac_settle_us",), 2),
    ("comparator, systematic offset, mV", "comparator", ("cmp_offset_mv",), 2),
    ("lsup_delay, rise and fall, ns", "lsup_delay", ("lsup_tpd_rise_ns", "lsup_tpd_fall_ns"), 2),
    ("lsdn_delay, rise and fall, ns", "lsdn_delay", ("lsdn_tpd_rise_ns", "lsdn_tpd_fall_ns"), 2),
)


class TableError(Exception):
    pass


def figures(log):
    """The figures that a run prints as 'name = number' in its log, the last of each name."""
    if not log.is_file():
        raise TableError(f"no log {log}")
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(r"([a-z_0-9]+)\s+=\s+(\S+)", line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise TableError(f"{log}: cannot read '{line.strip()}'") from None
    return values


def run_log(folder, view, bench, corner):
    """The log of one crossing run: run.log for a deck, command.log for a command bench."""
    run = folder / view / f"{bench}.{corner}" / "spec" / bench / corner
    logs = [run / name for name in ("run.log", "command.log") if (run / name).is_file()]
    if len(logs) != 1:
        raise TableError(f"{run} holds {len(logs)} run logs, not one")
    return logs[0]


def cell(folder, bench, corner, names, digits):
    parts = []
    for view in VIEWS:
        values = figures(run_log(folder, view, bench, corner))
        missing = [name for name in names if name not in values]
        if missing:
            raise TableError(f"{bench} at {corner} ({view}) printed no {' '.join(missing)}")
        parts.append(", ".join(f"{values[name]:.{digits}f}" for name in names))
    return " / ".join(parts)


def table(folder):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench and figure, schematic / extracted OTA"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for title, bench, names, digits in ROWS:
        lines.append(f"   * - {title}")
        lines += [f"     - {cell(folder, bench, corner, names, digits)}" for corner in CORNERS]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: crossings.py BUILD/crossings")
    try:
        sys.stdout.write(table(Path(sys.argv[1])))
    except TableError as error:
        sys.exit(f"error: {error}")
