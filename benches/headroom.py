import re
from collections import defaultdict

import numpy as np

from kolgmc import spice
from kolgmc.measure import MeasureError, print_figures, read_wrdata

PEAK = 0.2
OFFSET = 0.05
PER_FILE = 8
FET = re.compile(r"sky130_fd_pr__([np])fet_g5v0d10v5$", re.I)
STAGES = ("g1", "g2", "g3")
TOP_NODES = ["xtop.ins", "xtop.vcm", "xtop.a", "xtop.b", "out", "xtop.vc", "xtop.vcraw", "xtop.xdac.v_r", "xtop.nls"]
MAGIC_DEVICE = re.compile(r"x\d+$")

# Devices that sit in triode by design (the DAC's switches, the cascode bias's top device), and the mirror
# whose output drives only a dummy load (its units and cascodes), by label in schematic and in extracted
# naming. An extracted device is labelled by its two channel nets in alphabetical order and then its gate.
TRIODE = re.compile(r"^xdac_|_xm27$|^xbiquad_vdd_xg\d_px_xg\d_pc$")
DUMMY_SIDE = re.compile(r"^x(g1|g2)_xm[78]c?$|^xg3_xm[56]c?$|^xbiquad_(\w+_)?(dum\d|xg[12]_s[78]|xg3_s[56])_")


def stage_node(stage, node):
    return f"xtop.xbiquad.x{stage}_{node}" if spice.drawn() else f"xtop.xbiquad.x{stage}.{node}"


def subcircuits(text):
    """Instance lines of every subcircuit, by lower-case name."""
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = cells.setdefault(words[1].lower(), [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            current.append([word for word in words if "=" not in word and not word.startswith("$")])
    return cells


def transistors(cells, cell="kolgmc_top", path="xtop"):
    """(hierarchical name, n or p, label) of every 5 V MOS below CELL. A device of an extracted cell is
    labelled by its channel nets, in alphabetical order since the extraction may list either first, and its
    gate, since the extraction numbers the devices."""
    found = []
    for words in cells.get(cell, []):
        model = words[-1].lower()
        name = f"{path}.{words[0].lower()}"
        kind = FET.match(model)
        if kind and MAGIC_DEVICE.match(words[0].lower()):
            if words[1].lower() == words[3].lower():
                continue  # a dummy, drain and source on one net
            channel = "_".join(sorted((words[1].lower(), words[3].lower())))
            found.append((name, kind[1], f"{role(path)}_{channel}_{words[2].lower()}"))
        elif kind:
            found.append((name, kind[1], role(name)))
        elif model in cells:
            found += transistors(cells, model, name)
    return found


def deck(devices):
    nodes = TOP_NODES + [stage_node(stage, node) for stage in STAGES for node in ("vx", "vy", "vs", "y", "pc")]
    vectors = [f"v({node})" for node in nodes]
    for name, kind, _ in devices:
        vectors += [f"@m.{name}.msky130_fd_pr__{kind}fet_g5v0d10v5[{part}]" for part in ("vds", "vdsat")]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {vector}" for vector in vectors]
    # IN over the thd bench's peak and the input's DC range either side of VDD/2
    reach = PEAK + OFFSET
    lines += ["let mid = @vsup[dc]/2", f"let low = mid - {reach}", f"let high = mid + {reach}", "dc vsig $&low $&high 0.01"]
    files = [vectors[index:index + PER_FILE] for index in range(0, len(vectors), PER_FILE)]
    lines += [f"wrdata headroom_{index}.txt " + " ".join(names) for index, names in enumerate(files)]
    return "\n".join(lines + [".endc"]) + "\n", files


def sweep(code, body, files):
    spice.run(None, f"headroom_{code}", {"code": code}, body=body)
    data = {}
    for index, names in enumerate(files):
        table = read_wrdata(spice.folder() / f"headroom_{index}.txt", len(names) + 1)
        data |= {name.lower(): table[:, column + 1] for column, name in enumerate(names)}
    return data


def role(name):
    """Block and device of a transistor, with the slice number dropped, as a figure name."""
    return re.sub(r"_s\d+$", "", name.removeprefix("xtop.").replace("xbiquad.", "")).replace(".", "_")


def measure():
    netlist = spice.environment("SIGNOFF_NETLIST")
    levels = [path.read_text() for path in spice.LEVELS if not spice.defined_in(netlist, path)]
    text = "\n".join([spice.netlist_text()] + levels)
    devices = transistors(subcircuits(text))
    if not devices:
        raise MeasureError("headroom: no 5 V transistor found below kolgmc_top")
    labels = {name: label for name, _, label in devices}
    body, files = deck(devices)
    best, _ = spice.search_best()

    figures = {"best_code": best}
    for tag, code in (("code0", 0), ("best", best), ("code31", 31)):
        data = sweep(code, body, files)
        b = data["v(xtop.b)"]
        middle = len(b) // 2
        if len(b) < 41:
            raise MeasureError(f"headroom at code {code}: the sweep has {len(b)} points, expected 51")
        figures[f"{tag}_b_low_v"], figures[f"{tag}_b_high_v"] = b.min(), b.max()

        margins = defaultdict(lambda: np.inf)
        signal = {}
        for name, kind, label in devices:
            if TRIODE.search(label):
                continue
            stem = f"@m.{name}.msky130_fd_pr__{kind}fet_g5v0d10v5"
            margin = (np.abs(data[stem + "[vds]"]) - np.abs(data[stem + "[vdsat]"])).min()
            margins[label] = min(margins[label], margin)
            if not DUMMY_SIDE.search(label):
                signal[name] = margin
        worst = min(signal, key=signal.get)
        figures[f"{tag}_margin_min_v"] = signal[worst]
        print(f"* code {code}: tightest signal-path device {worst} ({labels[worst]}), {signal[worst]:.3f} V")
        for stage in STAGES:
            level = {node: data[f"v({stage_node(stage, node)})"] for node in ("vx", "vy", "vs")}
            figures[f"{tag}_lowest_vx_{stage}_v"] = min(level["vx"].min(), level["vy"].min())
            figures[f"{tag}_lowest_vs_{stage}_v"] = level["vs"].min()
        figures |= {f"{tag}_margin_{name}_v": value for name, value in margins.items()}
        figures |= {f"{tag}_op_{role(name[2:-1]).replace('xbiquad_', '')}_v": values[middle]
                    for name, values in data.items() if name.startswith("v(")}
    print_figures(figures)


spice.main(measure)
