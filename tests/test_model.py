import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kolgmc.measure import MeasureError, read_raw
from kolgmc.model import Model, centred, coefficients, harmonic_amplitudes, load, noise_fit, save

G1, G2, G3 = 100e-6, 140e-6, 100e-6
C_A, C_B = 1.6e-12, 2.2e-12
VOLTS = np.round(np.arange(-0.6, 0.6 + 1e-9, 0.01), 6)


def parameters(g1_cubic=0.0, out_cubic=0.0, thermal=(0.0, 0.0, 0.0)):
    """An ideal biquad: no excess phase, no node conductance, unity chains, linear unless told."""
    grid = np.logspace(3, 9, 601)
    noise_grid = np.logspace(4, 8, 41)
    stages = {}
    for name, g, density in zip(("g1", "g2", "g3"), (G1, G2, G3), thermal):
        cubic = g1_cubic if name == "g1" else 0.0
        stages[name] = {"g": g, "delay": 0.0, "thermal": density, "flicker": 0.0, "flicker_slope": 1.0,
                        "sweep": [VOLTS.tolist(), (g * (VOLTS + cubic * VOLTS ** 3)).tolist()],
                        "dynamic_hz": 2e6, "lag": [0.0, 0.0], "mirror": [0.0, 0.0]}
    one, zero = np.ones(grid.size), np.zeros(grid.size)
    return {
        "stages": stages, "g_a": 0.0, "c_a": C_A, "m_a": 0.0, "g_b": 0.0, "c_b": C_B, "m_b": 0.0,
        "node_sweeps": {node: [VOLTS.tolist(), (0 * VOLTS).tolist()] for node in ("a", "b")},
        "grid": grid.tolist(), "noise_grid": noise_grid.tolist(),
        "buffer_sweeps": {"in": [VOLTS.tolist(), VOLTS.tolist()],
                          "out": [VOLTS.tolist(), (VOLTS + out_cubic * VOLTS ** 3).tolist()]},
        "transfers": {"in": [one.tolist(), zero.tolist()], "out": [one.tolist(), zero.tolist()],
                      "nls_a": [zero.tolist(), zero.tolist()], "nls_b": [zero.tolist(), zero.tolist()]},
        "chain_noise": {name: [1e-40] * noise_grid.size
                        for name in ("input_chain", "vcm_chain", "tuning_chain", "output_buffer")},
    }


def test_ideal_follows_the_node_equations():
    f0, q, gain = Model(parameters()).ideal()
    assert f0 == pytest.approx(math.sqrt(G2 * G3 / (C_A * C_B)) / (2 * math.pi))
    assert q == pytest.approx(math.sqrt(G2 * G3 * C_A / C_B) / G1)
    assert gain == pytest.approx(G1 / G3)


def test_response_matches_the_closed_form_biquad():
    model = Model(parameters())
    f0, q, gain = model.ideal()
    freq = np.logspace(5, 8, 31)
    s = 2j * math.pi * freq
    closed = G1 * G2 / (s * s * C_A * C_B + s * G1 * C_B + G2 * G3)
    assert np.allclose(model.response(freq), closed, rtol=1e-9)
    figures = model.figures(np.logspace(5, 8.5, 400))
    assert figures["q"] == pytest.approx(q, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)


def test_excess_phase_raises_q():
    plain = parameters()
    lagging = parameters()
    for stage in lagging["stages"].values():
        stage["delay"] = 1e-9
    assert Model(lagging).figures(np.logspace(5, 8.5, 400))["q"] > Model(plain).figures(np.logspace(5, 8.5, 400))["q"]


def test_harmonics_of_a_known_polynomial():
    amplitude, a2, a3 = 0.2, 0.5, -0.8
    current = VOLTS + a2 * VOLTS ** 2 + a3 * VOLTS ** 3
    hd = harmonic_amplitudes(VOLTS, current, amplitude)
    assert hd[0] == pytest.approx(a2 * amplitude ** 2 / 2, rel=1e-6)
    assert hd[1] == pytest.approx(a3 * amplitude ** 3 / 4, rel=1e-6)
    assert np.all(np.abs(hd[2:]) < 1e-12)


def test_coefficients_of_a_known_cubic():
    current = 2e-4 * (VOLTS + 0.5 * VOLTS ** 2 - 0.8 * VOLTS ** 3)
    gain, hd2, hd3 = coefficients(VOLTS, current, 0.3)
    assert gain == pytest.approx(2e-4, rel=1e-9)
    assert hd2 == pytest.approx(0.5, rel=1e-9)
    assert hd3 == pytest.approx(-0.8, rel=1e-9)


def test_centred_takes_the_level_at_zero_out():
    volts, current = centred(VOLTS, VOLTS + 3.0)
    assert current[np.argmin(np.abs(volts))] == 0
    assert np.allclose(current, VOLTS)
    with pytest.raises(MeasureError, match="zero offset"):
        centred(VOLTS + 0.005, VOLTS)


def test_noise_fit_recovers_thermal_and_flicker():
    freq = np.logspace(4, 7.5, 36)
    thermal = np.full(freq.size, 4e-16)
    flicker = 3e-11 / freq ** 1.1
    found = noise_fit(freq, thermal, flicker)
    assert found["thermal"] == pytest.approx(4e-16)
    assert found["flicker"] == pytest.approx(3e-11, rel=1e-9)
    assert found["flicker_slope"] == pytest.approx(1.1, rel=1e-9)


@pytest.mark.parametrize("bad", ["no flicker", "few points"])
def test_noise_fit_bad_input_raises(bad):
    freq = np.logspace(4, 7.5, 36) if bad == "no flicker" else np.logspace(3, 4.5, 36)
    flicker = np.zeros(freq.size) if bad == "no flicker" else 1 / freq
    with pytest.raises(MeasureError):
        noise_fit(freq, np.ones(freq.size), flicker)


def test_harmonics_beyond_the_sweep_raise():
    with pytest.raises(MeasureError, match="reaches"):
        harmonic_amplitudes(VOLTS, VOLTS, 0.7)


def test_output_buffer_cubic_gives_its_hd3():
    cubic = -0.5
    model = Model(parameters(out_cubic=cubic))
    fundamental, _ = model.harmonics(0.4, 100e3)
    swing = abs(fundamental)
    assert model.thd(0.4, 100e3)["hd3_db"] == pytest.approx(20 * math.log10(abs(cubic) * swing ** 2 / 4), abs=0.05)


def test_g1_cubic_reaches_b_divided_by_g3():
    """Well below f0, B is G1/G3 times INS, and the third harmonic of G1's current reaches B through 1/G3."""
    cubic, amplitude = -2.0, 0.1
    distortion = Model(parameters(g1_cubic=cubic)).thd(2 * amplitude, 20e3)
    assert distortion["hd3_db"] == pytest.approx(20 * math.log10(abs(cubic) * amplitude ** 2 / 4), abs=0.05)
    assert distortion["hd2_db"] < -200


def test_linear_model_has_no_distortion():
    assert Model(parameters()).thd()["thd_db"] < -200


def test_g1_noise_reaches_out_with_the_dc_gain():
    density = 1e-16
    model = Model(parameters(thermal=(density, 0.0, 0.0)))
    shares = model.noise_shares(np.array([20e3]))
    assert shares["g1"][0] == pytest.approx(density * (G1 / G3) ** 2, rel=1e-3)
    assert shares["g2"][0] == 0


def test_save_and_load(tmp_path):
    save(parameters(), tmp_path / "model.json")
    assert load(tmp_path / "model.json").ideal() == Model(parameters()).ideal()


@pytest.mark.parametrize("text", ["", "{", '{"stages": {}}'])
def test_load_of_a_bad_file_raises(tmp_path, text):
    (tmp_path / "model.json").write_text(text)
    with pytest.raises(MeasureError):
        load(tmp_path / "model.json")


def test_load_of_a_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        load(tmp_path / "absent.json")


RAW = """Title: test
Date: Thu Dec 24 2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise.m.xcore.x0.msky130_fd_pr__nfet_g5v0d10v5\tvoltage
\t2\tonoise_r.xcore.x38.x0.rbody\tvoltage
Values:
 0\t1.000000e+04
\t2.5e-09
\t3.0e-10

 1\t1.000000e+05
\t1.5e-09
\t2.0e-10
"""


def test_read_raw_known_answer(tmp_path):
    (tmp_path / "n.raw").write_text(RAW)
    names, values = read_raw(tmp_path / "n.raw")
    assert names == ["frequency", "onoise.m.xcore.x0.msky130_fd_pr__nfet_g5v0d10v5", "onoise_r.xcore.x38.x0.rbody"]
    assert np.allclose(values, [[1e4, 2.5e-9, 3e-10], [1e5, 1.5e-9, 2e-10]])


@pytest.mark.parametrize("old, new, reason", [
    ("Flags: real", "Flags: complex", "flags"),
    ("No. Points: 2", "No. Points: 3", "values"),
    ("No. Points: 2", "No. Points: two", "counts"),
    ("\t3.0e-10", "\tnan", "NaN"),
    ("\t3.0e-10", "\tabc", "not a number"),
    (" 1\t1.000000e+05", " 5\t1.000000e+05", "indices"),
    ("\t2\tonoise_r", "\t7\tonoise_r", "variable line"),
    ("Variables:\n", "Variable:\n", "Variables"),
    ("Values:\n", "Value:\n", "Values"),
])
def test_read_raw_bad_files_raise(tmp_path, old, new, reason):
    assert old in RAW
    (tmp_path / "n.raw").write_text(RAW.replace(old, new, 1))
    with pytest.raises(MeasureError, match=reason):
        read_raw(tmp_path / "n.raw")


def test_read_raw_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
