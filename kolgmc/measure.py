import math
import numbers
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

HALF_POWER_DB = 10.0 * math.log10(0.5)
MIN_STEPS_PER_PERIOD = 16
SAMPLES_PER_PERIOD = 256


class MeasureError(Exception):
    pass


# INPUT CHECKS

def _vector(name, values, complex_ok=False):
    if not complex_ok and np.iscomplexobj(values):
        raise MeasureError(f"{name}: complex values where real ones are expected")
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a numeric vector ({error})") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: need a 1-D vector of at least 2 points, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or inf")
    return array


def _scale(name, values, positive=False):
    array = _vector(name, values)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    if positive and array[0] <= 0:
        raise MeasureError(f"{name}: must be positive for a log scale, starts at {array[0]:g}")
    return array


def _pair(quantity, scale, scale_name, data, complex_ok=False, positive=True):
    scale = _scale(f"{quantity}: {scale_name}", scale, positive)
    data = _vector(f"{quantity}: data", data, complex_ok)
    if data.size != scale.size:
        raise MeasureError(f"{quantity}: {scale_name} has {scale.size} points but data has {data.size}")
    return scale, data


def _log_interp(x, xs, ys):
    return np.interp(np.log10(x), np.log10(xs), ys)


def _crossing(freq, level, target):
    """First falling crossing of level through target, interpolated in log f."""
    below = level < target
    hits = np.nonzero((~below[:-1]) & below[1:])[0]
    if hits.size == 0:
        return None
    i = hits[0]
    share = (level[i] - target) / (level[i] - level[i + 1])
    log_f = math.log10(freq[i]) + share * (math.log10(freq[i + 1]) - math.log10(freq[i]))
    return 10.0 ** log_f, i, share


# NGSPICE WRDATA FILES

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns, scale=None):
    """Rows of an ngspice wrdata file as a (rows, columns) array.

    A single header line from `set wr_vecnames` is accepted. When scale is
    given, the header must start with that scale name.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read wrdata file ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty wrdata file")

    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            raise MeasureError(f"{path}:{number}: blank line inside data")
        if number == 1 and not any(_is_number(token) for token in tokens):
            if len(tokens) != columns:
                raise MeasureError(f"{path}:1: header names {len(tokens)} columns, expected {columns}")
            if scale is not None and tokens[0] != scale:
                raise MeasureError(f"{path}:1: header starts with '{tokens[0]}', expected scale '{scale}'")
            continue
        if len(tokens) != columns:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or inf in '{line.strip()}'")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    return np.array(rows, dtype=float)


def read_raw(path):
    """(names, values) of a real ngspice ASCII raw file: the vector names and a (points, vectors) array."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags '{header.get('Flags')}', expected real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable and point counts") from None
    if lines[number] != "Variables:" or count < 1 or points < 1:
        raise MeasureError(f"{path}: {count} variables, {points} points, or no Variables section")

    names = []
    for offset, line in enumerate(lines[number + 1:number + 1 + count]):
        words = line.split()
        if len(words) < 3 or words[0] != str(offset):
            raise MeasureError(f"{path}:{number + 2 + offset}: unparsed variable line '{line.strip()}'")
        names.append(words[1])
    start = number + 1 + count
    if len(names) != count or start >= len(lines) or lines[start].strip() != "Values:":
        raise MeasureError(f"{path}: the Values section does not follow {count} variables")

    words = " ".join(lines[start + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values, expected {points} points of {count} vectors and an index")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(table[row, 0] != str(row) for row in range(points)):
        raise MeasureError(f"{path}: the point indices do not run from 0 to {points - 1}")
    try:
        values = table[:, 1:].astype(float)
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: NaN or inf among the values")
    return names, values


def _check_scale(path, scale, name):
    if scale.size < 2:
        raise MeasureError(f"{path}: only {scale.size} data row")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasureError(f"{path}: {name} not increasing at data row {row} (several sweeps in one file?)")


def read_ac(path):
    """(freq, complex h) from `wrdata FILE v(out)` in an AC plot."""
    freq, (h,) = read_ac_nodes(path, 1)
    return freq, h


def read_ac_nodes(path, count):
    """(freq, [complex h of each vector]) from `wrdata FILE v(a) v(b) ...` with wr_singlescale set."""
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise MeasureError(f"{path}: vector count must be a positive integer, got {count!r}")
    data = read_wrdata(path, 1 + 2 * count, scale="frequency")
    _check_scale(path, data[:, 0], "frequency")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def read_tran(path):
    """(time, value) from `wrdata FILE v(out)` in a transient plot."""
    data = read_wrdata(path, 2, scale="time")
    _check_scale(path, data[:, 0], "time")
    return data[:, 0], data[:, 1]


def read_noise(path):
    """(freq, V/sqrt(Hz)) from `wrdata FILE onoise_spectrum` in a noise plot."""
    data = read_wrdata(path, 2, scale="frequency")
    _check_scale(path, data[:, 0], "frequency")
    if np.any(data[:, 1] < 0):
        raise MeasureError(f"{path}: negative noise density")
    return data[:, 0], data[:, 1]


# FREQUENCY RESPONSE

def f3db(freq, h, f_ref=100e3):
    """-3 dB frequency of |h| relative to |h| at f_ref."""
    freq, h = _pair("f3db", freq, "freq", h, complex_ok=True)
    if not freq[0] <= f_ref <= freq[-1]:
        raise MeasureError(f"f3db: f_ref = {f_ref:g} Hz outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("f3db: |h| is zero at some frequency")
    level = 20.0 * np.log10(magnitude)

    # Half power (-3.0103 dB) is used, so a Butterworth pair gives exactly f0.
    target = _log_interp(f_ref, freq, level) + HALF_POWER_DB
    above = freq > f_ref
    found = _crossing(np.concatenate(([f_ref], freq[above])),
                      np.concatenate(([target - HALF_POWER_DB], level[above])), target)
    if found is None:
        raise MeasureError(f"f3db: no -3 dB crossing above f_ref = {f_ref:g} Hz "
                           f"(up to {freq[-1]:g} Hz)")
    return float(found[0])


def flatness_db(freq, h, f_ref=100e3, f_max=20e6):
    """Largest deviation of |h| from its value at f_ref, between f_ref and f_max, in dB (never negative)."""
    freq, h = _pair("flatness_db", freq, "freq", h, complex_ok=True)
    if not freq[0] <= f_ref < f_max <= freq[-1]:
        raise MeasureError(f"flatness_db: band {f_ref:g} to {f_max:g} Hz not inside the data "
                           f"({freq[0]:g} to {freq[-1]:g} Hz)")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("flatness_db: |h| is zero at some frequency")
    level = 20.0 * np.log10(magnitude)

    # Both band edges are interpolated in log f, so a grid that misses 20 MHz still reaches it.
    inside = (freq > f_ref) & (freq < f_max)
    edges = _log_interp(np.array([f_ref, f_max]), freq, level)
    deviation = np.concatenate((level[inside], edges[1:])) - edges[0]
    return float(np.max(np.abs(deviation)))


def code_steps(fo):
    """Step of fo from each code to the next, 100 (fo[k + 1] / fo[k] - 1) in %, labelled by the lower code.

    fo is a mapping of code to frequency, or a sequence indexed by code; the codes must run without a gap.
    """
    items = sorted(fo.items()) if hasattr(fo, "items") else list(enumerate(fo))
    if len(items) < 2:
        raise MeasureError(f"code_steps: need at least 2 codes, got {len(items)}")
    for code, value in items:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise MeasureError(f"code_steps: code {code!r} is not an integer")
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"code_steps: fo {value!r} of code {code} is not a positive number")
    codes = [code for code, _ in items]
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"code_steps: codes {codes[0]} to {codes[-1]} have a gap")
    return {low: 100.0 * (high_fo / low_fo - 1.0) for (low, low_fo), (_, high_fo) in zip(items, items[1:])}


def _lowpass2_terms(freq, log_f0, damping, log_gain, delay_rad, f_mid):
    x = freq / math.exp(log_f0)
    real = 1.0 - x * x
    imag = x * damping
    log_mag = log_gain - 0.5 * np.log(real * real + imag * imag)

    # atan2 stays continuous over x for either sign of the damping, so no unwrap is needed.
    phase = -np.arctan2(imag, real) - delay_rad * freq / f_mid
    return log_mag, phase


def fit_lowpass2(freq, h, f_lo, f_hi, max_residual=0.05):
    """Fit K / (1 - x^2 + j x / Q) * exp(-j w tau) over f_lo..f_hi.

    Returns (f0, q, gain, tau). Poles in the right half plane come out as q < 0.
    max_residual is the rms misfit allowed, in nepers and radians.
    """
    freq, h = _pair("fit_lowpass2", freq, "freq", h, complex_ok=True)
    if not (freq[0] <= f_lo < f_hi <= freq[-1]):
        raise MeasureError(f"fit_lowpass2: band {f_lo:g} to {f_hi:g} Hz not inside the data "
                           f"({freq[0]:g} to {freq[-1]:g} Hz)")
    band = (freq >= f_lo) & (freq <= f_hi)
    freq, h = freq[band], h[band]
    if freq.size < 8:
        raise MeasureError(f"fit_lowpass2: only {freq.size} points between {f_lo:g} and {f_hi:g} Hz")
    if np.any(h == 0):
        raise MeasureError("fit_lowpass2: h is zero at some frequency")

    # Inverting gain
    sign = 1.0
    if math.cos(np.angle(h[0])) < 0:
        sign = -1.0
        h = -h
    log_mag = np.log(np.abs(h))
    phase = np.unwrap(np.angle(h))

    # Start values
    f_mid = math.sqrt(freq[0] * freq[-1])
    quarter = np.nonzero(np.abs(phase) >= math.pi / 2)[0]
    f0_start = freq[quarter[0]] if quarter.size else f_mid
    gain_start = np.abs(h[0])
    q_start = max(float(np.exp(_log_interp(f0_start, freq, log_mag))) / gain_start, 0.1)

    def residual(params):
        model_mag, model_phase = _lowpass2_terms(freq, *params, f_mid)
        return np.concatenate((model_mag - log_mag, model_phase - phase))

    # Both damping signs are tried, so a right-half-plane pair cannot settle on a positive Q.
    best = None
    for damping_start in (1.0 / q_start, -1.0 / q_start):
        start = [math.log(f0_start), damping_start, math.log(gain_start), 0.0]
        try:
            result = least_squares(residual, start, bounds=([-np.inf, -np.inf, -np.inf, 0.0], np.inf),
                                   x_scale=[1.0, 1.0, 1.0, 0.1], xtol=1e-12, ftol=1e-12,
                                   gtol=1e-12, max_nfev=2000)
        except (ValueError, np.linalg.LinAlgError) as error:
            raise MeasureError(f"fit_lowpass2: least squares failed ({error})") from None
        if result.status > 0 and np.all(np.isfinite(result.x)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasureError("fit_lowpass2: least squares did not converge")

    log_f0, damping, log_gain, delay_rad = best.x
    misfit = math.sqrt(np.mean(best.fun ** 2))
    if misfit > max_residual:
        raise MeasureError(f"fit_lowpass2: rms misfit {misfit:.3g} exceeds {max_residual:g}, "
                           "not a second-order lowpass in this band")
    if damping == 0:
        raise MeasureError("fit_lowpass2: zero damping, Q is unbounded")
    f0 = math.exp(log_f0)
    if not f_lo <= f0 <= f_hi:
        raise MeasureError(f"fit_lowpass2: f0 = {f0:g} Hz outside the band {f_lo:g} to {f_hi:g} Hz")
    tau = delay_rad / (2.0 * math.pi * f_mid)
    return f0, float(1.0 / damping), sign * math.exp(log_gain), float(tau)


def double_injection(t_voltage, t_current):
    """Loop gain from a voltage and a current injection at the same cut, each return ratio taken alone
    (Middlebrook's method): T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    t_voltage = _vector("double_injection", t_voltage, complex_ok=True)
    t_current = _vector("double_injection", t_current, complex_ok=True)
    if t_voltage.shape != t_current.shape:
        raise MeasureError(f"double_injection: {t_voltage.size} voltage points against {t_current.size} current points")
    denominator = t_voltage + t_current + 2.0
    if np.any(denominator == 0):
        raise MeasureError("double_injection: Tv + Ti + 2 is zero")
    return (t_voltage * t_current - 1.0) / denominator


def phase_margin(freq, t):
    """(pm_deg, ugf_hz) of loop gain t at its first unity crossing."""
    freq, t = _pair("phase_margin", freq, "freq", t, complex_ok=True)
    magnitude = np.abs(t)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"phase_margin: |T| = {magnitude[0]:.3g} at the lowest frequency "
                           f"{freq[0]:g} Hz, no loop gain to cross")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 45.0:
        raise MeasureError(f"phase_margin: T has phase {phase[0]:.1f} deg at {freq[0]:g} Hz, the sweep "
                           "must start where T is real and positive (check the loop sign)")

    found = _crossing(freq, 20.0 * np.log10(np.maximum(magnitude, 1e-300)), 0.0)
    if found is None:
        raise MeasureError(f"phase_margin: |T| stays above 1 up to {freq[-1]:g} Hz")
    ugf, i, share = found
    phase_ugf = phase[i] + share * (phase[i + 1] - phase[i])
    if not -360.0 < phase_ugf <= 0.0:
        raise MeasureError(f"phase_margin: T's phase has turned to {phase_ugf:.1f} deg at the unity crossing "
                           f"({ugf:g} Hz), past a whole turn, so no single margin describes the loop")
    return float(180.0 + phase_ugf), float(ugf)


# TRANSIENT

def _whole_periods(time, value, freq, periods, quantity):
    time, value = _pair(quantity, time, "time", value, positive=False)
    if not freq > 0:
        raise MeasureError(f"{quantity}: frequency must be positive, got {freq!r}")
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise MeasureError(f"{quantity}: periods must be a positive integer, got {periods!r}")
    period = 1.0 / freq
    start = time[-1] - periods * period
    available = (time[-1] - time[0]) / period
    if start < time[0] - 1e-9 * period:
        raise MeasureError(f"{quantity}: {available:.2f} periods of {freq:g} Hz in the data, need {periods}")
    start = max(start, time[0])

    first = max(int(np.searchsorted(time, start, side="right")) - 3, 0)
    time, value = time[first:], value[first:]
    window = np.searchsorted(time, start, side="right") - 1
    largest = np.max(np.diff(time[window:]))
    if largest > period / MIN_STEPS_PER_PERIOD:
        raise MeasureError(f"{quantity}: time step {largest:.3g} s exceeds 1/{MIN_STEPS_PER_PERIOD} of the "
                           f"{freq:g} Hz period, limit the simulator step")

    # Cubic spline instead of linear interpolation, to keep its error far below the harmonics.
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (periods * period / count)
    return CubicSpline(time, value)(grid), start


def tone(time, value, freq, periods):
    """(amplitude, phase_deg) of value ~ A cos(2 pi freq t + phase) over the last periods."""
    samples, start = _whole_periods(time, value, freq, periods, "tone")
    bin_value = np.fft.rfft(samples)[periods] * 2.0 / samples.size
    phase = np.angle(bin_value) - 2.0 * math.pi * math.fmod(freq * start, 1.0)
    phase = math.remainder(phase, 2.0 * math.pi)
    return float(np.abs(bin_value)), math.degrees(phase)


def thd(time, value, freq, periods, harmonics=9):
    """thd_db, hd2_db and hd3_db relative to the fundamental, over the last periods."""
    if isinstance(harmonics, bool) or not isinstance(harmonics, numbers.Integral) or \
            not 3 <= harmonics < SAMPLES_PER_PERIOD // 2:
        raise MeasureError(f"thd: harmonics must be an integer from 3 to {SAMPLES_PER_PERIOD // 2 - 1}, "
                           f"got {harmonics!r}")
    samples, _ = _whole_periods(time, value, freq, periods, "thd")
    spectrum = np.abs(np.fft.rfft(samples))
    amplitude = spectrum[periods * np.arange(1, harmonics + 1)]
    if amplitude[0] == 0:
        raise MeasureError(f"thd: no component at {freq:g} Hz")
    ratio = amplitude[1:] / amplitude[0]
    if ratio[0] == 0 or ratio[1] == 0:
        raise MeasureError(f"thd: second or third harmonic of {freq:g} Hz is exactly zero")
    return {
        "thd_db": float(10.0 * np.log10(np.sum(ratio ** 2))),
        "hd2_db": float(20.0 * np.log10(ratio[0])),
        "hd3_db": float(20.0 * np.log10(ratio[1])),
    }


# NOISE

def integrated_noise(freq, density, f1, f2):
    """rms of a V/sqrt(Hz) density between f1 and f2."""
    freq, density = _pair("integrated_noise", freq, "freq", density, positive=False)
    if np.any(density < 0):
        raise MeasureError("integrated_noise: negative density")
    if not (freq[0] <= f1 < f2 <= freq[-1]):
        raise MeasureError(f"integrated_noise: band {f1:g} to {f2:g} Hz not inside the data "
                           f"({freq[0]:g} to {freq[-1]:g} Hz)")

    # Ends are interpolated linearly in power, which matches the trapezoids between them.
    power = density ** 2
    inside = (freq > f1) & (freq < f2)
    points = np.concatenate(([f1], freq[inside], [f2]))
    values = np.concatenate(([np.interp(f1, freq, power)], power[inside], [np.interp(f2, freq, power)]))
    return math.sqrt(float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2.0)))


# DRIFT AT A FIXED CODE

def drift_coefficient(x, fo, at, half_width=None):
    """fo's slope at x = at in % of fo per unit of x (%/K, %/V): a straight line through the points within
    half_width of at, or through every point, divided by the line's value at at."""
    x = _vector("drift_coefficient: x", x)
    fo = _vector("drift_coefficient: fo", fo)
    if fo.size != x.size:
        raise MeasureError(f"drift_coefficient: x has {x.size} points but fo has {fo.size}")
    if np.any(fo <= 0):
        raise MeasureError("drift_coefficient: fo must be positive")
    order = np.argsort(x)
    x, fo = _pair("drift_coefficient", x[order], "x", fo[order], positive=False)
    if half_width is not None:
        if not half_width > 0:
            raise MeasureError(f"drift_coefficient: half_width must be positive, got {half_width!r}")
        inside = np.abs(x - at) <= half_width * (1 + 1e-9)
        x, fo = x[inside], fo[inside]
        if x.size < 2:
            raise MeasureError(f"drift_coefficient: {x.size} point within {half_width:g} of {at:g}, need 2")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"drift_coefficient: {at:g} outside the points ({x[0]:g} to {x[-1]:g})")
    slope, offset = np.polyfit(x, fo, 1)
    return float(100.0 * slope / (slope * at + offset))


def retrim_distance(coefficient_pct, offset_pct=0.0, window_pct=3.0):
    """How far the condition (K, V) can move before fo leaves +-window_pct of the window's centre, from a
    start offset_pct off the centre and drifting toward the nearer edge."""
    values = {"coefficient_pct": coefficient_pct, "offset_pct": offset_pct, "window_pct": window_pct}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"retrim_distance: {name} = {value!r} is not a finite number")
    if coefficient_pct == 0:
        raise MeasureError("retrim_distance: a zero coefficient never leaves the window")
    if not abs(offset_pct) < window_pct:
        raise MeasureError(f"retrim_distance: the start {offset_pct:g} % is not inside +-{window_pct:g} %")
    return (window_pct - abs(offset_pct)) / abs(coefficient_pct)


# SELECTION AND OUTPUT

def worst(values, key):
    """(label, value) of the lowest (key 'min') or highest (key 'max') entry.

    values is a mapping of label to number, or a sequence labelled by index.
    """
    if key not in ("min", "max"):
        raise MeasureError(f"worst: key must be 'min' or 'max', got {key!r}")
    items = list(values.items()) if hasattr(values, "items") else list(enumerate(values))
    if not items:
        raise MeasureError("worst: no values to choose from")
    for label, value in items:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"worst: value {value!r} of {label!r} is not a finite number")
    choose = min if key == "min" else max
    return choose(items, key=lambda item: item[1])


def print_figures(mapping):
    """Print `name = value` lines, refusing anything that is not a finite number."""
    lines = []
    for name, value in mapping.items():
        if not isinstance(name, str) or not name or any(c.isspace() or c == "=" for c in name):
            raise MeasureError(f"print_figures: bad figure name {name!r}")
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"print_figures: {name} = {value!r} is not a finite number")
        lines.append(f"{name} = {float(value):.6g}")

    # Nothing is printed until every figure has passed.
    for line in lines:
        print(line, flush=True)
