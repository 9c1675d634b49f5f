#!/usr/bin/env python3
"""Prints each seed's trim code, offsets and drift from the runs of make trim-drift, and the worst seed."""

import argparse
import math
import re
import sys
from pathlib import Path

BENCH = "trim_drift"
COLUMNS = (("code", "code", 0), ("offset_27_mv", "27 C, mV", 3), ("offset_0_mv", "0 C, mV", 3),
           ("offset_85_mv", "85 C, mV", 3), ("drift_mv", "drift, mV", 3))


class DriftError(Exception):
    pass


def figures(log):
    """The figures that a run prints as 'name = number', the last of each name."""
    if not log.is_file():
        raise DriftError(f"no log {log}")
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(r"([a-z_0-9]+)\s+=\s+(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DriftError(f"{log}: cannot read '{line.strip()}'") from None
        if not math.isfinite(value):
            raise DriftError(f"{log}: cannot read '{line.strip()}'")
        values[match.group(1)] = value
    return values


def seeds(folder, corner, samples):
    """Each seed's figures, from the run folders that signoff sim leaves under folder."""
    rows = []
    for seed in range(1, samples + 1):
        log = folder / "spec" / BENCH / f"{corner}_sample_{seed}" / "run.log"
        values = figures(log)
        missing = [name for name, _, _ in COLUMNS if name not in values]
        if missing:
            raise DriftError(f"seed {seed} printed no {' '.join(missing)} in {log}")
        rows.append((seed, values))
    return rows


def table(rows):
    widths = [max(len(title), 8) for _, title, _ in COLUMNS]
    lines = ["seed  " + "  ".join(title.rjust(width) for (_, title, _), width in zip(COLUMNS, widths))]
    for seed, values in rows:
        cells = [f"{values[name]:.{digits}f}".rjust(width) for (name, _, digits), width in zip(COLUMNS, widths)]
        lines.append(f"{seed:4d}  " + "  ".join(cells))
    seed, values = max(rows, key=lambda row: row[1]["drift_mv"])
    lines += [f"worst_seed = {seed}", f"drift_worst_mv = {values['drift_mv']:.4f}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args()
    if args.samples < 1:
        print("error: --samples must be 1 or more", file=sys.stderr)
        return 1
    try:
        sys.stdout.write(table(seeds(args.folder, args.corner, args.samples)))
    except DriftError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
