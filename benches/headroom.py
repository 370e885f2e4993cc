import re

import numpy as np

from kolgmc import spice
from kolgmc.measure import MeasureError, print_figures, read_wrdata

DECK = spice.ROOT / "benches" / "headroom.sp"
SWING = 0.3


def columns():
    """The vectors of every wrdata line of the deck, in order."""
    return [line.split()[2:] for line in DECK.read_text().split("\n") if line.startswith("wrdata ")]


def label(vector):
    match = re.fullmatch(r"@m\.xtop\.(?:xbiquad\.)?(\S+?)\.m\S+\[(\w+)\]", vector)
    name = match[1] if match else re.fullmatch(r"v\((?:xtop\.)?(?:xbiquad\.)?(\S+)\)", vector)[1]
    return name.replace(".", "_")


def measure():
    best, _ = spice.best_code(spice.code_responses())
    spice.run("headroom.sp", "headroom", {"code": best})
    data = {}
    for index, names in enumerate(columns()):
        table = read_wrdata(spice.folder() / f"headroom_{index}.txt", len(names) + 1)
        data |= {name: table[:, column + 1] for column, name in enumerate(names)}
    middle = len(data["v(xtop.b)"]) // 2
    window = np.abs(data["v(xtop.b)"] - data["v(xtop.b)"][middle]) <= SWING
    if np.count_nonzero(window) < 5:
        raise MeasureError("headroom: fewer than 5 sweep points with B within 0.3 V of its mid value")

    figures = {"best_code": best}
    for stage in ("g1", "g2", "g3"):
        base = f"v(xtop.xbiquad.x{stage}."
        figures[f"lowest_vx_{stage}_v"] = min(data[base + "vx)"][window].min(), data[base + "vy)"][window].min())
        figures[f"lowest_vs_{stage}_v"] = data[base + "vs)"][window].min()
    for name in data:
        if name.endswith("[vds]"):
            margin = np.abs(data[name]) - np.abs(data[name.replace("[vds]", "[vdsat]")])
            figures[f"margin_{label(name)}_v"] = margin[window].min()
    figures |= {f"op_{label(name)}_v": values[middle] for name, values in data.items() if name.startswith("v(")}
    print_figures(figures)


spice.main(measure)
