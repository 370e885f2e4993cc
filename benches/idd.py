import numpy as np

from kolgmc import spice
from kolgmc.measure import MeasureError, print_figures, read_tran


def mean_current(name, params):
    spice.run("idd.sp", name, params)
    time, current = read_tran(spice.folder() / "idd.txt")
    window = time >= time[-1] / 2
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"{name}: fewer than 10 points in the averaging window")
    return np.trapezoid(-current[window], time[window]) / (time[window][-1] - time[window][0])


def measure():
    best, _ = spice.search_best()
    figures = {"idd_ma": mean_current("idd", {"code": best}) * 1e3, "best_code": best}

    # with TRACK high, also the filter trimmed with TRACK low, for the rise that the mode costs
    if spice.fixture_params().get("track") == 1:
        low_code, _ = spice.search_best({"track": 0}, "search_track_low")
        low = mean_current("idd_track_low", {"code": low_code, "track": 0}) * 1e3
        figures |= {"idd_track_low_ma": low, "idd_rise_ma": figures["idd_ma"] - low, "best_code_track_low": low_code}
    print_figures(figures)


spice.main(measure)
