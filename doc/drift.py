import argparse
import math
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
MODES = {
    "dac": {"name": "DAC mode", "title": "DAC mode (TRACK low)", "at": {}, "marker": "o-",
            "about": "The code sets VC through the DAC, as the filter runs with TRACK low."},
    "track": {"name": "Tracking mode", "title": "Tracking mode (TRACK high)", "at": {"track": 1}, "marker": "s-",
              "about": "The tracking loop sets VC against its resistor reference, with TRACK high (--at track=1). "
                       "The code picks the tap of the reference string."},
}
SWEEPS = {
    "temp": {"name": "Temperature", "label": "Temperature (C)", "held": "3.3 V", "reference": 27.0,
             "half_width": 25.0, "form": "{:g}", "span": "{} to {} C", "unit": "%/K", "distance": ("K", 1.0)},
    "vdd": {"name": "Supply", "label": "VDD (V)", "held": "27 C", "reference": 3.3,
            "half_width": 0.15, "form": "{:.2f}", "span": "{} to {} V", "unit": "%/V", "distance": ("mV", 1000.0)},
}


def point_folder(mode, run, changes):
    """signoff sim's folder of one point, named after the corner and the --at settings in alphabetical order."""
    name = "_".join([CORNER] + [f"{key}_{float(value)}" for key, value in sorted(changes.items())])
    return RUNS / mode / run / "spec" / "drift" / name


def search(mode):
    found, reason = figures(point_folder(mode, "search", MODES[mode]["at"]))
    if found is not None and "best_code" not in found:
        found, reason = None, "the search printed no best_code"
    return found, reason


def sweep(mode, key, code, values):
    """{value: figures} of the points that ran, and {value: reason} of those that did not."""
    found, missed = {}, {}
    for value in values:
        data, reason = figures(point_folder(mode, key, MODES[mode]["at"] | {"fixed_code": code, key: value}))
        if data is not None and not {"fo_mhz", "q"} <= data.keys():
            data, reason = None, "the bench printed no fo_mhz or q"
        if data is None:
            missed[value] = reason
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


def show(value, unit):
    """A coefficient with three decimals, or two significant digits when it is smaller than that."""
    if not isinstance(value, float):
        return f"missing ({value})"
    decimals = 3 if value == 0 or abs(value) >= 0.01 else 1 - math.floor(math.log10(abs(value)))
    return f"{value:+.{decimals}f} {unit}"


def reach(values, key):
    """How far the condition can move from the reference either way and stay inside the sweep."""
    reference = SWEEPS[key]["reference"]
    return min(reference - min(values), max(values) - reference)


def largest_change(result, key, values):
    if result["missed"][key]:
        return f"missing ({len(result['missed'][key])} of {len(values)} points failed)"
    changes = {value: result["changes"][key][value] for value in values}
    value = max(changes, key=lambda one: abs(changes[one]))
    unit = "C" if key == "temp" else "V"
    return f"{changes[value]:+.2f} % at {SWEEPS[key]['form'].format(value)} {unit}"


# ONE MODE

def measure(mode, temperatures, supplies):
    """The search and sweeps of one mode, or None with the reason when the search left no code."""
    reference, reason = search(mode)
    if reference is None:
        return None, reason
    code = int(reference["best_code"])
    result = {"code": code, "reference": reference, "found": {}, "missed": {}, "changes": {},
              "coefficients": {}, "spans": {}}
    for key, values in (("temp", temperatures), ("vdd", supplies)):
        settings = SWEEPS[key]
        found, missed = sweep(mode, key, code, values)
        result["found"][key], result["missed"][key] = found, missed
        result["changes"][key] = {value: 100 * (data["fo_mhz"] / reference["fo_mhz"] - 1)
                                  for value, data in found.items()}
        result["coefficients"][key] = {"local": coefficient(found, key, settings["half_width"]),
                                       "whole": coefficient(found, key)}
        limit = settings["half_width"] * (1 + 1e-9)
        near = [value for value in values if abs(value - settings["reference"]) <= limit] or [settings["reference"]]
        result["spans"][key] = {"local": (min(near), max(near)), "whole": (min(values), max(values))}
    return result, None


def section(mode, result, temperatures, supplies):
    title = MODES[mode]["title"]
    lines = [title, "-" * len(title), ""]
    reference, code = result["reference"], result["code"]
    steps = [reference[name] for name in ("step_below_pct", "step_above_pct") if name in reference]
    lines += [f"{MODES[mode]['about']} The code is {code}, the best code at 3.3 V and 27 C in this mode. There it "
              f"gives {reference['fo_mhz']:.3f} MHz with Q {reference['q']:.3f}"
              + (", and the steps to the codes either side are " + " and ".join(f"{step:.2f} %" for step in steps)
                 if steps else "") + ".", ""]

    # POINTS
    for key, values in (("temp", temperatures), ("vdd", supplies)):
        settings = SWEEPS[key]
        found, missed = result["found"][key], result["missed"][key]
        rows = []
        for value in values:
            if value in found:
                data = found[value]
                rows.append([settings["form"].format(value), f"{data['fo_mhz']:.3f}",
                             f"{result['changes'][key][value]:+.2f}", f"{data['q']:.3f}"])
            else:
                rows.append([settings["form"].format(value), f"failed: {missed[value]}", "", ""])
        lines += [f"fo against {settings['name'].lower()}, at {settings['held']}:", ""]
        lines += table([settings["label"], "fo (MHz)", "fo against 27 C, 3.3 V (%)", "Q"], rows)

    # COEFFICIENTS
    rows = []
    for key, settings in SWEEPS.items():
        for span in ("local", "whole"):
            text = settings["span"].format(*(settings["form"].format(value) for value in result["spans"][key][span]))
            rows.append([settings["name"], text,
                         show(result["coefficients"][key][span], settings["unit"])])
    lines += ["fo's coefficients at the fixed code are the slope of a straight line through the points in the "
              "range, over the line's value at 27 C or 3.3 V:", ""]
    lines += table(["Coefficient", "Fitted over", "Value"], rows)

    # TRIMMING AGAIN
    starts = [("at the window's centre (10 MHz)", 0.0)]
    if steps:
        starts.append((f"at the edge of this code's half step ({max(steps) / 2:.2f} %)", max(steps) / 2))
    starts.append((f"at the edge of the largest half step that trim_step_max allows ({STEP_LIMIT_PCT / 2:.2f} %)",
                   STEP_LIMIT_PCT / 2))
    rows = []
    for label, offset in starts:
        row = [label]
        for key, values in (("temp", temperatures), ("vdd", supplies)):
            unit, scale = SWEEPS[key]["distance"]
            local = result["coefficients"][key]["local"]
            if not isinstance(local, float):
                row.append("missing")
                continue
            try:
                moved = retrim_distance(local, offset, WINDOW_PCT)
            except MeasureError as error:
                row.append(f"missing ({error})")
                continue
            row.append(distance(scale * moved, unit) if moved <= reach(values, key) else "beyond the sweep")
        rows.append(row)
    ends = [distance(SWEEPS[key]["distance"][1] * reach(values, key), SWEEPS[key]["distance"][0])
            for key, values in (("temp", temperatures), ("vdd", supplies))]
    lines += [f"fo leaves the +-{WINDOW_PCT:g} % window after the temperature or supply has moved this far from "
              "where the code was found (the coefficients around 27 C and 3.3 V, fo drifting toward the nearer "
              f"edge). The nearer end of the sweep is {ends[0]} and {ends[1]} away. A distance past it is not "
              "extrapolated and reads 'beyond the sweep'.", ""]
    lines += table(["fo where the code was found", "Temperature", "Supply"], rows)
    return lines


# SUMMARY AND PLOT

def summary(results, temperatures, supplies):
    rows = []
    for mode, (result, reason) in results.items():
        if result is None:
            rows.append([MODES[mode]["name"], f"no code ({reason})", "", "", "", "", ""])
            continue
        whole = result["coefficients"]
        rows.append([MODES[mode]["name"], f"{result['code']}", f"{result['reference']['fo_mhz']:.3f}",
                     largest_change(result, "temp", temperatures), largest_change(result, "vdd", supplies),
                     show(whole["temp"]["whole"], "%/K"), show(whole["vdd"]["whole"], "%/V")])
    span = [SWEEPS[key]["span"].format(*(SWEEPS[key]["form"].format(value) for value in (min(values), max(values))))
            for key, values in (("temp", temperatures), ("vdd", supplies))]
    return table(["Mode", "Code", "fo at 27 C, 3.3 V (MHz)", f"Largest change over {span[0]}",
                  f"Largest change over {span[1]}", f"Coefficient over {span[0]}", f"Coefficient over {span[1]}"],
                 rows)


def plot(results, made):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (key, settings) in zip(axes, SWEEPS.items()):
        axis.axhspan(-WINDOW_PCT, WINDOW_PCT, color="0.88", label=f"+-{WINDOW_PCT:g} %")
        axis.axhline(0, color="0.5", linewidth=0.8)
        for index, (mode, (result, _)) in enumerate(results.items()):
            if result is None:
                continue
            changes = result["changes"][key]
            values = sorted(changes)
            axis.plot(values, [changes[value] for value in values], MODES[mode]["marker"], color=f"C{index}",
                      markersize=4, label=f"{MODES[mode]['name']}, code {result['code']}")
        axis.set_xlabel(f"{settings['label']}, {settings['held']}")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("fo against 27 C, 3.3 V (%)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"kolgmc fo at a fixed code, tt, transistors with the extracted core, make drift on {made}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "drift.png", dpi=80)
    plt.close(figure)
    return [".. image:: drift.png", ""]


def write(temperatures, supplies):
    made = commit(FOLDERS)
    results = {mode: measure(mode, temperatures, supplies) for mode in MODES}
    lines = ["Drift", "=====", "",
             f"Written by doc/drift.py from the runs of ``make drift`` in build/drift, on commit {made}. Every "
             "figure comes from transistors: the whole filter with the core drawn and extracted, and the other "
             "blocks on their schematics, on the tt process with R and C typical. We run it in both modes. In "
             "each, the same bench (drift, records/kolgmc_records.toml) first finds the best code at 3.3 V and "
             "27 C, and then sweeps temperature and supply at that code. Each point is one AC run at the fixed "
             "code, fo is the -3 dB frequency against the gain at 100 kHz, and Q is fitted between fo/10 and "
             "2 fo.", "",
             "The largest change is fo's farthest point from its value at 27 C and 3.3 V, and the coefficients "
             "are fitted over the whole sweep:", ""]
    lines += summary(results, temperatures, supplies)
    lines += plot(results, made)

    misses = []
    for mode, (result, reason) in results.items():
        if result is None:
            title = MODES[mode]["title"]
            lines += [title, "-" * len(title), "", f"The search at tt left no code, so nothing was swept: {reason}.",
                      ""]
            misses.append(f"{MODES[mode]['name']}: the search ({reason})")
            continue
        lines += section(mode, result, temperatures, supplies)
        misses += [f"{MODES[mode]['name']}: {key} = {value:g} ({reason})"
                   for key in SWEEPS for value, reason in result["missed"][key].items()]
        misses += [f"{MODES[mode]['name']}: the {span} {key} coefficient ({value})"
                   for key, pair in result["coefficients"].items() for span, value in pair.items()
                   if not isinstance(value, float)]

    if misses:
        lines += ["Misses", "------", "", "These runs or figures failed:", ""]
        lines += [f"- {miss}" for miss in misses] + [""]
    (OUT / "drift.rst").write_text("\n".join(lines).rstrip() + "\n")
    return not misses


def numbers(text):
    return [float(word) for word in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description="the runs of make drift in build/drift, read from the project's root")
    actions = parser.add_subparsers(dest="action", required=True)
    finding = actions.add_parser("code", help="print the best code of one mode's search at tt")
    finding.add_argument("mode", choices=MODES)
    writing = actions.add_parser("table", help="write doc/drift.rst and doc/drift.png; exit 1 after writing them "
                                 "when a run, a point or a coefficient is missing")
    writing.add_argument("--temperatures", type=numbers, required=True)
    writing.add_argument("--supplies", type=numbers, required=True)
    args = parser.parse_args()
    if args.action == "code":
        found, reason = search(args.mode)
        if found is None:
            sys.exit(f"drift: no best code in {args.mode} mode: {reason}")
        print(int(found["best_code"]))
        return
    if not write(args.temperatures, args.supplies):
        sys.exit("drift: a run, a point or a coefficient is missing; see doc/drift.rst")


main()
