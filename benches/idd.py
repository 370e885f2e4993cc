import numpy as np

from kolgmc import spice
from kolgmc.measure import MeasureError, print_figures, read_tran


def measure():
    best, _ = spice.search_best()
    spice.run("idd.sp", "idd", {"code": best})
    time, current = read_tran(spice.folder() / "idd.txt")
    window = time >= time[-1] / 2
    if np.count_nonzero(window) < 10:
        raise MeasureError("idd: fewer than 10 points in the averaging window")
    mean = np.trapezoid(-current[window], time[window]) / (time[window][-1] - time[window][0])
    print_figures({"idd_ma": mean * 1e3, "best_code": best})


spice.main(measure)
