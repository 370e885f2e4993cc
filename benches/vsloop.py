from kolgmc import spice
from kolgmc.measure import phase_margin, print_figures, worst

STAGES = ("g1", "g2", "g3")


def deck():
    """Loop gain of one transconductor at a time: a voltage run and a current run at its cut, the other
    transconductors' sources off."""
    nodes = {stage: spice.loop_nodes(stage) for stage in STAGES}
    voltage = {stage: nodes[stage][2].replace("xtop.", "v.xtop.", 1) for stage in STAGES}
    current = {stage: nodes[stage][3].replace("xtop.", "i.xtop.", 1) for stage in STAGES}
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "alter @vsig[acmag] = 0"]
    for stage in STAGES:
        lines += [f"alter @{voltage[other]}[acmag] = {int(other == stage)}" for other in STAGES]
        lines += [f"alter @{current[other]}[acmag] = 0" for other in STAGES]
        lines += ["ac dec 20 10k 2g",
                  f"wrdata vsloop_{stage}_ret.txt v({nodes[stage][0]})",
                  f"wrdata vsloop_{stage}_inj.txt v({nodes[stage][1]})",
                  "destroy all",
                  f"alter @{voltage[stage]}[acmag] = 0",
                  f"alter @{current[stage]}[acmag] = 1",
                  "ac dec 20 10k 2g",
                  f"wrdata vsloop_{stage}_cur.txt {voltage[stage]}#branch",
                  "destroy all"]
    return "\n".join(lines + [".endc"]) + "\n"


def measure():
    best, _ = spice.search_best()
    netlist = spice.open_vs_loops(STAGES, "vsloop_open")
    levels = spice.held_levels()
    body = deck()
    margins, crossings = {}, {}
    for code in dict.fromkeys((best, 0, 15, 31)):
        spice.run(None, f"vsloop_{code}", {"code": code}, netlist=netlist, levels=levels, body=body)
        for stage in STAGES:
            margins[stage, code], crossings[stage, code] = phase_margin(*spice.loop_gain_closed(f"vsloop_{stage}"))
    (stage, code), pm = worst(margins, "min")
    _, ugf_best = worst({stage: crossings[stage, best] for stage in STAGES}, "min")
    figures = {"pm_deg": pm, "ugf_mhz": crossings[stage, code] / 1e6, "ugf_best_mhz": ugf_best / 1e6,
               "worst_code": code, "worst_stage": STAGES.index(stage) + 1, "best_code": best,
               **{f"pm_{stage}_code{code}_deg": value for (stage, code), value in margins.items()},
               **{f"ugf_{stage}_best_mhz": crossings[stage, best] / 1e6 for stage in STAGES}}
    if spice.drawn():
        wiring = spice.wiring_capacitance([f"x{stage}_vs" for stage in STAGES])
        figures.update({f"vs_cap_{stage}_ff": wiring[f"x{stage}_vs"] * 1e15 for stage in STAGES})
    print_figures(figures)


spice.main(measure)
