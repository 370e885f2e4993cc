import numpy as np

from kolgmc import spice
from kolgmc.measure import (MeasureError, code_steps, f3db, fit_lowpass2, flatness_db, print_figures,
                            read_ac_nodes, worst)


def measure():
    responses = spice.code_responses("trim")
    # INS - VCM at VDD/2 from the operating point that the runs start from
    levels = spice.guess_levels((spice.folder() / "guess.log").read_text(errors="replace"))
    if missing := {"xtop.ins", "xtop.vcm"} - levels.keys():
        raise MeasureError(f"trim: the operating point run printed no {', '.join(sorted(missing))}")
    best, fo = spice.best_code(responses)
    q, q_biquad, flat_out, flat_ins = {}, {}, {}, {}
    for code, (freq, out) in responses.items():
        _, q[code], _, _ = fit_lowpass2(freq, out, fo[code] / 10, fo[code] * 2)

        # B, INS and IN come from the same AC run as OUT
        node_freq, (b, ins, source) = read_ac_nodes(spice.folder() / f"nodes_{code}.txt", 3)
        if node_freq.size != freq.size or not np.allclose(node_freq, freq, rtol=1e-9, atol=0):
            raise MeasureError(f"code {code}: nodes_{code}.txt and ac_{code}.txt have different frequencies")
        biquad = b / ins
        fo_biquad = f3db(freq, biquad)
        _, q_biquad[code], _, _ = fit_lowpass2(freq, biquad, fo_biquad / 10, fo_biquad * 2)
        flat_out[code] = flatness_db(freq, out / b)
        flat_ins[code] = flatness_db(freq, ins / source)

    low, q_min = worst(q, "min")
    high, q_max = worst(q, "max")
    _, q_biquad_min = worst(q_biquad, "min")
    _, q_biquad_max = worst(q_biquad, "max")
    flat_out_code, flat_out_db = worst(flat_out, "max")
    flat_ins_code, flat_ins_db = worst(flat_ins, "max")
    steps = code_steps(fo)
    _, step_min = worst(steps, "min")
    _, step_max = worst(steps, "max")
    print_figures({
        "fo_best_mhz": fo[best] / 1e6, "fo_min_mhz": fo[0] / 1e6, "fo_max_mhz": fo[31] / 1e6,
        "q_min": q_min, "q_max": q_max, "best_code": best, "q_min_code": low, "q_max_code": high,
        "q_biquad": q_biquad[best], "q_biquad_min": q_biquad_min, "q_biquad_max": q_biquad_max,
        "flat_out_db": flat_out_db, "flat_ins_db": flat_ins_db, "flat_db": max(flat_out_db, flat_ins_db),
        "flat_out_code": flat_out_code, "flat_ins_code": flat_ins_code,
        "step_min_pct": step_min, "step_max_pct": step_max, "ins_vcm_mv": (levels["xtop.ins"] - levels["xtop.vcm"]) * 1e3,
    })


spice.main(measure)
