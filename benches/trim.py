from kolgmc import spice
from kolgmc.measure import fit_lowpass2, print_figures, worst


def measure():
    responses = spice.code_responses("trim")
    best, fo = spice.best_code(responses)
    q = {}
    for code, (freq, h) in responses.items():
        _, q[code], _, _ = fit_lowpass2(freq, h, fo[code] / 10, fo[code] * 2)
    low, q_min = worst(q, "min")
    high, q_max = worst(q, "max")
    print_figures({
        "fo_best_mhz": fo[best] / 1e6, "fo_min_mhz": fo[0] / 1e6, "fo_max_mhz": fo[31] / 1e6,
        "q_min": q_min, "q_max": q_max, "best_code": best, "q_min_code": low, "q_max_code": high,
    })


spice.main(measure)
