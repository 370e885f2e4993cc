import math
import re

import numpy as np

from kolgmc import spice
from kolgmc.measure import MeasureError, f3db, fit_lowpass2, print_figures, read_ac

DECK = spice.ROOT / "benches" / "core.sp"


def currents():
    """The NLS currents that the deck sweeps, in order."""
    found = re.search(r"(?m)^foreach current (.+)$", DECK.read_text())
    if not found:
        raise MeasureError(f"{DECK}: no foreach line over the NLS current")
    return [float(value) for value in found[1].split()]


def response(index):
    return read_ac(spice.folder() / f"core_{index}.txt")


def measure():
    sweep = currents()
    spice.run("core.sp", "core_search", levels=[], fixture=None)
    fo = np.array([f3db(*response(index)) for index in range(len(sweep))])
    above = np.nonzero(fo > spice.FO_TARGET)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"core: the sweep gives {fo[0] / 1e6:.2f} to {fo.max() / 1e6:.2f} MHz, no crossing of 10 MHz")
    if np.any(np.diff(fo[:above[0] + 1]) <= 0):
        raise MeasureError("core: fo does not rise with the NLS current below 10 MHz")

    # One more run at the current that the sweep puts at 10 MHz
    low = above[0] - 1
    share = math.log(spice.FO_TARGET / fo[low]) / math.log(fo[low + 1] / fo[low])
    current = sweep[low] * (sweep[low + 1] / sweep[low]) ** share
    spice.run(None, "core", levels=[], fixture=None, body=spice.loop_body("core.sp", "current", [f"{current:.6g}"]))
    freq, h = response(0)
    f0 = f3db(freq, h)
    _, q, gain, _ = fit_lowpass2(freq, h, f0 / 10, f0 * 2)
    figures = {"q": q, "fo_mhz": f0 / 1e6, "inls_ua": current * 1e6, "gain_db": 20 * math.log10(gain)}
    if spice.drawn():
        wiring = spice.wiring_capacitance(["A", "B"])
        figures.update({"a_wire_ff": wiring["A"] * 1e15, "b_wire_ff": wiring["B"] * 1e15})
    print_figures(figures)


spice.main(measure)
