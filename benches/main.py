import math

from kolgmc import spice
from kolgmc.measure import print_figures, read_tran, tone

TONE_VOLTS = 0.05
LOW_HZ, HIGH_HZ = 1e6, 30e6
SETTLE_S = 12e-6


def measure():
    best, _ = spice.search_best()
    spice.run("main.sp", "main", {"code": best, "vstart": 0, "ramp": 1e-6, "tone1": TONE_VOLTS, "freq1": LOW_HZ,
                                  "tone2": TONE_VOLTS, "freq2": HIGH_HZ, "delay": 2e-6})
    time, out = read_tran(spice.folder() / "main.txt")
    periods = round((time[-1] - SETTLE_S) * LOW_HZ)
    low, _ = tone(time, out, LOW_HZ, periods)
    high, _ = tone(time, out, HIGH_HZ, round(periods * HIGH_HZ / LOW_HZ))
    gain_low = 20 * math.log10(low / TONE_VOLTS)
    gain_high = 20 * math.log10(high / TONE_VOLTS)
    print_figures({"rejection_db": gain_low - gain_high, "gain_1m_db": gain_low, "gain_30m_db": gain_high, "best_code": best})


spice.main(measure)
