from kolgmc import spice
from kolgmc.measure import phase_margin, print_figures, worst

STAGES = ("g1", "g2", "g3")


def measure():
    best, _ = spice.best_code(spice.code_responses())
    netlist = spice.open_netlist(["kolgmc_bota", "kolgmc_bota1"], "vsloop_open")
    levels = spice.held_biquad()
    margins, crossings = {}, {}
    for code in dict.fromkeys((best, 0, 15, 31)):
        spice.run("vsloop.sp", f"vsloop_{code}", {"code": code}, netlist=netlist, levels=levels)
        for stage in STAGES:
            margins[stage, code], crossings[stage, code] = phase_margin(*spice.loop_gain(f"vsloop_{stage}"))
    (stage, code), pm = worst(margins, "min")
    _, ugf_best = worst({stage: crossings[stage, best] for stage in STAGES}, "min")
    print_figures({"pm_deg": pm, "ugf_mhz": crossings[stage, code] / 1e6, "ugf_best_mhz": ugf_best / 1e6,
                   "worst_code": code, "worst_stage": STAGES.index(stage) + 1, "best_code": best,
                   **{f"pm_{stage}_code{code}_deg": value for (stage, code), value in margins.items()}})


spice.main(measure)
