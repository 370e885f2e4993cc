import re

from kolgmc import spice
from kolgmc.measure import MeasureError, integrated_noise, print_figures, read_noise

BAND = (10e3, 20e6)
SOURCE = re.compile(r"^onoise_total[._](\S+)\s*=\s*(\S+)\s*$", re.M)
FLICKER = re.compile(r"(\.|_)1overf$")


def measure():
    best, _ = spice.search_best()
    log = spice.run("noise.sp", "noise", {"code": best})
    total = integrated_noise(*read_noise(spice.folder() / "noise.txt"), *BAND)

    # Shares by kind from the integrated noise of each source, which ngspice takes to 25 MHz.
    sources = [(name, float(value)) for name, value in SOURCE.findall(log)]
    if not sources:
        raise MeasureError("noise: the log holds no integrated contribution per source")

    # The kit gives a fully-on nfet at VDS = 0 no valid thermal noise. Only the DAC's static switches and
    # inverters sit so, and their gates carry no signal, so they are counted and left out.
    switches = {name.split(".msky130")[0] for name, value in sources if value != value and name.startswith("m.xtop.xdac.")}
    sources = [(name, value) for name, value in sources if name.split(".msky130")[0] not in switches]
    if invalid := [name for name, value in sources if not value >= 0]:
        raise MeasureError(f"noise: {invalid[0]} has a negative or undefined contribution")
    parents = {name[:end] for name, _ in sources for end, char in enumerate(name) if char in "._"}
    leaves = [(name, value) for name, value in sources if name not in parents]
    flicker = sum(value ** 2 for name, value in leaves if FLICKER.search(name))
    power = sum(value ** 2 for _, value in leaves)
    print_figures({"vn_uvrms": total * 1e6, "flicker_share_pct": 100 * flicker / power,
                   "thermal_share_pct": 100 * (power - flicker) / power, "switches_left_out": len(switches),
                   "best_code": best})


spice.main(measure)
