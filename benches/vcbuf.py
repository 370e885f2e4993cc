from kolgmc import spice
from kolgmc.measure import phase_margin, print_figures, worst

CODES = (0, 15, 31)


def measure():
    netlist = spice.open_netlist(["kolgmc_vcbuf"], "vcbuf_open")
    margins, crossings = {}, {}
    for code in CODES:
        spice.run("vcbuf.sp", f"vcbuf_{code}", {"code": code}, netlist=netlist)
        margins[code], crossings[code] = phase_margin(*spice.loop_gain("vcbuf"))
    code, pm = worst(margins, "min")
    print_figures({"pm_deg": pm, "ugf_mhz": crossings[code] / 1e6, "worst_code": code,
                   **{f"pm_code{code}_deg": value for code, value in margins.items()}})


spice.main(measure)
