import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kolgmc.measure import (MeasureError, code_steps, double_injection, drift_coefficient, f3db, fit_lowpass2,
                            flatness_db, integrated_noise, phase_margin, print_figures, read_ac, read_ac_nodes,
                            read_noise, read_tran, retrim_distance, thd, tone, worst)

BOLTZMANN = 1.380649e-23
FREQ = np.logspace(5, 8, 151)  # 50 points a decade


def lowpass2(freq, f0, q, gain=1.0, tau=0.0):
    x = freq / f0
    return gain / (1.0 - x * x + 1j * x / q) * np.exp(-2j * np.pi * freq * tau)


def f3db_closed_form(f0, q):
    a = 1.0 - 1.0 / (2.0 * q * q)
    return f0 * math.sqrt(a + math.sqrt(a * a + 1.0))


def simulator_grid(freq, periods, seed):
    """Time points with steps from 1/640 to 1/64 of a period, plus breakpoint-like tiny steps."""
    rng = np.random.default_rng(seed)
    period = 1.0 / freq
    count = int(periods * 64 / 0.55) + 100
    steps = rng.uniform(0.1, 1.0, count) * period / 64
    steps[rng.integers(0, count, count // 100)] = 1e-6 * period
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods * period]


# F3DB

def test_f3db_butterworth_is_f0():
    h = lowpass2(FREQ, 10e6, 1.0 / math.sqrt(2.0))
    assert f3db(FREQ, h) == pytest.approx(10e6, rel=1e-4)


@pytest.mark.parametrize("f0", [10e6, 20e6])
def test_f3db_matches_closed_form(f0):
    expected = f3db_closed_form(f0, 0.9)
    measured = f3db(FREQ, lowpass2(FREQ, f0, 0.9))
    assert measured == pytest.approx(expected, rel=5e-3)


def test_f3db_uses_gain_at_f_ref():
    freq = np.logspace(3, 8, 251)
    shelf = (1 + 1j * freq / 30e3) / (1 + 1j * freq / 10e3)  # 9.5 dB step well below f_ref
    h = 3.0 * shelf * lowpass2(freq, 10e6, 1.0 / math.sqrt(2.0))
    assert f3db(freq, h, f_ref=1e6) == pytest.approx(10e6, rel=2e-3)


def test_f3db_without_crossing_raises():
    h = lowpass2(FREQ, 10e6, 0.9)
    with pytest.raises(MeasureError, match="no -3 dB crossing"):
        f3db(FREQ[FREQ < 5e6], h[FREQ < 5e6])


def test_f3db_f_ref_outside_data_raises():
    with pytest.raises(MeasureError, match="f_ref"):
        f3db(FREQ, lowpass2(FREQ, 10e6, 0.9), f_ref=10e3)


# FIT_LOWPASS2

@pytest.mark.parametrize("f0", [10e6, 20e6])
def test_fit_recovers_f0_and_q(f0):
    fitted_f0, q, gain, tau = fit_lowpass2(FREQ, lowpass2(FREQ, f0, 0.9), 1e6, 40e6)
    assert fitted_f0 == pytest.approx(f0, rel=5e-3)
    assert q == pytest.approx(0.9, rel=1e-2)
    assert gain == pytest.approx(1.0, rel=1e-3)
    assert tau == pytest.approx(0.0, abs=1e-11)


def test_fit_absorbs_delay_and_inverting_gain():
    h = lowpass2(FREQ, 10e6, 3.0, gain=-2.0, tau=2e-9)
    f0, q, gain, tau = fit_lowpass2(FREQ, h, 1e6, 40e6)
    assert f0 == pytest.approx(10e6, rel=5e-3)
    assert q == pytest.approx(3.0, rel=1e-2)
    assert gain == pytest.approx(-2.0, rel=1e-3)
    assert tau == pytest.approx(2e-9, rel=1e-2)


@pytest.mark.parametrize("q_true", [0.9, 3.0])
def test_fit_right_half_plane_poles_give_no_positive_q(q_true):
    h = lowpass2(FREQ, 10e6, -q_true)
    try:
        _, q, _, _ = fit_lowpass2(FREQ, h, 1e6, 40e6)
    except MeasureError:
        return
    assert q < 0


def test_fit_third_order_response_raises():
    s = 1j * FREQ / 10e6
    h = 1.0 / ((1.0 + s) * (1.0 + s + s * s))
    with pytest.raises(MeasureError, match="misfit"):
        fit_lowpass2(FREQ, h, 1e6, 40e6)


def test_fit_band_outside_data_raises():
    with pytest.raises(MeasureError, match="band"):
        fit_lowpass2(FREQ, lowpass2(FREQ, 10e6, 0.9), 10e3, 40e6)


# FLATNESS

def test_flatness_one_pole():
    freq = np.logspace(4, 8.3, 173)
    h = 0.98 / (1 + 1j * freq / 100e6)
    expected = 10 * math.log10((1 + (20e6 / 100e6) ** 2) / (1 + (100e3 / 100e6) ** 2))
    assert flatness_db(freq, h) == pytest.approx(expected, rel=1e-3)  # 0.170 dB, between grid points


@pytest.mark.parametrize("peak_db, dip_db", [(0.3, -0.1), (0.1, -0.3)])
def test_flatness_takes_the_larger_of_peak_and_dip(peak_db, dip_db):
    freq = np.logspace(4, 8.3, 173)
    level = np.zeros(freq.size)
    level[np.argmin(np.abs(freq - 2e6))] = dip_db
    level[np.argmin(np.abs(freq - 9e6))] = peak_db
    level[np.argmin(np.abs(freq - 60e6))] = 3.0  # above 20 MHz, ignored
    h = 10 ** (level / 20) * np.exp(-1j * freq / 1e8)
    assert flatness_db(freq, h) == pytest.approx(max(peak_db, -dip_db), rel=1e-9)
    assert flatness_db(freq, 1 / h) == pytest.approx(max(peak_db, -dip_db), rel=1e-9)


def test_flatness_bad_input_raises():
    freq = np.logspace(4, 8.3, 173)
    h = 1 / (1 + 1j * freq / 100e6)
    with pytest.raises(MeasureError, match="band"):
        flatness_db(freq[freq < 10e6], h[freq < 10e6])
    with pytest.raises(MeasureError, match="NaN"):
        flatness_db(freq, np.where(freq > 1e6, np.nan, h))
    with pytest.raises(MeasureError, match="zero"):
        flatness_db(freq, np.where(freq > 1e6, 0, h))
    with pytest.raises(MeasureError, match="points"):
        flatness_db(freq, h[1:])


# CODE STEPS

def test_code_steps_geometric():
    fo = {code: 4.2e6 * 1.05 ** code for code in range(32)}
    steps = code_steps(fo)
    assert sorted(steps) == list(range(31))
    assert all(step == pytest.approx(5.0, rel=1e-9) for step in steps.values())


@pytest.mark.parametrize("order", [1, -1])
def test_code_steps_unequal_in_either_order(order):
    fo = [5e6, 5.2e6, 5.7e6, 5.6e6, 6e6]
    mapping = dict(list(enumerate(fo))[::order])
    steps = code_steps(mapping)
    assert worst(steps, "max") == (1, pytest.approx(100 * (5.7 / 5.2 - 1)))
    assert worst(steps, "min") == (2, pytest.approx(100 * (5.6 / 5.7 - 1)))
    assert steps[2] < 0


def test_code_steps_bad_input_raises():
    with pytest.raises(MeasureError, match="at least 2"):
        code_steps({0: 5e6})
    with pytest.raises(MeasureError, match="gap"):
        code_steps({0: 5e6, 1: 5.2e6, 3: 5.6e6})
    with pytest.raises(MeasureError, match="code 1"):
        code_steps([5e6, float("nan"), 5.6e6])
    with pytest.raises(MeasureError, match="code 2"):
        code_steps([5e6, 5.2e6, -5.6e6])


# TONE AND THD

def test_thd_on_simulator_grid():
    freq = 1e6
    hd2, hd3 = 10 ** (-40 / 20), 10 ** (-52 / 20)
    time = simulator_grid(freq, 10.37, seed=11)
    omega = 2 * np.pi * freq
    value = (0.3 + np.cos(omega * time + 0.4) + hd2 * np.cos(2 * omega * time + 1.1)
             + hd3 * np.cos(3 * omega * time - 2.0))

    figures = thd(time, value, freq, periods=8)
    assert figures["hd2_db"] == pytest.approx(-40.0, abs=0.2)
    assert figures["hd3_db"] == pytest.approx(-52.0, abs=0.2)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(hd2 ** 2 + hd3 ** 2), abs=0.2)


def test_tone_amplitude_and_phase():
    freq = 1e6
    time = simulator_grid(freq, 6.2, seed=5)
    value = 0.7 * np.sin(2 * np.pi * freq * time) + 0.05 * np.cos(2 * np.pi * 3 * freq * time)
    amplitude, phase = tone(time, value, freq, periods=5)
    assert amplitude == pytest.approx(0.7, rel=1e-4)
    assert phase == pytest.approx(-90.0, abs=0.01)


def test_tone_too_few_periods_raises():
    time = simulator_grid(1e6, 3.5, seed=3)
    value = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="need 4"):
        tone(time, value, 1e6, periods=4)


def test_tone_coarse_time_step_raises():
    time = np.linspace(0.0, 10e-6, 81)  # 8 points a period
    with pytest.raises(MeasureError, match="time step"):
        tone(time, np.sin(2 * np.pi * 1e6 * time), 1e6, periods=4)


# PHASE MARGIN

@pytest.mark.parametrize("delay", [0.0, 26e-9])  # the delay takes the margin to about -20 deg
def test_phase_margin_two_pole_loop(delay):
    freq = np.logspace(2, 9, 351)
    s = 2j * np.pi * freq
    gain, pole1, pole2 = 1000.0, 2 * np.pi * 10e3, 2 * np.pi * 20e6
    loop = gain / ((1 + s / pole1) * (1 + s / pole2)) * np.exp(-s * delay)

    # |T| = 1 is a quadratic in w^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(omega / pole1) + math.atan(omega / pole2) + omega * delay)

    pm, ugf = phase_margin(freq, loop)
    assert pm == pytest.approx(expected, abs=0.1)
    assert ugf == pytest.approx(omega / (2 * np.pi), rel=2e-3)


def test_double_injection_recovers_loaded_loop():
    # An amplifier of gain A behind output impedance Zs, driving a load Zl at the cut: the voltage run reads
    # Tv = A + Zs/Zl, the current run Ti = (A + 1) Zl/Zs, and the loop with its load is A Zl/(Zs + Zl).
    freq = np.logspace(4, 9, 101)
    s = 2j * np.pi * freq
    gain = 300.0 / (1 + s / (2 * np.pi * 1e6))
    source = 500.0 / (1 + s * 500.0 * 1e-12)
    load = 1.0 / (s * 0.4e-12)
    ratio = source / load
    expected = gain / (1 + ratio)
    t = double_injection(gain + ratio, (gain + 1) / ratio)
    assert np.allclose(t, expected, rtol=1e-9)

    # The voltage run alone is wrong where the load matters
    assert np.max(np.abs(gain + ratio - expected) / np.abs(expected)) > 0.05


def test_double_injection_errors():
    with pytest.raises(MeasureError, match="points"):
        double_injection(np.ones(5), np.ones(4))
    with pytest.raises(MeasureError, match="NaN"):
        double_injection(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(MeasureError, match="zero"):
        double_injection(np.array([-1.0, 1.0]), np.array([-1.0, 1.0]))


def test_phase_margin_errors():
    freq = np.logspace(2, 9, 351)
    s = 2j * np.pi * freq
    loop = 1000.0 / ((1 + s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * 20e6)))
    with pytest.raises(MeasureError, match="lowest frequency"):
        phase_margin(freq, loop / 2000.0)
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(freq[freq < 1e6], loop[freq < 1e6])
    with pytest.raises(MeasureError, match="loop sign"):
        phase_margin(freq, -loop)

    # A phase that turns a whole way round below unity gain (as a second loop through a soft node can make it)
    # would read as 360 degrees more margin
    turn = np.exp(2j * np.pi * np.clip(np.log10(freq / 1e5), 0.0, 1.0))
    with pytest.raises(MeasureError, match="whole turn"):
        phase_margin(freq, loop * turn)


# WORST

@pytest.mark.parametrize("key, label", [("min", "cmfb"), ("max", "core")])
def test_worst_ignores_order(key, label):
    margins = {"bias": 58.2, "cmfb": 47.9, "core": 71.4, "replica": 63.0}
    ascending = dict(sorted(margins.items(), key=lambda item: item[1]))
    descending = dict(sorted(margins.items(), key=lambda item: -item[1]))
    assert worst(ascending, key) == worst(descending, key) == (label, margins[label])

    values = sorted(margins.values())
    low, high = worst(values, key), worst(values[::-1], key)
    assert low[1] == high[1] == margins[label]


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError, match="no values"):
        worst([], "min")
    with pytest.raises(MeasureError, match="code_17"):
        worst({"code_16": 0.71, "code_17": float("nan")}, "min")
    with pytest.raises(MeasureError, match="key"):
        worst([1.0, 2.0], "lowest")


# INTEGRATED NOISE

def test_integrated_noise_flat():
    freq = np.logspace(3, 8, 101)
    density = np.full(freq.size, 10e-9)
    f1, f2 = 12.3e3, 4.56e6
    assert integrated_noise(freq, density, f1, f2) == pytest.approx(10e-9 * math.sqrt(f2 - f1), rel=1e-9)


def test_integrated_noise_one_pole():
    freq = np.logspace(3, 9, 601)
    corner, floor = 1e6, 20e-9
    density = floor / np.sqrt(1 + (freq / corner) ** 2)
    f1, f2 = 3.3e3, 47e6
    expected = floor * math.sqrt(corner * (math.atan(f2 / corner) - math.atan(f1 / corner)))
    assert integrated_noise(freq, density, f1, f2) == pytest.approx(expected, rel=1e-3)


def test_integrated_noise_bounds_outside_raise():
    freq = np.logspace(3, 8, 101)
    density = np.full(freq.size, 10e-9)
    with pytest.raises(MeasureError, match="band"):
        integrated_noise(freq, density, 100.0, 1e6)
    with pytest.raises(MeasureError, match="band"):
        integrated_noise(freq, density, 1e3, 1e9)


# DRIFT AT A FIXED CODE

TEMPS = np.array([-40.0, -15.0, 10.0, 27.0, 50.0, 85.0])


@pytest.mark.parametrize("coefficient", [-0.5, 0.25])
def test_drift_coefficient_of_a_line(coefficient):
    fo = 10e6 * (1 + coefficient / 100 * (TEMPS - 27))
    assert drift_coefficient(TEMPS, fo, 27) == pytest.approx(coefficient, rel=1e-9)
    assert drift_coefficient(TEMPS, fo, 27, half_width=25) == pytest.approx(coefficient, rel=1e-9)


def test_drift_coefficient_against_supply():
    supplies = np.array([3.0, 3.15, 3.3, 3.45, 3.6])
    fo = 9.8e6 * (1 + 0.5 * (supplies - 3.3))
    assert drift_coefficient(supplies, fo, 3.3) == pytest.approx(50.0, rel=1e-9)
    assert drift_coefficient(supplies, fo, 3.3, half_width=0.15) == pytest.approx(50.0, rel=1e-9)


def test_drift_coefficient_around_a_point_of_a_curve():
    fo = 10e6 * ((TEMPS + 273.15) / 300.15) ** -1.5
    local = drift_coefficient(TEMPS, fo, 27, half_width=25)

    # The window 10 to 50 C is not centred on 27 C, so the line leans a little toward the flatter side
    assert local == pytest.approx(-1.5 / 300.15 * 100, rel=0.05)
    assert drift_coefficient(TEMPS, fo, 27) < local < 0
    shuffled = [5, 0, 3, 1, 4, 2]
    assert drift_coefficient(TEMPS[shuffled], fo[shuffled], 27, half_width=25) == pytest.approx(local, rel=1e-12)


def test_drift_coefficient_bad_input_raises():
    fo = 10e6 * (1 - 0.005 * (TEMPS - 27))
    with pytest.raises(MeasureError, match="at least 2"):
        drift_coefficient([], [], 27)
    with pytest.raises(MeasureError, match="6 points but fo has 5"):
        drift_coefficient(TEMPS, fo[:5], 27)
    with pytest.raises(MeasureError, match="NaN"):
        drift_coefficient(TEMPS, np.where(TEMPS == 50, np.nan, fo), 27)
    with pytest.raises(MeasureError, match="positive"):
        drift_coefficient(TEMPS, -fo, 27)
    with pytest.raises(MeasureError, match="increasing"):
        drift_coefficient([27, 27, 50], fo[:3], 27)
    with pytest.raises(MeasureError, match="1 point within 5"):
        drift_coefficient(TEMPS, fo, 27, half_width=5)
    with pytest.raises(MeasureError, match="outside"):
        drift_coefficient(TEMPS, fo, 125)
    with pytest.raises(MeasureError, match="not a numeric"):
        drift_coefficient(TEMPS, ["10e6", "x"] * 3, 27)


def test_retrim_distance():
    assert retrim_distance(-0.5) == pytest.approx(6.0)
    assert retrim_distance(0.5) == pytest.approx(6.0)
    assert retrim_distance(-0.5, 2.0) == pytest.approx(2.0)
    assert retrim_distance(-0.5, -2.0) == pytest.approx(2.0)
    assert retrim_distance(50.0, 2.4) == pytest.approx(0.012)
    assert retrim_distance(-0.5, 1.0, window_pct=2.0) == pytest.approx(2.0)


def test_retrim_distance_bad_input_raises():
    with pytest.raises(MeasureError, match="zero coefficient"):
        retrim_distance(0.0)
    with pytest.raises(MeasureError, match="not inside"):
        retrim_distance(-0.5, 3.0)
    with pytest.raises(MeasureError, match="coefficient_pct"):
        retrim_distance(float("nan"))
    with pytest.raises(MeasureError, match="offset_pct"):
        retrim_distance(-0.5, None)


# READERS

@pytest.mark.parametrize("name, reason", [
    ("missing_ac.txt", "cannot read"),
    ("empty_ac.txt", "empty"),
    ("garbled_ac.txt", "non-numeric"),
])
def test_read_ac_bad_files_raise(name, reason):
    path = CASES / name
    assert path.exists() == (name != "missing_ac.txt")
    with pytest.raises(MeasureError, match=reason) as error:
        read_ac(path)
    assert str(path) in str(error.value)


def test_read_ac_nodes(tmp_path):
    freq = np.logspace(4, 8, 41)
    first, second = 1 / (1 + 1j * freq / 1e7), 2.0 - 0.5j * freq / 1e8
    columns = np.column_stack((freq, first.real, first.imag, second.real, second.imag))
    path = tmp_path / "nodes.txt"
    path.write_text("frequency v(b) v(b) v(ins) v(ins)\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in columns))
    read_freq, (read_first, read_second) = read_ac_nodes(path, 2)
    assert np.allclose(read_freq, freq) and np.allclose(read_first, first) and np.allclose(read_second, second)
    with pytest.raises(MeasureError, match="expected 7"):
        read_ac_nodes(path, 3)
    with pytest.raises(MeasureError, match="positive integer"):
        read_ac_nodes(path, 0)
    with pytest.raises(MeasureError, match="cannot read"):
        read_ac_nodes(tmp_path / "missing.txt", 2)


@pytest.mark.parametrize("reader, name, reason", [
    (read_noise, "short_row_noise.txt", "1 columns, expected 2"),
    (read_tran, "nan_tran.txt", "NaN"),
    (read_tran, "restart_tran.txt", "not increasing"),
    (read_ac, "nan_tran.txt", "expected 3"),
])
def test_readers_reject_bad_rows(reader, name, reason):
    path = CASES / name
    with pytest.raises(MeasureError, match=reason) as error:
        reader(path)
    assert str(path) in str(error.value)


BENCH = """
import sys
from kolgmc.measure import f3db, print_figures, read_ac
freq, h = read_ac(sys.argv[1])
print_figures({"f3db_hz": f3db(freq, h)})
"""


def run_bench(path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-c", BENCH, str(path)], capture_output=True, text=True,
                          env=env, timeout=30)


def test_bench_prints_nothing_when_reading_fails(tmp_path):
    good = tmp_path / "ac.txt"
    h = lowpass2(FREQ, 10e6, 1.0 / math.sqrt(2.0))
    np.savetxt(good, np.column_stack((FREQ, h.real, h.imag)), fmt="%15.8e")
    result = run_bench(good)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("f3db_hz = 1e+07")

    for name in ("missing_ac.txt", "empty_ac.txt", "garbled_ac.txt"):
        result = run_bench(CASES / name)
        assert result.returncode != 0
        assert result.stdout == ""
        assert "MeasureError" in result.stderr and name in result.stderr


def test_print_figures_refuses_nan_and_inf(capsys):
    print_figures({"q_min": 0.70712345678, "f0_hz": 10e6})
    assert capsys.readouterr().out == "q_min = 0.707123\nf0_hz = 1e+07\n"
    for bad in (float("nan"), float("inf"), np.float64("-inf")):
        with pytest.raises(MeasureError, match="pm_deg"):
            print_figures({"ugf_hz": 9.1e6, "pm_deg": bad})
    assert capsys.readouterr().out == ""


# NGSPICE

RC_DECK = """rc lowpass for the wrdata readers
vin in 0 dc 0 ac 1 sin(0 1 100k)
r1 in out 1k
c1 out 0 159.155p
.control
set num_threads=1
ac dec 50 1k 100meg
wrdata ac_plain.txt v(out)
tran 20n 50u 0 20n
wrdata tran_plain.txt v(out)
set wr_singlescale
set wr_vecnames
setplot ac1
wrdata ac_named.txt v(out)
wrdata ac_two.txt v(out) v(in)
noise v(out) vin dec 50 1k 100meg
setplot noise1
wrdata noise_named.txt onoise_spectrum
.endc
.end
"""


def test_readers_parse_real_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    (tmp_path / "rc.sp").write_text(RC_DECK)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    run = subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=env, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower()
    assert (tmp_path / "ac_named.txt").read_text().split()[:3] == ["frequency", "v(out)", "v(out)"]

    corner = 1.0 / (2 * math.pi * 1e3 * 159.155e-12)
    for name in ("ac_plain.txt", "ac_named.txt"):
        freq, h = read_ac(tmp_path / name)
        assert freq.size == 251
        assert np.max(np.abs(h - 1 / (1 + 1j * freq / corner))) < 1e-6
        assert f3db(freq, h, f_ref=10e3) == pytest.approx(corner, rel=1e-3)

    freq, (out, source) = read_ac_nodes(tmp_path / "ac_two.txt", 2)
    assert np.max(np.abs(out - 1 / (1 + 1j * freq / corner))) < 1e-6
    assert np.max(np.abs(source - 1)) < 1e-9

    time, value = read_tran(tmp_path / "tran_plain.txt")
    assert time[-1] == pytest.approx(50e-6)
    amplitude, phase = tone(time, value, 100e3, periods=3)
    assert amplitude == pytest.approx(1 / math.sqrt(1 + (100e3 / corner) ** 2), rel=1e-3)
    assert phase == pytest.approx(-90 - math.degrees(math.atan(100e3 / corner)), abs=0.1)

    # Resistor noise into the capacitor, kT/C over the whole band
    freq, density = read_noise(tmp_path / "noise_named.txt")
    band = math.atan(100e6 / corner) - math.atan(1e3 / corner)
    expected = math.sqrt(BOLTZMANN * 300.15 / 159.155e-12 * band * 2 / math.pi)
    assert integrated_noise(freq, density, 1e3, 100e6) == pytest.approx(expected, rel=5e-3)
