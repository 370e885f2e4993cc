import os
import re
from pathlib import Path

from kolgmc import spice
from kolgmc.measure import f3db, print_figures, worst

REFERENCE = (27, 3.3)
TEMPERATURES = (-40, 27, 85)
SUPPLIES = (3.0, 3.3, 3.6)


def header_at(text, temperature, supply):
    """The corner's header moved to another temperature and supply, with its process, R and C kept."""
    text, temperatures = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature}", text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={supply}", text)
    if temperatures != 1 or supplies != 1:
        raise spice.SimulationError("the header holds no single .temp and .param vdd line")
    path = spice.folder() / f"header_{temperature}c_{supply:.1f}v.spice"
    path.write_text(text)
    return path


def label(temperature, supply):
    return f"{'m' if temperature < 0 else ''}{abs(temperature)}c_{supply:.1f}".replace(".", "v")


def measure():
    corner = Path(spice.environment("SIGNOFF_HEADER")).read_text()

    # best code at 27 C and 3.3 V
    os.environ["SIGNOFF_HEADER"] = str(header_at(corner, *REFERENCE))
    best, _ = spice.search_best()

    # that code over temperature and supply
    fo = {}
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            os.environ["SIGNOFF_HEADER"] = str(header_at(corner, temperature, supply))
            name = f"point_{label(temperature, supply)}"
            fo[temperature, supply] = f3db(*spice.code_responses(name, [best])[best])

    errors = {point: 100 * (value / spice.FO_TARGET - 1) for point, value in fo.items()}
    point, largest = worst({point: abs(value) for point, value in errors.items()}, "max")
    drift = [100 * (value / fo[REFERENCE] - 1) for value in fo.values()]
    print_figures({"error_max_pct": largest, "worst_temp_c": point[0], "worst_vdd_v": point[1],
                   "best_code": best, "fo_ref_mhz": fo[REFERENCE] / 1e6,
                   "drift_low_pct": min(drift), "drift_high_pct": max(drift),
                   **{f"fo_{label(*point)}_mhz": value / 1e6 for point, value in fo.items()}})


spice.main(measure)
