#!/usr/bin/env python3
"""Draws the datasheet's curves from bench output (make plots): settling error, loop gain, noise
density and the model's INL."""
import argparse
import math
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def table(path, columns):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        values = line.split()
        try:
            row = [float(value) for value in values]
        except ValueError:
            raise SystemExit(f"error: {path}:{number}: cannot read '{line.strip()}'")
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise SystemExit(f"error: {path}:{number}: want {columns} numbers")
        rows.append(row)
    if len(rows) < 2:
        raise SystemExit(f"error: {path} holds too few rows")
    return list(zip(*rows))


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def settling(source, target, edge):
    time, error = table(source, 2)
    after = [(t - edge, abs(e)) for t, e in zip(time, error) if edge < t < edge + 4e-6 and e != 0]
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.semilogy([t * 1e9 for t, _ in after], [e * 1e3 for _, e in after])
    axes.axhline(1.0, color="gray", linestyle="--")
    axes.text(1000, 1.3, "0.05 % of 2 V", color="gray")
    axes.set_xlim(0, 1500)
    axes.set_ylim(1e-3, 3e3)
    axes.set_xlabel("time after the bus edge (ns)")
    axes.set_ylabel("|out - final| (mV)")
    axes.set_title("Settling of the 2 V step on 47 pF, tt (extracted OTA)")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, target)


def loop_gain(curves, target):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for label, source in curves:
        frequency, gain, degrees = table(source, 3)
        magnitude.semilogx(frequency, gain, label=label)
        phase.semilogx(frequency, degrees, label=label)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(loc="lower left")
    magnitude.set_title("Loop gain with 47 pF, tt (extracted OTA)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, target)


def noise(source, target):
    frequency, density = table(source, 2)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.loglog(frequency, [d * 1e9 for d in density])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Output noise while integrating, tt, 85 C (extracted OTA)")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, target)


def inl(curves, target):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for label, source in curves:
        step, held = table(source, 2)
        level = [-s for s in step]
        slope = (held[-1] - held[0]) / (level[-1] - level[0])
        error = [(h - held[0] - slope * (x - level[0])) / 2.0 * 100 for x, h in zip(level, held)]
        axes.plot(level, error, label=label)
    axes.axhline(0.05, color="gray", linestyle="--")
    axes.axhline(-0.05, color="gray", linestyle="--")
    axes.set_xlabel("output step (V)")
    axes.set_ylabel("INL (% of 2 V)")
    axes.set_title("INL from the model, 201 levels")
    axes.legend(loc="lower left")
    axes.grid(True, alpha=0.3)
    save(figure, target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", nargs=2, metavar=("TABLE", "PNG"))
    parser.add_argument("--edge", type=float, default=4.56e-6, help="time of the bus edge (s)")
    parser.add_argument("--loop", nargs="+", metavar="LABEL=TABLE")
    parser.add_argument("--loop-png")
    parser.add_argument("--noise", nargs=2, metavar=("TABLE", "PNG"))
    parser.add_argument("--inl", nargs="+", metavar="LABEL=TABLE")
    parser.add_argument("--inl-png")
    arguments = parser.parse_args()
    if arguments.settle:
        settling(*arguments.settle, arguments.edge)
    if arguments.loop:
        loop_gain([item.split("=", 1) for item in arguments.loop], arguments.loop_png)
    if arguments.noise:
        noise(*arguments.noise)
    if arguments.inl:
        inl([item.split("=", 1) for item in arguments.inl], arguments.inl_png)


if __name__ == "__main__":
    main()
