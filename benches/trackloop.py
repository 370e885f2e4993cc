from kolgmc import spice
from kolgmc.measure import phase_margin, print_figures, worst

CODES = (0, 15, 31)
RETURN = "xtop.xtrack.x"
INJECTED = "xtop.xtrack.fbx"
VOLTAGE = "v.xtop.xtrack.vinj"
CURRENT = "i.xtop.xtrack.iinj"

# The loop is cut at the follower's gate, so its load (the VC buffer, M11, the tuning mirror and the master)
# stays the real one.
DECK = f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vsig[acmag] = 0
alter @{VOLTAGE}[acmag] = 1
ac dec 20 0.1 100meg
wrdata trackloop_ret.txt v({RETURN})
wrdata trackloop_inj.txt v({INJECTED})
destroy all
alter @{VOLTAGE}[acmag] = 0
alter @{CURRENT}[acmag] = 1
ac dec 20 0.1 100meg
wrdata trackloop_cur.txt {VOLTAGE}#branch
.endc
"""


def measure():
    netlist = spice.open_netlist(["kolgmc_track"], "trackloop_open", current=True)
    margins, crossings = {}, {}
    for code in CODES:
        spice.run(None, f"trackloop_{code}", {"code": code, "track": 1}, netlist=netlist, body=DECK)
        margins[code], crossings[code] = phase_margin(*spice.loop_gain_closed("trackloop"))
    code, pm = worst(margins, "min")
    print_figures({"pm_deg": pm, "ugf_khz": crossings[code] / 1e3, "worst_code": code,
                   **{f"pm_code{code}_deg": value for code, value in margins.items()},
                   **{f"ugf_code{code}_khz": value / 1e3 for code, value in crossings.items()}})


spice.main(measure)
