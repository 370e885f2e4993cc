import re

from kolgmc import spice
from kolgmc.measure import MeasureError, integrated_noise, print_figures, read_noise

BAND = (10e3, 20e6)
CONTRIBUTION = re.compile(r"^onoise_total\.(\S+)\s*=\s*(\S+)\s*$", re.M)


def measure():
    best, _ = spice.best_code(spice.code_responses())
    log = spice.run("noise.sp", "noise", {"code": best})
    total = integrated_noise(*read_noise(spice.folder() / "noise.txt"), *BAND)

    # Shares by kind, from the integrated contribution of each noise source.
    flicker = thermal = 0.0
    for name, value in CONTRIBUTION.findall(log):
        power = float(value) ** 2
        if float(value) < 0:
            raise MeasureError(f"noise: {name} has a negative contribution, a device the model cannot judge")
        if name.endswith("1overf"):
            flicker += power
        elif not re.search(r"\.(id|rd|rs|rg|igs|igd|igb|rb\w+|thermal)$", name) and "." in name.split(".", 2)[-1]:
            continue
        elif not name.endswith("1overf") and name.count(".") >= 1 and re.search(r"\.(id|rd|rs|rg|rb\w+|igs|igd|igb)$|_thermal$", name):
            thermal += power
    if flicker == 0 or thermal == 0:
        raise MeasureError("noise: no flicker or no thermal contributions were printed")
    print_figures({"vn_uvrms": total * 1e6, "flicker_uvrms": flicker ** 0.5 * 1e6, "thermal_uvrms": thermal ** 0.5 * 1e6,
                   "best_code": best})


spice.main(measure)
