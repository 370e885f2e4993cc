from kolgmc import spice
from kolgmc.measure import print_figures, read_tran, thd

# (amplitude mVpp, frequency MHz): the amplitude curve at 2 MHz and the frequency curve at 400 mVpp
POINTS = ((100, 2), (400, 2), (800, 2), (400, 0.5), (400, 1), (400, 5))
SETTLE = 1e-6
PERIODS = 2


def measure():
    best, fo = spice.search_best()
    figures = {"best_code": best, "fo_mhz": fo[best] / 1e6}
    for amplitude, freq_mhz in POINTS:
        freq = freq_mhz * 1e6
        stop = SETTLE + PERIODS / freq
        step = min(0.5e-9, 1 / (freq * 160))
        name = f"thd_{amplitude}mvpp_{freq_mhz:g}mhz".replace(".", "p")
        body = "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                          f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {name}.txt v(out)", ".endc"])
        spice.run(None, name, {"code": best, "tone1": amplitude / 2000, "freq1": freq}, body=body)
        found = thd(*read_tran(spice.folder() / f"{name}.txt"), freq, periods=PERIODS)
        figures |= {f"{name}_{key}": value for key, value in found.items()}
    print_figures(figures)


spice.main(measure)
