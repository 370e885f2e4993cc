"""Behavioural model of the biquad, with its parameters from the model bench's block simulations."""

import json
import math
from pathlib import Path

import numpy as np

from .measure import MeasureError, f3db, fit_lowpass2, integrated_noise

STAGES = ("g1", "g2", "g3")
PHASE_HZ = 10e6
REFERENCE_HZ = 100e3
NOISE_BAND = (10e3, 20e6)
HARMONICS = 5
FIT_DEGREE = 5
FIT_REACH = 1.25
MIN_REACH = 0.1
GRID = 64
THERMAL_BAND = (100e3, 10e6)


def interpolate(freq, grid, values):
    """values (complex or real) on grid, read at freq by linear interpolation in log f."""
    freq = np.asarray(freq, dtype=float)
    if np.any(freq < grid[0] * (1 - 1e-9)) or np.any(freq > grid[-1] * (1 + 1e-9)):
        raise MeasureError(f"model: {freq.min():g} to {freq.max():g} Hz lies outside the simulated "
                           f"{grid[0]:g} to {grid[-1]:g} Hz")
    log = np.log(freq)
    if np.iscomplexobj(values):
        return np.interp(log, np.log(grid), values.real) + 1j * np.interp(log, np.log(grid), values.imag)
    return np.interp(log, np.log(grid), values)


def _density(freq, grid, power):
    """A power density on grid, read at freq by interpolation in log-log."""
    return np.exp(interpolate(freq, grid, np.log(np.maximum(power, 1e-300))))


def harmonic_amplitudes(volts, current, amplitude, count=HARMONICS):
    """Cosine amplitudes of harmonics 2 to count of the polynomial fit of a DC transfer, for a drive
    amplitude cos(wt) about its middle. The fit spans FIT_REACH times the amplitude (MIN_REACH at least),
    so a curve that saturates beyond the swing does not bend the coefficients inside it."""
    edge = min(volts.max(), -volts.min())
    if amplitude > edge:
        raise MeasureError(f"model: the DC sweep reaches {edge:.3f} V, the drive {amplitude:.3f} V")
    reach = min(max(FIT_REACH * amplitude, MIN_REACH), edge)
    inside = np.abs(volts) <= reach
    if np.count_nonzero(inside) < 2 * FIT_DEGREE + 1:
        raise MeasureError(f"model: only {np.count_nonzero(inside)} sweep points within {reach:.3f} V, "
                           f"too few for a degree {FIT_DEGREE} fit")
    fit = np.polynomial.Polynomial.fit(volts[inside], current[inside], FIT_DEGREE)
    phase = 2 * math.pi * np.arange(GRID) / GRID
    samples = fit(amplitude * np.cos(phase))
    return 2 * np.fft.rfft(samples).real[2:count + 1] / GRID


def harmonic_phasors(volts, current, phasor):
    """harmonic_amplitudes for a drive given as a phasor: each harmonic k turned by k times its phase."""
    k = np.arange(2, HARMONICS + 1)
    return harmonic_amplitudes(volts, current, abs(phasor)) * np.exp(1j * k * np.angle(phasor))


def coefficients(volts, current, reach):
    """(a1, a2/a1, a3/a1) of a cubic fit of a DC transfer over +-reach: the gain and the HD2 and HD3
    coefficients in 1/V and 1/V^2."""
    inside = np.abs(volts) <= reach
    fit = np.polynomial.Polynomial.fit(volts[inside], current[inside], 3).convert()
    _, a1, a2, a3 = fit.coef
    return a1, a2 / a1, a3 / a1


def centred(volts, current):
    middle = np.argmin(np.abs(volts))
    if abs(volts[middle]) > 1e-9:
        raise MeasureError("model: a DC transfer has no point at zero offset")
    return volts, current - current[middle]


def noise_fit(freq, thermal, flicker):
    """Thermal level (V^2/Hz) as the median over THERMAL_BAND, flicker as K / f^slope fitted in log-log."""
    band = (freq >= THERMAL_BAND[0]) & (freq <= THERMAL_BAND[1])
    if np.count_nonzero(band) < 5 or np.any(flicker <= 0):
        raise MeasureError("model: too few noise points, or no flicker noise, to fit")
    slope, intercept = np.polyfit(np.log(freq), np.log(flicker), 1)
    return {"thermal": float(np.median(thermal[band])), "flicker": float(math.exp(intercept)),
            "flicker_slope": float(-slope)}


class Model:
    """The biquad about its operating point. Currents into nodes A and B obey

        G1 (vins - vA) - G3 (vB - vcm) - YA vA = 0
        G2 (vA - vcm) - YB vB = 0

    with each G = G(0) exp(-s tau), tau from its phase at 10 MHz, and each node's own admittance
    Y = g + s C + s^2 m. The s^2 term is the conductance that node A loses with frequency because G1's
    damping input (INN on A) lags more than its signal input; without it f0 reads 5 % low. INS follows IN
    through the input chain and OUT follows B through the output buffer, each as its block simulation
    gives it."""

    def __init__(self, parameters):
        self.p = parameters
        self.stages = parameters["stages"]
        self.grid = np.array(parameters["grid"])
        self.noise_grid = np.array(parameters["noise_grid"])
        self.arrays = {name: np.array(value[0]) + 1j * np.array(value[1]) for name, value in parameters["transfers"].items()}
        self.chain_noise = {name: np.array(value) for name, value in parameters["chain_noise"].items()}

    # LINEAR
    def transconductance(self, stage, freq):
        values = self.stages[stage]
        return values["g"] * np.exp(-2j * math.pi * np.asarray(freq) * values["delay"])

    def node_admittance(self, node, freq):
        s = 2j * math.pi * np.asarray(freq)
        return self.p[f"g_{node}"] + s * self.p[f"c_{node}"] + s * s * self.p[f"m_{node}"]

    def determinant(self, freq):
        g1, g2, g3 = (self.transconductance(stage, freq) for stage in STAGES)
        return (self.node_admittance("a", freq) + g1) * self.node_admittance("b", freq) + g2 * g3

    def b_per_current(self, freq):
        """vB per unit current into A and into B."""
        det = self.determinant(freq)
        return (self.transconductance("g2", freq) / det,
                (self.node_admittance("a", freq) + self.transconductance("g1", freq)) / det)

    def biquad(self, freq):
        """vB / vINS."""
        return self.transconductance("g1", freq) * self.b_per_current(freq)[0]

    def from_vcm(self, freq):
        """vB / vcm: G3 sees it into A, G2 out of B."""
        per_a, per_b = self.b_per_current(freq)
        return self.transconductance("g3", freq) * per_a - self.transconductance("g2", freq) * per_b

    def transfer(self, name, freq):
        return interpolate(freq, self.grid, self.arrays[name])

    def response(self, freq):
        """OUT / IN."""
        return self.transfer("in", freq) * self.biquad(freq) * self.transfer("out", freq)

    def ideal(self):
        """f0, Q and DC gain of the biquad's equations with no excess phase and no node conductance."""
        g1, g2, g3 = (self.stages[stage]["g"] for stage in STAGES)
        c_a, c_b = self.p["c_a"], self.p["c_b"]
        return math.sqrt(g2 * g3 / (c_a * c_b)) / (2 * math.pi), math.sqrt(g2 * g3 * c_a / c_b) / g1, g1 / g3

    def figures(self, freq):
        h = self.response(freq)
        fo = f3db(freq, h)
        _, q, _, _ = fit_lowpass2(freq, h, fo / 10, fo * 2)
        gain = abs(self.response(REFERENCE_HZ))
        return {"fo_hz": fo, "q": q, "gain_db": 20 * math.log10(gain)}

    # NOISE
    def stage_noise(self, stage, freq):
        """Input-referred density of one transconductor, V^2/Hz."""
        values = self.stages[stage]
        return values["thermal"] + values["flicker"] / np.asarray(freq) ** values["flicker_slope"]

    def noise_shares(self, freq):
        """Power density at OUT of each source, V^2/Hz."""
        per_a, per_b = self.b_per_current(freq)
        out = np.abs(self.transfer("out", freq)) ** 2
        at_node = {"g1": per_a, "g2": per_b, "g3": per_a}
        shares = {stage: np.abs(self.transconductance(stage, freq) * at_node[stage]) ** 2 * self.stage_noise(stage, freq) * out
                  for stage in STAGES}
        tuning = self.transfer("nls_a", freq) * per_a + self.transfer("nls_b", freq) * per_b
        paths = {"input_chain": self.biquad(freq), "vcm_chain": self.from_vcm(freq), "tuning_chain": tuning}
        for name, path in paths.items():
            shares[name] = _density(freq, self.noise_grid, self.chain_noise[name]) * np.abs(path) ** 2 * out
        shares["output_buffer"] = _density(freq, self.noise_grid, self.chain_noise["output_buffer"])
        return shares

    def noise(self, band=NOISE_BAND, points=400):
        freq = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
        shares = self.noise_shares(freq)
        total = sum(shares.values())
        return integrated_noise(freq, np.sqrt(total), *band), {
            name: integrated_noise(freq, np.sqrt(value), *band) for name, value in shares.items()}

    # DISTORTION
    def drives(self, amplitude_vpp, freq_hz):
        """(differential, common-mode) phasors at each transconductor's inputs, peak volts about the operating
        point, for a sine of amplitude_vpp at IN."""
        ins = amplitude_vpp / 2 * self.transfer("in", freq_hz)
        b = self.biquad(freq_hz) * ins
        a = self.node_admittance("b", freq_hz) * b / self.transconductance("g2", freq_hz)
        return {"g1": (ins - a, (ins + a) / 2), "g2": (a, a / 2), "g3": (b, b / 2)}

    def stage_harmonics(self, stage, drive, common, freq_hz):
        """Output current of one transconductor at harmonics 2 to HARMONICS. The static part comes from the
        polynomial of its DC transfer. Two lags add a second harmonic proportional to frequency: V_S behind
        the inputs' common mode (drive times common mode) and the output mirror behind the direct side
        (drive squared), each scaled from the block simulation's sines."""
        values = self.stages[stage]
        harmonics = harmonic_phasors(*(np.array(column) for column in values["sweep"]), drive)
        scale = freq_hz / values["dynamic_hz"]
        harmonics[0] += scale * (complex(*values["lag"]) * common + complex(*values["mirror"]) * drive) * drive
        return harmonics

    def node_harmonics(self, node, voltage):
        """Current into a node at harmonics 2 to HARMONICS from its own DC characteristic."""
        return harmonic_phasors(*(np.array(column) for column in self.p["node_sweeps"][node]), voltage)

    def harmonics(self, amplitude_vpp, freq_hz):
        """Complex OUT at the fundamental and at harmonics 2 to HARMONICS, for a sine of amplitude_vpp at IN.
        The harmonic currents of each transconductor and of each node's own characteristic reach OUT through
        the linear network at the harmonic's frequency; the buffers' harmonics come from their DC transfers."""
        k = np.arange(2, HARMONICS + 1)
        drives = self.drives(amplitude_vpp, freq_hz)
        a, b = drives["g2"][0], drives["g3"][0]
        into_a = self.stage_harmonics("g1", *drives["g1"], freq_hz) - self.stage_harmonics("g3", *drives["g3"], freq_hz)
        into_a = into_a + self.node_harmonics("a", a)
        into_b = self.stage_harmonics("g2", *drives["g2"], freq_hz) + self.node_harmonics("b", b)
        per_a, per_b = self.b_per_current(k * freq_hz)
        b_k = per_a * into_a + per_b * into_b

        # The input chain's harmonics pass the biquad; the output buffer's appear at OUT
        sweep = [np.array(column) for column in self.p["buffer_sweeps"]["in"]]
        b_k = b_k + harmonic_amplitudes(*sweep, amplitude_vpp / 2) * self.biquad(k * freq_hz)
        out_k = b_k * self.transfer("out", k * freq_hz)
        sweep = [np.array(column) for column in self.p["buffer_sweeps"]["out"]]
        out_k = out_k + harmonic_phasors(*sweep, b)
        return b * self.transfer("out", freq_hz), out_k

    def thd(self, amplitude_vpp=0.4, freq_hz=2e6):
        """thd_db, hd2_db and hd3_db at OUT."""
        fundamental, out_k = self.harmonics(amplitude_vpp, freq_hz)
        ratio = np.abs(out_k) / abs(fundamental)
        return {"thd_db": 10 * math.log10(float(np.sum(ratio ** 2))), "hd2_db": 20 * math.log10(ratio[0]),
                "hd3_db": 20 * math.log10(ratio[1])}


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1))


def load(path):
    try:
        return Model(json.loads(Path(path).read_text()))
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"{path}: no model parameters ({error})") from None
