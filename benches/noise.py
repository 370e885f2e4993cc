import math
import re

from kolgmc import spice
from kolgmc.measure import MeasureError, integrated_noise, print_figures, read_noise

BAND = (10e3, 20e6)
SOURCE = re.compile(r"^onoise_total[._](\S+)\s*=\s*(\S+)\s*$", re.M)
FLICKER = re.compile(r"(\.|_)1overf$")
BLOCKS = ("bias", "leg", "dac", "track", "vcbuf", "itune", "shin", "vcm", "biquad", "outbuf")
SWITCHES = ("m.xtop.xdac.", "m.xtop.xtrack.xref.", "m.xtop.xtrack.xinv", "m.xtop.xtrack.xsdac",
            "m.xtop.xtrack.xsloop", "m.xtop.xtrack.xspd", "m.xtop.xtrack.xmoff", "m.xtop.xtrack.xmxoff",
            "m.xtop.xtrack.xmqoff", "m.xtop.xtrack.xmsoff")
FIXTURE = "source"


def contributions(log):
    """(leaves, switches): the integrated noise of every elementary source in the log, in V rms, and the number
    of static switches left out."""
    sources = []
    for name, value in SOURCE.findall(log):
        try:
            sources.append((name, float(value)))
        except ValueError:
            raise MeasureError(f"noise: {name} = {value} is not a number") from None
    if not sources:
        raise MeasureError("noise: the log holds no integrated contribution per source")

    # The kit gives a fully-on nfet at VDS = 0 no valid thermal noise. Only the static switches and inverters
    # of the DAC and the tracking loop sit so, and their gates carry no signal, so they are counted and left out.
    switches = {name.split(".msky130")[0] for name, value in sources if value != value and name.startswith(SWITCHES)}
    sources = [(name, value) for name, value in sources if name.split(".msky130")[0] not in switches]
    if invalid := [name for name, value in sources if not 0 <= value < math.inf]:
        raise MeasureError(f"noise: {invalid[0]} has a negative or undefined contribution")
    parents = {name[:end] for name, _ in sources for end, char in enumerate(name) if char in "._"}
    return [(name, value) for name, value in sources if name not in parents], len(switches)


def block_of(name):
    """The block instance under xtop that a source belongs to, or the fixture's own."""
    parts = name.split(".")
    if len(parts) < 2 or parts[1] != "xtop":
        return FIXTURE
    block = parts[2][1:] if len(parts) > 3 and parts[2].startswith("x") else None
    if block not in BLOCKS:
        raise MeasureError(f"noise: {name} lies in no known block of kolgmc_top")
    return block


def by_block(leaves, total):
    """Each block's part of the band's total noise, in V rms. ngspice integrates each source to the sweep's end
    (25 MHz), so the blocks' power shares are scaled onto the 10 kHz to 20 MHz total."""
    power = dict.fromkeys(BLOCKS + (FIXTURE,), 0.0)
    for name, value in leaves:
        if not 0 <= value < math.inf:
            raise MeasureError(f"noise: {name} has a negative or undefined contribution")
        power[block_of(name)] += value ** 2
    whole = sum(power.values())
    if not whole > 0 or not 0 < total < math.inf:
        raise MeasureError(f"noise: no noise power to share ({whole:g} V2 in the sources, {total:g} V rms in the band)")
    return {block: total * math.sqrt(value / whole) for block, value in power.items()}


def measure():
    best, _ = spice.search_best()
    log = spice.run("noise.sp", "noise", {"code": best})
    total = integrated_noise(*read_noise(spice.folder() / "noise.txt"), *BAND)

    # Shares by kind from the integrated noise of each source, which ngspice takes to 25 MHz
    leaves, switches = contributions(log)
    flicker = sum(value ** 2 for name, value in leaves if FLICKER.search(name))
    power = sum(value ** 2 for _, value in leaves)
    blocks = by_block(leaves, total)
    print_figures({"vn_uvrms": total * 1e6, "flicker_share_pct": 100 * flicker / power,
                   "thermal_share_pct": 100 * (power - flicker) / power, "switches_left_out": switches,
                   "best_code": best, **{f"noise_{block}_uvrms": value * 1e6 for block, value in blocks.items()}})


if __name__ == "__main__":
    spice.main(measure)
