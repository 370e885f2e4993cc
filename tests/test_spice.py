import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kolgmc.spice import SimulationError, from_rest, guess_levels

# The shape of ngspice's 'print all' after an op, cut to a few lines of each kind
PRINTED = """\
ibias = 9.649596e-01
in = 1.650000e+00
m.xtop.xbias.xmnc.msky130_fd_pr__nfet_g5v0d10v5#body = 1.676801e-11
out = 1.249708e+00
vsup#branch = -3.021000e-03
xtop.a = 2.182688e+00
xtop.b = 2.159123e+00
xtop.nls = 1.003701e+00
xtop.xbias.nc = 1.341108e+00
xtop.xbiquad.dum1 = 1.945200e+00
xtop.xdac.tap7 = 9.000000e-01
"""


def test_guess_keeps_block_nets_and_drops_switched_and_internal():
    levels = guess_levels(PRINTED)
    assert levels == {"ibias": 0.9649596, "out": 1.249708, "xtop.a": 2.182688, "xtop.b": 2.159123,
                      "xtop.nls": 1.003701, "xtop.xbias.nc": 1.341108, "xtop.xbiquad.dum1": 1.9452}


@pytest.mark.parametrize("net", ["ibias", "xtop.a", "xtop.nls"])
def test_guess_without_a_port_raises(net):
    text = "\n".join(line for line in PRINTED.splitlines() if not line.startswith(f"{net} "))
    with pytest.raises(SimulationError, match=net):
        guess_levels(text)


@pytest.mark.parametrize("value", ["nan-ish", "nan", "inf"])
def test_guess_unparsed_or_infinite_value_raises(value):
    with pytest.raises(SimulationError, match="xtop.b"):
        guess_levels(PRINTED.replace("xtop.b = 2.159123e+00", f"xtop.b = {value}"))


@pytest.mark.parametrize("body, rest", [("tran 20n 16u uic\n", True), (".tran 1n 2u 0 1n UIC\n", True),
                                        ("tran 20n 16u\n", False), ("ac dec 40 1e5 1e8\n* uic in a comment\n", False)])
def test_uic_transient_runs_without_the_guess(body, rest):
    assert from_rest(body) is rest
