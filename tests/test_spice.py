import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np

from kolgmc.measure import MeasureError
from kolgmc.spice import (SimulationError, fixed_code, fixture_params, from_rest, guess_levels,
                          loop_gain_closed, nearest, spice_number, wiring_capacitance)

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
xtop.xtrack.x = 2.134104e+00
xtop.xtrack.xref.tap7 = 2.010000e+00
"""


def test_guess_keeps_block_nets_and_drops_switched_and_internal():
    levels = guess_levels(PRINTED)
    assert levels == {"ibias": 0.9649596, "out": 1.249708, "xtop.a": 2.182688, "xtop.b": 2.159123,
                      "xtop.nls": 1.003701, "xtop.xbias.nc": 1.341108, "xtop.xbiquad.dum1": 1.9452,
                      "xtop.xtrack.x": 2.134104}


@pytest.mark.parametrize("track, offset, expected", [(None, None, {}), ("1.0", None, {"track": 1}),
                                                     ("0", "-50m", {"track": 0, "offset": -0.05})])
def test_fixture_params_from_the_rows_at(monkeypatch, track, offset, expected):
    for name, value in (("SIGNOFF_TRACK", track), ("SIGNOFF_OFFSET", offset)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    assert fixture_params() == expected


@pytest.mark.parametrize("value", ["0.5", "high", "2"])
def test_fixture_params_refuses_a_track_between_the_modes(monkeypatch, value):
    monkeypatch.delenv("SIGNOFF_OFFSET", raising=False)
    monkeypatch.setenv("SIGNOFF_TRACK", value)
    with pytest.raises(SimulationError, match="SIGNOFF_TRACK"):
        fixture_params()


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


def write_ac(path, freq, values, name):
    lines = [f" frequency {name} {name}"]
    lines += [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(freq, values)]
    path.write_text("\n".join(lines) + "\n")


def test_loop_gain_closed_from_the_two_runs(tmp_path, monkeypatch):
    # The cut: V(x) = V(y) + Vi, the load Zl at x, the amplifier (gain A, output impedance Zs) at y.
    freq = np.logspace(4, 9, 41)
    s = 2j * np.pi * freq
    gain = 200.0 / (1 + s / (2 * np.pi * 2e6))
    source = 800.0 + 0j
    load = 1.0 / (s * 0.3e-12)
    t_voltage = gain + source / load
    t_current = (gain + 1) * load / source

    # Voltage run with Vi = 1; current run with 1 A into x, the source's branch current from x to y
    injected = 1.0 / (1.0 + t_voltage)
    write_ac(tmp_path / "loop_ret.txt", freq, -t_voltage * injected, "v(y)")
    write_ac(tmp_path / "loop_inj.txt", freq, injected, "v(x)")
    write_ac(tmp_path / "loop_cur.txt", freq, t_current / (1.0 + t_current), "vi#branch")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    got_freq, loop = loop_gain_closed("loop")
    assert np.allclose(got_freq, freq)
    assert np.allclose(loop, gain * load / (source + load), rtol=1e-6)

    # A branch current of the wrong sign gives another loop
    write_ac(tmp_path / "loop_cur.txt", freq, -t_current / (1.0 + t_current), "vi#branch")
    _, wrong = loop_gain_closed("loop")
    assert not np.allclose(wrong, gain * load / (source + load), rtol=1e-2)

    # A current run on other frequencies fails
    write_ac(tmp_path / "loop_cur.txt", freq * 1.01, t_current / (1.0 + t_current), "vi#branch")
    with pytest.raises(MeasureError, match="frequencies"):
        loop_gain_closed("loop")


@pytest.mark.parametrize("token, value", [("3.6696e-14", 3.6696e-14), ("36.7f", 36.7e-15), ("1.2meg", 1.2e6),
                                          ("2p", 2e-12), ("5", 5.0), ("1e3", 1e3)])
def test_spice_number(token, value):
    assert spice_number(token) == pytest.approx(value)


@pytest.mark.parametrize("token", ["", "f", "1..2", "abc", "1.2.3"])
def test_spice_number_refuses_garbled(token):
    with pytest.raises(SimulationError):
        spice_number(token)


EXTRACTED = """\
.subckt kolgmc_biquad VDD VSS INS VCM NLS A B
X0 xg2_vs VCM B xg2_vs sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=3.5
C0 A VSS 100f
C1 a xg1_vs 2.5e-14
C2 B A 15f
C3 B VSS 0.2p
.ends
"""


def test_wiring_capacitance_sums_each_net():
    totals = wiring_capacitance(["A", "B", "xg1_VS"], EXTRACTED)
    assert totals["A"] == pytest.approx(140e-15)
    assert totals["B"] == pytest.approx(215e-15)
    assert totals["xg1_VS"] == pytest.approx(25e-15)


def test_wiring_capacitance_refuses_missing_values_and_cells():
    with pytest.raises(SimulationError, match="without a value"):
        wiring_capacitance(["A"], EXTRACTED.replace("C3 B VSS 0.2p", "C3 B VSS"))
    with pytest.raises(SimulationError, match="not a SPICE number"):
        wiring_capacitance(["A"], EXTRACTED.replace("0.2p", "0.2pp!"))
    with pytest.raises(SimulationError, match="no extracted capacitor"):
        wiring_capacitance(["A"], "\n".join(l for l in EXTRACTED.splitlines() if not l.startswith("C")))
    with pytest.raises(SimulationError, match="no subcircuit"):
        wiring_capacitance(["A"], EXTRACTED.replace("kolgmc_biquad", "other"))


# FIXED CODE OF A RECORD

def test_fixed_code(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FIXED_CODE", raising=False)
    assert fixed_code() is None
    for text, code in (("17", 17), ("17.0", 17), ("0", 0), ("31", 31)):
        monkeypatch.setenv("SIGNOFF_FIXED_CODE", text)
        assert fixed_code() == code
    for text in ("17.5", "32", "-1", "seventeen", "nan", ""):
        monkeypatch.setenv("SIGNOFF_FIXED_CODE", text)
        with pytest.raises(MeasureError, match="is no code"):
            fixed_code()


def search_on(fo):
    runs = []

    def measure(codes, index):
        runs.append(list(codes))
        return {code: fo[code] for code in codes}
    return runs, measure


@pytest.mark.parametrize("map_mhz", [
    [7.0 * 1.022 ** code for code in range(32)],
    [4.4 * 1.05 ** code for code in range(32)],
    [4.0 + 0.012 * code ** 2 for code in range(32)],  # bent: the geometric guess lands far off
    [10.5 * 1.02 ** code for code in range(32)],  # every code above the window
    [5.0 * 1.02 ** code for code in range(32)],  # every code below it
])
def test_nearest_finds_the_code_closest_to_10_mhz(map_mhz):
    fo = {code: value * 1e6 for code, value in enumerate(map_mhz)}
    runs, measure = search_on(fo)
    code, found = nearest(measure)
    assert code == min(fo, key=lambda code: abs(fo[code] - 10e6))
    assert runs[0] == [0, 31] and all(found[code] == fo[code] for code in found)


def test_nearest_runs_five_codes_on_a_geometric_map():
    runs, measure = search_on({code: 7e6 * 1.022 ** code for code in range(32)})
    nearest(measure)
    assert runs == [[0, 31], [15, 16, 17]]
