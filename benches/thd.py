from kolgmc import spice
from kolgmc.measure import print_figures, read_tran, thd

SIGNAL_HZ = 2e6


def measure():
    best, fo = spice.search_best()
    spice.run("thd.sp", "thd", {"code": best, "tone1": 0.2, "freq1": SIGNAL_HZ})
    figures = thd(*read_tran(spice.folder() / "thd.txt"), SIGNAL_HZ, periods=4)
    print_figures(figures | {"best_code": best, "fo_mhz": fo[best] / 1e6})


spice.main(measure)
