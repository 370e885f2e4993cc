import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kolgmc.measure import MeasureError, drift_coefficient, retrim_distance  # noqa: E402
from records import commit, figures, table  # noqa: E402

RUNS = Path("build/drift")
OUT = Path("doc")
CORNER = "tt"
WINDOW_PCT = 3.0
STEP_LIMIT_PCT = 5.5  # the project's trim_step_max row
FOLDERS = ("spice", "layout", "benches", "kolgmc", "records")  # what the record depends on
SWEEPS = {
    "temp": {"name": "Temperature", "label": "Temperature (C)", "held": "3.3 V", "reference": 27.0,
             "half_width": 25.0, "form": "{:g}", "span": "{} to {} C", "unit": "%/K", "distance": ("K", 1.0)},
    "vdd": {"name": "Supply", "label": "VDD (V)", "held": "27 C", "reference": 3.3,
            "half_width": 0.15, "form": "{:.2f}", "span": "{} to {} V", "unit": "%/V", "distance": ("mV", 1000.0)},
}


def search():
    found, reason = figures(RUNS / "search" / "spec" / "drift" / CORNER)
    if found is not None and "best_code" not in found:
        found, reason = None, "the search printed no best_code"
    return found, reason


def sweep(key, code, values):
    """{value: figures} of the points that ran, and [(value, reason)] of those that did not."""
    found, missed = {}, []
    for value in values:
        folder = RUNS / key / "spec" / "drift" / f"{CORNER}_fixed_code_{float(code)}_{key}_{float(value)}"
        data, reason = figures(folder)
        if data is not None and not {"fo_mhz", "q"} <= data.keys():
            data, reason = None, "the bench printed no fo_mhz or q"
        if data is None:
            missed.append((value, reason))
        else:
            found[value] = data
    return found, missed


def coefficient(found, key, half_width=None):
    values = sorted(found)
    try:
        return drift_coefficient(values, [found[value]["fo_mhz"] for value in values], SWEEPS[key]["reference"],
                                 half_width)
    except MeasureError as error:
        return str(error)


def distance(value, unit):
    return f"{value:.1f} {unit}" if value < 10 else f"{value:.0f} {unit}"


def show(value, form):
    return form.format(value) if isinstance(value, float) else f"missing ({value})"


def write(temperatures, supplies):
    reference, reason = search()
    lines = ["Drift", "=====", ""]
    if reference is None:
        lines += [f"Written by doc/drift.py on commit {commit(FOLDERS)}. The search at tt left no code, so nothing was "
                  f"swept: {reason}."]
        (OUT / "drift.rst").write_text("\n".join(lines) + "\n")
        return False
    code = int(reference["best_code"])
    fo_reference = reference["fo_mhz"]
    steps = [reference[name] for name in ("step_below_pct", "step_above_pct") if name in reference]
    made = commit(FOLDERS)
    lines += [f"Written by doc/drift.py from the runs of ``make drift`` in build/drift, on commit {made}. Every "
              "figure comes from transistors: the whole filter with the core drawn and extracted, and the other "
              f"blocks on their schematics, on the tt process with R and C typical. The code is {code}, tt's best "
              "code at 3.3 V and 27 C, which the same bench (drift, records/kolgmc_records.toml) finds before the "
              f"sweeps. There it gives {fo_reference:.3f} MHz with Q {reference['q']:.3f}"
              + (", and the steps to the codes either side are " + " and ".join(f"{step:.2f} %" for step in steps)
                 if steps else "") + ". Each point is one AC run at the fixed code, fo is the -3 dB frequency "
              "against the gain at 100 kHz, and Q is fitted between fo/10 and 2 fo.", ""]

    # POINTS
    runs, misses, coefficients, spans = {}, [], {}, {}
    for key, values in (("temp", temperatures), ("vdd", supplies)):
        settings = SWEEPS[key]
        found, missed = sweep(key, code, values)
        runs[key] = found
        misses += [f"{key} = {value:g} ({reason})" for value, reason in missed]
        rows = []
        for value in values:
            if value in found:
                data = found[value]
                change = 100 * (data["fo_mhz"] / fo_reference - 1)
                rows.append([settings["form"].format(value), f"{data['fo_mhz']:.3f}", f"{change:+.2f}",
                             f"{data['q']:.3f}"])
            else:
                rows.append([settings["form"].format(value), f"failed: {dict(missed)[value]}", "", ""])
        lines += [f"fo against {settings['name'].lower()}, at {settings['held']}:", ""]
        lines += table([settings["label"], "fo (MHz)", "fo against 27 C, 3.3 V (%)", "Q"], rows)
        coefficients[key] = {"local": coefficient(found, key, settings["half_width"]), "whole": coefficient(found, key)}
        reach = settings["half_width"] * (1 + 1e-9)
        near = [value for value in values if abs(value - settings["reference"]) <= reach] or [settings["reference"]]
        spans[key] = {"local": (min(near), max(near)), "whole": (min(values), max(values))}

    # COEFFICIENTS
    rows = []
    for key, settings in SWEEPS.items():
        for reach in ("local", "whole"):
            span = settings["span"].format(*(settings["form"].format(value) for value in spans[key][reach]))
            rows.append([settings["name"], span, show(coefficients[key][reach], "{:+.3f} " + settings["unit"])])
    lines += ["fo's coefficients at the fixed code are the slope of a straight line through the points in the "
              "range, over the line's value at 27 C or 3.3 V:", ""]
    lines += table(["Coefficient", "Fitted over", "Value"], rows)

    # TRIMMING AGAIN
    starts = [("at the window's centre (10 MHz)", 0.0)]
    if steps:
        starts.append((f"at the edge of tt's half step ({max(steps) / 2:.2f} %)", max(steps) / 2))
    starts.append((f"at the edge of the largest half step that trim_step_max allows ({STEP_LIMIT_PCT / 2:.2f} %)",
                   STEP_LIMIT_PCT / 2))
    rows = []
    for label, offset in starts:
        row = [label]
        for key, settings in SWEEPS.items():
            unit, scale = settings["distance"]
            local = coefficients[key]["local"]
            row.append(distance(scale * retrim_distance(local, offset, WINDOW_PCT), unit)
                       if isinstance(local, float) else "missing")
        rows.append(row)
    lines += [f"fo leaves the +-{WINDOW_PCT:g} % window after the temperature or supply has moved this far from "
              "where the code was found (the coefficients around 27 C and 3.3 V, fo drifting toward the nearer "
              "edge):", ""]
    lines += table(["fo where the code was found", "Temperature", "Supply"], rows)

    if misses:
        lines += ["Points that failed: " + "; ".join(misses) + ".", ""]
    lines += plot(runs, code, fo_reference, made)
    (OUT / "drift.rst").write_text("\n".join(lines).rstrip() + "\n")
    return not misses and all(isinstance(value, float) for pair in coefficients.values() for value in pair.values())


def plot(runs, code, fo_reference, made):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (key, found) in zip(axes, runs.items()):
        settings = SWEEPS[key]
        axis.axhspan(fo_reference * (1 - WINDOW_PCT / 100), fo_reference * (1 + WINDOW_PCT / 100), color="0.88",
                     label=f"+-{WINDOW_PCT:g} % of fo at 27 C, 3.3 V")
        axis.axhline(fo_reference, color="0.5", linewidth=0.8)
        values = sorted(found)
        axis.plot(values, [found[value]["fo_mhz"] for value in values], "o-", color="C0", label="transistors")
        axis.set_xlabel(f"{settings['label']}, {settings['held']}")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel(f"fo at code {code} (MHz)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"kolgmc fo at code {code}, tt, transistors with the extracted core, make drift on {made}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "drift.png", dpi=80)
    plt.close(figure)
    return [".. image:: drift.png", ""]


def numbers(text):
    return [float(word) for word in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description="the runs of make drift in build/drift, read from the project's root")
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("code", help="print the best code of the search at tt")
    writing = actions.add_parser("table", help="write doc/drift.rst and doc/drift.png; exit 1 after writing them "
                                 "when a point or a coefficient is missing")
    writing.add_argument("--temperatures", type=numbers, required=True)
    writing.add_argument("--supplies", type=numbers, required=True)
    args = parser.parse_args()
    if args.action == "code":
        found, reason = search()
        if found is None:
            sys.exit(f"drift: no best code: {reason}")
        print(int(found["best_code"]))
        return
    if not write(args.temperatures, args.supplies):
        sys.exit("drift: a point or a coefficient is missing; see doc/drift.rst")


main()
