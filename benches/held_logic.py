#!/usr/bin/env python3
"""Prints the models that stand for the logic once its search is done, one for each trim code."""

import sys

# gribuf's logic outputs in the order of its d_cosim instance, and the levels held in reset with
# the refresh on
OUTPUTS = (("rst", 1), ("sel", 1), ("rfsh", 1), ("trim", 0), ("cmp_clk", 0), ("half", 0),
           ("sample", 0), ("ready", 1))
CODE_BITS = 6

# A d_genlut table gives each output one character for every state of the three inputs, clk,
# rst_n and cmp. The held outputs ignore them, so that a clock or a comparator caught mid-rail in
# an operating point changes nothing.
INPUT_STATES = 2 ** 3


def table(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"no trim code {code}")
    levels = [level for _, level in OUTPUTS]
    levels += [(code >> bit) & 1 for bit in reversed(range(CODE_BITS))]
    return "".join(str(level) * INPUT_STATES for level in levels)


def models():
    lines = ["* gribuf's logic held at the trim code held_code, in reset with the refresh on",
             "* written by benches/held_logic.py"]
    for code in range(2 ** CODE_BITS):
        lines.append(f".{'if' if code == 0 else 'elseif'} (held_code == {code})")
        lines.append(f'.model gribuf_logic d_genlut table_values="{table(code)}"')
    lines.append(".endif")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit(f"usage: {sys.argv[0]} > held_logic.inc")
    sys.stdout.write(models())
