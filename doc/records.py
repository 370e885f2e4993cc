"""Writes doc/records.rst and its plots from the runs of make records and make mismatch100 in build/records;
run from the project's root. A run that left no figures is written into the record as a miss, with its
reason, and never skipped."""

import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kolgmc.measure import MeasureError, read_noise  # noqa: E402
from kolgmc.model import load  # noqa: E402

RUNS = Path("build/records")
OUT = Path("doc")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "fs_hot")
AMPLITUDES = np.linspace(100, 800, 29)
FREQUENCIES = np.logspace(math.log10(0.5e6), math.log10(5e6), 31)
POINT = re.compile(r"^thd_(\d+)mvpp_([0-9p]+)mhz_thd_db$")
THD_LIMIT, Q_LIMITS, FO_WINDOW = -38, (0.6363, 0.7777), (9.7, 10.3)


def figures(folder):
    """The 'name = value' lines that a bench printed in FOLDER's command.log, or the reason there are none."""
    log = folder / "command.log"
    if not log.is_file():
        return None, f"no run in {folder}"
    text = log.read_text(errors="replace")
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    if not found:
        tail = text.strip().splitlines()[-1:] or ["an empty log"]
        return None, f"the bench printed no figures ({tail[0][:120]})"
    return {name: float(value) for name, value in found.items()}, None


def commit(folders=("spice", "layout", "benches", "kolgmc")):
    """HEAD's short hash, and whether the circuit or bench folders differ from it."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *folders], capture_output=True,
                           text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "") if done.returncode == 0 else "unknown"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def predicted_thd(model, amplitude_vpp, freq_hz):
    """The model's THD in dB, or NaN where the drive leaves its DC sweeps."""
    try:
        return model.thd(amplitude_vpp, freq_hz)["thd_db"]
    except MeasureError:
        return math.nan


def model_thd(corner):
    """The model at one corner and its THD curves, or the reason there are none."""
    try:
        model = load(RUNS / "model" / "spec" / "model" / corner / "model.json")
    except MeasureError as error:
        return None, None, str(error)
    curves = {"amplitude": np.array([predicted_thd(model, a / 1000, 2e6) for a in AMPLITUDES]),
              "frequency": np.array([predicted_thd(model, 0.4, f) for f in FREQUENCIES])}
    return model, curves, None


def save_figure(figure, title, name, fontsize=None):
    """Writes the figure to doc/NAME and returns the lines that show it."""
    figure.suptitle(title, **({"fontsize": fontsize} if fontsize else {}))
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=80)
    plt.close(figure)
    return [f".. image:: {name}", ""]


def transistor_points(corner):
    found, reason = figures(RUNS / "thd" / "spec" / "thd_points" / corner)
    if found is None:
        return None, reason
    points = {}
    for name, value in found.items():
        if match := POINT.match(name):
            points[int(match[1]), float(match[2].replace("p", "."))] = value
    return points, None


def thd_section(lines):
    lines += ["THD against amplitude and frequency", "-----------------------------------", "",
              "The curves come from the behavioural model, with its parameters from the model bench at each "
              "corner (make records, extracted core, the best code of each corner); the points come from the "
              "whole filter on transistors (bench thd_points of the same run: a transient of 1 us and two "
              "periods, at most 0.5 ns a step). THD is taken at OUT, with harmonics 2 to 5 in the model and 2 to "
              "9 on transistors. The specification's limit, -38 dB, holds at 400 mVpp and 2 MHz only; the other "
              "points are a record.", ""]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    header = ["Corner", "Point", "Model (dB)", "Transistors (dB)", "Model less transistors (dB)"]
    rows, misses = [], []
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        model, curves, reason = model_thd(corner)
        points, point_reason = transistor_points(corner)
        if curves is None:
            misses.append(f"{corner}: no model ({reason})")
        else:
            left.plot(AMPLITUDES, curves["amplitude"], color=color, label=corner)
            right.semilogx(FREQUENCIES / 1e6, curves["frequency"], color=color, label=corner)
        if points is None:
            misses.append(f"{corner}: no transistor points ({point_reason})")
            continue
        for (amplitude, freq_mhz), value in sorted(points.items(), key=lambda item: (item[0][1] != 2, item[0])):
            if freq_mhz == 2:
                left.plot(amplitude, value, "o", color=color)
            if amplitude == 400:
                right.plot(freq_mhz, value, "o", color=color)
            predicted = predicted_thd(model, amplitude / 1000, freq_mhz * 1e6) if model else math.nan
            rows.append([corner, f"{amplitude} mVpp, {freq_mhz:g} MHz", _db(predicted), _db(value),
                         _db(predicted - value)])
    for axis, label in ((left, "amplitude at IN (mVpp), 2 MHz"), (right, "frequency (MHz), 400 mVpp")):
        axis.axhline(THD_LIMIT, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_xlabel(label)
        axis.grid(True, which="both", alpha=0.3)
    left.set_ylabel("THD at OUT (dB)")
    left.legend(fontsize=8)
    image = save_figure(figure, "kolgmc THD: model (lines) and transistors (points), extracted core, make records",
                        "thd_records.png")
    lines += table(header, rows)
    lines += [f"Missing: {miss}." for miss in misses] + ([""] if misses else [])
    lines += image


def _db(value):
    return "failed" if not math.isfinite(value) else f"{value:.1f}"


DRIFTS = (("drift_temp", "drift_tt", "temp", (-40, -15, 10, 27, 50, 85), "tt, 3.3 V, R and C typical", 27),
          ("drift_ss", "drift_ss", "temp", (-40, -15, 10, 27, 50, 85), "ss, 3.0 V, R and C high", 27),
          ("drift_vdd", "drift_tt", "vdd", (3.0, 3.15, 3.3, 3.45, 3.6), "tt, 27 C, R and C typical", 3.3))


def drift_section(lines):
    lines += ["fo and Q against temperature and supply", "---------------------------------------", "",
              "The model bench at code 17 (the best code at tt, 3.3 V, 27 C): over temperature on the tt process "
              "at 3.3 V with R and C typical and on the ss process at 3.0 V with R and C high, and over the "
              "supply on the tt process at 27 C (make records, extracted core). fo and Q come from the model; "
              "the transistors' figures come from the same bench's AC run of the whole filter at the same point. "
              "The coefficient is the slope of a straight line through the model's fo, against fo at 27 C or "
              "3.3 V.", ""]
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex="col")
    header = ["Point", "fo, model (MHz)", "fo, transistors (MHz)", "Q, model", "Q, transistors", "fo error (%)"]
    for run, corner, key, values, label, middle in DRIFTS:
        column = 0 if key == "temp" else 1
        rows, found = [], {}
        for value in values:
            data, reason = figures(RUNS / run / "spec" / "model" / f"{corner}_{key}_{float(value)}")
            if data is None:
                rows.append([f"{key} = {value}", "failed", reason, "", "", ""])
                continue
            found[value] = data
            rows.append([f"{key} = {value}", f"{data['fo_mhz']:.3f}", f"{data['fo_transistors_mhz']:.3f}",
                         f"{data['q']:.3f}", f"{data['q_transistors']:.3f}", f"{data['fo_error_pct']:.2f}"])
        lines += [f"{label}:", ""] + table(header, rows)
        if len(found) >= 2 and middle in found:
            x = np.array(sorted(found))
            fo = np.array([found[v]["fo_mhz"] for v in x])
            slope = np.polyfit(x, fo, 1)[0] / found[middle]["fo_mhz"] * 100
            unit = "%/K" if key == "temp" else "%/V"
            lines += [f"fo's coefficient at code 17, {label}: {slope:+.3f} {unit} (model).", ""]
            name = label.split(",")[0]
            axes[0, column].plot(x, fo, "-", label=f"{name}, model")
            axes[0, column].plot(x, [found[v]["fo_transistors_mhz"] for v in x], "o", label=f"{name}, transistors")
            axes[1, column].plot(x, [found[v]["q"] for v in x], "-")
            axes[1, column].plot(x, [found[v]["q_transistors"] for v in x], "o")
        else:
            lines += [f"Missing: too few runs of {label} for a coefficient.", ""]
    for column, label in enumerate(("temperature (C)", "supply (V), tt, 27 C")):
        axes[0, column].axhspan(*FO_WINDOW, color="0.9")
        axes[1, column].axhspan(*Q_LIMITS, color="0.9")
        axes[1, column].set_xlabel(label)
        axes[0, column].legend(fontsize=7)
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("fo at code 17 (MHz)")
    axes[1, 0].set_ylabel("Q at code 17")
    lines += save_figure(figure, "kolgmc at a fixed code, extracted core, make records", "drift_records.png")


def noise_section(lines):
    lines += ["Output noise density", "--------------------", "",
              "The noise density at OUT at each corner's best code: the whole filter's .noise on transistors and "
              "the model's sum of its sources, each source shaped by its own transfer to OUT (model bench of "
              "make records, extracted core). At tt the model's sources are drawn apart.", ""]
    figure, (axis, sources) = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    misses = []
    for index, corner in enumerate(CORNERS):
        folder = RUNS / "model" / "spec" / "model" / corner
        try:
            freq, density = read_noise(folder / "filter_noise.txt")
            model = load(folder / "model.json")
        except MeasureError as error:
            misses.append(f"{corner}: {error}")
            continue
        inside = (freq >= 10e3) & (freq <= 20e6)
        shares = model.noise_shares(freq[inside])
        axis.loglog(freq[inside], density[inside] * 1e9, color=f"C{index}", label=f"{corner}, transistors")
        axis.loglog(freq[inside], np.sqrt(sum(shares.values())) * 1e9, color=f"C{index}", linestyle="--",
                    label=f"{corner}, model")
        if corner == "tt":
            sources.loglog(freq[inside], density[inside] * 1e9, color="k", label="transistors")
            for name, value in sorted(shares.items()):
                sources.loglog(freq[inside], np.sqrt(value) * 1e9, linewidth=1, label=name)
    for panel, title in ((axis, "every corner"), (sources, "tt: the model's sources")):
        panel.set_xlabel("frequency (Hz)")
        panel.grid(True, which="both", alpha=0.3)
        panel.legend(fontsize=6, ncol=2)
        panel.set_title(title, fontsize=9)
    axis.set_ylabel("noise at OUT (nV/rtHz)")
    image = save_figure(figure, "kolgmc output noise, model (dashed) and transistors, extracted core, make records",
                        "noise_density.png", fontsize=10)
    lines += [f"Missing: {miss}." for miss in misses] + ([""] if misses else [])
    lines += image


def mismatch_section(lines):
    lines += ["Trim over 100 mismatch seeds", "----------------------------", "",
              "The trim bench at tt with 100 fixed seeds (make mismatch100, extracted core): for each seed, fo "
              "at its best code and the lowest and highest Q over all 32 codes. Every seed is listed, misses "
              "too.", ""]
    folders = sorted((RUNS / "mismatch100" / "spec" / "trim").glob("tt_sample_*"),
                     key=lambda path: [int(n) for n in re.findall(r"\d+", path.name)] or [-1])
    if not folders:
        lines += ["Missing: the 100-seed run has not been made (no run in build/records/mismatch100).", ""]
        return
    rows, good, failed = [], [], []
    for folder in folders:
        data, reason = figures(folder)
        if data is None:
            failed.append(folder.name)
            rows.append([folder.name, "failed", reason, "", "", ""])
            continue
        misses = []
        if not FO_WINDOW[0] <= data["fo_best_mhz"] <= FO_WINDOW[1]:
            misses.append("fo")
        if data["q_min"] < Q_LIMITS[0]:
            misses.append("lowest Q")
        if data["q_max"] > Q_LIMITS[1]:
            misses.append("highest Q")
        good.append(data)
        rows.append([folder.name, f"{int(data['best_code'])}", f"{data['fo_best_mhz']:.3f}",
                     f"{data['q_min']:.4f} (code {int(data['q_min_code'])})",
                     f"{data['q_max']:.4f} (code {int(data['q_max_code'])})", ", ".join(misses) or "met"])
    summary = []
    for name, key, limit in (("fo at the best code (MHz)", "fo_best_mhz", FO_WINDOW),
                             ("lowest Q over codes", "q_min", Q_LIMITS), ("highest Q over codes", "q_max", Q_LIMITS)):
        values = np.array([data[key] for data in good])
        if values.size == 0:
            summary.append([name, "no seed", "", "", "", ""])
            continue
        outside = int(np.sum((values < limit[0]) | (values > limit[1])))
        summary.append([name, f"{values.mean():.4f}", f"{values.std(ddof=1):.4f}" if values.size > 1 else "",
                        f"{values.min():.4f}", f"{values.max():.4f}", f"{outside} of {values.size}"])
    lines += [f"{len(good)} of {len(folders)} seeds ran; "
              + (f"failed runs: {', '.join(failed)}." if failed else "no run failed."), ""]
    lines += table(["Figure", "Mean", "Sigma", "Lowest", "Highest", "Outside the limits"], summary)
    lines += table(["Seed", "Best code", "fo (MHz)", "Lowest Q", "Highest Q", "Limits"], rows)


def main():
    lines = ["Records", "=======", "",
             f"Written by doc/records.py from the runs in build/records, on commit {commit()}; make records and "
             "make mismatch100 rerun them. These runs are too long for CI, and nothing here gates it. The core "
             "is drawn and extracted in every run; the other blocks are schematics.", ""]
    for section in (thd_section, noise_section, drift_section, mismatch_section):
        section(lines)
    (OUT / "records.rst").write_text("\n".join(lines).rstrip() + "\n")


if __name__ == "__main__":
    main()
