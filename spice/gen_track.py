#!/usr/bin/env python3
"""Types out kolgmc_trackref.spice, the tracking loop's reference string and its tap tree."""

from pathlib import Path

import highpo
from taptree import TAPS, selector

HERE = Path(__file__).resolve().parent

# STRING
# The loop holds the master's G at 1 / R(tap), so fo follows 1 / (R C). Tap k lies BOTTOM_OHMS * STEP^(31 - k)
# above BOTTOM: code 31 is the smallest resistance and the highest fo, and every code steps fo by the same
# ratio. Every piece is a res_high_po 0.5 um long, the shortest, whose heads (no temperature coefficient in
# the kit's model) then carry the largest share. The pieces' widths lie between 0.61 and 1.51 um, so their
# coefficients lie within 0.009e-3/K of +0.232e-3/K and every tap has nearly the same.
LENGTH = 0.5
STEP = 1.028
BOTTOM_OHMS = 13190.0
BOTTOM_PIECES = 32


def ohms(width):
    return highpo.ohms(width, LENGTH)


def width_for(target):
    """The width at LENGTH whose resistance is target, by bisection (resistance falls with width)."""
    low, high = 0.35, 20.0
    if not ohms(high) < target < ohms(low):
        raise SystemExit(f"gen_track: {target:.0f} Ohm needs a width outside 0.35 to 20 um")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ohms(middle) > target else (low, middle)
    return round((low + high) / 2, 2)


def build():
    taps = [BOTTOM_OHMS * STEP ** (TAPS - 1 - k) for k in range(TAPS)]
    unit = width_for(BOTTOM_OHMS / BOTTOM_PIECES)
    lines = [
        "* Typed out by spice/gen_track.py. Do not edit by hand, re-run the script instead.",
        "",
        ".subckt kolgmc_trackref VDD VSS T0 T1 T2 T3 T4 tap0 BOTTOM VTAP",
        "",
        f"* bottom, {BOTTOM_PIECES} pieces, {BOTTOM_OHMS / 1e3:.2f} kOhm",
    ]
    nodes = ["BOTTOM"] + [f"bottom_{i}" for i in range(1, BOTTOM_PIECES)] + ["tap31"]
    for i in range(BOTTOM_PIECES):
        lines.append(f"xrb{i} {nodes[i + 1]} {nodes[i]} VSS sky130_fd_pr__res_high_po w={unit:g} l={LENGTH:g}")

    lines += ["", f"* taps, {100 * (STEP - 1):.1f} % apart, tap 0 at {taps[0] / 1e3:.2f} kOhm above BOTTOM"]
    for k in range(TAPS - 2, -1, -1):
        width = width_for(taps[k] - taps[k + 1])
        lines.append(f"xrt{k} tap{k} tap{k + 1} VSS sky130_fd_pr__res_high_po w={width:g} l={LENGTH:g}")

    lines += selector("VTAP")
    lines += ["", ".ends kolgmc_trackref", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    (HERE / "kolgmc_trackref.spice").write_text(build())
