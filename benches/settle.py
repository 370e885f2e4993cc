import re

import numpy as np

from kolgmc import spice
from kolgmc.measure import MeasureError, print_figures, read_tran, worst

LOW, HIGH = 15, 19
WINDOW = 30e-6
EDGE = 10e-9
START = 1e-6

# (code, track) after each event; the run starts in the first state. TRACK also rests halfway between the
# rails for a window, and the mode it then reaches must settle as from either rail.
STATES = [(LOW, 0), (HIGH, 0), (HIGH, 1), (LOW, 1), (HIGH, 1), (HIGH, 0), (HIGH, 0.5), (HIGH, 1), (HIGH, 0.5),
          (HIGH, 0)]
EVENTS = ["code_up_dac", "track_rise", "code_down_track", "code_up_track", "track_fall", None,
          "track_rise_from_middle", None, "track_fall_from_middle"]

DECK = f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n {START + len(EVENTS) * WINDOW:.6g} 0 100n
wrdata settle.txt v(xtop.vc)
.endc
"""


def level(bits):
    """A pwl source's levels: the first state's at 0, then each event's edge."""
    points = [f"0 {{vdd*{bits[0]}}}"]
    for index, bit in enumerate(bits[1:]):
        time = START + index * WINDOW
        points += [f"{time:.9g} {{vdd*{bits[index]}}}", f"{time + EDGE:.9g} {{vdd*{bit}}}"]
    return f"dc {{vdd*{bits[0]}}} pwl({' '.join(points)})"


def fixture():
    """The fixture with the code and mode pins stepping through STATES."""
    text = spice.FIXTURE.read_text()
    sources = {f"vt{bit}": [(code >> bit) & 1 for code, _ in STATES] for bit in range(5)}
    sources["vtrack"] = [track for _, track in STATES]
    for name, bits in sources.items():
        text, count = re.subn(rf"(?im)^({name}\s+\S+\s+\S+)\s.*$", lambda match: f"{match[1]} {level(bits)}", text)
        if count != 1:
            raise spice.SimulationError(f"the fixture has no single {name} line")
    path = spice.folder() / "fixture_settle.sp"
    path.write_text(text)
    return path


def settled(code, track):
    body = "\n".join([".control", "set num_threads=1", "op", "print v(xtop.vc)", ".endc"])
    log = spice.run(None, f"op_{code}_{track}", {"code": code, "track": track}, body=body)
    return spice.printed(log, ["xtop.vc"])["xtop.vc"]


def measure():
    final = {state: settled(*state) for state in set(STATES) if state[1] in (0, 1)}
    step = {track: abs(final[HIGH, track] - final[LOW, track]) / (HIGH - LOW) for track in (0, 1)}

    spice.run(None, "settle", {"code": LOW, "track": 0}, fixture=fixture(), body=DECK)
    time, vc = read_tran(spice.folder() / "settle.txt")

    times = {}
    for index, event in enumerate(EVENTS):
        if event is None:
            continue
        start = START + index * WINDOW
        code, track = STATES[index + 1]
        inside = (time >= start) & (time <= start + WINDOW)
        outside = np.abs(vc[inside] - final[code, track]) > step[track] / 10
        if outside[-1]:
            raise MeasureError(f"settle: after {event} VC is {vc[inside][-1]:.4f} V at {WINDOW * 1e6:g} us, "
                               f"not within {step[track] / 10 * 1e3:.2f} mV of {final[code, track]:.4f} V")
        times[event] = (time[inside][np.nonzero(outside)[0][-1] + 1] - start) if outside.any() else 0.0
    event, longest = worst(times, "max")
    print_figures({"settle_max_us": longest * 1e6, "worst_event": EVENTS.index(event),
                   "step_dac_mv": step[0] * 1e3, "step_track_mv": step[1] * 1e3,
                   **{f"settle_{event}_us": value * 1e6 for event, value in times.items()}})


spice.main(measure)
